* rubec_ls_dn: 3.3 V to 1.2 V level shifter

.subckt rubec_ls_dn VDDL VSS IN OUT

* hv inverter on VDDL, gate takes the 3.3 V signal
* The PMOS has only VDDL of gate drive, so it is made wider than the NMOS,
* which sees the full 3.3 V.
XMN1 INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lv inverter on VDDL
XMN2 OUT INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 OUT INB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends rubec_ls_dn
