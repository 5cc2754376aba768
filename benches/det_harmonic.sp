det_harmonic: detector trip shift from a third harmonic on the primary
.param vdd=2.0 vdig=1.2
.param amp=1.2 f0=2.45e9 iref=9.58u
.options method=gear reltol=1e-4
.include ../spice/gigtune_bias.spice
.include ../spice/gigtune_det.spice

VST vstore 0 {vdd}
VDG vdig 0 {vdig}
VPD pdsrc 0 0
RPD pdsrc pd 1k

XB pd vstore 0 ib1 ib2 ib3 ibc vb bn bp gigtune_bias
* comparator input mirror on the 1.2 V rail
XMC ibc ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2

* trim current with its shunt
IREF 0 iref1 {iref}
RREF iref1 0 1meg

* carrier at A
VA1 pa1 mid1 SIN(0 {amp} {f0})
VB1 na1 mid1 SIN(0 {-amp} {f0})
VM1 mid1 0 {vdd/2}
RA1 pa1 pp1 5
RB1 na1 pn1 5
XD1 pp1 pn1 iref1 ib1 vb vstore 0 det1 ref1 pd gigtune_det

* carrier at 1.05 A
VA2 pa2 mid2 SIN(0 {1.05*amp} {f0})
VB2 na2 mid2 SIN(0 {-1.05*amp} {f0})
VM2 mid2 0 {vdd/2}
RA2 pa2 pp2 5
RB2 na2 pn2 5
XD2 pp2 pn2 iref2 ib2 vb vstore 0 det2 ref2 pd gigtune_det
RI2 iref2 0 1meg

* carrier at A with a third harmonic at half its amplitude, square-wave phase
VA3 pa3 h3p SIN(0 {amp} {f0})
VH3 h3p mid3 SIN(0 {0.5*amp} {3*f0})
VB3 na3 h3n SIN(0 {-amp} {f0})
VH4 h3n mid3 SIN(0 {-0.5*amp} {3*f0})
VM3 mid3 0 {vdd/2}
RA3 pa3 pp3 5
RB3 na3 pn3 5
XD3 pp3 pn3 iref3 ib3 vb vstore 0 det3 ref3 pd gigtune_det
RI3 iref3 0 1meg

.save v(det1) v(det2) v(det3) v(ref1)
.tran 2p 60n 0 5p

.meas tran det_v avg v(det1) from=50n to=60n
.meas tran det_a105 avg v(det2) from=50n to=60n
.meas tran det_h3 avg v(det3) from=50n to=60n
.meas tran ref_v avg v(ref1) from=50n to=60n
.meas tran slope_mv_db param='(det_a105-det_v)/(20*log10(1.05))*1e3'
.meas tran trip_shift_db param='-(det_h3-det_v)*1e3/slope_mv_db'
.end
