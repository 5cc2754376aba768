* gigtune_core: the store-side analog core with its lv gate drive
.subckt gigtune_core RFIN_P RFIN_N EN0 EN1 EN2 PD IREF VDIG VDIG_DRV VSTORE_PA VSTORE_AUX VSS
+ PRI_P PRI_N DET REF IBC

* power-down to store level
xlspd PD VDIG VSTORE_AUX VSS pds pdsb gigtune_ls
xbias pds VSTORE_AUX VSS ib1 ib2 ib3 IBC vb bn bp gigtune_bias

* gate drive on the 1.2 V rail
xdrv RFIN_P RFIN_N EN0 EN1 EN2 PD VDIG_DRV VSS dnf_p dpf_p dnf_n dpf_n
+ dn0_p dp0_p dn0_n dp0_n dn1_p dp1_p dn1_n dp1_n dn2_p dp2_p dn2_n dp2_n gigtune_drv

* stage and network
xpa dnf_p dpf_p dnf_n dpf_n bn bp pdsb pds VSTORE_PA VSS out_p out_n gigtune_pa
xtmn dn0_p dp0_p dn0_n dp0_n dn1_p dp1_p dn1_n dp1_n dn2_p dp2_p dn2_n dp2_n bn bp
+ EN0 EN1 EN2 VDIG VSTORE_PA VSTORE_AUX VSS out_p out_n PRI_P PRI_N gigtune_tmn

* level sensing
xdet PRI_P PRI_N IREF ib1 vb VSTORE_AUX VSS DET REF pds gigtune_det

* supply decoupling
* The pins come through about 1 nH of bond wire, which is 31 ohm at the stage's 4.9 GHz
* supply ripple, so the stage and the drive chain carry their own charge reservoirs.
XCDPA VSTORE_PA VSS cap_cmim w=258u l=258u            ; 100 pF
XCDDRV VDIG_DRV VSS cap_cmim w=316u l=316u            ; 150 pF

* detector outputs run about 200 um to the comparator
xcw1 DET VSS cparasitic c=20f
xcw2 REF VSS cparasitic c=20f
.ends
