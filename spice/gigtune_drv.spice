* gigtune_drv: lv gate-drive chain on the 1.2 V rail
.subckt gigtune_drv RFIN_P RFIN_N EN0 EN1 EN2 PD VDIG VSS DNF_P DPF_P DNF_N DPF_N DN0_P DP0_P DN0_N DP0_N DN1_P DP1_P DN1_N DP1_N DN2_P DP2_P DN2_N DP2_N

* enables
* ONn is ENn and not PD. PDD repeats PD so that the pin does not carry the fixed segment's
* stack devices. These nets are static while the carrier runs.
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=2   ; about 0.3 pF of stack gates on PDB
XMPDBP PDB PD VDIG VDIG sg13_lv_pmos w=12.00u l=0.13u ng=2
XMPDDN PDD PDB VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XMPDDP PDD PDB VDIG VDIG sg13_lv_pmos w=8.00u l=0.13u ng=2
XMOFF0N OFF0 EN0 OFFS0 VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF0F OFFS0 PDB VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF0P OFF0 EN0 VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMOFF0Q OFF0 PDB VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMON0N ON0 OFF0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMON0P ON0 OFF0 VDIG VDIG sg13_lv_pmos w=6.00u l=0.13u ng=2
XMOFF1N OFF1 EN1 OFFS1 VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF1F OFFS1 PDB VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF1P OFF1 EN1 VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMOFF1Q OFF1 PDB VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMON1N ON1 OFF1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMON1P ON1 OFF1 VDIG VDIG sg13_lv_pmos w=6.00u l=0.13u ng=2
XMOFF2N OFF2 EN2 OFFS2 VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF2F OFFS2 PDB VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMOFF2P OFF2 EN2 VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMOFF2Q OFF2 PDB VDIG VDIG sg13_lv_pmos w=3.00u l=0.13u ng=2
XMON2N ON2 OFF2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMON2P ON2 OFF2 VDIG VDIG sg13_lv_pmos w=6.00u l=0.13u ng=2

* input gate and buffer, side P
* Each side starts from the opposite carrier input. Five inverting stages then put every
* line of side P in phase with RFIN_P, one buffer fewer than an even chain would need.
XM1PP B_P RFIN_N VDIG VDIG sg13_lv_pmos w=30.00u l=0.13u ng=6   ; about 72 fF at RFIN with the N device
XM1PK B_P PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1   ; holds B high in power-down
XM1PN B_P RFIN_N BS_P VSS sg13_lv_nmos w=16.00u l=0.13u ng=4
XM1PF BS_P PDB VSS VSS sg13_lv_nmos w=30.00u l=0.13u ng=6   ; static, wide so B falls as fast as it rises
XM1PCN C_P B_P VSS VSS sg13_lv_nmos w=44.26u l=0.13u ng=8   ; fan-out 2.7 into the 406 um of enable gates
XM1PCP C_P B_P VDIG VDIG sg13_lv_pmos w=106.21u l=0.13u ng=18

* fixed segment, side P
* The stage behind the final runs at fan-out 2, so the final sees a sharp input edge.
* Both enable stacks put the static device at the rail at three times the width of the
* switching one, which leaves the stack most of an inverter's drive.
XM2NFPP XNF_P C_P XNSF_P VDIG sg13_lv_pmos w=51.81u l=0.13u ng=10   ; NOR of C and the segment off level
XM2NFPQ XNSF_P PDD VDIG VDIG sg13_lv_pmos w=155.43u l=0.13u ng=26
XM2NFPN XNF_P C_P VSS VSS sg13_lv_nmos w=19.93u l=0.13u ng=4
XM2NFPK XNF_P PDD VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1   ; holds the DN line low in power-down
XM3NFPN YNF_P XNF_P VSS VSS sg13_lv_nmos w=42.20u l=0.13u ng=8
XM3NFPP YNF_P XNF_P VDIG VDIG sg13_lv_pmos w=101.28u l=0.13u ng=18
XM4NFPN DNF_P YNF_P VSS VSS sg13_lv_nmos w=79.71u l=0.13u ng=14   ; DN load 600 fF + 30 fF wire
XM4NFPP DNF_P YNF_P VDIG VDIG sg13_lv_pmos w=207.25u l=0.13u ng=36
XM2PFPN XPF_P C_P XPSF_P VSS sg13_lv_nmos w=33.57u l=0.13u ng=6   ; NAND of C and the segment on level
XM2PFPF XPSF_P PDB VSS VSS sg13_lv_nmos w=100.71u l=0.13u ng=18
XM2PFPP XPF_P C_P VDIG VDIG sg13_lv_pmos w=63.78u l=0.13u ng=12
XM2PFPK XPF_P PDB VDIG VDIG sg13_lv_pmos w=1.01u l=0.13u ng=1   ; holds the DP line high in power-down
XM3PFPN YPF_P XPF_P VSS VSS sg13_lv_nmos w=57.26u l=0.13u ng=10
XM3PFPP YPF_P XPF_P VDIG VDIG sg13_lv_pmos w=137.44u l=0.13u ng=24
XM4PFPN DPF_P YPF_P VSS VSS sg13_lv_nmos w=107.09u l=0.13u ng=18   ; DP load 1300 fF + 30 fF wire
XM4PFPP DPF_P YPF_P VDIG VDIG sg13_lv_pmos w=321.26u l=0.13u ng=54
XCWNFP DNF_P VSS cparasitic c=30f   ; 150 um to the stage at 0.2 fF/um
XCWPFP DPF_P VSS cparasitic c=30f

