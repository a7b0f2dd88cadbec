* RUBEC model: node capacitance, reset and sampling, the column at -8 and +8 uA, then sampling over the swing
.param vdd=3.3 vddl=1.2
.param dnom=1.5n itest=9.5u
.param tw0=150n tw1=450n tw2=750n tw3=1050n tw4=1350n
.param tw5=1650n tw6=1950n tw7=2250n tw8=2550n tw9=2850n tw10=3150n

* The column comes first, as the bias, conveyor and DAC come first in the other block decks,
* so that a mismatch sample draws the same devices alike in every deck.
xtop vdd vddl 0 x y vref vcmp vout code0 code1 code2 code3 code4 code5 intrst cmpclk cmpout rubec_top

* supplies and references
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vy vyb 0 1.5
ry vyb y 100
vref vrefb 0 1.5
rref vrefb vref 100
vcmp vcmpb 0 1.48
rcmp vcmpb vcmp 100

* integrator reset, high but for 121 ns from each window's start
vrst rstsrc 0 pwl(0 {vddl}
+ {tw0} {vddl} {tw0+1n} 0 {tw0+121n} 0 {tw0+122n} {vddl}
+ {tw1} {vddl} {tw1+1n} 0 {tw1+121n} 0 {tw1+122n} {vddl}
+ {tw2} {vddl} {tw2+1n} 0 {tw2+121n} 0 {tw2+122n} {vddl}
+ {tw3} {vddl} {tw3+1n} 0 {tw3+121n} 0 {tw3+122n} {vddl}
+ {tw4} {vddl} {tw4+1n} 0 {tw4+121n} 0 {tw4+122n} {vddl}
+ {tw5} {vddl} {tw5+1n} 0 {tw5+121n} 0 {tw5+122n} {vddl}
+ {tw6} {vddl} {tw6+1n} 0 {tw6+121n} 0 {tw6+122n} {vddl}
+ {tw7} {vddl} {tw7+1n} 0 {tw7+121n} 0 {tw7+122n} {vddl}
+ {tw8} {vddl} {tw8+1n} 0 {tw8+121n} 0 {tw8+122n} {vddl}
+ {tw9} {vddl} {tw9+1n} 0 {tw9+121n} 0 {tw9+122n} {vddl}
+ {tw10} {vddl} {tw10+1n} 0 {tw10+121n} 0 {tw10+122n} {vddl})
rrst rstsrc intrst 1k

* code 32, comparator idle
vcode5 code5 0 {vddl}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vclk cmpclk 0 0

* ADC load, closed from 150 ns before each window to its end
vsamp sampsrc 0 pwl(0 {vdd}
+ {tw0+dnom+100n} {vdd} {tw0+dnom+101n} 0 {tw1-150n} 0 {tw1-149n} {vdd}
+ {tw1+dnom+100n} {vdd} {tw1+dnom+101n} 0 {tw2-150n} 0 {tw2-149n} {vdd}
+ {tw2+dnom+100n} {vdd} {tw2+dnom+101n} 0 {tw3-150n} 0 {tw3-149n} {vdd}
+ {tw3+dnom+100n} {vdd} {tw3+dnom+101n} 0 {tw4-150n} 0 {tw4-149n} {vdd}
+ {tw4+dnom+100n} {vdd} {tw4+dnom+101n} 0 {tw5-150n} 0 {tw5-149n} {vdd}
+ {tw5+dnom+100n} {vdd} {tw5+dnom+101n} 0 {tw6-150n} 0 {tw6-149n} {vdd}
+ {tw6+dnom+100n} {vdd} {tw6+dnom+101n} 0 {tw7-150n} 0 {tw7-149n} {vdd}
+ {tw7+dnom+100n} {vdd} {tw7+dnom+101n} 0 {tw8-150n} 0 {tw8-149n} {vdd}
+ {tw8+dnom+100n} {vdd} {tw8+dnom+101n} 0 {tw9-150n} 0 {tw9-149n} {vdd}
+ {tw9+dnom+100n} {vdd} {tw9+dnom+101n} 0 {tw10-150n} 0 {tw10-149n} {vdd}
+ {tw10+dnom+100n} {vdd} {tw10+dnom+101n} 0)
bsampb sampbsrc 0 v = {vdd} - v(sampsrc)
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

* node test current: none in window 0, out of the node in window 1, into it in window 2,
* then 2.5, 5 and 7.5 uA out of and into it in windows 5 to 10
itest vout 0 pwl(0 0
+ {tw1+dnom} 0 {tw1+dnom+1n} {itest} {tw1+dnom+105n} {itest} {tw1+dnom+106n} 0
+ {tw2+dnom} 0 {tw2+dnom+1n} {-itest} {tw2+dnom+105n} {-itest} {tw2+dnom+106n} 0
+ {tw5+dnom} 0 {tw5+dnom+1n} 2.5u {tw5+dnom+105n} 2.5u {tw5+dnom+106n} 0
+ {tw6+dnom} 0 {tw6+dnom+1n} -2.5u {tw6+dnom+105n} -2.5u {tw6+dnom+106n} 0
+ {tw7+dnom} 0 {tw7+dnom+1n} 5u {tw7+dnom+105n} 5u {tw7+dnom+106n} 0
+ {tw8+dnom} 0 {tw8+dnom+1n} -5u {tw8+dnom+105n} -5u {tw8+dnom+106n} 0
+ {tw9+dnom} 0 {tw9+dnom+1n} 7.5u {tw9+dnom+105n} 7.5u {tw9+dnom+106n} 0
+ {tw10+dnom} 0 {tw10+dnom+1n} -7.5u {tw10+dnom+105n} -7.5u {tw10+dnom+106n} 0)

* bitline model, -8 uA in window 3 and +8 uA in window 4
ibl vyb x pwl(0 0
+ {tw3+dnom} 0 {tw3+dnom+1n} -8u {tw3+dnom+105n} -8u {tw3+dnom+106n} 0
+ {tw4+dnom} 0 {tw4+dnom+1n} 8u {tw4+dnom+105n} 8u {tw4+dnom+106n} 0)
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

* A 1 ns step cap gave the same outputs as 0.25 ns within 0.15 mV in a third of the time.
.tran 0.05n 3.4u 0 1n
.control
save v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.txt v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst)
.endc
.end
