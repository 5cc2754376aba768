gigtune_bank series capacitance of every code at 2.45 GHz
.param f0=2.45e9
.csparam f0_cs={f0}
.csparam vdd_cs={vdd}

* the whole bank moves with one AC source except the primary
* Every source that feeds the bank sits on ACN, so each enabled unit's X_i swings with OUT
* through its on NMOS and each disabled unit's X_i floats on its off switches. PRI_P and PRI_N
* hold their DC level with no AC, and the current into each is j*omega*C(code) of its side.
* Note that a disabled unit's junctions then move with OUT, so C(000) also holds every unit's
* C_u in series with its floating plate's own capacitance (about half of C_u on the
* schematic). That share scales with the unit like C_u itself, so the law still holds.
vac acn 0 dc 0 ac 1
vst vstore acn dc {vdd}
voutp out_p acn dc {vdd/2}
voutn out_n acn dc {vdd/2}
vprip pri_p 0 dc {vdd/2}
vprin pri_n 0 dc {vdd/2}

* test bias: enabled NMOS fully on, every PMOS off
vbn bn acn dc {vdd}
vbp bp acn dc {vdd}

* drive lines at rest, NMOS lines low and PMOS lines high
vdn dn acn dc 0
vdp dp acn dc {vdig}

* unit enables, set for each code below
vens0 ens0 acn dc 0
vens1 ens1 acn dc 0
vens2 ens2 acn dc 0
vensb0 ensb0 acn dc {vdd}
vensb1 ensb1 acn dc {vdd}
vensb2 ensb2 acn dc {vdd}

xdut dn dp dn dp dn dp dn dp dn dp dn dp bn bp ens0 ens1 ens2 ensb0 ensb1 ensb2
+ out_p out_n pri_p pri_n vstore acn gigtune_bank

.control
foreach code 0 1 2 3 4 5 6 7
  setplot const
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alter vens0 dc = bit0 * vdd_cs
  alter vens1 dc = bit1 * vdd_cs
  alter vens2 dc = bit2 * vdd_cs
  alter vensb0 dc = (1 - bit0) * vdd_cs
  alter vensb1 dc = (1 - bit1) * vdd_cs
  alter vensb2 dc = (1 - bit2) * vdd_cs
  ac lin 1 $&f0_cs $&f0_cs
  let cap_p = imag(i(vprip)) / (2 * pi * f0_cs) * 1e15
  let cap_n = imag(i(vprin)) / (2 * pi * f0_cs) * 1e15
  echo "cap_p_ff_$code = $&cap_p"
  echo "cap_n_ff_$code = $&cap_n"
  destroy all
end
.endc
.end
