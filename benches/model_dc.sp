* RUBEC model: conveyor DC transfer

vdd vdd 0 {vdd}
vss vss 0 0

* Y and VREF through 100 Ohm
vy vys 0 1.5
ry vys y 100
vref vrefs 0 1.5
rref vrefs vref 100

* bitline model returned to VY
ibl vys x dc 0
rbl x vys 10meg
cbl x vys 0.5p

xbias vdd vss ib1 ib2 rubec_bias
xdut vdd vss y x z dump ib1 rubec_ccii

* trim DAC on X at code 32
xdac vdd vss x ib2 dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo rubec_dac
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* Z held at VREF
vzs z vref 0

.save v(x) i(vzs)

.control
set wr_singlescale
set wr_vecnames
dc ibl -10u 10u 0.25u
let iz = -i(vzs)
wrdata model_dc.txt iz v(x)
.endc

.end
