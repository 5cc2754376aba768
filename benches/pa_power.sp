gigtune_pa fundamental output power into the code 111 load
.param f0=2.45e9 tper='1/f0' tstart=20n periods=24 tend='tstart+periods*tper'
.options method=gear reltol=1e-4
.include ../spice/gigtune_pa.spice

* store pin through 1 nH and 0.2 ohm, with the core's 100 pF at the stage
vspa vspa_s 0 {vdd}
lspa vspa_s vspa_w 1n
rspa vspa_w vstore 0.2
cdec vstore 0 100p

* gate biases from the bias cell at a 1.5 V store
* The deck gets no corner name, so each corner is told apart by its rail (1.08, 1.2 and 1.32 V).
* BN and the source-gate drop under the store are gigtune_bias's own at ss (-20 C), tt and ff
* (85 C), 1.5 V. The 20 ohm stand for the buffers' output, and the capacitors for their decoupling.
.param bn_bias='vdig < 1.14 ? 0.889 : (vdig > 1.26 ? 0.816 : 0.846)'
.param bp_drop='vdig < 1.14 ? 0.935 : (vdig > 1.26 ? 0.804 : 0.869)'
vbn bn_s 0 {bn_bias}
rbn bn_s bn 20
cbn bn 0 45p
vbp bp_s 0 {vdd-bp_drop}
rbp bp_s bp 20
cbp bp vstore 30p

* segment enabled at store level
vens ens 0 {vdd}
vensb ensb 0 0

* drive lines from the lv final buffers
* A smooth square wave from 0 to the rail with 30 ps from 20 to 80 %, about the driver's own
* edges at tt. The resistors are the finals' on-resistance (about 8 ohm on DN, 6 ohm on DP).
bcp car_p 0 v={vdig/2*(1-tanh(3*cos(2*pi*f0*time)))}
bcn car_n 0 v={vdig/2*(1+tanh(3*cos(2*pi*f0*time)))}
rdnp car_p dnf_p 8
rdpp car_p dpf_p 6
rdnn car_n dnf_n 8
rdpn car_n dpf_n 6

xdut dnf_p dpf_p dnf_n dpf_n bn bp ens ensb vstore 0 out_p out_n gigtune_pa

* load at code 111
* At code 111 every unit drives the primary in phase with this segment through C(111) = 2 C_F,
* so the segment carries half of the primary current and sees C_F in series with twice the
* primary's differential impedance (20.3 + j54.2 ohm with the transformer model at 2.45 GHz).
* C_F is the DC block. RMID gives the floating middle a DC path.
cfp out_p load_p 0.98p
cfn out_n load_n 0.98p
rload load_p load_l 40.6
lload load_l load_n 7.05n
rmid load_n 0 10k

* fundamental of the load voltage by quadrature over whole carrier periods
bcos vc 0 v={v(load_p,load_l)*cos(2*pi*f0*time)}
bsin vs 0 v={v(load_p,load_l)*sin(2*pi*f0*time)}
.save v(vc) v(vs) v(load_p) v(load_l) i(vspa) v(bn) v(bp)
.tran 5p {tend}

.meas tran vcos avg v(vc) from={tstart} to={tend}
.meas tran vsin avg v(vs) from={tstart} to={tend}
.meas tran istore avg i(vspa) from={tstart} to={tend}
.meas tran bn_v avg v(bn) from={tstart} to={tend}
.meas tran bp_v avg v(bp) from={tstart} to={tend}
.meas tran fund_mw param='2*(vcos*vcos+vsin*vsin)/40.6*1e3'
.meas tran fund_dbm param='10*log10(fund_mw)'
.meas tran pdc_mw param='-istore*vdd*1e3'
.meas tran drain_eff_pct param='100*fund_mw/pdc_mw'
.end