* unit 2, side P
* Wire is a larger share of a unit's load, and the hv gates behind the MIMs load the
* line less than their small-signal value, so a unit line scaled by its load alone runs
* late. The gate and pre-driver of each unit are widened until its edges sit within
* 1 ps of the fixed segment at ss, and the P/N ratio of its final lines up rise and fall.
XM2N2PP XN2_P C_P XNS2_P VDIG sg13_lv_pmos w=34.50u l=0.13u ng=6   ; NOR of C and the segment off level
XM2N2PQ XNS2_P OFF2 VDIG VDIG sg13_lv_pmos w=103.51u l=0.13u ng=18
XM2N2PN XN2_P C_P VSS VSS sg13_lv_nmos w=13.27u l=0.13u ng=4
XM2N2PK XN2_P OFF2 VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N2PN YN2_P XN2_P VSS VSS sg13_lv_nmos w=25.50u l=0.13u ng=6
XM3N2PP YN2_P XN2_P VDIG VDIG sg13_lv_pmos w=61.20u l=0.13u ng=12
XM4N2PN DN2_P YN2_P VSS VSS sg13_lv_nmos w=50.20u l=0.13u ng=10   ; DN load 340 fF + 40 fF wire
XM4N2PP DN2_P YN2_P VDIG VDIG sg13_lv_pmos w=107.15u l=0.13u ng=18
XM2P2PN XP2_P C_P XPS2_P VSS sg13_lv_nmos w=23.39u l=0.13u ng=4   ; NAND of C and the segment on level
XM2P2PF XPS2_P ON2 VSS VSS sg13_lv_nmos w=70.17u l=0.13u ng=12
XM2P2PP XP2_P C_P VDIG VDIG sg13_lv_pmos w=44.44u l=0.13u ng=8
XM2P2PK XP2_P ON2 VDIG VDIG sg13_lv_pmos w=0.70u l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P2PN YP2_P XP2_P VSS VSS sg13_lv_nmos w=36.61u l=0.13u ng=8
XM3P2PP YP2_P XP2_P VDIG VDIG sg13_lv_pmos w=87.86u l=0.13u ng=16
XM4P2PN DP2_P YP2_P VSS VSS sg13_lv_nmos w=61.06u l=0.13u ng=12   ; DP load 740 fF + 40 fF wire
XM4P2PP DP2_P YP2_P VDIG VDIG sg13_lv_pmos w=190.15u l=0.13u ng=32
XCWN2P DN2_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP2P DP2_P VSS cparasitic c=40f

