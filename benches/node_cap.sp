* Copy of the integrating node's capacitors, charged from a bench current to measure C at each corner

.subckt node_cap A VSS

* These must match XC1 in spice/rubec_integ.sp and XC1 in benches/adc_load.sp exactly.
XC1 A VSS cap_cmim w=27.38u l=27.38u
XC2 A VSS cap_cmim w=5.72u l=5.72u

.ends node_cap
