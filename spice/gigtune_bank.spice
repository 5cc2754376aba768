* gigtune_bank: series capacitor bank with gated unit segments
.subckt gigtune_bank DN0_P DP0_P DN0_N DP0_N DN1_P DP1_P DN1_N DP1_N DN2_P DP2_P DN2_N DP2_N BN BP
+ ENS0 ENS1 ENS2 ENSB0 ENSB1 ENSB2 OUT_P OUT_N PRI_P PRI_N VSTORE VSS

* resistor well at the stage mean
* The primary peaks near 4 V at ff, 2.5 V, code 111, so every resistor that touches it or a
* floating plate sits over a well held at the mean of OUT_P and OUT_N (MID) rather than VSS.
XRMP OUT_P MID MID rhigh w=0.5u l=16u b=0   ; about 50 kohm
XRMN OUT_N MID MID rhigh w=0.5u l=16u b=0   ; about 50 kohm
XCM MID VSS cap_cmim w=20u l=20u   ; 0.6 pF

* fixed capacitor, P side
XCFP OUT_P PRI_P cap_cmim w=9.66u l=9.66u m=7   ; C_F 0.99 pF, seven unit MIMs so C_F tracks C_u
XRFP OUT_P PRI_P MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, primary mean

* unit 0, P side, 0.14 pF
XM0PN X0P GN0P VSS VSS sg13_hv_nmos w=114.3u l=0.45u ng=25   ; 48.1 ohm at ss, 85 C
XM0PP X0P GP0P VSTORE VSTORE sg13_hv_pmos w=300.0u l=0.40u ng=67   ; 58.7 ohm at ss, 85 C
XC0PN DN0_P GN0P cap_cmim w=24.98u l=24.98u   ; 0.94 pF, 6.5 x gate
XC0PP DP0_P GP0P cap_cmim w=17.29u l=17.29u m=4   ; 1.79 pF, 6.5 x gate, 2 x 2 tiles
XR0PN GN0P NL0 VSS rppd w=1.00u l=6.31u b=0   ; 1667 ohm, 1.8 ns
XR0PP GP0P PL0 VSS rppd w=1.00u l=3.29u b=0   ; 870 ohm, 1.8 ns
XCU0P PRI_P X0P cap_cmim w=9.66u l=9.66u   ; C_u x 1, the unit MIM (0.14 pF)
XRU0P X0P OUT_P MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* unit 1, P side, 0.28 pF
XM1PN X1P GN1P VSS VSS sg13_hv_nmos w=228.6u l=0.45u ng=51   ; 24.1 ohm at ss, 85 C
XM1PP X1P GP1P VSTORE VSTORE sg13_hv_pmos w=600.0u l=0.40u ng=133   ; 29.3 ohm at ss, 85 C
XC1PN DN1_P GN1P cap_cmim w=17.665u l=17.665u m=4   ; 1.87 pF, 6.5 x gate, 2 x 2 tiles
XC1PP DP1_P GP1P cap_cmim w=24.455u l=24.455u m=4   ; 3.59 pF, 6.5 x gate, 2 x 2 tiles
XR1PN GN1P NL1 VSS rppd w=1.00u l=3.16u b=0   ; 833 ohm, 1.8 ns
XR1PP GP1P PL1 VSS rppd w=1.21u l=2.00u b=0   ; 435 ohm, 1.8 ns
XCU1P PRI_P X1P cap_cmim w=9.66u l=9.66u m=2   ; C_u x 2, two unit MIMs
XRU1P X1P OUT_P MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* unit 2, P side, 0.56 pF
XM2PN X2P GN2P VSS VSS sg13_hv_nmos w=457.1u l=0.45u ng=102   ; 12.0 ohm at ss, 85 C
XM2PP X2P GP2P VSTORE VSTORE sg13_hv_pmos w=1200.0u l=0.40u ng=267   ; 14.7 ohm at ss, 85 C
XC2PN DN2_P GN2P cap_cmim w=24.98u l=24.98u m=4   ; 3.74 pF, 6.5 x gate, 2 x 2 tiles
XC2PP DP2_P GP2P cap_cmim w=23.055u l=23.055u m=9   ; 7.18 pF, 6.5 x gate, 3 x 3 tiles
XR2PN GN2P NL2 VSS rppd w=1.27u l=2.00u b=0   ; 417 ohm, 1.8 ns
XR2PP GP2P PL2 VSS rppd w=2.43u l=2.00u b=0   ; 217 ohm, 1.8 ns
XCU2P PRI_P X2P cap_cmim w=9.66u l=9.66u m=4   ; C_u x 4, four unit MIMs
XRU2P X2P OUT_P MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* fixed capacitor, N side
XCFN OUT_N PRI_N cap_cmim w=9.66u l=9.66u m=7   ; C_F 0.99 pF, seven unit MIMs so C_F tracks C_u
XRFN OUT_N PRI_N MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, primary mean

