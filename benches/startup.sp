* rubec bias start-up on a supply ramp

.param ramp=100n
.param tstop={ramp + 20u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

xbias vdd vss ib1 ib2 rubec_bias

* column loads, read through zero sources since the drawn cell's devices have no names to probe
vib1 ib1l ib1 0
xload1 ib1l ib1l vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vib2 ib2l ib2 0
xload2 ib2l ib2l vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The step cap of tstop/400 keeps the 1 ms ramp to a few hundred points.
.save i(vib1) i(vib2)
.tran 10n {tstop} 0 {tstop/400}

.control
run

* IB1, the 1:1 copy of the reference diode, at the last point, 20 us after the ramp
let iref = i(vib1)
let iref_ua = iref[length(iref) - 1] * 1e6
echo "iref_ua = $&iref_ua"

* IB2, the trim DAC's reference
let idac = i(vib2)
let ib2_ua = idac[length(idac) - 1] * 1e6
echo "ib2_ua = $&ib2_ua"
.endc

.end
