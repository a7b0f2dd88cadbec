RUBEC StrongARM comparator alone, trip point by bisection

.param vos=0
.param vcmp=1.48

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* INN from the bench reference, INP from the integrating node
VN inns 0 {vcmp}
RN inns inn 100
VP inps 0 {vcmp+vos}
RP inps inp 10k
XCAP inp 0 node_cap

* strobe from the level shifter, rising at 100 ns and 500 ns
VCLK clks 0 pulse(0 {vdd} 100n 1n 1n 200n 400n)
RCLK clks clk 50

XCOMP vdd 0 inp inn clk out rubec_comp

* next stage, the down shifter's input inverter as kit devices on VDDL
XMN1 inb out 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 inb out vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.include node_cap.sp

.control
save out

* OUT high means INP was above INN, so the trip point lies below vos
set low = -0.05
set high = 0.05
set seen_high = 0
set seen_low = 0
repeat 14
  let middle = ($low + $high)/2
  set vos = $&middle
  alterparam vos = $vos
  reset
  tran 1n 650n
  let last = v(out)[length(v(out))-1]
  if last > 1.5
    set high = $vos
    set seen_high = 1
  else
    set low = $vos
    set seen_low = 1
  end
end

* a search that never saw both decisions has no trip point, so it prints no figure
if $seen_high * $seen_low = 1
  let trip = ($low + $high)/2
  let offset_mv = trip*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "comparator never flipped within +-50 mV"
end
.endc

.end
