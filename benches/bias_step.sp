bias_step: BN and BP at code 000 and across code steps that connect unit loads
.param vdd=2.0 vdig=1.2
.param hs='0.425*vdig'
.options method=gear reltol=1e-4
.include ../spice/gigtune_bias.spice

VST vstore 0 {vdd}
VPD pd 0 0
XB pd vstore 0 ib1 ib2 ib3 ibc vb bn bp gigtune_bias
RIB1 ib1 0 100k
VCB vcb 0 1.0
VMC ibc vcb 0

* Each segment's line load is its gates behind the bias resistors, a kit cap behind a
* kit resistor. The far plate of each cap follows the mean level of the segment's drive
* lines, which steps by half a gate swing when the segment starts toggling, so BN and BP
* only supply the rest of the charge (about 1.9 pC and 4.5 pC for unit 2 at tt).

* segment enables, store level (fixed always on, then 000 001 010 011 100)
VEF enf 0 {vdd}
VE0 en0 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
VE1 en1 0 PWL(0 0 300n 0 301n {vdd} 500n {vdd} 501n 0)
VE2 en2 0 PWL(0 0 500n 0 501n {vdd})
BENB0 enb0 0 V='vdd-v(en0)'
BENB1 enb1 0 V='vdd-v(en1)'
BENB2 enb2 0 V='vdd-v(en2)'
VENBF enbf 0 0

* mean drive levels, N lines rise and P lines fall by hs when toggling
VMNF mnf 0 {hs}
VMPF mpf 0 {vdig-hs}
BMN0 mn0 0 V='hs*v(en0)/vdd'
BMP0 mp0 0 V='vdig-hs*v(en0)/vdd'
BMN1 mn1 0 V='hs*v(en1)/vdd'
BMP1 mp1 0 V='vdig-hs*v(en1)/vdd'
BMN2 mn2 0 V='hs*v(en2)/vdd'
BMP2 mp2 0 V='vdig-hs*v(en2)/vdd'

.subckt seg_load bn bp en enb mn mp vstore vss
+ k=1 nr=8.9u cn=33.3u pr=3.7u cp=76.7u
* selectors, about a quarter of the line resistance at ss, -20 C, 1.5 V
XSNP nl enb bn bn sg13_hv_pmos w={400u*k} l=0.4u ng={max(1,floor(80*k+0.5))}
XSNN nl en bn vss sg13_hv_nmos w={40u*k} l=0.45u ng={max(1,floor(8*k+0.5))}
XSNO nl enb vss vss sg13_hv_nmos w={4u*k} l=0.45u ng=1
XSPN pl en bp vss sg13_hv_nmos w={400u*k} l=0.45u ng={max(1,floor(80*k+0.5))}
XSPP pl enb bp vstore sg13_hv_pmos w={100u*k} l=0.4u ng={max(1,floor(20*k+0.5))}
XSPO pl en vstore vstore sg13_hv_pmos w={8u*k} l=0.4u ng=1

* gates behind their bias resistors
XRN nl gn vss rppd w={6u*k} l={nr} b=0
XCN gn mn cap_cmim w={cn} l=100u
XRP pl gp vss rppd w={12u*k} l={pr} b=0
XCP gp mp cap_cmim w={cp} l=100u
.ends seg_load

* fixed 10 pF / 150 ohm and 22 pF / 70 ohm, unit 2 5 pF / 400 ohm and 11.5 pF / 175 ohm,
* units 1 and 0 at half and a quarter of unit 2
XLF bn bp enf enbf mnf mpf vstore 0 seg_load k=2 nr=5u cn=66.7u pr=3u cp=146.7u
XL2 bn bp en2 enb2 mn2 mp2 vstore 0 seg_load k=1 nr=6.7u cn=33.3u pr=3.3u cp=76.7u
XL1 bn bp en1 enb1 mn1 mp1 vstore 0 seg_load k=0.5 nr=6.7u cn=16.6u pr=3.3u cp=38.4u
XL0 bn bp en0 enb0 mn0 mp0 vstore 0 seg_load k=0.25 nr=6.7u cn=8.3u pr=3.3u cp=19.2u

.save v(bn) v(bp) i(VST)
.tran 10p 620n 0 100p

.meas tran bn_v avg v(bn) from=150n to=195n
.meas tran bp_v avg v(bp) from=150n to=195n
.meas tran bn_pre avg v(bn) from=480n to=500n
.meas tran bp_pre avg v(bp) from=480n to=500n
.meas tran bn_lo min v(bn) from=500n to=600n
.meas tran bn_hi max v(bn) from=500n to=600n
.meas tran bp_lo min v(bp) from=500n to=600n
.meas tran bp_hi max v(bp) from=500n to=600n
.meas tran bn_dip_mv param='1e3*max(bn_pre-bn_lo,bn_hi-bn_pre)'
.meas tran bp_dip_mv param='1e3*max(bp_pre-bp_lo,bp_hi-bp_pre)'
.meas tran bn_at find v(bn) at=516.1n
.meas tran bp_at find v(bp) at=516.1n
.meas tran bn_err_mv param='1e3*abs(bn_at-bn_pre)'
.meas tran bp_err_mv param='1e3*abs(bp_at-bp_pre)'
.meas tran istore avg i(VST) from=150n to=195n
.meas tran ibias_ua param='abs(istore)*1e6'
.end
