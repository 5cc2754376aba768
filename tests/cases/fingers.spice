* switch pair with fingers, in the form of signoff's extracted netlist
.subckt fingers OUT GN GP VSTORE VSS TAP
X0 OUT GN VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X1 VSS GN OUT VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X2 OUT GN VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X3 VSS GN OUT VSS sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X4 OUT GP VSTORE VSTORE sg13_hv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.4u pre_layout=0
X5 VSTORE GP OUT VSTORE sg13_hv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.4u pre_layout=0
X6 OUT GP VSTORE VSTORE sg13_hv_pmos ad=1.02p pd=6.68u
+ as=0.57p ps=3.38u w=3u l=0.4u pre_layout=0
X7 TAP GN VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X8 OUT GN VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.9u pre_layout=0
X9 OUT VSS cap_cmim l=9.66u w=9.66u
X10 TAP OUT VSS rppd l=2u w=2.22u b=0
Cw0 OUT VSS 2.25149e-15
Cw1 GN OUT 1.01465e-15
Cw2 GP VSTORE 1.77914e-15
.ends fingers
