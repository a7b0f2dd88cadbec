* RUBEC StrongARM comparator with SR latch

.subckt rubec_comp VDD VSS INP INN CLK OUT

* tail, off while CLK is low
* a weak tail lets the pair integrate long enough to outweigh the latch
XM0 TAIL CLK VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, 8 um2 each for 3.5 mV of pair offset
* Note that the pair kicks charge back into its gates when CLK rises. With INP on the
* 1.25 pF integrating node and INN held through 100 ohm, the trip point sits about
* 7 mV above INN at tt.
XM1 DP INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 DN INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cross-coupled latch, long enough to keep its own offset small after the pair gain
XM3 XP XN DP VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 XN XP DN VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 XP XN VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 XN XP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* All four internal nodes go to VDD, so no decision is remembered.
XM7 XP CLK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 XN CLK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 DP CLK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 DN CLK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equal buffers on both latch nodes, small so they load XP and XN alike
XM11 SET XP VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 SET XP VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM13 RES XN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM14 RES XN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* NOR set-reset latch, holds while both buffers are low
* series PMOS at twice the width for even edges
XM15 OUT RES VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM16 OUT OUTB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM17 NQ RES VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM18 OUT OUTB NQ VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM19 OUTB SET VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM20 OUTB OUT VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM21 NQB SET VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM22 OUTB OUT NQB VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

.ends rubec_comp
