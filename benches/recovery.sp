* RUBEC recovery: back-to-back windows at +10, -10, +20 and 0 uA with a short reset
.param vdd=3.3 vddl=1.2

* timing
* tshort is the reset under test. INTHOLD rises twin after INTRST falls and both
* reach their gates through alike shifters, so the column holds 100 ns after the
* reset gate falls. tgate is about the tt delay from INTRST to the reset gate.
* The ADC opens tadc after the hold gate rises, and the next reset starts thold
* after the old window's end. The current starts tcur after INTRST starts to
* fall, which is after the gate has fallen at every corner (2.65 ns at the slow
* ones), and runs on through each hold.
.param tshort=25n tlong=300n thold=20n twin=100n tadc=10n
.param tset=1.5u tgate=1.5n tcur=3n tlate=10n
.param plong={tgate+twin+thold+tlong} pshort={tgate+twin+thold+tshort}

* reset openings: four windows after long resets, the same four back to back,
* then a -10 uA window and a 0 uA window whose ADC closes late
.param o0={tset} o1={o0+plong} o2={o1+plong} o3={o2+plong}
.param o4={o3+plong} o5={o4+pshort} o6={o5+pshort} o7={o6+pshort}
.param o8={o7+plong} o9={o8+plong}
.param tstop={o9+tgate+twin+tadc+thold}

* supplies and references
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vy vyb 0 1.5
ry vyb y 100
vref vrefb 0 1.5
rref vrefb vref 100
vcmp vcmpb 0 1.48
rcmp vcmpb vcmp 100

* bitline model, returned to VY
* +10 and -10 uA flow for 400 ns each while the first reset is closed, then
* each window's current starts after its reset opens and stops as its ADC opens.
ibl vyb x pwl(0 0
+ 0.3u 0 0.301u 10u 0.7u 10u 0.701u 0 0.9u 0 0.901u -10u 1.3u -10u 1.301u 0
+ {o0+tcur} 0 {o0+tcur+1n} 10u {o0+tgate+twin+thold-1n} 10u {o0+tgate+twin+thold} 0
+ {o1+tcur} 0 {o1+tcur+1n} -10u {o1+tgate+twin+thold-1n} -10u {o1+tgate+twin+thold} 0
+ {o2+tcur} 0 {o2+tcur+1n} 20u {o2+tgate+twin+thold-1n} 20u {o2+tgate+twin+thold} 0
+ {o4+tcur} 0 {o4+tcur+1n} 10u {o4+tgate+twin+thold-1n} 10u {o4+tgate+twin+thold} 0
+ {o5+tcur} 0 {o5+tcur+1n} -10u {o5+tgate+twin+thold-1n} -10u {o5+tgate+twin+thold} 0
+ {o6+tcur} 0 {o6+tcur+1n} 20u {o6+tgate+twin+thold-1n} 20u {o6+tgate+twin+thold} 0
+ {o8+tcur} 0 {o8+tcur+1n} -10u {o8+tgate+twin+thold-1n} -10u {o8+tgate+twin+thold} 0)
rbl x vyb 10meg
cbl x vyb 0.5p

* integrator reset and hold at logic level, code 32
vrst rstsrc 0 pwl(0 {vddl} {o0} {vddl} {o0+1n} 0
+ {o1-tlong} 0 {o1-tlong+1n} {vddl} {o1} {vddl} {o1+1n} 0
+ {o2-tlong} 0 {o2-tlong+1n} {vddl} {o2} {vddl} {o2+1n} 0
+ {o3-tlong} 0 {o3-tlong+1n} {vddl} {o3} {vddl} {o3+1n} 0
+ {o4-tlong} 0 {o4-tlong+1n} {vddl} {o4} {vddl} {o4+1n} 0
+ {o5-tshort} 0 {o5-tshort+1n} {vddl} {o5} {vddl} {o5+1n} 0
+ {o6-tshort} 0 {o6-tshort+1n} {vddl} {o6} {vddl} {o6+1n} 0
+ {o7-tshort} 0 {o7-tshort+1n} {vddl} {o7} {vddl} {o7+1n} 0
+ {o8-tlong} 0 {o8-tlong+1n} {vddl} {o8} {vddl} {o8+1n} 0
+ {o9-tlong} 0 {o9-tlong+1n} {vddl} {o9} {vddl} {o9+1n} 0)
rrst rstsrc intrst 1k
vhold holdsrc 0 pwl(0 0
+ {o0+twin} 0 {o0+twin+1n} {vddl} {o1-tlong} {vddl} {o1-tlong+1n} 0
+ {o1+twin} 0 {o1+twin+1n} {vddl} {o2-tlong} {vddl} {o2-tlong+1n} 0
+ {o2+twin} 0 {o2+twin+1n} {vddl} {o3-tlong} {vddl} {o3-tlong+1n} 0
+ {o3+twin} 0 {o3+twin+1n} {vddl} {o4-tlong} {vddl} {o4-tlong+1n} 0
+ {o4+twin} 0 {o4+twin+1n} {vddl} {o5-tshort} {vddl} {o5-tshort+1n} 0
+ {o5+twin} 0 {o5+twin+1n} {vddl} {o6-tshort} {vddl} {o6-tshort+1n} 0
+ {o6+twin} 0 {o6+twin+1n} {vddl} {o7-tshort} {vddl} {o7-tshort+1n} 0
+ {o7+twin} 0 {o7+twin+1n} {vddl} {o8-tlong} {vddl} {o8-tlong+1n} 0
+ {o8+twin} 0 {o8+twin+1n} {vddl} {o9-tlong} {vddl} {o9-tlong+1n} 0
+ {o9+twin} 0 {o9+twin+1n} {vddl})
rhold holdsrc inthold 1k
vcode5 code5 0 {vddl}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vclk cmpclk 0 0

