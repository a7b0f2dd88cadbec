* RUBEC column: conveyor, trim DAC, integrator, comparator and shifters
.subckt rubec_column VDD VDDL VSS X Y VREF VCMP VOUT IB1 IB2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INTRST INTHOLD CMPCLK CMPOUT

* signal path
xccii VDD VSS Y X Z DUMP IB1 rubec_ccii
xdac VDD VSS X IB2 D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B rubec_dac
xinteg VDD VSS Z DUMP VOUT VREF RST RSTB HOLD HOLDB rubec_integ
xcomp VDD VSS VOUT VCMP STROBE DECISION rubec_comp

* trim code up
xls0 VDD VDDL VSS CODE0 D0 D0B rubec_ls_up
xls1 VDD VDDL VSS CODE1 D1 D1B rubec_ls_up
xls2 VDD VDDL VSS CODE2 D2 D2B rubec_ls_up
xls3 VDD VDDL VSS CODE3 D3 D3B rubec_ls_up
xls4 VDD VDDL VSS CODE4 D4 D4B rubec_ls_up
xls5 VDD VDDL VSS CODE5 D5 D5B rubec_ls_up

* reset, hold and strobe up, decision down
xlsrst VDD VDDL VSS INTRST RST RSTB rubec_ls_up
xlshold VDD VDDL VSS INTHOLD HOLD HOLDB rubec_ls_up
xlsclk VDD VDDL VSS CMPCLK STROBE STROBEB rubec_ls_up
xlscmp VDDL VSS DECISION CMPOUT rubec_ls_dn

* routes between the drawn cells, estimated: X from the DAC to the conveyor, Z from the conveyor
* to the integrator, and VOUT from the integrator to the comparator and the ADC
cwx X VSS 10f
cwz Z VSS 8f
cwout VOUT VSS 12f
.ends rubec_column
