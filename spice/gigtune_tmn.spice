* gigtune_tmn: tunable matching network, the bank with its enable level shifters
.subckt gigtune_tmn DN0_P DP0_P DN0_N DP0_N DN1_P DP1_P DN1_N DP1_N DN2_P DP2_P DN2_N DP2_N BN BP
+ EN0 EN1 EN2 VDIG VSTORE_PA VSTORE_AUX VSS OUT_P OUT_N PRI_P PRI_N

* enables to store level, one shifter a unit
xls0 EN0 VDIG VSTORE_AUX VSS ens0 ensb0 gigtune_ls
xls1 EN1 VDIG VSTORE_AUX VSS ens1 ensb1 gigtune_ls
xls2 EN2 VDIG VSTORE_AUX VSS ens2 ensb2 gigtune_ls

* enable wires, about 150 um each at 0.1 fF/um
xcw0 ens0 VSS cparasitic c=15f
xcw1 ens1 VSS cparasitic c=15f
xcw2 ens2 VSS cparasitic c=15f
xcw3 ensb0 VSS cparasitic c=15f
xcw4 ensb1 VSS cparasitic c=15f
xcw5 ensb2 VSS cparasitic c=15f

xbank DN0_P DP0_P DN0_N DP0_N DN1_P DP1_P DN1_N DP1_N DN2_P DP2_P DN2_N DP2_N BN BP
+ ens0 ens1 ens2 ensb0 ensb1 ensb2 OUT_P OUT_N PRI_P PRI_N VSTORE_PA VSS gigtune_bank
.ends
