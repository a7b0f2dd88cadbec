* RUBEC hold: VOUT held after windows at +10, 0 and -10 uA with the bitline current still on
.param vdd=3.3 vddl=1.2

* timing
* Each window gets a 150 ns reset and 100 ns of win, then holds for thold. VOUT is read
* 10 ns and 2.01 us after the hold gate rises, and the current stops only after that.
.param tset=0.5u treset=150n twin=100n thold=2.1u
.param period={treset+twin+thold}
.param f0={tset} f1={f0+period} f2={f1+period}
.param tstop={f2+twin+thold}

* The column comes first, as in the other column decks, so that a mismatch sample
* draws its devices alike in each of them.
xtop vdd vddl 0 x y vref vcmp vout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk cmpout rubec_top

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
* The current steps 3 ns after INTRST falls, once the reset gate has opened at every corner.
ibl vyb x pwl(0 0
+ {f0+3n} 0 {f0+4n} 10u {f0+twin+2.02u} 10u {f0+twin+2.021u} 0
+ {f2+3n} 0 {f2+4n} -10u {f2+twin+2.02u} -10u {f2+twin+2.021u} 0)
rbl x vyb 10meg
cbl x vyb 0.5p

* reset and hold at logic level, code 32
vrst rstsrc 0 pwl(0 {vddl} {f0} {vddl} {f0+1n} 0
+ {f1-treset} 0 {f1-treset+1n} {vddl} {f1} {vddl} {f1+1n} 0
+ {f2-treset} 0 {f2-treset+1n} {vddl} {f2} {vddl} {f2+1n} 0)
rrst rstsrc intrst 1k
vhold holdsrc 0 pwl(0 0 {f0+twin} 0 {f0+twin+1n} {vddl}
+ {f1-treset} {vddl} {f1-treset+1n} 0 {f1+twin} 0 {f1+twin+1n} {vddl}
+ {f2-treset} {vddl} {f2-treset+1n} 0 {f2+twin} 0 {f2+twin+1n} {vddl})
rhold holdsrc inthold 1k
vcode5 code5 0 {vddl}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vclk cmpclk 0 0

* ADC load, tracking throughout
* The switch stays closed, so its 50 fF and its leakage are part of the held node.
vsamp samp 0 {vdd}
vsampb sampb 0 0
xadc vdd 0 vout samp sampb hold adc_load

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp

* start hint, the comparator's precharged nodes with its clock low
.nodeset v(xtop.xcol.xcomp.dp)={vdd} v(xtop.xcol.xcomp.dn)={vdd}
+ v(xtop.xcol.xcomp.xp)={vdd} v(xtop.xcol.xcomp.xn)={vdd}

* A 2 ns cap, as in the inl bench. The held node moves by microvolts, so the reads need
* the edges resolved, not the quiet stretches.
.option klu
.tran 0.5n {tstop} 0 2n
.control
save v(vdd) v(vout) v(vref) v(xtop.xcol.hold)
run

* hold gate edges at half of the supply
meas tran vdd_on find v(vdd) at=10n
let gate = v(xtop.xcol.hold) / vdd_on
meas tran t_end0 when gate=0.5 rise=1
meas tran t_end1 when gate=0.5 rise=2
meas tran t_end2 when gate=0.5 rise=3

* VOUT 10 ns and 2.01 us after each window's end
let t_early0 = t_end0 + 10n
let t_early1 = t_end1 + 10n
let t_early2 = t_end2 + 10n
let t_late0 = t_end0 + 2.01u
let t_late1 = t_end1 + 2.01u
let t_late2 = t_end2 + 2.01u
meas tran early0 find v(vout) at=t_early0
meas tran early1 find v(vout) at=t_early1
meas tran early2 find v(vout) at=t_early2
meas tran late0 find v(vout) at=t_late0
meas tran late1 find v(vout) at=t_late1
meas tran late2 find v(vout) at=t_late2
meas tran vref0 find v(vref) at=t_early0
meas tran vref1 find v(vref) at=t_early1
meas tran vref2 find v(vref) at=t_early2

* figures
let moves = vector(3)
let moves[0] = abs(late0 - early0)
let moves[1] = abs(late1 - early1)
let moves[2] = abs(late2 - early2)
let hold_err_pct = 100 / 0.8 * vecmax(moves)
let hold_pos_mv = (late0 - early0) * 1e3
let hold_zero_mv = (late1 - early1) * 1e3
let hold_neg_mv = (late2 - early2) * 1e3
let out_pos_v = early0 - vref0
let out_neg_v = early2 - vref2
echo "hold_err_pct = $&hold_err_pct"
echo "hold_pos_mv = $&hold_pos_mv"
echo "hold_zero_mv = $&hold_zero_mv"
echo "hold_neg_mv = $&hold_neg_mv"
echo "out_pos_v = $&out_pos_v"
echo "out_neg_v = $&out_neg_v"
.endc
.end
