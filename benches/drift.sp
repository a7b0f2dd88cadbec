* RUBEC drift: trim code searched at 0 C and at 85 C, offset read at both with the code held
.param vdd=3.3

* Bias, conveyor and DAC come first and in the order of rubec_top, so that a mismatch
* sample draws them alike here and in the top, inl and model decks.
xbias vdd 0 ib1 ib2 rubec_bias
xdut vdd 0 y x z dump ib1 rubec_ccii
xdac vdd 0 x ib2 d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b rubec_dac

* supplies and references
vdd vdd 0 {vdd}
vy vyb 0 1.5
ry vyb y 100
vref vrefb 0 1.5
rref vrefb vref 100

* bitline model at zero input, returned to VY
rbl x vyb 10meg
cbl x vyb 0.5p

* Z held at VREF, Iz is the current into Z
vzs z vref 0

* code lines at the shifters' levels, one code a volt of vcodelevel
vcodelevel codelevel 0 0
bd0 d0 0 v = {vdd} * (floor(v(codelevel) + 0.5) - 2 * floor((v(codelevel) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(codelevel) + 0.5) / 2) - 2 * floor((v(codelevel) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(codelevel) + 0.5) / 4) - 2 * floor((v(codelevel) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(codelevel) + 0.5) / 8) - 2 * floor((v(codelevel) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(codelevel) + 0.5) / 16) - 2 * floor((v(codelevel) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(codelevel) + 0.5) / 32) - 2 * floor((v(codelevel) + 0.5) / 64))
bd0b d0b 0 v = {vdd} - v(d0)
bd1b d1b 0 v = {vdd} - v(d1)
bd2b d2b 0 v = {vdd} - v(d2)
bd3b d3b 0 v = {vdd} - v(d3)
bd4b d4b 0 v = {vdd} - v(d4)
bd5b d5b 0 v = {vdd} - v(d5)

.control
save i(vzs)
set wr_singlescale
set wr_vecnames

* every code at the corner's own temperature, then at 0 C and at 85 C, with the same mismatch draw
dc vcodelevel 0 63 1
let iz = -i(vzs)
wrdata drift_corner.txt iz
option temp=0
dc vcodelevel 0 63 1
let iz = -i(vzs)
wrdata drift_cold.txt iz
option temp=85
dc vcodelevel 0 63 1
let iz = -i(vzs)
wrdata drift_hot.txt iz
.endc
.end
