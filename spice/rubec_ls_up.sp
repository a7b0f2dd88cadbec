* rubec_ls_up: 1.2 V to 3.3 V level shifter

.subckt rubec_ls_up VDD VDDL VSS IN OUT OUTB

* Input inverters on VDDL
XI1N INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2:1 P/N for an even edge into the pull-down gate
XI1P INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N INBUF INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P INBUF INB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Latch
* The pull-downs see only VDDL on their gates. 4u/0.6u pulls about 2.7x the
* width that still flips the latch at ss, 3.0 V, 1.08 V, 0 C.
XMN1 LATB INBUF VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 LAT INB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long and narrow so the pull-down wins
XMP1 LATB LAT VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 LAT LATB VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Output drivers
* The first inverter switches low (strong N, weak P). It sees the slow
* PMOS-driven edge of its latch node early and the fast pulled-down edge
* late, which evens out the delay for both input edges.
XO1N OUT_PRE LAT VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO1P OUT_PRE LAT VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sub-0.3 ns edges into 20 fF
XO2N OUT OUT_PRE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2P OUT OUT_PRE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XB1N OUTB_PRE LATB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1P OUTB_PRE LATB VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2N OUTB OUTB_PRE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2P OUTB OUTB_PRE VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends rubec_ls_up
