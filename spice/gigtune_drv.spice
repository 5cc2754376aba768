* gigtune_drv: lv gate-drive chain on the 1.2 V rail
.subckt gigtune_drv RFIN_P RFIN_N EN0 EN1 EN2 PD VDIG VSS DNF_P DPF_P DNF_N DPF_N DN0_P DP0_P DN0_N DP0_N DN1_P DP1_P DN1_N DP1_N DN2_P DP2_P DN2_N DP2_N

* segment scale factors
* Each factor scales every device of its segment, so a segment follows a change of its line
* load with one number. The units carry 20-40 % more width per farad than the fixed segment
* because wire is a larger share of their load; this lines their edges up with the fixed one.
.param scale_f=2.05 scale_2=2.4 scale_1=2.3 scale_0=2.25

* enables
* ONn is ENn and not PD. The fixed segment takes PDB and PD directly.
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMPDBP PDB PD VDIG VDIG sg13_lv_pmos w=2.00u l=0.13u ng=1
XMOFF0N OFF0 EN0 OFFS0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF0F OFFS0 PDB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF0P OFF0 EN0 VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMOFF0Q OFF0 PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMON0N ON0 OFF0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMON0P ON0 OFF0 VDIG VDIG sg13_lv_pmos w=2.00u l=0.13u ng=1
XMOFF1N OFF1 EN1 OFFS1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF1F OFFS1 PDB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF1P OFF1 EN1 VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMOFF1Q OFF1 PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMON1N ON1 OFF1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMON1P ON1 OFF1 VDIG VDIG sg13_lv_pmos w=2.00u l=0.13u ng=1
XMOFF2N OFF2 EN2 OFFS2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF2F OFFS2 PDB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMOFF2P OFF2 EN2 VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMOFF2Q OFF2 PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1
XMON2N ON2 OFF2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMON2P ON2 OFF2 VDIG VDIG sg13_lv_pmos w=2.00u l=0.13u ng=1

* input gate, side P
* Every drive line sits four stages behind its RFIN: this NAND with PDB, a gate that applies
* the segment enable (NOR for DN, NAND for DP), a pre-driver and the final inverter. DN and DP
* of a segment see the same stage count and fan-out, so they track over the corners.
XM1PP B_P RFIN_P VDIG VDIG sg13_lv_pmos w=25.35u l=0.13u ng=12   ; about 76 fF at RFIN with the N device
XM1PK B_P PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1   ; holds B high in power-down
XM1PN B_P RFIN_P BS_P VSS sg13_lv_nmos w=20.28u l=0.13u ng=10
XM1PF BS_P PDB VSS VSS sg13_lv_nmos w=20.28u l=0.13u ng=10

