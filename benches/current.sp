gigtune auxiliary supply current in operation
.param vdd=2.0 vdig=1.2 f0=2.45e9
.include ../spice/gigtune_drv.spice
.include ../spice/gigtune_pa.spice
.include ../spice/gigtune_bank.spice
.include ../spice/gigtune_ls.spice
.include ../spice/gigtune_det.spice
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_cmp.spice
.include ../spice/gigtune_tmn.spice
.include ../spice/gigtune_core.spice
.include gigtune_xfmr.spice

* supply pins apart, so the auxiliary pin and the logic rail are read alone
vspa vspa_s 0 {vdd}
lspa vspa_s vspa_w 1n
rspa vspa_w vstore_pa 0.2
vsaux vsaux_s 0 {vdd}
lsaux vsaux_s vsaux_w 1n
rsaux vsaux_w vstore_aux 0.2
vddrv vddrv_s 0 {vdig}
lddrv vddrv_s vddrv_w 1n
rddrv vddrv_w vdig_drv 0.2
vdig vdig_s 0 {vdig}
ldig vdig_s vdig_w 1n
rdig vdig_w vdig 0.2

* carrier from the LO buffer on the 1.2 V rail, 32 ps from 10 to 90 %, a smooth square wave as in
* the loop bench (no breakpoints)
brfp rfp_s 0 v={vdig/2*(1-tanh(4.5*cos(2*pi*f0*time)))}
brfn rfn_s 0 v={vdig/2*(1+tanh(4.5*cos(2*pi*f0*time)))}
rrfp rfp_s rfin_p 50
rrfn rfn_s rfin_n 50
vclk clk_s 0 pulse(0 {vdig} 15.625n 1n 1n 14.625n 31.25n)
rclk clk_s clk32 100

* running at code 100, near the trip at 2.0 V
vpd pd_s 0 0
rpd pd_s pd 1k
ven0 en0_s 0 0
ven1 en1_s 0 0
ven2 en2_s 0 {vdig}
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
iiref 0 iref 12u
rshunt iref 0 1meg

* The comparator has its own rail pin here, so its share of VDIG is read without the logic.
xcore rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc
+ gigtune_core
xcmp ref det clk32 ibc vdig 0 cmp gigtune_cmp
xcw1 cmp 0 cparasitic c=10f
xload pri_p pri_n sec_p sec_n gigtune_xfmr

* two whole clock periods after the bias and detector settle
.save i(vsaux) i(vdig)
.tran 10p 100n
.meas tran iaux avg i(vsaux) from=37.5n to=100n
.meas tran irail avg i(vdig) from=37.5n to=100n
.meas tran iaux_store_ua param='-iaux*1e6'
.meas tran iaux_rail_ua param='-irail*1e6'
.meas tran iaux_ua param='-(iaux+irail)*1e6'
.end