* unit 1, side P
XM2N1PP XN1_P C_P XNS1_P VDIG sg13_lv_pmos w=22.20u l=0.13u ng=4   ; NOR of C and the segment off level
XM2N1PQ XNS1_P OFF1 VDIG VDIG sg13_lv_pmos w=66.59u l=0.13u ng=12
XM2N1PN XN1_P C_P VSS VSS sg13_lv_nmos w=8.54u l=0.13u ng=2
XM2N1PK XN1_P OFF1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N1PN YN1_P XN1_P VSS VSS sg13_lv_nmos w=15.20u l=0.13u ng=4
XM3N1PP YN1_P XN1_P VDIG VDIG sg13_lv_pmos w=36.49u l=0.13u ng=8
XM4N1PN DN1_P YN1_P VSS VSS sg13_lv_nmos w=26.59u l=0.13u ng=6   ; DN load 170 fF + 40 fF wire
XM4N1PP DN1_P YN1_P VDIG VDIG sg13_lv_pmos w=60.36u l=0.13u ng=12
XM2P1PN XP1_P C_P XPS1_P VSS sg13_lv_nmos w=14.53u l=0.13u ng=4   ; NAND of C and the segment on level
XM2P1PF XPS1_P ON1 VSS VSS sg13_lv_nmos w=43.59u l=0.13u ng=8
XM2P1PP XP1_P C_P VDIG VDIG sg13_lv_pmos w=27.61u l=0.13u ng=6
XM2P1PK XP1_P ON1 VDIG VDIG sg13_lv_pmos w=0.50u l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P1PN YP1_P XP1_P VSS VSS sg13_lv_nmos w=20.92u l=0.13u ng=4
XM3P1PP YP1_P XP1_P VDIG VDIG sg13_lv_pmos w=50.21u l=0.13u ng=10
XM4P1PN DP1_P YP1_P VSS VSS sg13_lv_nmos w=37.01u l=0.13u ng=8   ; DP load 370 fF + 40 fF wire
XM4P1PP DP1_P YP1_P VDIG VDIG sg13_lv_pmos w=95.04u l=0.13u ng=16
XCWN1P DN1_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP1P DP1_P VSS cparasitic c=40f

* unit 0, side P
XM2N0PP XN0_P C_P XNS0_P VDIG sg13_lv_pmos w=15.50u l=0.13u ng=4   ; NOR of C and the segment off level
XM2N0PQ XNS0_P OFF0 VDIG VDIG sg13_lv_pmos w=46.51u l=0.13u ng=8
XM2N0PN XN0_P C_P VSS VSS sg13_lv_nmos w=5.96u l=0.13u ng=2
XM2N0PK XN0_P OFF0 VSS VSS sg13_lv_nmos w=0.47u l=0.13u ng=1   ; holds the DN line low in an off segment
XM3N0PN YN0_P XN0_P VSS VSS sg13_lv_nmos w=9.80u l=0.13u ng=2
XM3N0PP YN0_P XN0_P VDIG VDIG sg13_lv_pmos w=23.53u l=0.13u ng=4
XM4N0PN DN0_P YN0_P VSS VSS sg13_lv_nmos w=17.55u l=0.13u ng=4   ; DN load 85 fF + 40 fF wire
XM4N0PP DN0_P YN0_P VDIG VDIG sg13_lv_pmos w=34.21u l=0.13u ng=6
XM2P0PN XP0_P C_P XPS0_P VSS sg13_lv_nmos w=9.39u l=0.13u ng=2   ; NAND of C and the segment on level
XM2P0PF XPS0_P ON0 VSS VSS sg13_lv_nmos w=28.18u l=0.13u ng=6
XM2P0PP XP0_P C_P VDIG VDIG sg13_lv_pmos w=17.84u l=0.13u ng=4
XM2P0PK XP0_P ON0 VDIG VDIG sg13_lv_pmos w=0.50u l=0.13u ng=1   ; holds the DP line high in an off segment
XM3P0PN YP0_P XP0_P VSS VSS sg13_lv_nmos w=12.46u l=0.13u ng=4
XM3P0PP YP0_P XP0_P VDIG VDIG sg13_lv_pmos w=29.90u l=0.13u ng=6
XM4P0PN DP0_P YP0_P VSS VSS sg13_lv_nmos w=18.95u l=0.13u ng=4   ; DP load 185 fF + 40 fF wire
XM4P0PP DP0_P YP0_P VDIG VDIG sg13_lv_pmos w=53.51u l=0.13u ng=10
XCWN0P DN0_P VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP0P DP0_P VSS cparasitic c=40f

* input gate and buffer, side N
XM1NP B_N RFIN_P VDIG VDIG sg13_lv_pmos w=30.00u l=0.13u ng=6
XM1NK B_N PDB VDIG VDIG sg13_lv_pmos w=1.00u l=0.13u ng=1   ; holds B high in power-down
XM1NN B_N RFIN_P BS_N VSS sg13_lv_nmos w=16.00u l=0.13u ng=4
XM1NF BS_N PDB VSS VSS sg13_lv_nmos w=30.00u l=0.13u ng=6
XM1NCN C_N B_N VSS VSS sg13_lv_nmos w=44.26u l=0.13u ng=8
XM1NCP C_N B_N VDIG VDIG sg13_lv_pmos w=106.21u l=0.13u ng=18

