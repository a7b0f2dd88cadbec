* RUBEC model: node capacitance, reset and hold, the column at -8 and +8 uA, then the end of the window over the swing
.param vdd=3.3 vddl=1.2
.param dnom=1.5n itest=9.5u dhold=100n dadc=110n drst=150n
.param tw0=150n tw1=450n tw2=750n tw3=1050n tw4=1350n tw5=1650n tw6=1950n
.param tw7=2250n tw8=2550n tw9=2850n tw10=3150n tw11=3450n tw12=3750n

* The column comes first, as the bias, conveyor and DAC come first in the other block decks,
* so that a mismatch sample draws the same devices alike in every deck.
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

* windows as the inl bench runs them
* INTRST falls at each window's start and INTHOLD rises 100 ns later. Both return together
* 150 ns after the start, which leaves a 150 ns reset before the next window.
vrst rstsrc 0 pwl(0 {vddl}
+ {tw0} {vddl} {tw0+1n} 0 {tw0+drst} 0 {tw0+drst+1n} {vddl}
+ {tw1} {vddl} {tw1+1n} 0 {tw1+drst} 0 {tw1+drst+1n} {vddl}
+ {tw2} {vddl} {tw2+1n} 0 {tw2+drst} 0 {tw2+drst+1n} {vddl}
+ {tw3} {vddl} {tw3+1n} 0 {tw3+drst} 0 {tw3+drst+1n} {vddl}
+ {tw4} {vddl} {tw4+1n} 0 {tw4+drst} 0 {tw4+drst+1n} {vddl}
+ {tw5} {vddl} {tw5+1n} 0 {tw5+drst} 0 {tw5+drst+1n} {vddl}
+ {tw6} {vddl} {tw6+1n} 0 {tw6+drst} 0 {tw6+drst+1n} {vddl}
+ {tw7} {vddl} {tw7+1n} 0 {tw7+drst} 0 {tw7+drst+1n} {vddl}
+ {tw8} {vddl} {tw8+1n} 0 {tw8+drst} 0 {tw8+drst+1n} {vddl}
+ {tw9} {vddl} {tw9+1n} 0 {tw9+drst} 0 {tw9+drst+1n} {vddl}
+ {tw10} {vddl} {tw10+1n} 0 {tw10+drst} 0 {tw10+drst+1n} {vddl}
+ {tw11} {vddl} {tw11+1n} 0 {tw11+drst} 0 {tw11+drst+1n} {vddl}
+ {tw12} {vddl} {tw12+1n} 0 {tw12+drst} 0 {tw12+drst+1n} {vddl})
rrst rstsrc intrst 1k
vhold holdsrc 0 pwl(0 0
+ {tw0+dhold} 0 {tw0+dhold+1n} {vddl} {tw0+drst} {vddl} {tw0+drst+1n} 0
+ {tw1+dhold} 0 {tw1+dhold+1n} {vddl} {tw1+drst} {vddl} {tw1+drst+1n} 0
+ {tw2+dhold} 0 {tw2+dhold+1n} {vddl} {tw2+drst} {vddl} {tw2+drst+1n} 0
+ {tw3+dhold} 0 {tw3+dhold+1n} {vddl} {tw3+drst} {vddl} {tw3+drst+1n} 0
+ {tw4+dhold} 0 {tw4+dhold+1n} {vddl} {tw4+drst} {vddl} {tw4+drst+1n} 0
+ {tw5+dhold} 0 {tw5+dhold+1n} {vddl} {tw5+drst} {vddl} {tw5+drst+1n} 0
+ {tw6+dhold} 0 {tw6+dhold+1n} {vddl} {tw6+drst} {vddl} {tw6+drst+1n} 0
+ {tw7+dhold} 0 {tw7+dhold+1n} {vddl} {tw7+drst} {vddl} {tw7+drst+1n} 0
+ {tw8+dhold} 0 {tw8+dhold+1n} {vddl} {tw8+drst} {vddl} {tw8+drst+1n} 0
+ {tw9+dhold} 0 {tw9+dhold+1n} {vddl} {tw9+drst} {vddl} {tw9+drst+1n} 0
+ {tw10+dhold} 0 {tw10+dhold+1n} {vddl} {tw10+drst} {vddl} {tw10+drst+1n} 0
+ {tw11+dhold} 0 {tw11+dhold+1n} {vddl} {tw11+drst} {vddl} {tw11+drst+1n} 0
+ {tw12+dhold} 0 {tw12+dhold+1n} {vddl} {tw12+drst} {vddl} {tw12+drst+1n} 0)
rhold holdsrc inthold 1k

* code 32, comparator idle
vcode5 code5 0 {vddl}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vclk cmpclk 0 0

