* rubec conveyor output current noise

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

* trim DAC on X at code 32, its noise conveyed with the signal
xdac vdd vss x ib2 dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo rubec_dac
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* Z held at VREF, Iz sensed as a voltage of 1 V per A
vzs z vref 0
hsense iz 0 vzs 1

* integrating node copy
icharge 0 cnode pulse(0 2u 5n 1n 1n 1u 2u)
rhold cnode vrefs 1g
xcnode cnode vss node_cap
.include node_cap.sp

* The noise runs first. After a control-block save, ngspice has nothing to keep
* for a later .noise and aborts the run.
.control
set wr_singlescale
set wr_vecnames
noise v(iz) ibl dec 20 1k 10g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

save v(cnode)
tran 0.5n 110n
linearize v(cnode)

* C = I t / dV between 25 and 105 ns on the 0.5 ns grid
let vc = v(cnode)
let cnode = 2u * 80n / (vc[210] - vc[50])
let cnode_pf = cnode * 1e12
echo "cnode_pf = $&cnode_pf"
echo "$&cnode" > noise_cnode.txt
.endc

.end