* fixed segment, side N
XM2NFNP XNF_N C_N XNSF_N VDIG sg13_lv_pmos w=51.81u l=0.13u ng=10
XM2NFNQ XNSF_N PDD VDIG VDIG sg13_lv_pmos w=155.43u l=0.13u ng=26
XM2NFNN XNF_N C_N VSS VSS sg13_lv_nmos w=19.93u l=0.13u ng=4
XM2NFNK XNF_N PDD VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XM3NFNN YNF_N XNF_N VSS VSS sg13_lv_nmos w=42.20u l=0.13u ng=8
XM3NFNP YNF_N XNF_N VDIG VDIG sg13_lv_pmos w=101.28u l=0.13u ng=18
XM4NFNN DNF_N YNF_N VSS VSS sg13_lv_nmos w=79.71u l=0.13u ng=14
XM4NFNP DNF_N YNF_N VDIG VDIG sg13_lv_pmos w=207.25u l=0.13u ng=36
XM2PFNN XPF_N C_N XPSF_N VSS sg13_lv_nmos w=33.57u l=0.13u ng=6
XM2PFNF XPSF_N PDB VSS VSS sg13_lv_nmos w=100.71u l=0.13u ng=18
XM2PFNP XPF_N C_N VDIG VDIG sg13_lv_pmos w=63.78u l=0.13u ng=12
XM2PFNK XPF_N PDB VDIG VDIG sg13_lv_pmos w=1.01u l=0.13u ng=1
XM3PFNN YPF_N XPF_N VSS VSS sg13_lv_nmos w=57.26u l=0.13u ng=10
XM3PFNP YPF_N XPF_N VDIG VDIG sg13_lv_pmos w=137.44u l=0.13u ng=24
XM4PFNN DPF_N YPF_N VSS VSS sg13_lv_nmos w=107.09u l=0.13u ng=18
XM4PFNP DPF_N YPF_N VDIG VDIG sg13_lv_pmos w=321.26u l=0.13u ng=54
XCWNFN DNF_N VSS cparasitic c=30f   ; 150 um to the stage at 0.2 fF/um
XCWPFN DPF_N VSS cparasitic c=30f

* unit 2, side N
XM2N2NP XN2_N C_N XNS2_N VDIG sg13_lv_pmos w=34.50u l=0.13u ng=6
XM2N2NQ XNS2_N OFF2 VDIG VDIG sg13_lv_pmos w=103.51u l=0.13u ng=18
XM2N2NN XN2_N C_N VSS VSS sg13_lv_nmos w=13.27u l=0.13u ng=4
XM2N2NK XN2_N OFF2 VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1
XM3N2NN YN2_N XN2_N VSS VSS sg13_lv_nmos w=25.50u l=0.13u ng=6
XM3N2NP YN2_N XN2_N VDIG VDIG sg13_lv_pmos w=61.20u l=0.13u ng=12
XM4N2NN DN2_N YN2_N VSS VSS sg13_lv_nmos w=50.20u l=0.13u ng=10
XM4N2NP DN2_N YN2_N VDIG VDIG sg13_lv_pmos w=107.15u l=0.13u ng=18
XM2P2NN XP2_N C_N XPS2_N VSS sg13_lv_nmos w=23.39u l=0.13u ng=4
XM2P2NF XPS2_N ON2 VSS VSS sg13_lv_nmos w=70.17u l=0.13u ng=12
XM2P2NP XP2_N C_N VDIG VDIG sg13_lv_pmos w=44.44u l=0.13u ng=8
XM2P2NK XP2_N ON2 VDIG VDIG sg13_lv_pmos w=0.70u l=0.13u ng=1
XM3P2NN YP2_N XP2_N VSS VSS sg13_lv_nmos w=36.61u l=0.13u ng=8
XM3P2NP YP2_N XP2_N VDIG VDIG sg13_lv_pmos w=87.86u l=0.13u ng=16
XM4P2NN DP2_N YP2_N VSS VSS sg13_lv_nmos w=61.06u l=0.13u ng=12
XM4P2NP DP2_N YP2_N VDIG VDIG sg13_lv_pmos w=190.15u l=0.13u ng=32
XCWN2N DN2_N VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP2N DP2_N VSS cparasitic c=40f

