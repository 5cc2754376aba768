bias_loop: loop gain of the BN and BP buffers, no line load and every segment's line load
.param vdd=2.0 vdig=1.2
.include ../spice/gigtune_bias.spice

* Each buffer follows its replica at unity gain, so BN = T/(1+T) VRN. An AC current into
* the replica node gives VRN and BN, and T = H/(1-H) with H = BN/VRN.

VST vstore 0 {vdd}
VPD pd 0 0
VCB vcb 0 1.0

* no line connected
XBE pd vstore 0 ibe1 ibe2 ibe3 vcb vbe bne bpe gigtune_bias
RIE ibe1 0 100k
IANE 0 xbe.vrn DC 0 AC 1u
IAPE 0 xbe.vrp DC 0 AC 1u

* fixed segment and units 0, 1, 2, selector resistance included
XBH pd vstore 0 ibh1 ibh2 ibh3 vcb vbh bnh bph gigtune_bias
RIH ibh1 0 100k
IANH 0 xbh.vrn DC 0 AC 1u
IAPH 0 xbh.vrp DC 0 AC 1u
XRNF bnh gnf 0 rppd w=12u l=6.5u b=0
XCNF gnf 0 cap_cmim w=66.7u l=100u
XRN2 bnh gn2 0 rppd w=6u l=8.9u b=0
XCN2 gn2 0 cap_cmim w=33.3u l=100u
XRN1 bnh gn1 0 rppd w=3u l=8.9u b=0
XCN1 gn1 0 cap_cmim w=16.7u l=100u
XRN0 bnh gn0 0 rppd w=1.5u l=8.9u b=0
XCN0 gn0 0 cap_cmim w=8.3u l=100u
XRPF bph gpf 0 rppd w=24u l=6u b=0
XCPF gpf vstore cap_cmim w=146.7u l=100u
XRP2 bph gp2 0 rppd w=12u l=7.5u b=0
XCP2 gp2 vstore cap_cmim w=76.7u l=100u
XRP1 bph gp1 0 rppd w=6u l=7.5u b=0
XCP1 gp1 vstore cap_cmim w=38.3u l=100u
XRP0 bph gp0 0 rppd w=3u l=7.5u b=0
XCP0 gp0 vstore cap_cmim w=19.2u l=100u

.control
ac dec 40 10k 1g
let tne = (v(bne)/v(xbe.vrn))/(1-v(bne)/v(xbe.vrn))
let tpe = (v(bpe)/v(xbe.vrp))/(1-v(bpe)/v(xbe.vrp))
let tnh = (v(bnh)/v(xbh.vrn))/(1-v(bnh)/v(xbh.vrn))
let tph = (v(bph)/v(xbh.vrp))/(1-v(bph)/v(xbh.vrp))
meas ac bn_dc_db find vdb(tne) at=10k
meas ac bp_dc_db find vdb(tpe) at=10k
meas ac f_bn_empty when vdb(tne)=0
meas ac ph_bn_empty find vp(tne) when vdb(tne)=0
meas ac f_bp_empty when vdb(tpe)=0
meas ac ph_bp_empty find vp(tpe) when vdb(tpe)=0
meas ac f_bn_full when vdb(tnh)=0
meas ac ph_bn_full find vp(tnh) when vdb(tnh)=0
meas ac f_bp_full when vdb(tph)=0
meas ac ph_bp_full find vp(tph) when vdb(tph)=0
let pm_bn_empty_deg = 180+ph_bn_empty*180/pi
let pm_bp_empty_deg = 180+ph_bp_empty*180/pi
let pm_bn_full_deg = 180+ph_bn_full*180/pi
let pm_bp_full_deg = 180+ph_bp_full*180/pi
let ugf_bn_empty_mhz = f_bn_empty/1e6
let ugf_bp_empty_mhz = f_bp_empty/1e6
let ugf_bn_full_mhz = f_bn_full/1e6
let ugf_bp_full_mhz = f_bp_full/1e6
let pm_min_deg = pm_bn_empty_deg
if pm_bp_empty_deg < pm_min_deg
  let pm_min_deg = pm_bp_empty_deg
end
if pm_bn_full_deg < pm_min_deg
  let pm_min_deg = pm_bn_full_deg
end
if pm_bp_full_deg < pm_min_deg
  let pm_min_deg = pm_bp_full_deg
end
print pm_bn_empty_deg pm_bp_empty_deg pm_bn_full_deg pm_bp_full_deg pm_min_deg
print ugf_bn_empty_mhz ugf_bp_empty_mhz ugf_bn_full_mhz ugf_bp_full_mhz
.endc
.end
