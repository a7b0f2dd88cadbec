* RUBEC level shifters with the trim logic under d_cosim
* By hand: in a new folder put the kit's .spiceinit with set num_threads=1, a link '$root' to the repository and a run.sp of title, corner .lib lines, .temp, .param vdd vddl,
* and includes of sg13g2_stdcell.spice, spice/rubec_ls_up.sp, spice/rubec_ls_dn.sp and this file. Then run SPICE_USERINIT_DIR=$PWD PDK=ihp-sg13g2 ngspice -b run.sp there.

.include trim_io.sp

* Supplies
VVDD vdd 0 {vdd}
VVDDL vddl 0 {vddl}

* Logic inputs, 1.2 V
VCLK clk_src 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
RCLK clk_src clk 100
VRSTN rstn_src 0 pwl(0 0 2u 0 2.001u {vddl})
RRSTN rstn_src rstn 100
VSTART start_src 0 pwl(0 0 3u 0 3.001u {vddl})
RSTART start_src start 100
* one normal-mode window after the trim, between clock edges
VWIN win_src 0 pwl(0 0 37u 0 37.001u {vddl} 37.1u {vddl} 37.101u 0)
RWIN win_src win 100
* clr high, so the window's end resets the integrator as before
VCLR clr 0 {vddl}

* Comparator decision, 3.3 V
* The trim starts at 5.5 us and samples cmp at 9.5, 14.5 ... 34.5 us. The
* pattern 1 0 1 1 0 1 across those samples gives code 45.
VCMP cmp_src 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 17u 0 17.001u {vdd} 27u {vdd} 27.001u 0 32u 0 32.001u {vdd})
RCMP cmp_src cmp_hv 1k
XDN vddl 0 cmp_hv cmp rubec_ls_dn

XTRIM vddl 0 clk rstn start win clr cmp code0 code1 code2 code3 code4 code5 intrst inthold cmpclk busy done rubec_trim_io

* Shifters to 3.3 V loads
XUP0 vdd vddl 0 code0 hv_code0 hv_code0b rubec_ls_up
XUP1 vdd vddl 0 code1 hv_code1 hv_code1b rubec_ls_up
XUP2 vdd vddl 0 code2 hv_code2 hv_code2b rubec_ls_up
XUP3 vdd vddl 0 code3 hv_code3 hv_code3b rubec_ls_up
XUP4 vdd vddl 0 code4 hv_code4 hv_code4b rubec_ls_up
XUP5 vdd vddl 0 code5 hv_code5 hv_code5b rubec_ls_up
XUPRST vdd vddl 0 intrst hv_intrst hv_intrstb rubec_ls_up
XUPHOLD vdd vddl 0 inthold hv_inthold hv_intholdb rubec_ls_up
XUPCLK vdd vddl 0 cmpclk hv_cmpclk hv_cmpclkb rubec_ls_up
XUPBUSY vdd vddl 0 busy hv_busy hv_busyb rubec_ls_up
XUPDONE vdd vddl 0 done hv_done hv_doneb rubec_ls_up

C0 hv_code0 0 20f
C0B hv_code0b 0 20f
C1 hv_code1 0 20f
C1B hv_code1b 0 20f
C2 hv_code2 0 20f
C2B hv_code2b 0 20f
C3 hv_code3 0 20f
C3B hv_code3b 0 20f
C4 hv_code4 0 20f
C4B hv_code4b 0 20f
C5 hv_code5 0 20f
C5B hv_code5b 0 20f
CRST hv_intrst 0 20f
CRSTB hv_intrstb 0 20f
CHOLD hv_inthold 0 20f
CHOLDB hv_intholdb 0 20f
CCLK hv_cmpclk 0 20f
CCLKB hv_cmpclkb 0 20f
CBUSY hv_busy 0 20f
CBUSYB hv_busyb 0 20f
CDONE hv_done 0 20f
CDONEB hv_doneb 0 20f

.control
save hv_code0 hv_code1 hv_code2 hv_code3 hv_code4 hv_code5 hv_done hv_busy hv_intrst hv_cmpclk intrst vdd vddl
tran 10n 38u

* code and status at the end, from the 3.3 V side
let half = v(vdd)[0] / 2
let last = length(time) - 1
let bits = (v(hv_code0)[last] gt half) + 2 * (v(hv_code1)[last] gt half) + 4 * (v(hv_code2)[last] gt half)
let code_final = bits + 8 * (v(hv_code3)[last] gt half) + 16 * (v(hv_code4)[last] gt half) + 32 * (v(hv_code5)[last] gt half)
let done_v = v(hv_done)[last]
echo "code_final = $&code_final"
echo "done_v = $&done_v"

* Preset to an impossible value so that a measure that fails shows.
let ls_up_fall = -1
let ls_up_rise = -1
let window = -1
let trim = -1
let lo = v(vddl)[0] / 2
meas tran ls_up_fall trig v(intrst) val=$&lo fall=1 td=36.8u targ v(hv_intrst) val=$&half fall=1 td=36.8u
meas tran ls_up_rise trig v(intrst) val=$&lo rise=1 td=36.8u targ v(hv_intrst) val=$&half rise=1 td=36.8u
meas tran window trig v(hv_intrst) val=$&half fall=1 td=5u targ v(hv_cmpclk) val=$&half rise=1
meas tran trim trig v(hv_busy) val=$&half rise=1 targ v(hv_busy) val=$&half fall=1
let ls_up_fall_ns = ls_up_fall * 1e9
let ls_up_rise_ns = ls_up_rise * 1e9
let window_us = window * 1e6
let trim_us = trim * 1e6
echo "ls_up_rise_ns = $&ls_up_rise_ns"
echo "ls_up_fall_ns = $&ls_up_fall_ns"
echo "window_us = $&window_us"
echo "trim_us = $&trim_us"
.endc

.end
