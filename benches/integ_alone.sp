RUBEC integrator alone, the reset's pedestal with the steering pair closed and with the hold asserted

* timing
* The reset opens at t1 with HOLD low and at t2 with HOLD high. HOLD rises inside the second
* reset, so its own charge goes out through the closed reset before the reset opens.
.param t1=200n t2=600n

VDD vdd 0 {vdd}

* VREF through 100 Ohm
VREF vrefs 0 1.5
RREF vrefs vref 100

* Z from the conveyor at zero current: its output resistance at tt is 200 MOhm and its Z node 25 fF
IZ vrefs z dc 0
RZ z vrefs 200meg
CZ z 0 25f

* D held by the conveyor's dump followers, 6 kOhm at VY
VD ds 0 1.5
RD ds d 6k

* reset and hold gates at shifter levels, 0.2 ns edges through 50 Ohm
VRST rsts 0 pwl(0 {vdd} {t1} {vdd} {t1+0.2n} 0 {t2-200n} 0 {t2-199.8n} {vdd} {t2} {vdd} {t2+0.2n} 0)
VRSTB rstbs 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2-200n} {vdd} {t2-199.8n} 0 {t2} 0 {t2+0.2n} {vdd})
VHOLD holds 0 pwl(0 0 {t2-150n} 0 {t2-149.8n} {vdd})
VHOLDB holdbs 0 pwl(0 {vdd} {t2-150n} {vdd} {t2-149.8n} 0)
RRST rsts rst 50
RRSTB rstbs rstb 50
RHOLD holds hold 50
RHOLDB holdbs holdb 50

XDUT vdd 0 z d out vref rst rstb hold holdb rubec_integ

* comparator input with its clock low: the pair's gate on OUT, its drain precharged, its tail off
XCMP dp out tail 0 sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTAIL tail 0 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VDP dp 0 {vdd}

* ADC load tracking, as from each reset until the hold in the inl bench
XADCN sample vdd out 0 sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XADCP sample 0 out vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XADCDN sample 0 sample 0 sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XADCDP sample vdd sample vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XADCC sample 0 cap_cmim w=5.72u l=5.72u

.option klu
.tran 0.05n 800n 0 0.5n
.control
save v(out) v(vref)
run

* VOUT against VREF before the first opening, and 100 ns and 180 ns after each opening (t1, t2)
meas tran out_closed find v(out) at=190n
meas tran ref_closed find v(vref) at=190n
meas tran out_run find v(out) at=300n
meas tran ref_run find v(vref) at=300n
meas tran out_run_late find v(out) at=380n
meas tran out_hold find v(out) at=700n
meas tran ref_hold find v(vref) at=700n
meas tran out_hold_late find v(out) at=780n

let closed_mv = (out_closed - ref_closed) * 1e3
let pedestal_run_mv = (out_run - ref_run) * 1e3
let pedestal_hold_mv = (out_hold - ref_hold) * 1e3
let drift_run_uv = (out_run_late - out_run) * 1e6
let drift_hold_uv = (out_hold_late - out_hold) * 1e6
let pedestal_mv = max(abs(pedestal_run_mv), abs(pedestal_hold_mv))
echo "closed_mv = $&closed_mv"
echo "pedestal_run_mv = $&pedestal_run_mv"
echo "pedestal_hold_mv = $&pedestal_hold_mv"
echo "drift_run_uv = $&drift_run_uv"
echo "drift_hold_uv = $&drift_hold_uv"
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
