* RUBEC integrator capacitor with its reset switch and input steering

.subckt rubec_integ VDD VSS Z D OUT VREF RST RSTB HOLD HOLDB

* integrating capacitor
* 27.38 um square is 1.129 pF at typ, so OUT reaches 1.25 pF with the ADC, wiring, switches and junctions
XC1 OUT VSS cap_cmim w=27.38u l=27.38u

* reset transmission gate
* The NMOS carries most of the current at VREF. 3u gives 1.2 kOhm at tt and 2.1 kOhm at slow_hot,
* so a 25 ns reset is eight time constants of the node at the slowest corner.
XMN1 OUT RST VREF VSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The PMOS adds little conductance at VREF with its bulk on VDD. Its overlap charge cancels the NMOS channel
* charge, which keeps the schematic's pedestal within 1.3 mV at the sign-off corners. Drawn, the
* pedestal reaches -2.7 mV at fast_cold, because the extracted devices carry a shorter PMOS overlap.
XMP1 OUT RSTB VREF VDD sg13_hv_pmos w=8.5u l=0.5u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u

* No dummies on OUT. A dummy is on while the switch is open and loses its channel partway through
* the swing: half-size dummies took 8 fF off the node below about 1.3 V, worth about 0.3 % FS of INL.

* Z into OUT, open while holding
* Driven straight from the shifter, as the reset gate is, so the window is timed alike at both ends.
* The smallest pair that keeps Z within 80 mV of OUT at 10 uA. Its channel charge and the level at
* which each half turns off move the window's end with VOUT, and at 1.5u/3u that added 0.12 % FS of
* INL at tt, 0.45u/2.4u gave the least at slow_cold but 0.34 % FS at fast_cold.
XMN2 OUT HOLDB Z VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 OUT HOLD Z VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* dump side, one and two inverters late
* Z must never join OUT to D, so the dump gate closes only after the OUT gate has opened.
* Z floats for that gap, about 0.3 ns. The dump pair holds Z within 40 mV of D at 10 uA.
XI1N HOLDL1 HOLD VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI1P HOLDL1 HOLD VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XI2N HOLDL2 HOLDL1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2P HOLDL2 HOLDL1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN3 D HOLDL2 Z VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 D HOLDL1 Z VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends rubec_integ