* unit 0, N side, 0.14 pF
XM0NN X0N GN0N VSS VSS sg13_hv_nmos w=114.3u l=0.45u ng=25   ; 48.1 ohm at ss, 85 C
XM0NP X0N GP0N VSTORE VSTORE sg13_hv_pmos w=300.0u l=0.40u ng=67   ; 58.7 ohm at ss, 85 C
XC0NN DN0_N GN0N cap_cmim w=24.98u l=24.98u   ; 0.94 pF, 6.5 x gate
XC0NP DP0_N GP0N cap_cmim w=17.29u l=17.29u m=4   ; 1.79 pF, 6.5 x gate, 2 x 2 tiles
XR0NN GN0N NL0 VSS rppd w=1.00u l=6.31u b=0   ; 1667 ohm, 1.8 ns
XR0NP GP0N PL0 VSS rppd w=1.00u l=3.29u b=0   ; 870 ohm, 1.8 ns
XCU0N PRI_N X0N cap_cmim w=9.66u l=9.66u   ; C_u x 1, the unit MIM (0.14 pF)
XRU0N X0N OUT_N MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* unit 1, N side, 0.28 pF
XM1NN X1N GN1N VSS VSS sg13_hv_nmos w=228.6u l=0.45u ng=51   ; 24.1 ohm at ss, 85 C
XM1NP X1N GP1N VSTORE VSTORE sg13_hv_pmos w=600.0u l=0.40u ng=133   ; 29.3 ohm at ss, 85 C
XC1NN DN1_N GN1N cap_cmim w=17.665u l=17.665u m=4   ; 1.87 pF, 6.5 x gate, 2 x 2 tiles
XC1NP DP1_N GP1N cap_cmim w=24.455u l=24.455u m=4   ; 3.59 pF, 6.5 x gate, 2 x 2 tiles
XR1NN GN1N NL1 VSS rppd w=1.00u l=3.16u b=0   ; 833 ohm, 1.8 ns
XR1NP GP1N PL1 VSS rppd w=1.21u l=2.00u b=0   ; 435 ohm, 1.8 ns
XCU1N PRI_N X1N cap_cmim w=9.66u l=9.66u m=2   ; C_u x 2, two unit MIMs
XRU1N X1N OUT_N MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* unit 2, N side, 0.56 pF
XM2NN X2N GN2N VSS VSS sg13_hv_nmos w=457.1u l=0.45u ng=102   ; 12.0 ohm at ss, 85 C
XM2NP X2N GP2N VSTORE VSTORE sg13_hv_pmos w=1200.0u l=0.40u ng=267   ; 14.7 ohm at ss, 85 C
XC2NN DN2_N GN2N cap_cmim w=24.98u l=24.98u m=4   ; 3.74 pF, 6.5 x gate, 2 x 2 tiles
XC2NP DP2_N GP2N cap_cmim w=23.055u l=23.055u m=9   ; 7.18 pF, 6.5 x gate, 3 x 3 tiles
XR2NN GN2N NL2 VSS rppd w=1.27u l=2.00u b=0   ; 417 ohm, 1.8 ns
XR2NP GP2N PL2 VSS rppd w=2.43u l=2.00u b=0   ; 217 ohm, 1.8 ns
XCU2N PRI_N X2N cap_cmim w=9.66u l=9.66u m=4   ; C_u x 4, four unit MIMs
XRU2N X2N OUT_N MID rhigh w=0.5u l=16u b=0   ; about 50 kohm, floating plate mean

