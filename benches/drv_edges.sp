gigtune driver edges at the coupling capacitors
.param vdd=1.5 vdig=1.08
.param tper=408.163p
.include ../spice/gigtune_drv.spice

* rail through bond wire and store resistance
VRAIL vrail 0 {vdig}
LRAIL vrail vrail1 1n
RRAIL vrail1 vdig 0.2

* store and gate biases
VSTORE store 0 {vdd}
VBN bn 0 0.9
VBP bp 0 {vdd-0.9}

* carrier from the LO buffer, 50 ohm, 32 ps from 10 to 90 % (a smooth square wave, as in the loop bench)
* VCP reads the input current for the input charge
BCP cps 0 v={vdig/2*(1-tanh(4.5*cos(2*pi*time/tper)))}
VCP cps cp 0
RCP cp rfin_p 50
BCN cn 0 v={vdig/2*(1+tanh(4.5*cos(2*pi*time/tper)))}
RCN cn rfin_n 50

* every segment on
VEN en 0 {vdig}
VPD pd 0 0

XDRV rfin_p rfin_n en en en pd vdig 0
+ dnf_p dpf_p dnf_n dpf_n dn0_p dp0_p dn0_n dp0_n dn1_p dp1_p dn1_n dp1_n dn2_p dp2_p dn2_n dp2_n
+ gigtune_drv

* switch gates behind their coupling capacitors
* Width in um, C_c in fF, R_b in ohm. C_c is six times the gate and R_b*(C_c + C_gate) is 2 ns.
* The rppd length takes 257 ohm a square plus 70 ohm of heads at 1 um width.
.subckt switch_gate_n line bias width=100 cc=1000 rb=1000
XC line gate cap_cmim w={sqrt(cc/1.5)*1u} l={sqrt(cc/1.5)*1u}
XR gate bias 0 rppd w=1u l={(rb-70)/257*1u} b=0
XM 0 gate 0 0 sg13_hv_nmos w={width*1u} l=0.45u ng={floor(width/5+0.5)}
.ends
.subckt switch_gate_p line bias store width=100 cc=1000 rb=1000
XC line gate cap_cmim w={sqrt(cc/1.5)*1u} l={sqrt(cc/1.5)*1u}
XR gate bias 0 rppd w=1u l={(rb-70)/257*1u} b=0
XM store gate store store sg13_hv_pmos w={width*1u} l=0.40u ng={floor(width/5+0.5)}
.ends

* fixed segment 320 / 860 um, units 180 / 490, 90 / 245 and 45 / 122 um
XLfNp dnf_p bn switch_gate_n width=320 cc=3648 rb=470
XLfPp dpf_p bp store switch_gate_p width=860 cc=7740 rb=221
XLfNn dnf_n bn switch_gate_n width=320 cc=3648 rb=470
XLfPn dpf_n bp store switch_gate_p width=860 cc=7740 rb=221
XL2Np dn2_p bn switch_gate_n width=180 cc=2052 rb=835
XL2Pp dp2_p bp store switch_gate_p width=490 cc=4410 rb=389
XL2Nn dn2_n bn switch_gate_n width=180 cc=2052 rb=835
XL2Pn dp2_n bp store switch_gate_p width=490 cc=4410 rb=389
XL1Np dn1_p bn switch_gate_n width=90 cc=1026 rb=1671
XL1Pp dp1_p bp store switch_gate_p width=245 cc=2205 rb=778
XL1Nn dn1_n bn switch_gate_n width=90 cc=1026 rb=1671
XL1Pn dp1_n bp store switch_gate_p width=245 cc=2205 rb=778
XL0Np dn0_p bn switch_gate_n width=45 cc=513 rb=3342
XL0Pp dp0_p bp store switch_gate_p width=122 cc=1098 rb=1561
XL0Nn dn0_n bn switch_gate_n width=45 cc=513 rb=3342
XL0Pn dp0_n bp store switch_gate_p width=122 cc=1098 rb=1561

.save v(dnf_p) v(dpf_p) v(dnf_n) v(dn0_p) v(dn1_p) v(dn2_p) v(dp0_p) v(dp1_p) v(dp2_p) i(VRAIL) i(VCP)
* The gate bias networks settle with R_b*(C_c + C_gate) of 2 ns, and the two sides start from
* opposite line levels, so the figures are taken after six time constants.
.tran 10p 14n 12n

