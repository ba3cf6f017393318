* merge case: fingers written in the form of Magic's netlist of mdac_ota
.subckt pair INP INN OUT VDD VSS
X0 tail INP fa tail sg13_lv_pmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X1 fa INP tail tail sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X2 tail INP fa tail sg13_lv_pmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.2u pre_layout=0
Cw0 fa VSS 4.85875e-15
X3 fa INP tail tail sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.3u pre_layout=0
X4 fa INP tail tail sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2u l=0.2u pre_layout=0
X5 OUT vb VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 VSS vb OUT VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.13u m=2 pre_layout=0
X7 fa OUT cap_cmim l=5.72u w=5.72u
Cw1 OUT INN 2.079e-17
.ends pair
