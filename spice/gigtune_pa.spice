* gigtune_pa: fixed class-D segment
.subckt gigtune_pa DNF_P DPF_P DNF_N DPF_N BN BP ENS ENSB VSTORE VSS OUT_P OUT_N

* switches and gate coupling, P side
* The PMOS is 2.6 times the NMOS because at a 1.5 V store it saturates first on the
* current peak.
XMFPN OUT_P GNFP VSS VSS sg13_hv_nmos w=800.0u l=0.45u ng=178   ; 6.9 ohm at ss, 85 C
XMFPP OUT_P GPFP VSTORE VSTORE sg13_hv_pmos w=2100.0u l=0.40u ng=467   ; 8.4 ohm at ss, 85 C
XCFPN DNF_P GNFP cap_cmim w=22.03u l=22.03u m=9   ; 6.55 pF, 6.5 x gate, 3 x 3 tiles (the kit's MIM generator stops at 30 um)
XCFPP DPF_P GPFP cap_cmim w=22.875u l=22.875u m=16   ; 12.56 pF, 6.5 x gate, 4 x 4 tiles
XRFPN GNFP NLF VSS rppd w=2.22u l=2.00u b=0   ; 238 ohm, 1.8 ns
XRFPP GPFP PLF VSS rppd w=4.25u l=2.00u b=0   ; 124 ohm, 1.8 ns

* switches and gate coupling, N side
XMFNN OUT_N GNFN VSS VSS sg13_hv_nmos w=800.0u l=0.45u ng=178   ; 6.9 ohm at ss, 85 C
XMFNP OUT_N GPFN VSTORE VSTORE sg13_hv_pmos w=2100.0u l=0.40u ng=467   ; 8.4 ohm at ss, 85 C
XCFNN DNF_N GNFN cap_cmim w=22.03u l=22.03u m=9   ; 6.55 pF, 6.5 x gate, 3 x 3 tiles
XCFNP DPF_N GPFN cap_cmim w=22.875u l=22.875u m=16   ; 12.56 pF, 6.5 x gate, 4 x 4 tiles
XRFNN GNFN NLF VSS rppd w=2.22u l=2.00u b=0   ; 238 ohm, 1.8 ns
XRFNP GPFN PLF VSS rppd w=4.25u l=2.00u b=0   ; 124 ohm, 1.8 ns

* bias line selectors
* A line is switched by an lv device in its own bias domain, BN to VSS for NL and VSTORE to
* BP for PL, so the on path keeps 0.5 V of overdrive at a 1.5 V store, where an hv pass device
* between BP and the store has almost none. Small hv switches move the lv gates, INN between
* 0 and BN, INP between BP and the store. The hv pulls to VSS and the store hold the lines off
* in power-down, when BN and BP sit at the rails. INN has an NMOS beside its PMOS pull-up, since
* with BN at ground in power-down the PMOS alone left it floating.
XSIFND INNF ENS VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=1
XSIFNU INNF ENS BN BN sg13_hv_pmos w=8.0u l=0.40u ng=2
XSIFNV INNF ENSB BN VSS sg13_hv_nmos w=4.0u l=0.45u ng=1
XSFNA NLF INNF BN BN sg13_lv_pmos w=100.0u l=0.13u ng=25   ; 30 ohm, a quarter of the R_b in parallel
XSFNO NLF ENSB VSS VSS sg13_hv_nmos w=8.0u l=0.45u ng=2
XSIFPU INPF ENSB VSTORE VSTORE sg13_hv_pmos w=4.0u l=0.40u ng=1
XSIFPD INPF ENSB BP VSS sg13_hv_nmos w=4.0u l=0.45u ng=1
XSIFPE INPF ENS BP VSTORE sg13_hv_pmos w=4.0u l=0.40u ng=1
XSFPA PLF INPF BP VSS sg13_lv_nmos w=80.0u l=0.13u ng=20   ; 15 ohm
XSFPO PLF ENS VSTORE VSTORE sg13_hv_pmos w=8.0u l=0.40u ng=2

.ends gigtune_pa
