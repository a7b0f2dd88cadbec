RUBEC trim DAC alone, codes 0, 32 and 63 into X held at VY

.param code=32
.param vy=1.5

VDD vdd 0 {vdd}

* IB drawn from the cell by a bench sink with the bias block's output resistance and wiring
IIB ib 0 dc 5u
RIB ib 0 20meg
CIB ib 0 50f

* X held at VY, current into X is positive
VX x 0 {vy}

* code bits at 3.3 V logic levels
VD0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
VD1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
VD5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
VB0 b0s 0 {vdd-vdd*(floor(code/1)-2*floor(code/2))}
VB1 b1s 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2s 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
VB3 b3s 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
VB4 b4s 0 {vdd-vdd*(floor(code/16)-2*floor(code/32))}
VB5 b5s 0 {vdd-vdd*(floor(code/32)-2*floor(code/64))}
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

* vectors die with their plot, so each current is kept in a variable
alterparam code=0
reset
op
set i0 = $&i(VX)

alterparam code=32
reset
op
set i32 = $&i(VX)

alterparam code=63
reset
op
set i63 = $&i(VX)

let current0 = $i0
let current32 = $i32
let current63 = $i63
let range_ua = current63*1e6
if -current0 < current63
  let range_ua = -current0*1e6
end
let lsb_na = (current63 - current0)/63*1e9
let i32_na = current32*1e9
echo "range_ua = $&range_ua"
echo "lsb_na = $&lsb_na"
echo "i32_na = $&i32_na"
.endc

.end