* ADC load, closed from each reset until the column holds
* Before the last window it stays open through the reset, holding the -10 uA
* result, and closes tlate after INTRST falls.
vsamp sampsrc 0 pwl(0 {vdd}
+ {o0+tgate+twin+tadc} {vdd} {o0+tgate+twin+tadc+1n} 0 {o1-tlong} 0 {o1-tlong+1n} {vdd}
+ {o1+tgate+twin+tadc} {vdd} {o1+tgate+twin+tadc+1n} 0 {o2-tlong} 0 {o2-tlong+1n} {vdd}
+ {o2+tgate+twin+tadc} {vdd} {o2+tgate+twin+tadc+1n} 0 {o3-tlong} 0 {o3-tlong+1n} {vdd}
+ {o3+tgate+twin+tadc} {vdd} {o3+tgate+twin+tadc+1n} 0 {o4-tlong} 0 {o4-tlong+1n} {vdd}
+ {o4+tgate+twin+tadc} {vdd} {o4+tgate+twin+tadc+1n} 0 {o5-tshort} 0 {o5-tshort+1n} {vdd}
+ {o5+tgate+twin+tadc} {vdd} {o5+tgate+twin+tadc+1n} 0 {o6-tshort} 0 {o6-tshort+1n} {vdd}
+ {o6+tgate+twin+tadc} {vdd} {o6+tgate+twin+tadc+1n} 0 {o7-tshort} 0 {o7-tshort+1n} {vdd}
+ {o7+tgate+twin+tadc} {vdd} {o7+tgate+twin+tadc+1n} 0 {o8-tlong} 0 {o8-tlong+1n} {vdd}
+ {o8+tgate+twin+tadc} {vdd} {o8+tgate+twin+tadc+1n} 0 {o9+tlate} 0 {o9+tlate+1n} {vdd}
+ {o9+tgate+twin+tadc} {vdd} {o9+tgate+twin+tadc+1n} 0)
bsampb sampbsrc 0 v = v(vdd) - v(sampsrc)
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

* node capacitance, a copy charged with 1 uA for 1 us
icm 0 cm pulse(0 1u 0.1u 1n 1n 1u 100u)
rcm cm 0 1t
xcm cm 0 node_cap

xtop vdd vddl 0 x y vref vcmp vout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk cmpout rubec_top

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp
.include node_cap.sp

* The largest step is 0.5 ns because the reset settles with a time constant of
* 1.5 to 3 ns and the residue is read well below 0.1 % FS. A 1 ns cap moved the
* residues by up to 0.004 % FS at tt. KLU gave 0.05425 against 0.0545 % FS at tt in 85 % of the time.
.option klu
.tran 0.1n {tstop} 0 0.5n

.control
save v(vdd) v(vout) v(hold) v(vref) v(cm) v(samp) v(xtop.xcol.rst) v(xtop.xcol.hold)
run

* edges at half of the supply
meas tran vdd_on find v(vdd) at=10n
let gate = v(xtop.xcol.rst) / vdd_on
let adc = v(samp) / vdd_on
let held = v(xtop.xcol.hold) / vdd_on

* node capacitance, 1 uA for 1.001 us
meas tran cm_start find v(cm) at=50n
meas tran cm_end find v(cm) at=1.2u
let cnode = 1u * 1.001u / (cm_end - cm_start)

* output parked by a current through the closed reset
meas tran park_pos find v(vout) at=0.69u
meas tran park_neg find v(vout) at=1.29u
meas tran vref_park find v(vref) at=1.29u

