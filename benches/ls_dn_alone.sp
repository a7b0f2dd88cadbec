* rubec down shifter alone, delay from a 3.3 V comparator edge to the 1.2 V logic input

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* IN from the comparator's NOR latch, about 1 kOhm and 0.3 ns edges
vin ins 0 pulse(0 {vdd} 20n 0.3n 0.3n 50n 100n)
rin ins in 1k

xls vddl 0 in out rubec_ls_dn

* one logic input and its wire
cout out 0 2f

.control
save in out vdd vddl
tran 5p 130n

* Preset to an impossible value so that a measure that fails shows.
let rise = -1
let fall = -1
let lo = v(vdd)[0] / 2
let hi = v(vddl)[0] / 2
meas tran rise trig v(in) val=$&lo rise=1 targ v(out) val=$&hi rise=1
meas tran fall trig v(in) val=$&lo fall=1 targ v(out) val=$&hi fall=1
if min(rise, fall) > 0
  let delay_ns = max(rise, fall) * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "a shifter edge was not found"
end
.endc

.end
