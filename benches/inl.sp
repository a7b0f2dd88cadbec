* RUBEC inl: 21 stepped windows held by the column and read from the ADC capacitor
.param vdd=3.3 vddl=1.2

* The column comes first, as in the top, drift and model decks, so that a mismatch
* sample draws its devices alike in each of them.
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
.include inl_stimulus.sp
bbl vyb x i = v(ixlevel)
rbl x vyb 10meg
cbl x vyb 0.5p

* logic-level controls, code 32
brst rstsrc 0 v = v(rstlevel) * {vddl}
rrst rstsrc intrst 1k
bhold holdsrc 0 v = v(holdlevel) * {vddl}
rhold holdsrc inthold 1k
vcode5 code5 0 {vddl}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vclk cmpclk 0 0

* ADC load, closed from each reset until the column holds
bsamp sampsrc 0 v = v(samplevel) * {vdd}
bsampb sampbsrc 0 v = (1 - v(samplevel)) * {vdd}
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp

* Start hint: the comparator's precharged nodes at VDD, as they are with its clock low.
* From ngspice's zero guess, Newton, gmin and source stepping all failed in three of ten
* slow_cold samples, and the transient fallback then left the DAC's unit gate PG at 2.58 V
* instead of 2.0 V, so the windows ran while the trim current was still waking.
.nodeset v(xtop.xcol.xcomp.dp)={vdd} v(xtop.xcol.xcomp.dn)={vdd}
+ v(xtop.xcol.xcomp.xp)={vdd} v(xtop.xcol.xcomp.xn)={vdd}

.option klu
.control
save v(hold) v(vref) v(xtop.xcol.rst) v(xtop.xcol.hold) v(xtop.xcol.xdac.pg)
run
set wr_singlescale
set wr_vecnames
wrdata inl.txt v(hold) v(vref) v(xtop.xcol.rst) v(xtop.xcol.hold) v(xtop.xcol.xdac.pg)
.endc
.end
