gigtune core open loop, every code at the corner supply
.param vdd=2.0 vdig=1.2
.param f0=2.45e9 tper='1/f0' tcode=12n tstart=30n twin='12*tper'
.include ../spice/gigtune_drv.spice
.include ../spice/gigtune_pa.spice
.include ../spice/gigtune_bank.spice
.include ../spice/gigtune_ls.spice
.include ../spice/gigtune_det.spice
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_tmn.spice
.include ../spice/gigtune_core.spice
.include gigtune_xfmr.spice

* supply pins, each through 1 nH and 0.2 ohm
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
brfp rfp_s 0 v={vdig/2*(1-tanh(4.5*cos(2*pi*time/tper)))}
brfn rfn_s 0 v={vdig/2*(1+tanh(4.5*cos(2*pi*time/tper)))}
rrfp rfp_s rfin_p 50
rrfn rfn_s rfin_n 50

* codes 000 to 111 at 1.2 V logic levels, one per slot after the settling start
ven0 en0_s 0 pulse(0 {vdig} {tstart+tcode} 1n 1n {tcode-1n} {2*tcode})
ven1 en1_s 0 pulse(0 {vdig} {tstart+2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
ven2 en2_s 0 pulse(0 {vdig} {tstart+4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
vpd pd_s 0 0
rpd pd_s pd 1k
iiref 0 iref 10u
rshunt iref 0 1meg

xcore rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc
+ gigtune_core
xibc vdig ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2
xload pri_p pri_n sec_p sec_n gigtune_xfmr

bpl pl 0 v='(v(sec_p)-v(sec_n))*(v(sec_p)-v(sec_n))/100'
.save v(pl) i(vspa) i(vsaux) i(vddrv) i(vdig) v(vstore_pa)
.tran 10p {tstart+8*tcode}

* each code over its last twelve carrier periods
.meas tran w000 avg v(pl) from={tstart+1*tcode-twin} to={tstart+1*tcode}
.meas tran w001 avg v(pl) from={tstart+2*tcode-twin} to={tstart+2*tcode}
.meas tran w010 avg v(pl) from={tstart+3*tcode-twin} to={tstart+3*tcode}
.meas tran w011 avg v(pl) from={tstart+4*tcode-twin} to={tstart+4*tcode}
.meas tran w100 avg v(pl) from={tstart+5*tcode-twin} to={tstart+5*tcode}
.meas tran w101 avg v(pl) from={tstart+6*tcode-twin} to={tstart+6*tcode}
.meas tran w110 avg v(pl) from={tstart+7*tcode-twin} to={tstart+7*tcode}
.meas tran w111 avg v(pl) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran p000_dbm param='10*log10(w000/1m)'
.meas tran p001_dbm param='10*log10(w001/1m)'
.meas tran p010_dbm param='10*log10(w010/1m)'
.meas tran p011_dbm param='10*log10(w011/1m)'
.meas tran p100_dbm param='10*log10(w100/1m)'
.meas tran p101_dbm param='10*log10(w101/1m)'
.meas tran p110_dbm param='10*log10(w110/1m)'
.meas tran p111_dbm param='10*log10(w111/1m)'
.meas tran range_db param='p111_dbm-p000_dbm'
.meas tran step_max_db param='max(max(max(abs(p001_dbm-p000_dbm),abs(p010_dbm-p001_dbm)),max(abs(p011_dbm-p010_dbm),abs(p100_dbm-p011_dbm))),max(max(abs(p101_dbm-p100_dbm),abs(p110_dbm-p101_dbm)),abs(p111_dbm-p110_dbm)))'

* code 111: every share of the store power, the rails counted at the store voltage
.meas tran istg avg i(vspa) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran iaux avg i(vsaux) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran idrv avg i(vddrv) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran idig avg i(vdig) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran pstage_mw param='-istg*vdd*1e3'
.meas tran pdrv_mw param='-idrv*vdd*1e3'
.meas tran eff111_pct param='100*w111/(-(istg+iaux+idrv+idig)*vdd)'

* stage supply ripple at code 111, at the stage side of the decoupling
.meas tran vpa_max max v(vstore_pa) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran vpa_min min v(vstore_pa) from={tstart+8*tcode-twin} to={tstart+8*tcode}
.meas tran ripple_mv param='(vpa_max-vpa_min)*1e3'
.end
