* RUBEC power: whole circuit at rest, logic held in reset
.param vdd=3.3 vddl=1.2

* supplies ramp from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

* references and bitline model, ramped with the supplies
vy vyb 0 pwl(0 0 1u 1.5)
ry vyb y 100
vref vrefb 0 pwl(0 0 1u 1.5)
rref vrefb vref 100
vcmp vcmpb 0 pwl(0 0 1u 1.48)
rcmp vcmpb vcmp 100
rbl x vyb 10meg
cbl x vyb 0.5p

* logic at rest: clock stopped, reset asserted
vclk clk 0 0
vrstn rstn 0 0
vstart start 0 0
vwin win 0 0
vclr clr 0 0

* ADC load, switch closed
vsamp samp 0 {vdd}
vsampb sampb 0 0
xadc vdd 0 vout samp sampb hold adc_load

xlogic vddl 0 clk rstn start win clr cmpout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk busy done rubec_trim_io
xtop vdd vddl 0 x y vref vcmp vout code0 code1 code2 code3 code4 code5 intrst inthold cmpclk cmpout rubec_top

.include ../spice/rubec_top.sp
.include ../spice/rubec_column.sp
.include adc_load.sp
.include trim_io.sp

* read after the DAC's reference has settled, about 20 us after power-up
.tran 10n 42u 0 50n
.control
save i(vdd) i(vddl) v(vdd) v(vddl)
run
meas tran idd avg i(vdd) from=40u to=42u
meas tran iddl avg i(vddl) from=40u to=42u
meas tran vdd_rest avg v(vdd) from=40u to=42u
meas tran vddl_rest avg v(vddl) from=40u to=42u
let pq_uw = -(idd * vdd_rest + iddl * vddl_rest) * 1e6
let idd_ua = -idd * 1e6
let iddl_ua = -iddl * 1e6
echo "idd_ua = $&idd_ua"
echo "iddl_ua = $&iddl_ua"
echo "pq_uw = $&pq_uw"
.endc
.end