* unit 0 bias line selectors
* Selectors scale with the unit's line charge, 0.15, 0.3 and 0.6 of the fixed segment's.
* While a unit settles, both sides' gates draw the same way through the shared selector, so
* the lv pass devices are sized to about a tenth (PL) and an eighth (NL) of the R_b in parallel.
* A line is switched by an lv device in its own bias domain, BN to VSS for NL and VSTORE to
* BP for PL, so the on path keeps 0.5 V of overdrive at a 1.5 V store, where an hv pass device
* between BP and the store has almost none. Small hv switches move the lv gates, INN between
* 0 and BN, INP between BP and the store. The hv pulls to VSS and the store hold the lines off
* in power-down, when BN and BP sit at the rails. INN has an NMOS beside its PMOS pull-up, since
* with BN at ground in power-down the PMOS alone left it floating.
* INP is moved by ENL, a local inverter on ENS, because ENSB of the level shifter falls about
* 1.2 ns after ENS rises and PL would wait for it.
XSI0ND INN0 ENS0 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XSI0NU INN0 ENS0 BN BN sg13_hv_pmos w=1.2u l=0.40u ng=1
XSI0NV INN0 ENSB0 BN VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XS0NA NL0 INN0 BN BN sg13_lv_pmos w=30.0u l=0.13u ng=8   ; 100 ohm
XS0NO NL0 ENSB0 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XSL0P ENL0 ENS0 VSTORE VSTORE sg13_hv_pmos w=1.0u l=0.40u ng=1
XSL0N ENL0 ENS0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSI0PU INP0 ENL0 VSTORE VSTORE sg13_hv_pmos w=1.0u l=0.40u ng=1
XSI0PD INP0 ENL0 BP VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XSI0PE INP0 ENS0 BP VSTORE sg13_hv_pmos w=1.0u l=0.40u ng=1
XS0PA PL0 INP0 BP VSS sg13_lv_nmos w=30.0u l=0.13u ng=8   ; 50 ohm
XS0PO PL0 ENS0 VSTORE VSTORE sg13_hv_pmos w=1.2u l=0.40u ng=1

* unit 1 bias line selectors
XSI1ND INN1 ENS1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XSI1NU INN1 ENS1 BN BN sg13_hv_pmos w=2.4u l=0.40u ng=1
XSI1NV INN1 ENSB1 BN VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XS1NA NL1 INN1 BN BN sg13_lv_pmos w=60.0u l=0.13u ng=16   ; 50 ohm
XS1NO NL1 ENSB1 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XSL1P ENL1 ENS1 VSTORE VSTORE sg13_hv_pmos w=1.0u l=0.40u ng=1
XSL1N ENL1 ENS1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSI1PU INP1 ENL1 VSTORE VSTORE sg13_hv_pmos w=1.2u l=0.40u ng=1
XSI1PD INP1 ENL1 BP VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XSI1PE INP1 ENS1 BP VSTORE sg13_hv_pmos w=1.2u l=0.40u ng=1
XS1PA PL1 INP1 BP VSS sg13_lv_nmos w=60.0u l=0.13u ng=15   ; 25 ohm
XS1PO PL1 ENS1 VSTORE VSTORE sg13_hv_pmos w=2.4u l=0.40u ng=1

* unit 2 bias line selectors
XSI2ND INN2 ENS2 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XSI2NU INN2 ENS2 BN BN sg13_hv_pmos w=4.8u l=0.40u ng=1
XSI2NV INN2 ENSB2 BN VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XS2NA NL2 INN2 BN BN sg13_lv_pmos w=120.0u l=0.13u ng=30   ; 25 ohm
XS2NO NL2 ENSB2 VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=1
XSL2P ENL2 ENS2 VSTORE VSTORE sg13_hv_pmos w=2.0u l=0.40u ng=1
XSL2N ENL2 ENS2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XSI2PU INP2 ENL2 VSTORE VSTORE sg13_hv_pmos w=2.4u l=0.40u ng=1
XSI2PD INP2 ENL2 BP VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XSI2PE INP2 ENS2 BP VSTORE sg13_hv_pmos w=2.4u l=0.40u ng=1
XS2PA PL2 INP2 BP VSS sg13_lv_nmos w=120.0u l=0.13u ng=30   ; 10 ohm
XS2PO PL2 ENS2 VSTORE VSTORE sg13_hv_pmos w=4.8u l=0.40u ng=1

.ends gigtune_bank
