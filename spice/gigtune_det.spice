* gigtune_det: full-wave peak detector on the primary with a matched replica for the reference
.subckt gigtune_det PRI_P PRI_N IREF IB VB VSTORE VSS DET REF PD_S
+ r1_len=3.15u r2_len=7.9u rg_len=14u c3_side=5.77u c4_side=3.65u rrefa_len=44.5u rrefb_len=3.25u

* tap and low-pass, P side
* The poles sit near 3 GHz rather than 5 GHz. Their phase at the third harmonic lifts the
* follower reading about as much as the flattened crest lowers it, which keeps the trip
* shift from a half-amplitude third harmonic near 0.1 dB.
XC1P PRI_P AP cap_cmim w=6.2u l=6.2u                ; 59 fF tap on the primary
XCWP AP VSS cparasitic c=5f                         ; 25 um tap route at 0.2 fF/um
XR1P AP BP VSS rppd w=1u l={r1_len} b=0             ; 880 ohm, first pole with 65 fF
XC3P BP VSS cap_cmim w={c3_side} l={c3_side}        ; 50 fF
XR2P BP GP VSS rppd w=1u l={r2_len} b=0             ; 2.1 kohm, second pole
XC4P GP VSS cap_cmim w={c4_side} l={c4_side}        ; 20 fF, the follower gate is bootstrapped
XRGP GP VB VSS rhigh w=0.5u l={rg_len} b=0          ; 46 kohm, gate bias tau about 7 ns

* tap and low-pass, N side
XC1N PRI_N AN cap_cmim w=6.2u l=6.2u
XCWN AN VSS cparasitic c=5f
XR1N AN BN VSS rppd w=1u l={r1_len} b=0
XC3N BN VSS cap_cmim w={c3_side} l={c3_side}
XR2N BN GN VSS rppd w=1u l={r2_len} b=0
XC4N GN VSS cap_cmim w={c4_side} l={c4_side}
XRGN GN VB VSS rhigh w=0.5u l={rg_len} b=0

* followers onto one hold capacitor
XMFP VSTORE GP DET VSS sg13_hv_nmos w=4u l=0.5u ng=1     ; near threshold at 4 uA
XMFN VSTORE GN DET VSS sg13_hv_nmos w=4u l=0.5u ng=1
XCH DET VSS cap_cmim w=20u l=20u                         ; 600 fF, 1.4 mV droop per half period

* replica
XMFR VSTORE IREF REF VSS sg13_hv_nmos w=4u l=0.5u ng=1   ; same device and current as a follower
XCR REF VSS cap_cmim w=20u l=20u                         ; matches the hold node for kickback

* R_REF from IREF to VB, 33.6 kohm at 27 C
* The crest reading falls behind the replica by about (n V_T/2) ln(2 pi A / n V_T), which
* grows with temperature. A rhigh share gives R_REF about -630 ppm/K to follow it.
XRRA IREF RM VSS rppd w=0.5u l={rrefa_len} b=0           ; 22.7 kohm, +130 ppm/K
XRRB RM VB VSS rhigh w=0.5u l={rrefb_len} b=0            ; 10.8 kohm, -2300 ppm/K

* replica gate filter
* VB noise reaches the follower gates through RG with a tau near 7 ns but reached the replica
* gate unfiltered, and with the faster hold node DET minus REF broke the noise budget. The cap
* gives R_REF a like tau, so VB noise stays common to both and the noise of R_REF itself is cut.
XCRF IREF VSS cap_cmim w=10u l=10u                       ; 150 fF, 5 ns with R_REF

* bleed and replica currents from IB
* The hold node settles with C_H n V_T / I after a code step. At 2 uA it was still 1.2 to 2.2 mV
* short of a 1 dB step 47 ns later, at the loop's decision, so the bleed runs at twice IB. Four
* times IB lowers DET so far that the comparator's tail leaves saturation at ss.
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1           ; 2 uA in
XMB1 DET IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1          ; 4 uA
XMB2 REF IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* power-down
XMZ1 DET PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMZ2 REF PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMZ3 IB PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends gigtune_det