* fixed segment, side P
* The final and pre-driver P/N put the duty near 51.5 % at tt, which centres it over the
* corners, because at ss the P pull-up into the hv gate load slows more than the N pull-down.
XM2NFPP XNF_P B_P XNSF_P VDIG sg13_lv_pmos w={scale_f*15.20u} l=0.13u ng=8   ; NOR of B and the segment off level
XM2NFPQ XNSF_P PD VDIG VDIG sg13_lv_pmos w={scale_f*15.20u} l=0.13u ng=8
XM2NFPN XNF_P B_P VSS VSS sg13_lv_nmos w={scale_f*4.47u} l=0.13u ng=2
XM2NFPK XNF_P PD VSS VSS sg13_lv_nmos w={scale_f*0.30u} l=0.13u ng=1   ; holds the DN line low in power-down
XM3NFPN YNF_P XNF_P VSS VSS sg13_lv_nmos w={scale_f*7.48u} l=0.13u ng=4
XM3NFPP YNF_P XNF_P VDIG VDIG sg13_lv_pmos w={scale_f*16.67u} l=0.13u ng=8
XM4NFPN DNF_P YNF_P VSS VSS sg13_lv_nmos w={scale_f*24.57u} l=0.13u ng=6   ; DN load 600 fF + 30 fF wire
XM4NFPP DNF_P YNF_P VDIG VDIG sg13_lv_pmos w={scale_f*65.11u} l=0.13u ng=16
XM2PFPN XPF_P B_P XPSF_P VSS sg13_lv_nmos w={scale_f*13.50u} l=0.13u ng=6   ; NAND of B and the segment on level
XM2PFPF XPSF_P PDB VSS VSS sg13_lv_nmos w={scale_f*13.50u} l=0.13u ng=6
XM2PFPP XPF_P B_P VDIG VDIG sg13_lv_pmos w={scale_f*16.88u} l=0.13u ng=8
XM2PFPK XPF_P PDB VDIG VDIG sg13_lv_pmos w={scale_f*0.50u} l=0.13u ng=1   ; holds the DP line high in power-down
XM3PFPN YPF_P XPF_P VSS VSS sg13_lv_nmos w={scale_f*22.32u} l=0.13u ng=12
XM3PFPP YPF_P XPF_P VDIG VDIG sg13_lv_pmos w={scale_f*48.57u} l=0.13u ng=24
XM4PFPN DPF_P YPF_P VSS VSS sg13_lv_nmos w={scale_f*51.87u} l=0.13u ng=12   ; DP load 1300 fF + 30 fF wire
XM4PFPP DPF_P YPF_P VDIG VDIG sg13_lv_pmos w={scale_f*160.80u} l=0.13u ng=40
XCWNFP DNF_P VSS cparasitic c=30f   ; 150 um to the stage at 0.2 fF/um
XCWPFP DPF_P VSS cparasitic c=30f

