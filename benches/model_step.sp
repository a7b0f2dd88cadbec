* RUBEC model: conveyor step response at +-2 and +-8 uA

.param istep=2u
vdd vdd 0 {vdd}
vss vss 0 0

* Y and VREF through 100 Ohm
vy vys 0 1.5
ry vys y 100
vref vrefs 0 1.5
rref vrefs vref 100

* bitline model returned to VY, stepping at 10 ns with a 1 ns edge
ibl vys x pwl(0 0 10n 0 11n {istep})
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

.control
set wr_singlescale
set wr_vecnames
save i(vzs)
foreach amplitude -8u -2u 2u 8u
  alterparam istep = $amplitude
  reset
  tran 0.05n 130n 0 0.25n
  let iz = -i(vzs)
  wrdata model_step_$amplitude iz
  destroy all
end
.endc

.end
