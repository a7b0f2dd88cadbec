* RUBEC model: conveyor DC transfer with its supply current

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

* The conveyor's own supply is sensed. Its change with Ix is twice the change of the
* NMOS follower's current, because the PMOS mirror carries that current on both sides.
vsupply vdd vddc 0
xdut vddc vss y x z ib1 rubec_ccii

* trim DAC on X at code 32
xdac vdd vss x ib2 dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo rubec_dac
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* Z held at VREF
vzs z vref 0

.save v(x) i(vzs) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
dc ibl -10u 10u 0.25u
let iz = -i(vzs)
let isupply = i(vsupply)
wrdata model_dc.txt iz isupply v(x)
.endc

.end
