* RUBEC class AB CCII+ conveyor

.subckt rubec_ccii VDD VSS Y X Z D IB

* local bias from IB
* long devices for a quiet, well-matched 5 uA into node A
XMPB0 IB IB VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPB1 A IB VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPB2 nb IB VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* W/L 10 for a low Vdsat, because node B sits only 0.24 V above VSS at fast_cold
XMNB0 nb nb VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNB1 B nb VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* cascode biases
* 1.25 uA each, a quarter of IB
XMPB3 vbn IB VDD VDD sg13_hv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNB3 vbp nb VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* W/L 0.086 and 0.25 leave about 0.32 V on the mirror devices at IQ + 10 uA at slow_cold.
* A higher bias would take the input cascodes out of saturation at rest when fast and hot.
XMNB2 vbn vbn VSS VSS sg13_hv_nmos w=0.6u l=7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB4 vbp vbp VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifters, two units each
* unit sizes put followers and shifters in weak to moderate inversion (gm/Id about 22)
XMN1A A A Y VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMN1B A A Y VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMP2A B B Y VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMP2B B B Y VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* output followers, three units each
* IQ = 1.5 IB, because at IQ = IB the lag that changes with amplitude is 0.26 % FS at
* slow_cold against 0.11 % FS here.
* The PMOS units are wider than a mobility match, so that X moves equally for either sign
* and the lag does not bend the transfer at zero.
XMN3A pg A X VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMN3B pg A X VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMN3C pg A X VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMP4A ng B X VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMP4B ng B X VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMP4C ng B X VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* dump followers
* D takes Z while the column holds, so it must sink and source the whole bitline current near Y.
* One shifter unit each runs at IB/2 by the same translinear loop, with drains on the rails so
* the dumped current never reaches VREF or VY. D moves about 0.1 V at 10 uA.
XMN5 VDD A D VSS sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMP6 VSS B D VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* PMOS mirror
* The mirrors make most of the noise, so their gm/Id is held near 8 at ff, 85 C, 3.6 V.
* 40 um2 gate for offset, W/L 18 matches the NMOS mirror's gm/Id (about 10 at tt)
XMPM1 pm1 pg VDD VDD sg13_hv_pmos w=27u l=1.5u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
XMPM2 pm2 pg VDD VDD sg13_hv_pmos w=27u l=1.5u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
* short cascodes add little capacitance
XMPC1 pg vbp pm1 VDD sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMPC2 Z vbp pm2 VDD sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u

* NMOS mirror
* 40 um2 gate for offset, W/L 5.8 for the same gm/Id as the PMOS mirror
XMNM1 nm1 ng VSS VSS sg13_hv_nmos w=15u l=2.6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMNM2 nm2 ng VSS VSS sg13_hv_nmos w=15u l=2.6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMNC1 ng vbn nm1 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNC2 Z vbn nm2 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends rubec_ccii
