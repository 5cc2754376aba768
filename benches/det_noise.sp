det_noise: detector and comparator noise at the comparator input, an estimate from .noise
.param vdd=2.0 vdig=1.2
.param amp=1.2 f0=2.45e9 iref=9.58u
.options method=gear reltol=1e-4
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_det.spice
.include ../spice/gigtune_cmp.spice

* KLU breaks .noise
.options sparse

VST vstore 0 {vdd}
VDG vdig 0 {vdig}
VPD pdsrc 0 0
RPD pdsrc pd 1k
XB pd vstore 0 ib1 ib2 ib3 ibc vb bn bp gigtune_bias

* detector slope at the trip amplitude, from two carriers 5 % apart
VA1 pa1 mid1 SIN(0 {amp} {f0})
VB1 na1 mid1 SIN(0 {-amp} {f0})
VM1 mid1 0 {vdd/2}
RA1 pa1 pp1 5
RB1 na1 pn1 5
IREF1 0 iref1 {iref}
RREF1 iref1 0 1meg
XD1 pp1 pn1 iref1 ib1 vb vstore 0 det1 ref1 pd gigtune_det
VA2 pa2 mid2 SIN(0 {1.05*amp} {f0})
VB2 na2 mid2 SIN(0 {-1.05*amp} {f0})
VM2 mid2 0 {vdd/2}
RA2 pa2 pp2 5
RB2 na2 pn2 5
IREF2 0 iref2 {iref}
RREF2 iref2 0 1meg
XD2 pp2 pn2 iref2 ib2 vb vstore 0 det2 ref2 pd gigtune_det

* noise copy: detector into the comparator, primary at its mean
* With no carrier DET sits far below its level at the trip, so VSD lifts both comparator
* inputs to the trip level found by the transient, and VAC then balances REF against DET, so
* that the preamp sits at the common mode and balance point that it has at the trip.
* ngspice has no periodic noise analysis, so the detector is analysed at its quiescent point
* (followers conducting their bleed current) and the clocked latch is held in reset, as in
* the comparator's own noise bench. The figure is an estimate.
VM3 pp3 0 {vdd/2}
RA3 pp3 pn3 1
IREF3 0 iref3 {iref}
RREF3 iref3 0 1meg noisy=0
XD3 pp3 pn3 iref3 ib3 vb vstore 0 det3 ref3 pd gigtune_det
VSD det3 detc dc 0
VAC ref3 refc dc 0 ac 1
VCK clk_src 0 {vdig}
RCK clk_src clk 100
XCMP refc detc clk ibc vdig 0 cmp gigtune_cmp

.control
tran 2p 60n 0 5p
meas tran det_v avg v(det1) from=50n to=60n
meas tran det_a105 avg v(det2) from=50n to=60n
let slope_mv_db = (det_a105-det_v)/(20*log10(1.05))*1e3
print slope_mv_db
delete all
op
let lift = v(det3)-tran1.det_v
let balance = v(ref3)-v(det3)+lift
alter vsd dc = $&lift
alter vac dc = $&balance
ac dec 20 1k 10g
let gain = mag(v(xcmp.pre_n)-v(xcmp.pre_p))
let a0 = gain[0]
print a0
delete all
noise v(det3,ref3) VAC dec 20 1k 10g
let det_noise_uv = noise2.onoise_total*1e6
print det_noise_uv
delete all
noise v(xcmp.pre_n,xcmp.pre_p) VAC dec 20 1k 10g
let noise_total_uv = noise4.onoise_total*1e6/ac1.a0
let noise_6sigma_db = 6*noise_total_uv*1e-3/tran1.slope_mv_db
print noise_total_uv noise_6sigma_db
.endc
.end
