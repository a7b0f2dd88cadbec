* RUBEC integrator capacitor with its reset switch

.subckt rubec_integ VDD VSS OUT VREF RST RSTB

* integrating capacitor
* 27.44 um square is 1.134 pF at typ, so OUT reaches 1.25 pF with the ADC, wiring and junctions
XC1 OUT VSS cap_cmim w=27.44u l=27.44u

* reset transmission gate
* small devices keep the pedestal below 1 mV, and the PMOS is wider to balance the NMOS charge
XMN1 OUT RST VREF VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 OUT RSTB VREF VDD sg13_hv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Z wiring estimate
CW1 OUT VSS 20f

.ends rubec_integ
