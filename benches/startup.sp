* rubec bias start-up on a supply ramp

.param ramp=100n
.param tstop={ramp + 20u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

xbias vdd vss ib1 ib2 rubec_bias

* column loads
xload1 ib1 ib1 vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2 ib2 ib2 vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The step cap of tstop/400 keeps the 1 ms ramp to a few hundred points.
.save @n.xbias.xmn1.nsg13_hv_nmos[ids] @n.xbias.xms1.nsg13_hv_pmos[ids]
.tran 10n {tstop} 0 {tstop/400}

.control
run

* reference diode current at the last point, 20 us after the ramp
let iref = @n.xbias.xmn1.nsg13_hv_nmos[ids]
let iref_ua = iref[length(iref) - 1] * 1e6
echo "iref_ua = $&iref_ua"

* current that the start-up pull-up still draws once the loop runs
let ipull = @n.xbias.xms1.nsg13_hv_pmos[ids]
let pullup_ua = abs(ipull[length(ipull) - 1]) * 1e6
echo "pullup_ua = $&pullup_ua"
.endc

.end
