* Shared column ADC as a bench load (IN from the integrator, SAMP high and SAMPB low to track, HOLD is the sampled node)

.subckt adc_load VDD VSS IN SAMP SAMPB HOLD

* local gate drivers
* The switch gates get edges of about 0.1 ns, so the channel charge splits evenly
* between IN and HOLD and the half-size dummies cancel it. With the bare 1 ns edges
* the split moved with the input level and the 50 fF showed 0.9 % FS of INL.
* Note that HOLD stops tracking about 0.25 ns after the 50 % point of SAMP (0.16 ns
* at fast_cold, 0.3 ns at slow_cold), and the sampled error moves with the level, by
* about 2.4 mV over the swing at fast_cold. The model takes it as a curve against VOUT.
XMN1 SAMPI SAMP VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP1 SAMPI SAMP VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 GN SAMPI VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 GN SAMPI VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 SAMPBI SAMPB VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP3 SAMPBI SAMPB VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN4 GP SAMPBI VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 GP SAMPBI VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sampling transmission gate
XMN5 HOLD GN IN VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 HOLD GP IN VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delayed dummy gates
* The dummies must turn on only after both halves of the gate are off, or they
* pull their charge through the closing switch from IN instead of from HOLD.
XMN7 GNI GN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP7 GNI GN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN8 GNLATE GNI VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP8 GNLATE GNI VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN9 GPI GP VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP9 GPI GP VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN10 GPLATE GPI VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP10 GPLATE GPI VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* half-size dummies on HOLD
XMN6 HOLD GPLATE HOLD VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 HOLD GNLATE HOLD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sampling capacitor, 50 fF at typ
XC1 HOLD VSS cap_cmim w=5.72u l=5.72u

.ends adc_load
