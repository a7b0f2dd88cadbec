* RUBEC top: power-up, trim by the logic, offset, windows at -8, 0 and +8 uA
.param vdd=3.3 vddl=1.2
.param dnom=1.5n
.param toff=39.3u tw0=41.3u tw1=41.9u tw2=42.5u
.csparam tw0={tw0} tw1={tw1} tw2={tw2}

* The column comes first, as in the inl, drift and model decks, so that a mismatch
* sample draws its devices alike in each of them.
xtop vdd vddl 0 x y vref vcmp vout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk cmpout rubec_top

* supplies ramp from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

* references, ramped with the supplies
* At t = 0 every source is at zero, so the operating point is that of a dead circuit and
* converges without gmin stepping. References held at 1.5 V over a dead supply forward-bias
* the wells and leave the unpowered latches and the ADC's hold node to gmin.
vy vyb 0 pwl(0 0 1u 1.5)
ry vyb y 100
vref vrefb 0 pwl(0 0 1u 1.5)
rref vrefb vref 100
vcmp vcmpb 0 pwl(0 0 1u 1.48)
rcmp vcmpb vcmp 100

* bitline model, returned to VY, stepping at each window's start
* The current runs on through each hold, until just before the next reset.
ibl vyb x pwl(0 0
+ {tw0+dnom} 0 {tw0+dnom+1n} -8u {tw0+190n} -8u {tw0+191n} 0
+ {tw2+dnom} 0 {tw2+dnom+1n} 8u {tw2+190n} 8u {tw2+191n} 0)
rbl x vyb 10meg
cbl x vyb 0.5p

* clock, reset and start
* The trim waits until the DAC's reference has settled, 5 us after VDD passes 3.0 V.
vclk clksrc 0 pulse(0 {vddl} 4.8u 1n 1n 499n 1u)
rclk clksrc clk 1k
vrstn rstnsrc 0 pwl(0 0 6u 0 6.001u {vddl})
rrstn rstnsrc rstn 1k
vstart startsrc 0 pwl(0 0 6.5u 0 6.501u {vddl} 8.5u {vddl} 8.501u 0)
rstart startsrc start 1k

* win and clr
* Each window's end holds VOUT until clr asks for the next reset. clr falls 20 ns into
* each window, because int_hold would pulse if it fell before win rose.
vwin winsrc 0 pwl(0 0
+ {toff} 0 {toff+1n} {vddl} {toff+1000n} {vddl} {toff+1001n} 0
+ {tw0} 0 {tw0+1n} {vddl} {tw0+100n} {vddl} {tw0+101n} 0
+ {tw1} 0 {tw1+1n} {vddl} {tw1+100n} {vddl} {tw1+101n} 0
+ {tw2} 0 {tw2+1n} {vddl} {tw2+100n} {vddl} {tw2+101n} 0)
rwin winsrc win 1k
vclr clrsrc 0 pwl(0 0 1u {vddl}
+ {toff+20n} {vddl} {toff+21n} 0 {tw0-400n} 0 {tw0-399n} {vddl}
+ {tw0+20n} {vddl} {tw0+21n} 0 {tw1-400n} 0 {tw1-399n} {vddl}
+ {tw1+20n} {vddl} {tw1+21n} 0 {tw2-400n} 0 {tw2-399n} {vddl}
+ {tw2+20n} {vddl} {tw2+21n} 0)
rclr clrsrc clr 1k

* ADC load, closed from each reset until 10 ns into the hold
vsamp sampsrc 0 pwl(0 0 1u {vdd}
+ {toff+dnom+1010n} {vdd} {toff+dnom+1011n} 0 {tw0-400n} 0 {tw0-399n} {vdd}
+ {tw0+dnom+110n} {vdd} {tw0+dnom+111n} 0 {tw1-400n} 0 {tw1-399n} {vdd}
+ {tw1+dnom+110n} {vdd} {tw1+dnom+111n} 0 {tw2-400n} 0 {tw2-399n} {vdd}
+ {tw2+dnom+110n} {vdd} {tw2+dnom+111n} 0)
bsampb sampbsrc 0 v = v(vdd) - v(sampsrc)
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

* node capacitance, a copy charged with 1 uA for 1 us
icm 0 cm pulse(0 1u 10u 1n 1n 1u 100u)
rcm cm 0 1t
xcm cm 0 node_cap

* logic
xlogic vddl 0 clk rstn start win clr cmpout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk busy done rubec_trim_io

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp
.include node_cap.sp
.include trim_io.sp

