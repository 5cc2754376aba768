det_temp: detector against its replica at one amplitude and one trimmed IREF
.param vdd=2.0 vdig=1.2
* iref trims REF onto DET at amp, tt, 27 C
.param amp=1.2 f0=2.45e9 iref=9.36u
.options method=gear reltol=1e-4
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_det.spice

VST vstore 0 {vdd}
VDG vdig 0 {vdig}
VPD pdsrc 0 0
RPD pdsrc pd 1k

XB pd vstore 0 ib1 ib2 ib3 ibc vb bn bp gigtune_bias
XMC ibc ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2

* trim current with its shunt
IREF 0 iref1 {iref}
RREF iref1 0 1meg

* carrier at the trip amplitude
VA1 pa1 mid1 SIN(0 {amp} {f0})
VB1 na1 mid1 SIN(0 {-amp} {f0})
VM1 mid1 0 {vdd/2}
RA1 pa1 pp1 5
RB1 na1 pn1 5
XD1 pp1 pn1 iref1 ib1 vb vstore 0 det1 ref1 pd gigtune_det

* carrier 5 % higher for the slope
VA2 pa2 mid2 SIN(0 {1.05*amp} {f0})
VB2 na2 mid2 SIN(0 {-1.05*amp} {f0})
VM2 mid2 0 {vdd/2}
RA2 pa2 pp2 5
RB2 na2 pn2 5
XD2 pp2 pn2 iref2 ib2 vb vstore 0 det2 ref2 pd gigtune_det
RI2 iref2 0 1meg

.save v(det1) v(det2) v(ref1)
.tran 2p 60n 0 5p

.meas tran det_v avg v(det1) from=50n to=60n
.meas tran det_a105 avg v(det2) from=50n to=60n
.meas tran ref_v avg v(ref1) from=50n to=60n
.meas tran det_minus_ref_mv param='(det_v-ref_v)*1e3'
.meas tran slope_mv_db param='(det_a105-det_v)/(20*log10(1.05))*1e3'
.meas tran trip_err_db param='-det_minus_ref_mv/slope_mv_db'
.end
