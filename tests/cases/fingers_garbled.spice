* a transistor line cut short
.subckt fingers OUT GN VSS
X0 OUT GN VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X1 OUT GN sg13_hv_nmos ad=0.76p pd=4.38u w=4u l=0.45u
Cw0 OUT VSS 2.25149e-15
.ends fingers
