* kit_demo: inverter, NMOS mirror and MIM cap for the layout kit proof
.subckt kit_demo VDD VSS IN OUT IREF IOUT CT CB
XMP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2A IOUT IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2B IOUT IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XC1 CT CB cap_cmim w=5u l=5u m=1
.ends kit_demo
