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
xdut vdd vss y x z ib1 rubec_ccii

* DAC bias input stand-in
xdac ib2 ib2 vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Z held at VREF, Iz sensed as a voltage of 1 V per A
vzs z vref 0
hsense iz 0 vzs 1

* integrating node copy
* sizes must follow XC1 in spice/rubec_integ.sp and the ADC load's capacitor
icharge 0 cnode pulse(0 2u 5n 1n 1n 1u 2u)
rhold cnode vrefs 1g
xcint cnode vss cap_cmim w=27.8u l=27.8u
xcadc cnode vss cap_cmim w=5.72u l=5.72u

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