* A 1e12 ohm shunt on every node. While both supplies ramp, the level shifters' latches sit
* balanced until VDDL lifts their inputs, and at fast_cold with the extracted conveyor ngspice found
* no solution there (timestep too small at 0.50 us). The shunt keeps the matrix regular; at tt it
* moved the trimmed offset by 0.34 nA and the end-of-window error by 0.004 % FS.
.option rshunt=1e12
* KLU and a 200 ns step cap. At tt KLU gave the same trimmed offset and end-of-window error
* as SPARSE with a 10 ns cap (8.83754 nA, 10.3414 against 10.3411 % FS) in 72 % of the time,
* and 10 ns gave the same figures as 1 ns at every corner. Every edge sets its own steps, so the
* cap only spans the quiet stretches. In a tt run with the trim at trtol 7, 200 ns against 50 ns
* moved the trimmed offset by 0.001 nA and the end-of-window error by 0.0001 % FS, in 5938 points
* instead of 6650.
.option klu
.tran 1n 43.1u 0 200n
.control
save v(vdd) v(vddl) v(win) v(vout) v(hold) v(vref) v(cm) v(samp) v(xtop.xcol.rst) v(xtop.xcol.hold) v(xtop.xcol.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(done) v(xtop.xcol.xdac.pg)

* trtol by phase
* With the logic's A devices on the deck, ngspice lowers trtol from 7 to 1 unless xtrtol is set.
* Each stop must be deleted before the resume, or it fires again at once. The delete also drops the
* save list, which the running analysis has already taken.
*
* The power-up stays at 1. At 7 it stopped at 0.54 us with timestep too small (tt), at 3 at 0.49 us
* (fast_cold), and with reltol 1e-3 at 0.53 us (tt), each time at xtop.xbias.np.
stop when time > 5u
run
delete all

* wait for the DAC reference, start, MSB step
* offset_raw_na is read across the MSB step, during the comparator's kickback. At 200 it moved by 1 to 3 nA.
set xtrtol=20
stop when time > 11.9u
resume
delete all

* rest of the trim
* The comparator decides at 16.8 to 36.8 us. Run through them at 500, slow_hot and slow_cold kept their
* last bit against a 25 mV input (code 33), the latch resolving in 6 steps. Guards at 100 give each
* decision 17 to 24 steps in its first 4 ns (32 to 50 at 20). A guard opens 300 ns ahead of its clock
* edge, because a short step just before an edge at 21.8 to 36.8 us moves the edge that the logic sees:
* there ngspice misses the clock's ramp-end breakpoint and crosses the ramp in one step.
set xtrtol=500
foreach edge 16.8u 21.8u 26.8u 31.8u 36.8u
  let guard = $edge - 300n
  stop when time > $&guard
  resume
  delete all
  set xtrtol=100
  let guard = $edge + 300n
  stop when time > $&guard
  resume
  delete all
  set xtrtol=500
end

* last decision and offset
* The last code is still settling when the offset window opens, and 500 there moved the offset by 0.04 nA.
set xtrtol=20
stop when time > 40.85u
resume
delete all

* windows
* 1 from 10 ns before each window opens until the ADC switch has opened in its hold, and in the second
* window on through the reset's close, where reset_margin_ns is read. 100 between them.
set xtrtol=100
let guard = tw0 - 10n
stop when time > $&guard
resume
delete all
unset xtrtol
let guard = tw0 + 125n
stop when time > $&guard
resume
delete all
set xtrtol=100
let guard = tw1 - 10n
stop when time > $&guard
resume
delete all
unset xtrtol
let guard = tw1 + 210n
stop when time > $&guard
resume
delete all
set xtrtol=100
let guard = tw2 - 10n
stop when time > $&guard
resume
delete all
unset xtrtol
let guard = tw2 + 125n
stop when time > $&guard
resume
delete all
set xtrtol=100
resume

* edges at half of the supply, read once it is up
meas tran vdd_on find v(vdd) at=5u
let gate = v(xtop.xcol.rst) / vdd_on
let strobe = v(xtop.xcol.strobe) / vdd_on
let adc = v(samp) / vdd_on
let held = v(xtop.xcol.hold) / vdd_on

* node capacitance
meas tran cm_start find v(cm) at=9.9u
meas tran cm_end find v(cm) at=11.1u
let cnode = 1u * 1u / (cm_end - cm_start)

* untrimmed offset from the MSB step, code 32
* Read from VOUT over the copy's C, so it leaves out the node's C outside the copy.
meas tran t_open_msb when gate=0.5 fall=1 td=6.3u
meas tran t_strobe_msb when strobe=0.5 rise=1 td=6.3u
meas tran vout_msb find v(vout) at=t_strobe_msb
meas tran vref_msb find v(vref) at=t_strobe_msb
let offset_raw = -cnode * (vout_msb - vref_msb) / (t_strobe_msb - t_open_msb)

* DAC gate from the MSB step to the trim's end, the slowest node after power-up
meas tran pg_msb find v(xtop.xcol.xdac.pg) at=t_strobe_msb
meas tran pg_end find v(xtop.xcol.xdac.pg) at=39.1u
let dac_gate_drift_mv = abs(pg_end - pg_msb) * 1e3

* trim result
meas tran vddl_end find v(vddl) at=39.1u
meas tran bit0 find v(code0) at=39.1u
meas tran bit1 find v(code1) at=39.1u
meas tran bit2 find v(code2) at=39.1u
meas tran bit3 find v(code3) at=39.1u
meas tran bit4 find v(code4) at=39.1u
meas tran bit5 find v(code5) at=39.1u
meas tran done_end find v(done) at=39.1u
let half = vddl_end / 2
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)

