* RUBEC integrator capacitor with its reset switch

.subckt rubec_integ VDD VSS OUT VREF RST RSTB

* integrating capacitor
* 27.38 um square is 1.129 pF at typ, so OUT reaches 1.25 pF with the ADC, wiring, switch and junctions
XC1 OUT VSS cap_cmim w=27.38u l=27.38u

* reset transmission gate
* The NMOS carries most of the current at VREF. 3u gives 1.2 kOhm at tt and 2.1 kOhm at slow_hot,
* so a 25 ns reset is eight time constants of the node at the slowest corner.
XMN1 OUT RST VREF VSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The PMOS adds little conductance at VREF with its bulk on VDD. Its overlap charge cancels the NMOS channel
* charge, which keeps the pedestal within 1.3 mV at the sign-off corners (2.3 mV at ff, 85 C, 3.0 V).
XMP1 OUT RSTB VREF VDD sg13_hv_pmos w=8.5u l=0.5u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u

* No dummies on OUT. A dummy is on while the switch is open and loses its channel partway through
* the swing: half-size dummies took 8 fF off the node below about 1.3 V, worth about 0.3 % FS of INL.

* Z wiring estimate
CW1 OUT VSS 20f

.ends rubec_integ
