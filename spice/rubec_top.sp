* RUBEC top: shared bias and one column
.subckt rubec_top VDD VDDL VSS X Y VREF VCMP VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INTRST INTHOLD CMPCLK CMPOUT
xbias VDD VSS IB1 IB2 rubec_bias
xcol VDD VDDL VSS X Y VREF VCMP VOUT IB1 IB2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INTRST INTHOLD CMPCLK CMPOUT rubec_column
.ends rubec_top
