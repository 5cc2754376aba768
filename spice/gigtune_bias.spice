* gigtune_bias: constant-gm bias with start-up, power-down and a low-impedance VB
.subckt gigtune_bias PD_S VSTORE VSS IB1 IB2 IB3 IBC VB BN BP

* beta multiplier
XMN1 NB NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1            ; 4 uA branch, moderate inversion
XMN2 PB NB RS VSS sg13_hv_nmos w=4u l=1u ng=1 m=4         ; K = 4
XRS RS VSS VSS rppd w=0.5u l=36u b=0                      ; 18.5 kohm, low TC
XMP1 NB PB VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2      ; Vsg under 1 V at ss, so 1.5 V fits
XMP2 PB PB VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2

* start-up
* MSI pulls PB down from the zero state until NB rises and the sense inverter turns it off.
* The sense inverter then keeps a pull-up of a few hundred nA, which is off in power-down.
XMSP SU PD_S VSTORE VSTORE sg13_hv_pmos w=0.5u l=20u ng=1 ; weak pull-up
XMSN SU NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMSI PB SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* power-down
XMDP PDB PD_S VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1
XMDN PDB PD_S VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMZ1 NB PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMZ2 SU PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMZ3 PB PDB VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1
XMZ4 VB PD_S VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       ; also sinks IREF while down
XMZ5 VY PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* outputs
* IB1 feeds the detector. IB2 and IB3 are matched spares for detector replicas and
* draw nothing when left open.
XMB1 IB1 PB VSTORE VSTORE sg13_hv_pmos w=4u l=1u ng=1     ; 2 uA sources
XMB2 IB2 PB VSTORE VSTORE sg13_hv_pmos w=4u l=1u ng=1
XMB3 IB3 PB VSTORE VSTORE sg13_hv_pmos w=4u l=1u ng=1
XMBC IBC NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=5      ; 20 uA sink

* VB follower
* PMOS follower with its gate at ground and an NMOS shunt around it, so that VB sinks
* IREF through the shunt while the follower current stays fixed.
XMV1 VB PB VSTORE VSTORE sg13_hv_pmos w=12u l=1u ng=3     ; 6 uA into VB
XMV2 VY NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1            ; 2 uA through the follower
XMV3 VY VSS VB VB sg13_hv_pmos w=4u l=2u ng=1             ; VB = Vsg, about 0.95 V
XMV4 VB VY VSS VSS sg13_hv_nmos w=20u l=1u ng=4           ; shunt, up to 25 uA
XCV VB VSS cap_cmim w=10u l=10u                           ; 150 fF, dominant pole of the loop

* buffer bias rails
* The buffers hang on their own rails NB2 and PB2. Their mirror gates sat on NB and PB
* at first and tripled the start-up time of the core.
XSB1 NB2 PB VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2       ; 4 uA
XSB2 NB2 NB2 VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XSB3 PB2 NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1            ; 4 uA
XSB4 PB2 PB2 VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2

* switch gate replicas
XRN VRN VRN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1        ; 0.19-0.37 V over Vth across corners
XIRN VRN PB2 VSTORE VSTORE sg13_hv_pmos w=10u l=1u ng=2     ; 5 uA
XRP VRP VRP VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1     ; 0.24-0.37 V over Vth
XIRP VRP NB2 VSS VSS sg13_hv_nmos w=4u l=1u ng=1            ; 4 uA

* BN buffer
* RGN ties the amplifier output to the diode of its own load, so the gain is about 20 and
* the pass gate stays a pole well above the loop's crossing. The decoupling on BN is the
* dominant pole. At balance no current flows in RGN, so the pass runs as a mirror of the
* load.
XEN1 DN1 BN TN VSS sg13_hv_nmos w=20u l=0.45u ng=4          ; weak inversion, 0.1 V of tail headroom at ss
XEN2 GN VRN TN VSS sg13_hv_nmos w=20u l=0.45u ng=4
XTN TN NB2 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=12         ; 48 uA
XLN1 DN1 DN1 VSTORE VSTORE sg13_hv_pmos w=60u l=0.4u ng=12
XLN2 GN DN1 VSTORE VSTORE sg13_hv_pmos w=60u l=0.4u ng=12
XRGN GN DN1 VSS rhigh w=0.5u l=46u b=0                      ; 150 kohm
XPN BN GN VSTORE VSTORE sg13_hv_pmos w=60u l=0.4u ng=12     ; about 1 mA at full drive, ss, 1.5 V
XBLN BN NB2 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=6         ; 24 uA bleed

* BN overshoot sink
* BN can only be pulled down by the bleed, so an overshoot after start-up took
* microseconds to decay. XKN1 copies a quarter of the pass current against 1 uA, and
* once the pass falls under about 4 uA, ZN drops and XKN3 sinks from BN.
XKN1 ZN GN VSTORE VSTORE sg13_hv_pmos w=15u l=0.4u ng=3
XKN2 ZN NB2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XKN3 VSS ZN BN BN sg13_hv_pmos w=20u l=0.4u ng=4

* BN decoupling, 45 pF
* A smaller cap behind a faster loop clears a unit's turn-on charge sooner. Below about 45 pF
* the empty-line phase margin falls under 50 degrees at 2.5 V.
XCN1 BN VSS cap_cmim w=100u l=100u
XCN2 BN VSS cap_cmim w=100u l=100u
XCN3 BN VSS cap_cmim w=100u l=100u

* BP buffer
XEP1 DP1 BP TP TP sg13_hv_pmos w=20u l=0.4u ng=4            ; wells on the tail, 0.3 V of headroom at ss
XEP2 GP VRP TP TP sg13_hv_pmos w=20u l=0.4u ng=4
XTP TP PB2 VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2 m=12   ; 48 uA
XLP1 DP1 DP1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XLP2 GP DP1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XRGP GP DP1 VSS rhigh w=0.5u l=46u b=0                      ; 150 kohm
XPP BP GP VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XBLP BP PB2 VSTORE VSTORE sg13_hv_pmos w=8u l=1u ng=2 m=12  ; 48 uA bleed, gm of the pass sets the loop bandwidth

* BP overshoot source
XKP1 ZP GP VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
XKP2 ZP PB2 VSTORE VSTORE sg13_hv_pmos w=2u l=1u ng=1
XKP4 ZPB ZP VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1
XKP5 ZPB ZP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XKP3 BP ZPB VSTORE VSTORE sg13_hv_pmos w=20u l=0.4u ng=4

* BP decoupling, 30 pF to the store
* BP keeps less than BN because its loop has more phase margin to spend.
XCP1 BP VSTORE cap_cmim w=100u l=100u
XCP2 BP VSTORE cap_cmim w=100u l=100u

* bias lines in power-down
* ZP is held low so that the inverter on it draws no current while its feed is off.
XZGN GN PDB VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1
XZBN BN PD_S VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XZGP GP PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XZBP BP PDB VSTORE VSTORE sg13_hv_pmos w=8u l=0.4u ng=2
XZZP ZP PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XZN2 NB2 PD_S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XZP2 PB2 PDB VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u ng=1

.ends gigtune_bias