* unit 1, side N
XM2N1NP XN1_N C_N XNS1_N VDIG sg13_lv_pmos w=22.20u l=0.13u ng=4
XM2N1NQ XNS1_N OFF1 VDIG VDIG sg13_lv_pmos w=66.59u l=0.13u ng=12
XM2N1NN XN1_N C_N VSS VSS sg13_lv_nmos w=8.54u l=0.13u ng=2
XM2N1NK XN1_N OFF1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1
XM3N1NN YN1_N XN1_N VSS VSS sg13_lv_nmos w=15.20u l=0.13u ng=4
XM3N1NP YN1_N XN1_N VDIG VDIG sg13_lv_pmos w=36.49u l=0.13u ng=8
XM4N1NN DN1_N YN1_N VSS VSS sg13_lv_nmos w=26.59u l=0.13u ng=6
XM4N1NP DN1_N YN1_N VDIG VDIG sg13_lv_pmos w=60.36u l=0.13u ng=12
XM2P1NN XP1_N C_N XPS1_N VSS sg13_lv_nmos w=14.53u l=0.13u ng=4
XM2P1NF XPS1_N ON1 VSS VSS sg13_lv_nmos w=43.59u l=0.13u ng=8
XM2P1NP XP1_N C_N VDIG VDIG sg13_lv_pmos w=27.61u l=0.13u ng=6
XM2P1NK XP1_N ON1 VDIG VDIG sg13_lv_pmos w=0.50u l=0.13u ng=1
XM3P1NN YP1_N XP1_N VSS VSS sg13_lv_nmos w=20.92u l=0.13u ng=4
XM3P1NP YP1_N XP1_N VDIG VDIG sg13_lv_pmos w=50.21u l=0.13u ng=10
XM4P1NN DP1_N YP1_N VSS VSS sg13_lv_nmos w=37.01u l=0.13u ng=8
XM4P1NP DP1_N YP1_N VDIG VDIG sg13_lv_pmos w=95.04u l=0.13u ng=16
XCWN1N DN1_N VSS cparasitic c=40f   ; 200 um to the bank at 0.2 fF/um
XCWP1N DP1_N VSS cparasitic c=40f

* unit 0, side N
XM2N0NP XN0_N C_N XNS0_N VDIG sg13_lv_pmos w=15.50u l=0.13u ng=4
XM2N0NQ XNS0_N OFF0 VDIG VDIG sg13_lv_pmos w=46.51u l=0.13u ng=8
XM2N0NN XN0_N C_N VSS VSS sg13_lv_nmos w=5.96u l=0.13u ng=2
XM2N0NK XN0_N OFF0 VSS VSS sg13_lv_nmos w=0.47u l=0.13u ng=1
XM3N0NN YN0_N XN0_N VSS VSS sg13_lv_nmos w=9.80u l=0.13u ng=2
XM3N0NP YN0_N XN0_N VDIG VDIG sg13_lv_pmos w=23.53u l=0.13u ng=4
XM4N0NN DN0_N YN0_N VSS VSS sg13_lv_nmos w=17.55u l=0.13u ng=4
XM4N0NP DN0_N YN0_N VDIG VDIG sg13_lv_pmos w=34.21u l=0.13u ng=6
XM2P0NN XP0_N C_N XPS0_N VSS sg13_lv_nmos w=9.39u l=0.13u ng=2
XM2P0NF XPS0_N ON0 VSS VSS sg13_lv_nmos w=28.18u l=0.13u ng=6
XM2P0NP XP0_N C_N VDIG VDIG sg13_lv_pmos w=17.84u l=0.13u ng=4
XM2P0NK XP0_N ON0 VDIG VDIG sg13_lv_pmos w=0.50u l=0.13u ng=1
XM3P0NN YP0_N XP0_N VSS VSS sg13_lv_nmos w=12.46u l=0.13u ng=4
XM3P0NP YP0_N XP0_N VDIG VDIG sg13_lv_pmos w=29.90u l=0.13u ng=6
XM4P0NN DP0_N YP0_N VSS VSS sg13_lv_nmos w=18.95u l=0.13u ng=4
XM4P0NP DP0_N YP0_N VDIG VDIG sg13_lv_pmos w=53.51u l=0.13u ng=10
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