* ADC load, open 10 ns after the hold gate and closed again with the reset
vsamp sampsrc 0 pwl(0 {vdd}
+ {tw0+dnom+dadc} {vdd} {tw0+dnom+dadc+1n} 0 {tw0+drst} 0 {tw0+drst+1n} {vdd}
+ {tw1+dnom+dadc} {vdd} {tw1+dnom+dadc+1n} 0 {tw1+drst} 0 {tw1+drst+1n} {vdd}
+ {tw2+dnom+dadc} {vdd} {tw2+dnom+dadc+1n} 0 {tw2+drst} 0 {tw2+drst+1n} {vdd}
+ {tw3+dnom+dadc} {vdd} {tw3+dnom+dadc+1n} 0 {tw3+drst} 0 {tw3+drst+1n} {vdd}
+ {tw4+dnom+dadc} {vdd} {tw4+dnom+dadc+1n} 0 {tw4+drst} 0 {tw4+drst+1n} {vdd}
+ {tw5+dnom+dadc} {vdd} {tw5+dnom+dadc+1n} 0 {tw5+drst} 0 {tw5+drst+1n} {vdd}
+ {tw6+dnom+dadc} {vdd} {tw6+dnom+dadc+1n} 0 {tw6+drst} 0 {tw6+drst+1n} {vdd}
+ {tw7+dnom+dadc} {vdd} {tw7+dnom+dadc+1n} 0 {tw7+drst} 0 {tw7+drst+1n} {vdd}
+ {tw8+dnom+dadc} {vdd} {tw8+dnom+dadc+1n} 0 {tw8+drst} 0 {tw8+drst+1n} {vdd}
+ {tw9+dnom+dadc} {vdd} {tw9+dnom+dadc+1n} 0 {tw9+drst} 0 {tw9+drst+1n} {vdd}
+ {tw10+dnom+dadc} {vdd} {tw10+dnom+dadc+1n} 0 {tw10+drst} 0 {tw10+drst+1n} {vdd}
+ {tw11+dnom+dadc} {vdd} {tw11+dnom+dadc+1n} 0 {tw11+drst} 0 {tw11+drst+1n} {vdd}
+ {tw12+dnom+dadc} {vdd} {tw12+dnom+dadc+1n} 0 {tw12+drst} 0 {tw12+drst+1n} {vdd})
bsampb sampbsrc 0 v = {vdd} - v(sampsrc)
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

* node test current: none in window 0, out of the node in window 1, into it in window 2
* The hold does not stop a current into VOUT, so the test current falls with INTHOLD's edge,
* before the hold gate crosses, and windows 1 and 2 are read inside the window only.
itest vout 0 pwl(0 0
+ {tw1+dnom} 0 {tw1+dnom+1n} {itest} {tw1+dhold} {itest} {tw1+dhold+1n} 0
+ {tw2+dnom} 0 {tw2+dnom+1n} {-itest} {tw2+dhold} {-itest} {tw2+dhold+1n} 0)

* bitline model: -8 and +8 uA in windows 3 and 4, then 2.5, 5, 7.5 and 10 uA of each sign
* As in the inl bench, the current runs on into the dump node until 5 ns after the ADC opens.
ibl vyb x pwl(0 0
+ {tw3+dnom} 0 {tw3+dnom+1n} -8u {tw3+dnom+dadc+5n} -8u {tw3+dnom+dadc+6n} 0
+ {tw4+dnom} 0 {tw4+dnom+1n} 8u {tw4+dnom+dadc+5n} 8u {tw4+dnom+dadc+6n} 0
+ {tw5+dnom} 0 {tw5+dnom+1n} 2.5u {tw5+dnom+dadc+5n} 2.5u {tw5+dnom+dadc+6n} 0
+ {tw6+dnom} 0 {tw6+dnom+1n} -2.5u {tw6+dnom+dadc+5n} -2.5u {tw6+dnom+dadc+6n} 0
+ {tw7+dnom} 0 {tw7+dnom+1n} 5u {tw7+dnom+dadc+5n} 5u {tw7+dnom+dadc+6n} 0
+ {tw8+dnom} 0 {tw8+dnom+1n} -5u {tw8+dnom+dadc+5n} -5u {tw8+dnom+dadc+6n} 0
+ {tw9+dnom} 0 {tw9+dnom+1n} 7.5u {tw9+dnom+dadc+5n} 7.5u {tw9+dnom+dadc+6n} 0
+ {tw10+dnom} 0 {tw10+dnom+1n} -7.5u {tw10+dnom+dadc+5n} -7.5u {tw10+dnom+dadc+6n} 0
+ {tw11+dnom} 0 {tw11+dnom+1n} 10u {tw11+dnom+dadc+5n} 10u {tw11+dnom+dadc+6n} 0
+ {tw12+dnom} 0 {tw12+dnom+1n} -10u {tw12+dnom+dadc+5n} -10u {tw12+dnom+dadc+6n} 0)
rbl x vyb 10meg
cbl x vyb 0.5p

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp

* start hint, the comparator's precharged nodes with its clock low
* Without it the operating point of slow_cold sample 8 fell back to ngspice's transient ramp, and
* the DAC was still waking through the windows (make mismatch on e7645bc).
.nodeset v(xtop.xcol.xcomp.dp)={vdd} v(xtop.xcol.xcomp.dn)={vdd}
+ v(xtop.xcol.xcomp.xp)={vdd} v(xtop.xcol.xcomp.xn)={vdd}

* A 1 ns step cap gave the same end-of-window curve as 0.25 ns within 0.03 mV at tt, in half the time.
.tran 0.05n 4u 0 1n
.control
save v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst) v(xtop.xcol.hold)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.txt v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst) v(xtop.xcol.hold)
.endc
.end
