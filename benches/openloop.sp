gigtune core open loop, every code at the corner supply
.param vdd=2.0 vdig=1.2
.param f0=2.45e9 tper='1/f0' tstart=30n twin='12*tper'

* slot lengths and the decision instant
* Each slot is one CLK32 tick, because a code step's power takes about 30 ns to settle at ss. The
* 011 slot is two ticks, as long as the loop holds a code before its first decision, so that
* its DET gives the slope between 011 and 100. The 100 slot runs 200 ns, because DET has a slow
* tail at ss and needs that long to come within 0.2 mV of its final value.
.param tcode=31.25n thold='2*tcode' tsettle=200n
* The decision is the falling CLK32 edge 1.5 ticks after the edge that sets the code, and the
* code lines follow that edge by 0.3 ns.
.param tdecide='46.875n-0.3n'
.param t001='tstart+tcode' t010='t001+tcode' t011='t010+tcode' t100='t011+thold'
.param t101='t100+tsettle' t110='t101+tcode' t111='t110+tcode' tend='t111+tcode'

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
ven0 en0_s 0 pwl(0 0 {t001} 0 {t001+1n} {vdig} {t010} {vdig} {t010+1n} 0 {t011} 0 {t011+1n} {vdig}
+ {t100} {vdig} {t100+1n} 0 {t101} 0 {t101+1n} {vdig} {t110} {vdig} {t110+1n} 0 {t111} 0 {t111+1n} {vdig})
ven1 en1_s 0 pwl(0 0 {t010} 0 {t010+1n} {vdig} {t100} {vdig} {t100+1n} 0 {t110} 0 {t110+1n} {vdig})
ven2 en2_s 0 pwl(0 0 {t100} 0 {t100+1n} {vdig})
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

* primary current probes
vprip pri_p xfmr_p 0
vprin pri_n xfmr_n 0
xload xfmr_p xfmr_n sec_p sec_n gigtune_xfmr

bpl pl 0 v='(v(sec_p)-v(sec_n))*(v(sec_p)-v(sec_n))/100'
bppri ppri 0 v='v(pri_p,pri_n)*(i(vprip)-i(vprin))/2'
.save v(pl) v(ppri) v(det) i(vspa) i(vsaux) i(vddrv) i(vdig) v(vstore_pa)
.tran 10p {tend}

* each code over its last twelve carrier periods
.meas tran w000 avg v(pl) from={t001-twin} to={t001}
.meas tran w001 avg v(pl) from={t010-twin} to={t010}
.meas tran w010 avg v(pl) from={t011-twin} to={t011}
.meas tran w011 avg v(pl) from={t100-twin} to={t100}
.meas tran w100 avg v(pl) from={t101-twin} to={t101}
.meas tran w101 avg v(pl) from={t110-twin} to={t110}
.meas tran w110 avg v(pl) from={t111-twin} to={t111}
.meas tran w111 avg v(pl) from={tend-twin} to={tend}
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
.meas tran istg avg i(vspa) from={tend-twin} to={tend}
.meas tran iaux avg i(vsaux) from={tend-twin} to={tend}
.meas tran idrv avg i(vddrv) from={tend-twin} to={tend}
.meas tran idig avg i(vdig) from={tend-twin} to={tend}
.meas tran wpri avg v(ppri) from={tend-twin} to={tend}
.meas tran pload_mw param='w111*1e3'
.meas tran pxfmr_mw param='(wpri-w111)*1e3'
.meas tran ppri_mw param='wpri*1e3'
.meas tran pstage_mw param='-istg*vdd*1e3'
.meas tran pdrv_mw param='-idrv*vdd*1e3'
.meas tran paux_mw param='-(iaux+idig)*vdd*1e3'
.meas tran pstore_mw param='-(istg+iaux+idrv+idig)*vdd*1e3'
.meas tran eff111_pct param='100*w111/(-(istg+iaux+idrv+idig)*vdd)'

* stage supply ripple at code 111, at the stage side of the decoupling
.meas tran vpa_max max v(vstore_pa) from={tend-twin} to={tend}
.meas tran vpa_min min v(vstore_pa) from={tend-twin} to={tend}
.meas tran ripple_mv param='(vpa_max-vpa_min)*1e3'

* DET at the decision after the 011 to 100 step, against its settled value
* Positive means that the decision reads low.
.meas tran det011 avg v(det) from={t100-2n} to={t100}
.meas tran det100 avg v(det) from={t101-2n} to={t101}
.meas tran detdec avg v(det) from={t100+tdecide-2*tper} to={t100+tdecide}
.meas tran det_settle_mv param='(det100-detdec)*1e3'
.meas tran det_settle_db param='(det100-detdec)*(p100_dbm-p011_dbm)/(det100-det011)'
.end
