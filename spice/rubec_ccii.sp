* RUBEC class AB CCII+ conveyor

.subckt rubec_ccii VDD VSS Y X Z IB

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
* W/L 0.1 and 0.33 leave about 0.3 V (twice Vdsat) on the mirror devices at IQ + 10 uA
XMNB2 vbn vbn VSS VSS sg13_hv_nmos w=0.6u l=6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB4 vbp vbp VDD VDD sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* PMOS mirror
* 40 um2 gate for offset, W/L 33 matches the NMOS mirror's gm/Id (about 12.5)
XMPM1 pm1 pg VDD VDD sg13_hv_pmos w=36u l=1.1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMPM2 pm2 pg VDD VDD sg13_hv_pmos w=36u l=1.1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
* short cascodes add little capacitance
XMPC1 pg vbp pm1 VDD sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMPC2 Z vbp pm2 VDD sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u

* NMOS mirror
* 40 um2 gate for offset, W/L 10 for Vdsat near 0.15 V at IQ
XMNM1 nm1 ng VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNM2 nm2 ng VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNC1 ng vbn nm1 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNC2 Z vbn nm2 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* wiring estimates
CWA A VSS 5f
CWB B VSS 5f
CWPG pg VSS 10f
CWNG ng VSS 10f

.ends rubec_ccii