* edges, duty and phase in the last cycles
* Every crossing is searched from the same instant and a negative interval is wrapped by one
* period, so no figure depends on where the window opens within a cycle.
.meas tran t20 when v(dnf_p)='0.2*vdig' rise=1 td=12.4n
.meas tran t80 when v(dnf_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80 when v(dnf_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20 when v(dnf_p)='0.2*vdig' fall=1 td=12.4n
.meas tran tup when v(dnf_p)='0.5*vdig' rise=1 td=12.4n
.meas tran tdown when v(dnf_p)='0.5*vdig' fall=1 td=12.4n
.meas tran tup3 when v(dnf_p)='0.5*vdig' rise=3 td=12.4n
.meas tran tupn when v(dnf_n)='0.5*vdig' rise=1 td=12.4n
.meas tran period param='(tup3-tup)/2'
.meas tran rise_ps param='1e12*((t80-t20) < 0 ? t80-t20+period : t80-t20)'
.meas tran fall_ps param='1e12*((f20-f80) < 0 ? f20-f80+period : f20-f80)'
.meas tran duty_pct param='100*((tdown-tup) < 0 ? tdown-tup+period : tdown-tup)/period'
.meas tran phase_deg param='360*((tupn-tup) < 0 ? tupn-tup+period : tupn-tup)/period'

* fixed segment DP line
.meas tran p20 when v(dpf_p)='0.2*vdig' rise=1 td=12.4n
.meas tran p80 when v(dpf_p)='0.8*vdig' rise=1 td=12.4n
.meas tran q80 when v(dpf_p)='0.8*vdig' fall=1 td=12.4n
.meas tran q20 when v(dpf_p)='0.2*vdig' fall=1 td=12.4n
.meas tran pup when v(dpf_p)='0.5*vdig' rise=1 td=12.4n
.meas tran pdown when v(dpf_p)='0.5*vdig' fall=1 td=12.4n
.meas tran rise_dp_ps param='1e12*((p80-p20) < 0 ? p80-p20+period : p80-p20)'
.meas tran fall_dp_ps param='1e12*((q20-q80) < 0 ? q20-q80+period : q20-q80)'
.meas tran duty_dp_pct param='100*((pdown-pup) < 0 ? pdown-pup+period : pdown-pup)/period'

* segment alignment on side P, each line against its fixed-segment twin
* Offsets are wrapped into half a period either way.
.meas tran udn2 when v(dn2_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddn2 when v(dn2_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudn2 param='(udn2-tup) - period*floor((udn2-tup)/period + 0.5)'
.meas tran sddn2 param='(ddn2-tdown) - period*floor((ddn2-tdown)/period + 0.5)'
.meas tran udn1 when v(dn1_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddn1 when v(dn1_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudn1 param='(udn1-tup) - period*floor((udn1-tup)/period + 0.5)'
.meas tran sddn1 param='(ddn1-tdown) - period*floor((ddn1-tdown)/period + 0.5)'
.meas tran udn0 when v(dn0_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddn0 when v(dn0_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudn0 param='(udn0-tup) - period*floor((udn0-tup)/period + 0.5)'
.meas tran sddn0 param='(ddn0-tdown) - period*floor((ddn0-tdown)/period + 0.5)'
.meas tran udp2 when v(dp2_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddp2 when v(dp2_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudp2 param='(udp2-pup) - period*floor((udp2-pup)/period + 0.5)'
.meas tran sddp2 param='(ddp2-pdown) - period*floor((ddp2-pdown)/period + 0.5)'
.meas tran udp1 when v(dp1_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddp1 when v(dp1_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudp1 param='(udp1-pup) - period*floor((udp1-pup)/period + 0.5)'
.meas tran sddp1 param='(ddp1-pdown) - period*floor((ddp1-pdown)/period + 0.5)'
.meas tran udp0 when v(dp0_p)='0.5*vdig' rise=1 td=12.4n
.meas tran ddp0 when v(dp0_p)='0.5*vdig' fall=1 td=12.4n
.meas tran sudp0 param='(udp0-pup) - period*floor((udp0-pup)/period + 0.5)'
.meas tran sddp0 param='(ddp0-pdown) - period*floor((ddp0-pdown)/period + 0.5)'
.meas tran skew_udn param='max(max(max(0, sudn2), sudn1), sudn0) - min(min(min(0, sudn2), sudn1), sudn0)'
.meas tran skew_ddn param='max(max(max(0, sddn2), sddn1), sddn0) - min(min(min(0, sddn2), sddn1), sddn0)'
.meas tran skew_udp param='max(max(max(0, sudp2), sudp1), sudp0) - min(min(min(0, sudp2), sudp1), sudp0)'
.meas tran skew_ddp param='max(max(max(0, sddp2), sddp1), sddp0) - min(min(min(0, sddp2), sddp1), sddp0)'
.meas tran skew_ps param='1e12*max(max(skew_udn, skew_ddn), max(skew_udp, skew_ddp))'

* DN against DP of the fixed segment, both edges, and the spread of all eight lines of side P
.meas tran dpdn_up param='(pup-tup) - period*floor((pup-tup)/period + 0.5)'
.meas tran dpdn_down param='(pdown-tdown) - period*floor((pdown-tdown)/period + 0.5)'
.meas tran dpdn_ps param='1e12*(abs(dpdn_up) > abs(dpdn_down) ? dpdn_up : dpdn_down)'
.meas tran hdn_up param='max(max(0, sudn2), max(sudn1, sudn0))'
.meas tran ldn_up param='min(min(0, sudn2), min(sudn1, sudn0))'
.meas tran hdp_up param='dpdn_up + max(max(0, sudp2), max(sudp1, sudp0))'
.meas tran ldp_up param='dpdn_up + min(min(0, sudp2), min(sudp1, sudp0))'
.meas tran span_up param='max(hdn_up, hdp_up) - min(ldn_up, ldp_up)'
.meas tran hdn_down param='max(max(0, sddn2), max(sddn1, sddn0))'
.meas tran ldn_down param='min(min(0, sddn2), min(sddn1, sddn0))'
.meas tran hdp_down param='dpdn_down + max(max(0, sddp2), max(sddp1, sddp0))'
.meas tran ldp_down param='dpdn_down + min(min(0, sddp2), min(sddp1, sddp0))'
.meas tran span_down param='max(hdn_down, hdp_down) - min(ldn_down, ldp_down)'
.meas tran span_ps param='1e12*max(span_up, span_down)'

* slowest 20-80 % edge over the unit lines of side P
.meas tran r20dn2 when v(dn2_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dn2 when v(dn2_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dn2 when v(dn2_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dn2 when v(dn2_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edn2 param='max((r80dn2-r20dn2) < 0 ? r80dn2-r20dn2+period : r80dn2-r20dn2, (f20dn2-f80dn2) < 0 ? f20dn2-f80dn2+period : f20dn2-f80dn2)'
.meas tran r20dn1 when v(dn1_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dn1 when v(dn1_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dn1 when v(dn1_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dn1 when v(dn1_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edn1 param='max((r80dn1-r20dn1) < 0 ? r80dn1-r20dn1+period : r80dn1-r20dn1, (f20dn1-f80dn1) < 0 ? f20dn1-f80dn1+period : f20dn1-f80dn1)'
.meas tran r20dn0 when v(dn0_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dn0 when v(dn0_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dn0 when v(dn0_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dn0 when v(dn0_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edn0 param='max((r80dn0-r20dn0) < 0 ? r80dn0-r20dn0+period : r80dn0-r20dn0, (f20dn0-f80dn0) < 0 ? f20dn0-f80dn0+period : f20dn0-f80dn0)'
.meas tran r20dp2 when v(dp2_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dp2 when v(dp2_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dp2 when v(dp2_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dp2 when v(dp2_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edp2 param='max((r80dp2-r20dp2) < 0 ? r80dp2-r20dp2+period : r80dp2-r20dp2, (f20dp2-f80dp2) < 0 ? f20dp2-f80dp2+period : f20dp2-f80dp2)'
.meas tran r20dp1 when v(dp1_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dp1 when v(dp1_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dp1 when v(dp1_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dp1 when v(dp1_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edp1 param='max((r80dp1-r20dp1) < 0 ? r80dp1-r20dp1+period : r80dp1-r20dp1, (f20dp1-f80dp1) < 0 ? f20dp1-f80dp1+period : f20dp1-f80dp1)'
.meas tran r20dp0 when v(dp0_p)='0.2*vdig' rise=1 td=12.4n
.meas tran r80dp0 when v(dp0_p)='0.8*vdig' rise=1 td=12.4n
.meas tran f80dp0 when v(dp0_p)='0.8*vdig' fall=1 td=12.4n
.meas tran f20dp0 when v(dp0_p)='0.2*vdig' fall=1 td=12.4n
.meas tran edp0 param='max((r80dp0-r20dp0) < 0 ? r80dp0-r20dp0+period : r80dp0-r20dp0, (f20dp0-f80dp0) < 0 ? f20dp0-f80dp0+period : f20dp0-f80dp0)'
.meas tran edge_unit_ps param='1e12*max(max(max(edn2, edn1), max(edn0, edp2)), max(edp1, edp0))'

* rail current over three whole periods
.meas tran irail_avg avg i(VRAIL) from=12.4n to='12.4n+3*tper'
.meas tran irail_ma param='-1e3*irail_avg'

* RFIN_P input capacitance from the charge it draws in one period
.meas tran qin_abs integ par('abs(i(VCP))') from=12.4n to='12.4n+tper'
.meas tran cin_ff param='1e15*qin_abs/2/vdig'
.end