* windows: reset gate falling to hold gate rising, held output read 10 ns after the ADC opens
meas tran t_open0 when gate=0.5 fall=1
meas tran t_open1 when gate=0.5 fall=2
meas tran t_open2 when gate=0.5 fall=3
meas tran t_open3 when gate=0.5 fall=4
meas tran t_open4 when gate=0.5 fall=5
meas tran t_open5 when gate=0.5 fall=6
meas tran t_open6 when gate=0.5 fall=7
meas tran t_open7 when gate=0.5 fall=8
meas tran t_open9 when gate=0.5 fall=10
meas tran t_close5 when gate=0.5 rise=5
meas tran t_adc0 when adc=0.5 fall=1
meas tran t_end0 when held=0.5 rise=1
meas tran t_adc1 when adc=0.5 fall=2
meas tran t_end1 when held=0.5 rise=2
meas tran t_adc2 when adc=0.5 fall=3
meas tran t_end2 when held=0.5 rise=3
meas tran t_adc3 when adc=0.5 fall=4
meas tran t_end3 when held=0.5 rise=4
meas tran t_adc4 when adc=0.5 fall=5
meas tran t_end4 when held=0.5 rise=5
meas tran t_adc5 when adc=0.5 fall=6
meas tran t_end5 when held=0.5 rise=6
meas tran t_adc6 when adc=0.5 fall=7
meas tran t_end6 when held=0.5 rise=7
meas tran t_adc7 when adc=0.5 fall=8
meas tran t_end7 when held=0.5 rise=8
meas tran t_adc9 when adc=0.5 fall=10
meas tran t_end9 when held=0.5 rise=10
let t_read0 = t_adc0 + 10n
let t_read1 = t_adc1 + 10n
let t_read2 = t_adc2 + 10n
let t_read3 = t_adc3 + 10n
let t_read4 = t_adc4 + 10n
let t_read5 = t_adc5 + 10n
let t_read6 = t_adc6 + 10n
let t_read7 = t_adc7 + 10n
let t_read9 = t_adc9 + 10n
meas tran hold0 find v(hold) at=t_read0
meas tran hold1 find v(hold) at=t_read1
meas tran hold2 find v(hold) at=t_read2
meas tran hold3 find v(hold) at=t_read3
meas tran hold4 find v(hold) at=t_read4
meas tran hold5 find v(hold) at=t_read5
meas tran hold6 find v(hold) at=t_read6
meas tran hold7 find v(hold) at=t_read7
meas tran hold9 find v(hold) at=t_read9
meas tran vref_w find v(vref) at=t_read7

* pedestal of the reset opening, 0 uA window
let t_before = t_open3 - 3n
let t_after = t_open3 + 5n
meas tran vout_before find v(vout) at=t_before
meas tran vout_after find v(vout) at=t_after

* error against -Ix*T/C
* Each window's error is taken less that of the same window after a long
* reset. That removes what every window shows (the conveyor's lag, the node
* capacitance that the copy misses and the late start of the current, 12 to
* 16 % FS here) and leaves what the short reset and the previous window left.
let error0 = hold0 - vref_w + 10u * (t_end0 - t_open0) / cnode
let error1 = hold1 - vref_w - 10u * (t_end1 - t_open1) / cnode
let error2 = hold2 - vref_w + 20u * (t_end2 - t_open2) / cnode
let error3 = hold3 - vref_w
let error4 = hold4 - vref_w + 10u * (t_end4 - t_open4) / cnode
let error5 = hold5 - vref_w - 10u * (t_end5 - t_open5) / cnode
let error6 = hold6 - vref_w + 20u * (t_end6 - t_open6) / cnode
let error7 = hold7 - vref_w
let error9 = hold9 - vref_w
let residues = vector(3)
let residues[0] = error5 - error1
let residues[1] = error6 - error2
let residues[2] = error7 - error3

* figures
let cnode_pf = cnode * 1e12
let window_ns = (t_end5 - t_open5) * 1e9
let reset_ns = (t_open5 - t_close5) * 1e9
let ideal_err_pct = 100 / 0.8 * max(abs(error5), abs(error7))
let repeat_err_pct = 100 / 0.8 * (error4 - error0)
let residue_fs_pct = 100 / 0.8 * residues[0]
let residue_clip_pct = 100 / 0.8 * residues[1]
let residue_over_pct = 100 / 0.8 * residues[2]
let recovery_err_pct = 100 / 0.8 * vecmax(abs(residues))
let late_adc_pct = 100 / 0.8 * (error9 - error3)
let pedestal_mv = (vout_after - vout_before) * 1e3
let park_pos_mv = (park_pos - vref_park) * 1e3
let park_neg_mv = (park_neg - vref_park) * 1e3
echo "cnode_pf = $&cnode_pf"
echo "window_ns = $&window_ns"
echo "reset_ns = $&reset_ns"
echo "ideal_err_pct = $&ideal_err_pct"
echo "repeat_err_pct = $&repeat_err_pct"
echo "residue_fs_pct = $&residue_fs_pct"
echo "residue_clip_pct = $&residue_clip_pct"
echo "residue_over_pct = $&residue_over_pct"
echo "late_adc_pct = $&late_adc_pct"
echo "pedestal_mv = $&pedestal_mv"
echo "park_pos_mv = $&park_pos_mv"
echo "park_neg_mv = $&park_neg_mv"
echo "recovery_err_pct = $&recovery_err_pct"
.endc
.end
