* rubec conveyor alone, DC transfer of the drawn cell

vdd vdd 0 {vdd}
vss vss 0 0

* IB drawn from the cell by a bench sink with the bias block's output resistance and wiring
iib ib vss dc 5u
rib ib vss 20meg
cib ib vss 50f

* Y and VREF through 100 Ohm
vy vys 0 1.5
ry vys y 100
vref vrefs 0 1.5
rref vrefs vref 100

* bitline model returned to VY
ibl vys x dc 0
rbl x vys 10meg
cbl x vys 0.5p

xdut vdd vss y x z dump ib rubec_ccii

* Z held at VREF, Iz is the current into Z
vzs z vref 0

.save v(x) i(vzs) i(vdd)

.control
dc ibl -10u 10u 1u
let ix = (vector(21) - 10) * 1u
let iz = -i(vzs)

* gain taken from the Ix = 0 point so that the offset is not read as gain
let iz0 = iz[10]
let gneg = (iz[0,9] - iz0) / ix[0,9]
let gpos = (iz[11,20] - iz0) / ix[11,20]
let gain_min = min(vecmin(gneg), vecmin(gpos))
let gain_max = max(vecmax(gneg), vecmax(gpos))
let x_pp_mv = (vecmax(v(x)) - vecmin(v(x))) * 1e3
let idd_ua = -i(vdd)[10] * 1e6

echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "x_pp_mv = $&x_pp_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
