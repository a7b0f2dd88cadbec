* rubec up shifter alone, delay from a 1.2 V logic edge to both 3.3 V outputs

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* IN from a logic output, 100 Ohm and 0.1 ns edges
vin ins 0 pulse(0 {vddl} 20n 0.1n 0.1n 50n 100n)
rin ins in 100

xls vdd vddl 0 in out outb rubec_ls_up

* each output drives about 20 fF of switch gates and wiring
cout out 0 20f
coutb outb 0 20f

.control
save in out outb vdd vddl
tran 5p 130n

* Preset to an impossible value so that a measure that fails shows.
let rise = -1
let fall = -1
let rise_b = -1
let fall_b = -1
let lo = v(vddl)[0] / 2
let hi = v(vdd)[0] / 2
meas tran rise trig v(in) val=$&lo rise=1 targ v(out) val=$&hi rise=1
meas tran fall trig v(in) val=$&lo fall=1 targ v(out) val=$&hi fall=1
meas tran rise_b trig v(in) val=$&lo fall=1 targ v(outb) val=$&hi rise=1
meas tran fall_b trig v(in) val=$&lo rise=1 targ v(outb) val=$&hi fall=1
let worst = max(max(rise, fall), max(rise_b, fall_b))
let least = min(min(rise, fall), min(rise_b, fall_b))
if least > 0
  let delay_ns = worst * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "a shifter edge was not found"
end
.endc

.end
