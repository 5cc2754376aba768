startup: bias cell from a cold start, released from power-down
.param vdd=2.0 vdig=1.2
.param trel=600n iref=9.58u
.options method=gear reltol=1e-4
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_det.spice

* The released cell is compared with an identical cell that runs from t = 0, so the
* settling band needs no final value from a later measure.

VSM vstore_m 0 {vdd}
VSR vstore_r 0 {vdd}
VSD vstore_d 0 {vdd}
VSDR vstore_dr 0 {vdd}
VDG vdig 0 {vdig}

* released cell
VPD pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0)
RPD pdsrc pd 1k
XB pd vstore_m 0 ib1 ib2 ib3 ibc vb bn bp gigtune_bias
VMC vdig vdm 0
XMC ibc ibc vdm vdig sg13_lv_pmos w=10u l=0.5u ng=2
IREF 0 iref1 {iref}
RREF iref1 0 1meg
VPM pm 0 {vdd/2}
RPP pm pp 5
RPN pm pn 5
XD pp pn iref1 ib1 vb vstore_d 0 det ref pd gigtune_det

* fixed segment's bias lines, 10 pF behind 150 ohm on BN and 22 pF behind 70 ohm on BP,
* connected by a store-level selector when power-down is released
.subckt fixed_lines bn bp en enb vstore vss
XSNP nl enb bn bn sg13_hv_pmos w=800u l=0.4u ng=160
XSNN nl en bn vss sg13_hv_nmos w=80u l=0.45u ng=16
XSNO nl enb vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XSPN pl en bp vss sg13_hv_nmos w=800u l=0.45u ng=160
XSPP pl enb bp vstore sg13_hv_pmos w=200u l=0.4u ng=40
XSPO pl en vstore vstore sg13_hv_pmos w=16u l=0.4u ng=4
XRN nl gn vss rppd w=12u l=5u b=0
XCN gn vss cap_cmim w=66.7u l=100u
XRP pl gp vss rppd w=24u l=3u b=0
XCP gp vstore cap_cmim w=146.7u l=100u
.ends fixed_lines

VEN en 0 PWL(0 0 {trel} 0 {trel+1n} {vdd})
VENB enb 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0)
XLF bn bp en enb vstore_m 0 fixed_lines
VENR enr 0 {vdd}
XLFR bnr bpr enr 0 vstore_r 0 fixed_lines

* reference cell, never powered down
RPDR 0 pdr 1k
XBR pdr vstore_r 0 ibr1 ibr2 ibr3 ibcr vbr bnr bpr gigtune_bias
VRC vdig vdr 0
XMCR ibcr ibcr vdr vdig sg13_lv_pmos w=10u l=0.5u ng=2
IREFR 0 irefr {iref}
RREFR irefr 0 1meg
XDR pp pn irefr ibr1 vbr vstore_dr 0 detr refr pdr gigtune_det

BERR err 0 V='abs(i(VMC)-i(VRC))/max(abs(i(VRC)),1e-6)'
BERN errn 0 V='abs(v(bn)-v(bnr))'
BERP errp 0 V='abs(v(bp)-v(bpr))'

.save v(pd) v(err) v(errn) v(errp) v(bn) v(bp) i(VSM) i(VMC) i(VSD) v(det) v(ref)
.tran 1n 1100n 0 1n uic

.meas tran t_pd when v(pd)='vdd/2' fall=1 td=300n
.meas tran t_ib when v(err)=0.05 cross=last
.meas tran t_bnin when v(errn)=0.02 cross=last
.meas tran t_bpin when v(errp)=0.02 cross=last
.meas tran t_ib_ns param='(t_ib-t_pd)*1e9'
.meas tran t_bn_ns param='(t_bnin-t_pd)*1e9'
.meas tran t_bp_ns param='(t_bpin-t_pd)*1e9'
.meas tran t_bias_ns param='max(t_ib_ns,max(t_bn_ns,t_bp_ns))'
.meas tran bn_v avg v(bn) from=1000n to=1100n
.meas tran bp_v avg v(bp) from=1000n to=1100n
.meas tran ibc_ua avg i(VMC) from=1000n to=1100n
.meas tran istore avg i(VSM) from=1000n to=1100n
.meas tran ipd avg i(VSM) from=400n to=590n
.meas tran ibias_ua param='abs(istore)*1e6'
.meas tran ipd_bias_na param='abs(ipd)*1e9'

* detector load: its own store current and its outputs in power-down and after release
.meas tran idet avg i(VSD) from=1000n to=1100n
.meas tran idetpd avg i(VSD) from=400n to=590n
.meas tran idet_ua param='abs(idet)*1e6'
.meas tran ipd_det_na param='abs(idetpd)*1e9'
.meas tran det_pd_v max v(det) from=400n to=590n
.meas tran ref_pd_v max v(ref) from=400n to=590n
.meas tran det_idle_v avg v(det) from=1000n to=1100n
.meas tran ref_idle_v avg v(ref) from=1000n to=1100n
.end
