* gigtune_ls: 1.2 V logic to store level shifter, cross-coupled, no static current
.subckt gigtune_ls IN VDIG VSTORE VSS OUT OUTB

* input inverter on the 1.2 V rail
XMINP INB IN VDIG VDIG sg13_lv_pmos w=2u l=0.13u ng=1  ; drives 6 um of hv gate in under 100 ps
XMINN INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pull-down pair
* Only 0.3 V of overdrive at the slow corner (1.08 V rail, cold), so the pull-downs are
* wide and the cross-coupled loads are long to let the NMOS win.
XMN1 N1 IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2      ; about 5x the load current at ss, 1.08 V
XMN2 N2 INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2

* cross-coupled loads
XMP1 N1 N2 VSTORE VSTORE sg13_hv_pmos w=1u l=0.6u ng=1  ; weak, pull-down ratio over 4
XMP2 N2 N1 VSTORE VSTORE sg13_hv_pmos w=1u l=0.6u ng=1

* output buffers
XMO1P OUT N1 VSTORE VSTORE sg13_hv_pmos w=3u l=0.4u ng=1 ; 115 fF of selector gate and wire
XMO1N OUT N1 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1 ; falls in 1.7 ns at ss, -20 C, 1.5 V
XMO2P OUTB N2 VSTORE VSTORE sg13_hv_pmos w=3u l=0.4u ng=1
XMO2N OUTB N2 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1

.ends gigtune_ls
