* RUBEC bias: beta multiplier on rppd with start-up, two 5 uA sinks

.subckt rubec_bias VDD VSS IB1 IB2

* PMOS mirror
* long L because the two drains sit about 1.5 V apart
XMP3 np np VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP2 nn np VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference diode and the 4x device over the resistor
* W/L 2.5 puts the pair in moderate inversion at 5 uA, between the PTAT and constant-gm cases
XMN1 nn nn VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2A np nn ns VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2B np nn ns VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2C np nn ns VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2D np nn ns VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 20.4 kOhm sets 4.9 uA at tt
XR1 ns VSS VSS rppd w=1u l=79u b=0 m=1

* outputs
* same size as XMN1 for a 1:1 copy
XMO1 IB1 nn VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO2 IB2 nn VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up
* While the loop is off, the weak pull-up XMS1 lifts su and XMS3 pulls np low. Once
* current flows, XMS2 holds su near VSS and XMS3 is off. XMS1 then draws 0.6 uA at 3.6 V.
XMS1 su VSS VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 su nn VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS3 np su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring estimates
CWN nn VSS 20f
CWP np VSS 5f

.ends rubec_bias
