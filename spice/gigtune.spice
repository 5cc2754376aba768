* gigtune: the whole macro, core, comparator and power-control logic
.subckt gigtune RFIN_P RFIN_N CLK32 PD IREF VDIG VDIG_DRV VSTORE_PA VSTORE_AUX VSS PRI_P PRI_N

xcore RFIN_P RFIN_N en0 en1 en2 PD IREF VDIG VDIG_DRV VSTORE_PA VSTORE_AUX VSS PRI_P PRI_N det ref ibc
+ gigtune_core
xcmp ref det CLK32 ibc VDIG VSS cmp gigtune_cmp
xlogic CLK32 PD cmp en0 en1 en2 VDIG VSS gigtune_logic

* code lines from the logic to the driver and level shifters, about 300 um
xcw0 en0 VSS cparasitic c=30f
xcw1 en1 VSS cparasitic c=30f
xcw2 en2 VSS cparasitic c=30f
.ends
