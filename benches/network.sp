gigtune network impedance at f0 and 3f0 for every code
.param vdd=2.0 vdig=1.2
.include ../spice/gigtune_pa.spice
.include ../spice/gigtune_bank.spice
.include gigtune_xfmr.spice

* store rail and the two stage grounds
* Each code has a P-side and an N-side copy of the stage so that each side's ground can carry
* half of the test voltage. BN at the store holds the enabled segments' NMOS on through their
* bias lines, so the ground is the stage source. Drive lines sit at DC.
VDD vdd 0 {vdd}
VSA vsa 0 dc 0 ac 0.5
VSB vsb 0 dc 0 ac 0.5 180

* code 000
XPA000a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o000ap o000an gigtune_pa
XBK000a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vsa vsa vsa vdd vdd vdd
+ o000ap o000an p000 q000b vdd vsa gigtune_bank
XPA000b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o000bp o000bn gigtune_pa
XBK000b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vsb vsb vsb vdd vdd vdd
+ o000bp o000bn q000a n000 vdd vsb gigtune_bank
VM000 p000 t000p 0
XT000 t000p n000 s000p s000n gigtune_xfmr
HI000 cur000 0 VM000 1

* code 001
XPA001a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o001ap o001an gigtune_pa
XBK001a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vdd vsa vsa vsa vdd vdd
+ o001ap o001an p001 q001b vdd vsa gigtune_bank
XPA001b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o001bp o001bn gigtune_pa
XBK001b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vdd vsb vsb vsb vdd vdd
+ o001bp o001bn q001a n001 vdd vsb gigtune_bank
VM001 p001 t001p 0
XT001 t001p n001 s001p s001n gigtune_xfmr
HI001 cur001 0 VM001 1

* code 010
XPA010a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o010ap o010an gigtune_pa
XBK010a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vsa vdd vsa vdd vsa vdd
+ o010ap o010an p010 q010b vdd vsa gigtune_bank
XPA010b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o010bp o010bn gigtune_pa
XBK010b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vsb vdd vsb vdd vsb vdd
+ o010bp o010bn q010a n010 vdd vsb gigtune_bank
VM010 p010 t010p 0
XT010 t010p n010 s010p s010n gigtune_xfmr
HI010 cur010 0 VM010 1

* code 011
XPA011a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o011ap o011an gigtune_pa
XBK011a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vdd vdd vsa vsa vsa vdd
+ o011ap o011an p011 q011b vdd vsa gigtune_bank
XPA011b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o011bp o011bn gigtune_pa
XBK011b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vdd vdd vsb vsb vsb vdd
+ o011bp o011bn q011a n011 vdd vsb gigtune_bank
VM011 p011 t011p 0
XT011 t011p n011 s011p s011n gigtune_xfmr
HI011 cur011 0 VM011 1

* code 100
XPA100a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o100ap o100an gigtune_pa
XBK100a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vsa vsa vdd vdd vdd vsa
+ o100ap o100an p100 q100b vdd vsa gigtune_bank
XPA100b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o100bp o100bn gigtune_pa
XBK100b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vsb vsb vdd vdd vdd vsb
+ o100bp o100bn q100a n100 vdd vsb gigtune_bank
VM100 p100 t100p 0
XT100 t100p n100 s100p s100n gigtune_xfmr
HI100 cur100 0 VM100 1

* code 101
XPA101a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o101ap o101an gigtune_pa
XBK101a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa vdd vsa
+ o101ap o101an p101 q101b vdd vsa gigtune_bank
XPA101b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o101bp o101bn gigtune_pa
XBK101b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb vdd vsb
+ o101bp o101bn q101a n101 vdd vsb gigtune_bank
VM101 p101 t101p 0
XT101 t101p n101 s101p s101n gigtune_xfmr
HI101 cur101 0 VM101 1

* code 110
XPA110a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o110ap o110an gigtune_pa
XBK110a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vsa vdd vdd vdd vsa vsa
+ o110ap o110an p110 q110b vdd vsa gigtune_bank
XPA110b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o110bp o110bn gigtune_pa
XBK110b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vsb vdd vdd vdd vsb vsb
+ o110bp o110bn q110a n110 vdd vsb gigtune_bank
VM110 p110 t110p 0
XT110 t110p n110 s110p s110n gigtune_xfmr
HI110 cur110 0 VM110 1

* code 111
XPA111a vsa vdd vsa vdd vdd vdd vdd vsa vdd vsa o111ap o111an gigtune_pa
XBK111a vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vsa vdd vdd vdd vdd vdd vdd vsa vsa vsa
+ o111ap o111an p111 q111b vdd vsa gigtune_bank
XPA111b vsb vdd vsb vdd vdd vdd vdd vsb vdd vsb o111bp o111bn gigtune_pa
XBK111b vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vsb vdd vdd vdd vdd vdd vdd vsb vsb vsb
+ o111bp o111bn q111a n111 vdd vsb gigtune_bank
VM111 p111 t111p 0
XT111 t111p n111 s111p s111n gigtune_xfmr
HI111 cur111 0 VM111 1

.options rshunt=1e12
.save v(cur000) v(cur001) v(cur010) v(cur011) v(cur100) v(cur101) v(cur110) v(cur111)
.ac lin 7 1.225e9 8.575e9

.meas ac i1_000 find vm(cur000) at=2.45e9
.meas ac i3_000 find vm(cur000) at=7.35e9
.meas ac i1_001 find vm(cur001) at=2.45e9
.meas ac i3_001 find vm(cur001) at=7.35e9
.meas ac i1_010 find vm(cur010) at=2.45e9
.meas ac i3_010 find vm(cur010) at=7.35e9
.meas ac i1_011 find vm(cur011) at=2.45e9
.meas ac i3_011 find vm(cur011) at=7.35e9
.meas ac i1_100 find vm(cur100) at=2.45e9
.meas ac i3_100 find vm(cur100) at=7.35e9
.meas ac i1_101 find vm(cur101) at=2.45e9
.meas ac i3_101 find vm(cur101) at=7.35e9
.meas ac i1_110 find vm(cur110) at=2.45e9
.meas ac i3_110 find vm(cur110) at=7.35e9
.meas ac i1_111 find vm(cur111) at=2.45e9
.meas ac i3_111 find vm(cur111) at=7.35e9
.meas ac z3_over_z1_000 param='i1_000/i3_000'
.meas ac z3_over_z1_001 param='i1_001/i3_001'
.meas ac z3_over_z1_010 param='i1_010/i3_010'
.meas ac z3_over_z1_011 param='i1_011/i3_011'
.meas ac z3_over_z1_100 param='i1_100/i3_100'
.meas ac z3_over_z1_101 param='i1_101/i3_101'
.meas ac z3_over_z1_110 param='i1_110/i3_110'
.meas ac z3_over_z1_111 param='i1_111/i3_111'
.meas ac z3_ratio_min param='min(min(min(z3_over_z1_000,z3_over_z1_001),min(z3_over_z1_010,z3_over_z1_011)),min(min(z3_over_z1_100,z3_over_z1_101),min(z3_over_z1_110,z3_over_z1_111)))'
.end
