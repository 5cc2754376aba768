gigtune store current in power-down
.param vdd=2.5 vdig=1.32 f0=2.45e9
.include ../spice/gigtune_drv.spice
.include ../spice/gigtune_pa.spice
.include ../spice/gigtune_bank.spice
.include ../spice/gigtune_ls.spice
.include ../spice/gigtune_det.spice
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_cmp.spice
.include ../spice/gigtune_tmn.spice
.include ../spice/gigtune_core.spice
.include ../spice/gigtune_logic.spice
.include ../spice/gigtune.spice
.include gigtune_xfmr.spice

* store pins from one source, the rails from another, each pin through 1 nH and 0.2 ohm
vstore vstore 0 {vdd}
lspa vstore vspa_w 1n
rspa vspa_w vstore_pa 0.2
lsaux vstore vsaux_w 1n
rsaux vsaux_w vstore_aux 0.2
vrail vrail 0 {vdig}
ldig vrail vdig_w 1n
rdig vdig_w vdig 0.2
lddrv vrail vddrv_w 1n
rddrv vddrv_w vdig_drv 0.2

* the LO buffer (32 ps from 10 to 90 %, a smooth square wave) and the loop clock keep running
* while the macro is down
brfp rfp_s 0 v={vdig/2*(1-tanh(4.5*cos(2*pi*f0*time)))}
brfn rfn_s 0 v={vdig/2*(1+tanh(4.5*cos(2*pi*f0*time)))}
rrfp rfp_s rfin_p 50
rrfn rfn_s rfin_n 50
vclk clk_s 0 pulse(0 {vdig} 15.625n 1n 1n 14.625n 31.25n)
rclk clk_s clk32 100

* power-down held, rail up
vpd pd_s 0 {vdig}
rpd pd_s pd 1k
iiref 0 iref 12u
rshunt iref 0 1meg

xdut rfin_p rfin_n clk32 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n gigtune
xload pri_p pri_n sec_p sec_n gigtune_xfmr

* Leakage is taken from a transient over whole carrier and clock periods, since a failed
* operating point would become a transient one and could leave a latch undecided.
.options xtrtol=7
.save i(vstore) i(vrail)
.tran 20p 100n
.meas tran istore avg i(vstore) from=37.5n to=100n
.meas tran irail avg i(vrail) from=37.5n to=100n
.meas tran istore_ua param='-istore*1e6'
.meas tran irail_ua param='-irail*1e6'
.end
