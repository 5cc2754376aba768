ls_flip: level shifter flip time both ways and static store current
.param vdd=2.0 vdig=1.2
.options method=gear reltol=1e-4
.include ../spice/gigtune_ls.spice

VST vstore 0 {vdd}
VDG vdig 0 {vdig}

* logic edge through the driving cell's output resistance
VIN insrc 0 PULSE(0 {vdig} 2n 100p 100p 20n 60n)
RIN insrc in 200

XLS in vdig vstore 0 out outb gigtune_ls

* bias-line selectors of one segment as the load, 100 fF of hv gate on each output
XLP1 vstore out vstore vstore sg13_hv_pmos w=28u l=0.4u ng=6
XLN1 0 out 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XLP2 vstore outb vstore vstore sg13_hv_pmos w=28u l=0.4u ng=6
XLN2 0 outb 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XCW1 out 0 cparasitic c=15f
XCW2 outb 0 cparasitic c=15f

.save v(in) v(out) v(outb) i(VST)
.tran 5p 50n

.meas tran tin_r when v(in)='vdig/2' rise=1
.meas tran tout_r when v(out)='vdd/2' rise=1
.meas tran tin_f when v(in)='vdig/2' fall=1
.meas tran tout_f when v(out)='vdd/2' fall=1
.meas tran toutb_f when v(outb)='vdd/2' fall=1
.meas tran toutb_r when v(outb)='vdd/2' rise=1
.meas tran t_rise_ns param='max(tout_r-tin_r,toutb_r-tin_f)*1e9'
.meas tran t_fall_ns param='max(tout_f-tin_f,toutb_f-tin_r)*1e9'
.meas tran ihigh avg i(VST) from=17n to=21n
.meas tran ilow avg i(VST) from=45n to=49n
.meas tran ils_na param='max(abs(ihigh),abs(ilow))*1e9'
.end
