RUBEC trim DAC alone, DNL and monotonicity over all 64 codes into X held at VY

.param vy=1.5

VDD vdd 0 {vdd}

* IB drawn from the cell by a bench sink with the bias block's output resistance and wiring
IIB ib 0 dc 5u
RIB ib 0 20meg
CIB ib 0 50f

* X held at VY, current into X is positive
VX x 0 {vy}

* The code is a swept voltage, and each bit is taken from it at 3.3 V logic levels. The small
* offset inside floor keeps an integer code that lands a hair low on its own bit.
VCODE code 0 0
BD0 d0s 0 v = {vdd} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
BD1 d1s 0 v = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
BD2 d2s 0 v = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
BD3 d3s 0 v = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
BD4 d4s 0 v = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
BD5 d5s 0 v = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
BB0 b0s 0 v = {vdd} - v(d0s)
BB1 b1s 0 v = {vdd} - v(d1s)
BB2 b2s 0 v = {vdd} - v(d2s)
BB3 b3s 0 v = {vdd} - v(d3s)
BB4 b4s 0 v = {vdd} - v(d4s)
BB5 b5s 0 v = {vdd} - v(d5s)
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RD5 d5s d5 1k
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
RB3 b3s b3 1k
RB4 b4s b4 1k
RB5 b5s b5 1k

XDAC vdd 0 x ib d0 d1 d2 d3 d4 d5 b0 b1 b2 b3 b4 b5 rubec_dac

.control
save i(VX)
dc VCODE 0 63 1

* steps against the mean step of this sample, so the DAC's gain is left out
* dnl_msb_lsb is the 31 to 32 step, where every group changes.
let current = i(VX)
let step = current[1,63] - current[0,62]
let lsb = (current[63] - current[0]) / 63
let dnl = step / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let dnl_mean_lsb = mean(abs(dnl))
let dnl_msb_lsb = dnl[31]
let negative_steps = length(step) * mean(step lt 0)
let step_na = lsb * 1e9
echo "dnl_lsb = $&dnl_lsb"
echo "dnl_mean_lsb = $&dnl_mean_lsb"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "negative_steps = $&negative_steps"
echo "step_na = $&step_na"
.endc

.end
