* RUBEC model: node capacitance, reset and sampling, then the column at -8 and +8 uA
.param vdd=3.3 vddl=1.2
.param dnom=1.5n itest=9.5u
.param tw0=150n tw1=450n tw2=750n tw3=1050n tw4=1350n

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
+ {tw4} {vddl} {tw4+1n} 0 {tw4+121n} 0 {tw4+122n} {vddl})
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
+ {tw4+dnom+100n} {vdd} {tw4+dnom+101n} 0)
bsampb sampbsrc 0 v = {vdd} - v(sampsrc)
rsamp sampsrc samp 1k
rsampb sampbsrc sampb 1k
xadc vdd 0 vout samp sampb hold adc_load

* node test current: none in window 0, out of the node in window 1, into it in window 2
itest vout 0 pwl(0 0
+ {tw1+dnom} 0 {tw1+dnom+1n} {itest} {tw1+dnom+105n} {itest} {tw1+dnom+106n} 0
+ {tw2+dnom} 0 {tw2+dnom+1n} {-itest} {tw2+dnom+105n} {-itest} {tw2+dnom+106n} 0)

* bitline model, -8 uA in window 3 and +8 uA in window 4
ibl vyb x pwl(0 0
+ {tw3+dnom} 0 {tw3+dnom+1n} -8u {tw3+dnom+105n} -8u {tw3+dnom+106n} 0
+ {tw4+dnom} 0 {tw4+dnom+1n} 8u {tw4+dnom+105n} 8u {tw4+dnom+106n} 0)
rbl x vyb 10meg
cbl x vyb 0.5p

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp

* A 1 ns step cap gave the same outputs as 0.25 ns within 0.15 mV in a third of the time.
.tran 0.05n 1.6u 0 1n
.control
save v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.txt v(vout) v(hold) v(vref) v(samp) v(xtop.xcol.rst)
.endc
.end