* trimmed offset, 1 us at zero input
* Read from the ADC's held sample over the copy's C, so it carries the step from VOUT at the
* hold gate to the held sample and leaves out the node's C outside the copy.
meas tran t_open_off when gate=0.5 fall=1 td=39.2u
meas tran t_end_off when held=0.5 rise=1 td=39.2u
meas tran vhold_off find v(hold) at=40.8u
meas tran vref_off find v(vref) at=40.8u
let offset_trim = -cnode * (vhold_off - vref_off) / (t_end_off - t_open_off)

* windows at -8, 0 and +8 uA
meas tran t_open_w0 when gate=0.5 fall=1 td=41.2u
meas tran t_open_w1 when gate=0.5 fall=1 td=41.8u
meas tran t_open_w2 when gate=0.5 fall=1 td=42.4u
meas tran t_end_w0 when held=0.5 rise=1 td=41.2u
meas tran t_end_w1 when held=0.5 rise=1 td=41.8u
meas tran t_end_w2 when held=0.5 rise=1 td=42.4u
meas tran t_adc_w1 when adc=0.5 fall=1 td=41.8u
meas tran vhold_w0 find v(hold) at=41.45u
meas tran vhold_w1 find v(hold) at=42.05u
meas tran vhold_w2 find v(hold) at=42.8u
meas tran vref_w find v(vref) at=42.8u
meas tran t_close_w1 when gate=0.5 rise=1 td=41.95u
let winlevel = v(win) / vddl_end
meas tran t_win_w1 when winlevel=0.5 rise=1 td=41.8u
let win_delay_ns = (t_open_w1 - t_win_w1) * 1e9
let reset_margin_ns = (t_close_w1 - t_adc_w1) * 1e9
let window0 = t_end_w0 - t_open_w0
let window1 = t_end_w1 - t_open_w1
let window2 = t_end_w2 - t_open_w2
let error0 = abs(vhold_w0 - vref_w - 8u * window0 / cnode)
let error1 = abs(vhold_w1 - vref_w)
let error2 = abs(vhold_w2 - vref_w + 8u * window2 / cnode)
let errors = vector(3)
let errors[0] = error0
let errors[1] = error1
let errors[2] = error2
let eow_err = 100 / 0.8 * vecmax(errors)

* figures
let cnode_pf = cnode * 1e12
let offset_raw_na = offset_raw * 1e9
let offset_trim_na = abs(offset_trim) * 1e9
let window_ns = window1 * 1e9
echo "cnode_pf = $&cnode_pf"
echo "code_final = $&code"
echo "done_v = $&done_end"
echo "window_ns = $&window_ns"
echo "win_delay_ns = $&win_delay_ns"
echo "reset_margin_ns = $&reset_margin_ns"
echo "offset_raw_na = $&offset_raw_na"
echo "offset_trim_na = $&offset_trim_na"
echo "eow_err_pct = $&eow_err"
echo "dac_gate_drift_mv = $&dac_gate_drift_mv"

* trim waveforms
wrdata trim_trace.txt v(vdd) v(vddl) v(vout) v(vref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(done) v(xtop.xcol.rst) v(xtop.xcol.strobe)
.endc
.end
