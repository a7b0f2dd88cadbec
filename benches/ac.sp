* rubec conveyor current gain bandwidth

vdd vdd 0 {vdd}
vss vss 0 0

* Y and VREF through 100 Ohm
vy vys 0 1.5
ry vys y 100
vref vrefs 0 1.5
rref vrefs vref 100

* bitline model returned to VY
ibl vys x dc 0 ac 1
rbl x vys 10meg
cbl x vys 0.5p

xbias vdd vss ib1 ib2 rubec_bias
xdut vdd vss y x z dump ib1 rubec_ccii

* trim DAC on X at code 32
xdac vdd vss x ib2 dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo rubec_dac
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* Z held at VREF, Iz is the current into Z
vzs z vref 0

.save i(vzs)

.control
ac dec 20 1k 10g
let gain = mag(i(vzs))
let edge = gain[0] / sqrt(2)

* first fall through -3 dB, interpolated in log frequency
* f3db stays 0 if the gain never falls that far, which fails the row rather than passing it
let freq = frequency
let f3db = 0
let k = 1
while k < length(gain)
  if gain[k] < edge
    let ratio = (gain[k - 1] - edge) / (gain[k - 1] - gain[k])
    let f3db = real(freq[k - 1]) * (real(freq[k]) / real(freq[k - 1])) ^ ratio
    break
  end
  let k = k + 1
end
let bw_mhz = f3db / 1e6
echo "bw_mhz = $&bw_mhz"
.endc

.end
