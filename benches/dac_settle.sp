RUBEC trim DAC settling after power-up, code 32 into X held at VY
.param ramp=1u
.param tstop={ramp + 80u}

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* bias block, IB2 feeds the DAC and IB1 is returned to VDD
xbias vdd 0 ib1 ib rubec_bias
vib1 vdd ib1 0

* X held at VY, current into X is positive
vx x 0 1.5

* code 32 at the shifters' levels, D5 on VDD and the other bits low
rd5 vdd d5 1k
rb5 b5 0 1k
rlow 0 dlow 1k
rhigh vdd dhigh 1k

xdac vdd 0 x ib dlow dlow dlow dlow dlow d5 dhigh dhigh dhigh dhigh dhigh b5 rubec_dac

* The step cap is 20 ns on the short ramp and a 5000th of the ramp on the long one, where the
* supply moves slowly. On the 1 ms ramp at tt, with the MSB step at 8.8 us, 200 ns gave 1.73853 nA
* against 1.73846 nA with 20 ns, in 11 s against 92 s.
.save i(vx) v(vdd)
.tran 10n {tstop} 0 {max(20n, ramp / 5000)}

.control
run

* times from VDD passing 3.0 V
* rst_n is released at 5.0 us and the MSB step integrates from 3.8 us after that.
meas tran t_supply when v(vdd)=3.0 rise=1
let t_msb = t_supply + 8.8u
let t_final = t_supply + 79u
meas tran i_msb find i(vx) at=t_msb
meas tran i_final find i(vx) at=t_final

* code 32 current as the MSB step of the top bench starts integrating
let settle_na = abs(i_msb - i_final) * 1e9
let i32_na = i_final * 1e9
echo "dac_settle_na = $&settle_na"
echo "i32_final_na = $&i32_na"
.endc

.end