* unit 2, side P
XM2N2PP XN2_P B_P XNS2_P VDIG sg13_lv_pmos w={scale_2*12.47u} l=0.13u ng=6   ; NOR of B and the segment off level
XM2N2PQ XNS2_P OFF2 VDIG VDIG sg13_lv_pmos w={scale_2*12.47u} l=0.13u ng=6
XM2N2PN XN2_P B_P VSS VSS sg13_lv_nmos w={scale_2*3.67u} l=0.13u ng=2
XM2N2PK XN2_P OFF2 VSS VSS sg13_lv_nmos w={scale_2*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N2PN YN2_P XN2_P VSS VSS sg13_lv_nmos w={scale_2*6.13u} l=0.13u ng=4
XM3N2PP YN2_P XN2_P VDIG VDIG sg13_lv_pmos w={scale_2*13.67u} l=0.13u ng=6
XM4N2PN DN2_P YN2_P VSS VSS sg13_lv_nmos w={scale_2*19.27u} l=0.13u ng=4   ; DN load 340 fF + 40 fF wire
XM4N2PP DN2_P YN2_P VDIG VDIG sg13_lv_pmos w={scale_2*47.61u} l=0.13u ng=12
XM2P2PN XP2_P B_P XPS2_P VSS sg13_lv_nmos w={scale_2*10.52u} l=0.13u ng=6   ; NAND of B and the segment on level
XM2P2PF XPS2_P ON2 VSS VSS sg13_lv_nmos w={scale_2*10.52u} l=0.13u ng=6
XM2P2PP XP2_P B_P VDIG VDIG sg13_lv_pmos w={scale_2*13.15u} l=0.13u ng=6
XM2P2PK XP2_P ON2 VDIG VDIG sg13_lv_pmos w={scale_2*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P2PN YP2_P XP2_P VSS VSS sg13_lv_nmos w={scale_2*17.39u} l=0.13u ng=8
XM3P2PP YP2_P XP2_P VDIG VDIG sg13_lv_pmos w={scale_2*37.83u} l=0.13u ng=18
XM4P2PN DP2_P YP2_P VSS VSS sg13_lv_nmos w={scale_2*39.59u} l=0.13u ng=10   ; DP load 740 fF + 40 fF wire
XM4P2PP DP2_P YP2_P VDIG VDIG sg13_lv_pmos w={scale_2*111.00u} l=0.13u ng=28
XCWN2P DN2_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP2P DP2_P VSS cparasitic c=40f

* unit 1, side P
XM2N1PP XN1_P B_P XNS1_P VDIG sg13_lv_pmos w={scale_1*8.94u} l=0.13u ng=4   ; NOR of B and the segment off level
XM2N1PQ XNS1_P OFF1 VDIG VDIG sg13_lv_pmos w={scale_1*8.94u} l=0.13u ng=4
XM2N1PN XN1_P B_P VSS VSS sg13_lv_nmos w={scale_1*2.63u} l=0.13u ng=1
XM2N1PK XN1_P OFF1 VSS VSS sg13_lv_nmos w={scale_1*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N1PN YN1_P XN1_P VSS VSS sg13_lv_nmos w={scale_1*4.40u} l=0.13u ng=2
XM3N1PP YN1_P XN1_P VDIG VDIG sg13_lv_pmos w={scale_1*9.80u} l=0.13u ng=4
XM4N1PN DN1_P YN1_P VSS VSS sg13_lv_nmos w={scale_1*11.24u} l=0.13u ng=2   ; DN load 170 fF + 40 fF wire
XM4N1PP DN1_P YN1_P VDIG VDIG sg13_lv_pmos w={scale_1*29.33u} l=0.13u ng=8
XM2P1PN XP1_P B_P XPS1_P VSS sg13_lv_nmos w={scale_1*6.92u} l=0.13u ng=4   ; NAND of B and the segment on level
XM2P1PF XPS1_P ON1 VSS VSS sg13_lv_nmos w={scale_1*6.92u} l=0.13u ng=4
XM2P1PP XP1_P B_P VDIG VDIG sg13_lv_pmos w={scale_1*8.65u} l=0.13u ng=4
XM2P1PK XP1_P ON1 VDIG VDIG sg13_lv_pmos w={scale_1*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P1PN YP1_P XP1_P VSS VSS sg13_lv_nmos w={scale_1*11.44u} l=0.13u ng=6
XM3P1PP YP1_P XP1_P VDIG VDIG sg13_lv_pmos w={scale_1*24.90u} l=0.13u ng=12
XM4P1PN DP1_P YP1_P VSS VSS sg13_lv_nmos w={scale_1*22.37u} l=0.13u ng=6   ; DP load 370 fF + 40 fF wire
XM4P1PP DP1_P YP1_P VDIG VDIG sg13_lv_pmos w={scale_1*61.48u} l=0.13u ng=16
XCWN1P DN1_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP1P DP1_P VSS cparasitic c=40f

* unit 0, side P
XM2N0PP XN0_P B_P XNS0_P VDIG sg13_lv_pmos w={scale_0*6.46u} l=0.13u ng=4   ; NOR of B and the segment off level
XM2N0PQ XNS0_P OFF0 VDIG VDIG sg13_lv_pmos w={scale_0*6.46u} l=0.13u ng=4
XM2N0PN XN0_P B_P VSS VSS sg13_lv_nmos w={scale_0*1.90u} l=0.13u ng=1
XM2N0PK XN0_P OFF0 VSS VSS sg13_lv_nmos w={scale_0*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N0PN YN0_P XN0_P VSS VSS sg13_lv_nmos w={scale_0*3.18u} l=0.13u ng=2
XM3N0PP YN0_P XN0_P VDIG VDIG sg13_lv_pmos w={scale_0*7.08u} l=0.13u ng=4
XM4N0PN DN0_P YN0_P VSS VSS sg13_lv_nmos w={scale_0*6.90u} l=0.13u ng=2   ; DN load 85 fF + 40 fF wire
XM4N0PP DN0_P YN0_P VDIG VDIG sg13_lv_pmos w={scale_0*16.91u} l=0.13u ng=4
XM2P0PN XP0_P B_P XPS0_P VSS sg13_lv_nmos w={scale_0*4.57u} l=0.13u ng=2   ; NAND of B and the segment on level
XM2P0PF XPS0_P ON0 VSS VSS sg13_lv_nmos w={scale_0*4.57u} l=0.13u ng=2
XM2P0PP XP0_P B_P VDIG VDIG sg13_lv_pmos w={scale_0*5.71u} l=0.13u ng=2
XM2P0PK XP0_P ON0 VDIG VDIG sg13_lv_pmos w={scale_0*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P0PN YP0_P XP0_P VSS VSS sg13_lv_nmos w={scale_0*7.56u} l=0.13u ng=4
XM3P0PP YP0_P XP0_P VDIG VDIG sg13_lv_pmos w={scale_0*16.44u} l=0.13u ng=8
XM4P0PN DP0_P YP0_P VSS VSS sg13_lv_nmos w={scale_0*11.32u} l=0.13u ng=2   ; DP load 185 fF + 40 fF wire
XM4P0PP DP0_P YP0_P VDIG VDIG sg13_lv_pmos w={scale_0*33.67u} l=0.13u ng=8
XCWN0P DN0_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP0P DP0_P VSS cparasitic c=40f

* input gate, side N
XM1NP B_N RFIN_N VDIG VDIG sg13_lv_pmos w=25.35u l=0.13u ng=12   ; about 76 fF at RFIN with the N device
XM1NK B_N PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1   ; holds B high in power-down
XM1NN B_N RFIN_N BS_N VSS sg13_lv_nmos w=20.28u l=0.13u ng=10
XM1NF BS_N PDB VSS VSS sg13_lv_nmos w=20.28u l=0.13u ng=10

* fixed segment, side N
XM2NFNP XNF_N B_N XNSF_N VDIG sg13_lv_pmos w={scale_f*15.20u} l=0.13u ng=8   ; NOR of B and the segment off level
XM2NFNQ XNSF_N PD VDIG VDIG sg13_lv_pmos w={scale_f*15.20u} l=0.13u ng=8
XM2NFNN XNF_N B_N VSS VSS sg13_lv_nmos w={scale_f*4.47u} l=0.13u ng=2
XM2NFNK XNF_N PD VSS VSS sg13_lv_nmos w={scale_f*0.30u} l=0.13u ng=1   ; holds the DN line low in power-down
XM3NFNN YNF_N XNF_N VSS VSS sg13_lv_nmos w={scale_f*7.48u} l=0.13u ng=4
XM3NFNP YNF_N XNF_N VDIG VDIG sg13_lv_pmos w={scale_f*16.67u} l=0.13u ng=8
XM4NFNN DNF_N YNF_N VSS VSS sg13_lv_nmos w={scale_f*24.57u} l=0.13u ng=6   ; DN load 600 fF + 30 fF wire
XM4NFNP DNF_N YNF_N VDIG VDIG sg13_lv_pmos w={scale_f*65.11u} l=0.13u ng=16
XM2PFNN XPF_N B_N XPSF_N VSS sg13_lv_nmos w={scale_f*13.50u} l=0.13u ng=6   ; NAND of B and the segment on level
XM2PFNF XPSF_N PDB VSS VSS sg13_lv_nmos w={scale_f*13.50u} l=0.13u ng=6
XM2PFNP XPF_N B_N VDIG VDIG sg13_lv_pmos w={scale_f*16.88u} l=0.13u ng=8
XM2PFNK XPF_N PDB VDIG VDIG sg13_lv_pmos w={scale_f*0.50u} l=0.13u ng=1   ; holds the DP line high in power-down
XM3PFNN YPF_N XPF_N VSS VSS sg13_lv_nmos w={scale_f*22.32u} l=0.13u ng=12
XM3PFNP YPF_N XPF_N VDIG VDIG sg13_lv_pmos w={scale_f*48.57u} l=0.13u ng=24
XM4PFNN DPF_N YPF_N VSS VSS sg13_lv_nmos w={scale_f*51.87u} l=0.13u ng=12   ; DP load 1300 fF + 30 fF wire
XM4PFNP DPF_N YPF_N VDIG VDIG sg13_lv_pmos w={scale_f*160.80u} l=0.13u ng=40
XCWNFN DNF_N VSS cparasitic c=30f   ; 150 um to the stage at 0.2 fF/um
XCWPFN DPF_N VSS cparasitic c=30f

* unit 2, side N
XM2N2NP XN2_N B_N XNS2_N VDIG sg13_lv_pmos w={scale_2*12.47u} l=0.13u ng=6   ; NOR of B and the segment off level
XM2N2NQ XNS2_N OFF2 VDIG VDIG sg13_lv_pmos w={scale_2*12.47u} l=0.13u ng=6
XM2N2NN XN2_N B_N VSS VSS sg13_lv_nmos w={scale_2*3.67u} l=0.13u ng=2
XM2N2NK XN2_N OFF2 VSS VSS sg13_lv_nmos w={scale_2*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N2NN YN2_N XN2_N VSS VSS sg13_lv_nmos w={scale_2*6.13u} l=0.13u ng=4
XM3N2NP YN2_N XN2_N VDIG VDIG sg13_lv_pmos w={scale_2*13.67u} l=0.13u ng=6
XM4N2NN DN2_N YN2_N VSS VSS sg13_lv_nmos w={scale_2*19.27u} l=0.13u ng=4   ; DN load 340 fF + 40 fF wire
XM4N2NP DN2_N YN2_N VDIG VDIG sg13_lv_pmos w={scale_2*47.61u} l=0.13u ng=12
XM2P2NN XP2_N B_N XPS2_N VSS sg13_lv_nmos w={scale_2*10.52u} l=0.13u ng=6   ; NAND of B and the segment on level
XM2P2NF XPS2_N ON2 VSS VSS sg13_lv_nmos w={scale_2*10.52u} l=0.13u ng=6
XM2P2NP XP2_N B_N VDIG VDIG sg13_lv_pmos w={scale_2*13.15u} l=0.13u ng=6
XM2P2NK XP2_N ON2 VDIG VDIG sg13_lv_pmos w={scale_2*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P2NN YP2_N XP2_N VSS VSS sg13_lv_nmos w={scale_2*17.39u} l=0.13u ng=8
XM3P2NP YP2_N XP2_N VDIG VDIG sg13_lv_pmos w={scale_2*37.83u} l=0.13u ng=18
XM4P2NN DP2_N YP2_N VSS VSS sg13_lv_nmos w={scale_2*39.59u} l=0.13u ng=10   ; DP load 740 fF + 40 fF wire
XM4P2NP DP2_N YP2_N VDIG VDIG sg13_lv_pmos w={scale_2*111.00u} l=0.13u ng=28
XCWN2N DN2_N VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP2N DP2_N VSS cparasitic c=40f

* unit 1, side N
XM2N1NP XN1_N B_N XNS1_N VDIG sg13_lv_pmos w={scale_1*8.94u} l=0.13u ng=4   ; NOR of B and the segment off level
XM2N1NQ XNS1_N OFF1 VDIG VDIG sg13_lv_pmos w={scale_1*8.94u} l=0.13u ng=4
XM2N1NN XN1_N B_N VSS VSS sg13_lv_nmos w={scale_1*2.63u} l=0.13u ng=1
XM2N1NK XN1_N OFF1 VSS VSS sg13_lv_nmos w={scale_1*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N1NN YN1_N XN1_N VSS VSS sg13_lv_nmos w={scale_1*4.40u} l=0.13u ng=2
XM3N1NP YN1_N XN1_N VDIG VDIG sg13_lv_pmos w={scale_1*9.80u} l=0.13u ng=4
XM4N1NN DN1_N YN1_N VSS VSS sg13_lv_nmos w={scale_1*11.24u} l=0.13u ng=2   ; DN load 170 fF + 40 fF wire
XM4N1NP DN1_N YN1_N VDIG VDIG sg13_lv_pmos w={scale_1*29.33u} l=0.13u ng=8
XM2P1NN XP1_N B_N XPS1_N VSS sg13_lv_nmos w={scale_1*6.92u} l=0.13u ng=4   ; NAND of B and the segment on level
XM2P1NF XPS1_N ON1 VSS VSS sg13_lv_nmos w={scale_1*6.92u} l=0.13u ng=4
XM2P1NP XP1_N B_N VDIG VDIG sg13_lv_pmos w={scale_1*8.65u} l=0.13u ng=4
XM2P1NK XP1_N ON1 VDIG VDIG sg13_lv_pmos w={scale_1*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P1NN YP1_N XP1_N VSS VSS sg13_lv_nmos w={scale_1*11.44u} l=0.13u ng=6
XM3P1NP YP1_N XP1_N VDIG VDIG sg13_lv_pmos w={scale_1*24.90u} l=0.13u ng=12
XM4P1NN DP1_N YP1_N VSS VSS sg13_lv_nmos w={scale_1*22.37u} l=0.13u ng=6   ; DP load 370 fF + 40 fF wire
XM4P1NP DP1_N YP1_N VDIG VDIG sg13_lv_pmos w={scale_1*61.48u} l=0.13u ng=16
XCWN1N DN1_N VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP1N DP1_N VSS cparasitic c=40f

* unit 0, side N
XM2N0NP XN0_N B_N XNS0_N VDIG sg13_lv_pmos w={scale_0*6.46u} l=0.13u ng=4   ; NOR of B and the segment off level
XM2N0NQ XNS0_N OFF0 VDIG VDIG sg13_lv_pmos w={scale_0*6.46u} l=0.13u ng=4
XM2N0NN XN0_N B_N VSS VSS sg13_lv_nmos w={scale_0*1.90u} l=0.13u ng=1
XM2N0NK XN0_N OFF0 VSS VSS sg13_lv_nmos w={scale_0*0.30u} l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N0NN YN0_N XN0_N VSS VSS sg13_lv_nmos w={scale_0*3.18u} l=0.13u ng=2
XM3N0NP YN0_N XN0_N VDIG VDIG sg13_lv_pmos w={scale_0*7.08u} l=0.13u ng=4
XM4N0NN DN0_N YN0_N VSS VSS sg13_lv_nmos w={scale_0*6.90u} l=0.13u ng=2   ; DN load 85 fF + 40 fF wire
XM4N0NP DN0_N YN0_N VDIG VDIG sg13_lv_pmos w={scale_0*16.91u} l=0.13u ng=4
XM2P0NN XP0_N B_N XPS0_N VSS sg13_lv_nmos w={scale_0*4.57u} l=0.13u ng=2   ; NAND of B and the segment on level
XM2P0NF XPS0_N ON0 VSS VSS sg13_lv_nmos w={scale_0*4.57u} l=0.13u ng=2
XM2P0NP XP0_N B_N VDIG VDIG sg13_lv_pmos w={scale_0*5.71u} l=0.13u ng=2
XM2P0NK XP0_N ON0 VDIG VDIG sg13_lv_pmos w={scale_0*0.50u} l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P0NN YP0_N XP0_N VSS VSS sg13_lv_nmos w={scale_0*7.56u} l=0.13u ng=4
XM3P0NP YP0_N XP0_N VDIG VDIG sg13_lv_pmos w={scale_0*16.44u} l=0.13u ng=8
XM4P0NN DP0_N YP0_N VSS VSS sg13_lv_nmos w={scale_0*11.32u} l=0.13u ng=2   ; DP load 185 fF + 40 fF wire
XM4P0NP DP0_N YP0_N VDIG VDIG sg13_lv_pmos w={scale_0*33.67u} l=0.13u ng=8
XCWN0N DN0_N VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP0N DP0_N VSS cparasitic c=40f

* rail decoupling, 100 pF
* One side's lines draw about 7 pC from the rail within each edge. The bond wire cannot supply
* it that fast, so this capacitor holds the dip near 30 mV.
XCD0 VDIG VSS cap_cmim w=129.1u l=129.1u
XCD1 VDIG VSS cap_cmim w=129.1u l=129.1u
XCD2 VDIG VSS cap_cmim w=129.1u l=129.1u
XCD3 VDIG VSS cap_cmim w=129.1u l=129.1u

.ends gigtune_drv
