* rubec_trim_io: trim logic under d_cosim, with kit buffers on its outputs

.subckt rubec_trim_io VDDL VSS CLK RSTN START WIN CLR CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INTRST INTHOLD CMPCLK BUSY DONE

* Inputs
* One threshold at half of VDDL. A band between in_low and in_high would hand
* Icarus an x on every edge, and 0->x->1 clocks an always_ff block twice.
.model trim_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
ain [CLR CMP WIN START RSTN CLK] [clr_d cmp_d win_d start_d rstn_d clk_d] trim_in

* Logic
* signoff replaces $ROOT with the repository root. A bare ngspice run keeps
* it and lowers its case, so it looks for a link named $root in the run folder.
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rubec_trim_cosim.vvp"] delay=100p
alogic [clr_d cmp_d win_d start_d rstn_d clk_d]
+ [inthold_d done_d busy_d cmpclk_d intrst_d code5_d code4_d code3_d code2_d code1_d code0_d] trim_logic

* Outputs to the kit buffers
.model trim_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=100p t_fall=100p
aout [code0_d code1_d code2_d code3_d code4_d code5_d intrst_d inthold_d cmpclk_d busy_d done_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a intrst_a inthold_a cmpclk_a busy_a done_a] trim_out

XBCODE0 CODE0 code0_a VDDL VSS sg13g2_buf_1
XBCODE1 CODE1 code1_a VDDL VSS sg13g2_buf_1
XBCODE2 CODE2 code2_a VDDL VSS sg13g2_buf_1
XBCODE3 CODE3 code3_a VDDL VSS sg13g2_buf_1
XBCODE4 CODE4 code4_a VDDL VSS sg13g2_buf_1
XBCODE5 CODE5 code5_a VDDL VSS sg13g2_buf_1
XBINTRST INTRST intrst_a VDDL VSS sg13g2_buf_1
XBINTHOLD INTHOLD inthold_a VDDL VSS sg13g2_buf_1
XBCMPCLK CMPCLK cmpclk_a VDDL VSS sg13g2_buf_1
XBBUSY BUSY busy_a VDDL VSS sg13g2_buf_1
XBDONE DONE done_a VDDL VSS sg13g2_buf_1

.ends rubec_trim_io
