unit_step: gate bias of each newly enabled unit at the decision after its code step
.param vdd=1.5 vdig=1.08
.param f0=2.45e9 tper='1/f0' tstep=80n tfirst=250n tdecide=46.875n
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

* Codes 000, 001, 011, 111: each unit is enabled in turn once the bias cell has settled, as
* the logic's output buffers would set the code at a rising CLK32 edge.
ven0 en0_s 0 pwl(0 0 {tfirst} 0 {tfirst+100p} {vdig})
ven1 en1_s 0 pwl(0 0 {tfirst+tstep} 0 {tfirst+tstep+100p} {vdig})
ven2 en2_s 0 pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+100p} {vdig})
ren0 en0_s en0 200
ren1 en1_s en1 200
ren2 en2_s en2 200
vpd pd_s 0 0
rpd pd_s pd 1k
iiref 0 iref 10u
rshunt iref 0 1meg

xcore rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc
+ gigtune_core
xibc vdig ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save v(xcore.bn) v(xcore.bp) v(xcore.xtmn.xbank.gn0p) v(xcore.xtmn.xbank.gp0p)
+ v(xcore.xtmn.xbank.gn1p) v(xcore.xtmn.xbank.gp1p) v(xcore.xtmn.xbank.gn2p) v(xcore.xtmn.xbank.gp2p)
+ v(vstore_pa)
.tran 10p {tfirst+3*tstep}

* The settled bias of a unit's gates is BN (N) or BP (P) before the step, since R_b carries no
* DC. Each gate is averaged over the carrier period around the decision, 46.9 ns after its step,
* since the logic blanks the tick after a step. Steps are 80 ns apart so that BN and BP have
* recovered from the last one.
.meas tran bn0 avg v(xcore.bn) from={tfirst-5n} to={tfirst}
.meas tran bp0 avg v(xcore.bp) from={tfirst-5n} to={tfirst}
.meas tran bn1 avg v(xcore.bn) from={tfirst+tstep-5n} to={tfirst+tstep}
.meas tran bp1 avg v(xcore.bp) from={tfirst+tstep-5n} to={tfirst+tstep}
.meas tran bn2 avg v(xcore.bn) from={tfirst+2*tstep-5n} to={tfirst+2*tstep}
.meas tran bp2 avg v(xcore.bp) from={tfirst+2*tstep-5n} to={tfirst+2*tstep}
.meas tran vs0 avg v(vstore_pa) from={tfirst-5n} to={tfirst}
.meas tran gn0 avg v(xcore.xtmn.xbank.gn0p) from={tfirst+tdecide-tper/2} to={tfirst+tdecide+tper/2}
.meas tran gp0 avg v(xcore.xtmn.xbank.gp0p) from={tfirst+tdecide-tper/2} to={tfirst+tdecide+tper/2}
.meas tran gn1 avg v(xcore.xtmn.xbank.gn1p) from={tfirst+tstep+tdecide-tper/2} to={tfirst+tstep+tdecide+tper/2}
.meas tran gp1 avg v(xcore.xtmn.xbank.gp1p) from={tfirst+tstep+tdecide-tper/2} to={tfirst+tstep+tdecide+tper/2}
.meas tran gn2 avg v(xcore.xtmn.xbank.gn2p) from={tfirst+2*tstep+tdecide-tper/2} to={tfirst+2*tstep+tdecide+tper/2}
.meas tran gp2 avg v(xcore.xtmn.xbank.gp2p) from={tfirst+2*tstep+tdecide-tper/2} to={tfirst+2*tstep+tdecide+tper/2}

* errors in percent of each gate's bias from its own rail
.meas tran err_n0_pct param='100*abs(gn0-bn0)/bn0'
.meas tran err_p0_pct param='100*abs(gp0-bp0)/(vs0-bp0)'
.meas tran err_n1_pct param='100*abs(gn1-bn1)/bn1'
.meas tran err_p1_pct param='100*abs(gp1-bp1)/(vs0-bp1)'
.meas tran err_n2_pct param='100*abs(gn2-bn2)/bn2'
.meas tran err_p2_pct param='100*abs(gp2-bp2)/(vs0-bp2)'
.meas tran gate_err_pct param='max(max(max(err_n0_pct,err_p0_pct),max(err_n1_pct,err_p1_pct)),max(err_n2_pct,err_p2_pct))'
.end
