# gigtune

gigtune is a 2.45 GHz class-D transmit power-amplifier macro in IHP SG13G2 for a body-worn medical
patch. It runs straight from a harvested supercapacitor that sags from 2.5 to 1.5 V, with no
regulator, and it holds about 12 dBm into a 100 ohm differential antenna over that discharge. A
switched series-capacitance bank ahead of an off-chip transformer sets the load that the stage
sees, and a 32 MHz loop steps the 3-bit code up until a peak detector on the primary reaches a
reference trimmed once on the tester.

```
 VDIG_DRV 1.2 V (sg13_lv)                VSTORE_PA 1.5-2.5 V (sg13_hv)                          off-core
 RFIN_P/N ─► gigtune_drv: shared chain ─C_c─► gigtune_pa: fixed segment ── OUT ── C_F ──┐
 2.45 GHz    + gated final per segment ─C_c─► gigtune_bank: 3 unit segments ─ X_i ─ C_i ─┴─ PRI_P/N ─► transformer ─► 100 ohm
             ▲ EN[2:0], PD (1.2 V)      ▲ bias lines switched between BN/BP and VSS/VSTORE       k 0.7, Q 10
 PD ──► gigtune_ls ──► gigtune_bias ── IB, VB, BN, BP ──► gigtune_det (divider, low-pass, followers, replica)
 VDIG 1.2 V   CLK32 ──► gigtune_pcl (SystemVerilog) ◄── CMP ◄── gigtune_cmp (preamp + StrongARM) ◄── DET, REF
```

The driver chain runs on sg13_lv from the 1.2 V rail rather than on sg13_hv from the store. An
sg13_hv inverter has no gain left at 2.45 GHz on a 1.5 V store: a five-stage hv ring at fan-out 1
runs at 131 ps a stage at tt and 167 ps at ss, 85 C, against the carrier's 204 ps half period, and
the first cut's hv chain gave no output at 1.5 V at any corner. The lv chain drives each hv switch
gate through its own MIM, and the gate is biased from the store side (BN one hv NMOS V_GS plus
about 0.3 V above ground, BP likewise below the store), so the gate swing no longer shrinks with
the store. Code 111 at 1.5 V now gives 12.49 dBm at ss, -20 C and
11.87 (cap wcs) and 10.60 (cap bcs) dBm at ss, 85 C (openloop, make crossed). The rail's current is counted at the store voltage in
every efficiency figure, because the patch makes the 1.2 V rail from the store.

## Results

Every figure comes from the schematic (hand-written SPICE with kit junction areas and estimated
wire loads, no layout yet), from `signoff sim` runs of the named bench at the named corner on this
tree. The closed-loop figures are from single loop points (trim at 2.0 V and 27 C, then the loop
from power-down release); CI runs every corner and the mismatch samples and prints the rest.

| row (the specification's) | limit | result | bench, corner |
| --- | --- | --- | --- |
| closed loop at typical, from power-down release | 11 to 13 dBm | 11.90 dBm, code 011, settled in 524 ns | loop, tt, 2.0 V |
| closed loop at ss | 11 to 13 dBm | 12.06, 12.15 and 12.14 dBm at 1.5, 2.0 and 2.5 V (codes 110, 100, 011), settled in 593, 563 and 509 ns | loop, ss (a local .ci/run in a clean clone, stopped before its end) |
| closed loop at tt, 1.5 V | 11 to 13 dBm | 10.90 to 10.97 dBm (code 101), not met | loop, tt, 1.5 V |
| spread before trim | printed | 12.72 dBm with the typical part's reference | loop, tt, 2.0 V |
| open-loop range, code 111 over 000 | at least 6 dB | 6.38 dB | openloop, tt, 2.0 V |
| efficiency at 1.5 V | at least 15 % | not met: 10.9 % in closed loop at ss; 10.5 % (tt) and 11.1 % (ss) at code 111 in open loop | loop and openloop, 1.5 V |
| store current in power-down | at most 1 uA | 0.092 uA (rail 17 uA with the carrier running) | pdown, ff, 2.5 V |
| auxiliary current | at most 500 uA | 250 uA | current, tt |
| bias start-up, IB, BN and BP | at most 300 ns | 132 to 228 ns | startup, every corner, 1.5 and 2.5 V |
| largest voltage across a device | at most 3.6 V | 3.14 V | stress, ff, 2.5 V |

The project's own rows from the design review:

| row | limit | result | bench, corner |
| --- | --- | --- | --- |
| network, \|Z(3f0)\|/\|Z(f0)\| | at least 2 | 2.13 to 2.96 | network, tt, ss, ff |
| driver edge at the coupling capacitors | at most 40 ps | 34.3 ps (ff), 40.1 ps (tt), 51.5 ps (ss), not met at tt and ss | drv_edges |
| level shifter with its selectors | at most 3 ns | 1.12 ns rise, 1.73 ns fall | ls_flip, ss |
| BN and BP 15.6 ns after unit 2 turns on | at most 20 mV | 14.0 and 17.4 mV | bias_step, ss |
| BN and BP buffer phase margin | at least 45 deg | 59 deg | bias_loop, ss and ff |
| unit gate bias at the decision after its step | at most 1 % | 5.3 %, not met | unit_step, ss |
| detector and comparator noise (estimate from .noise) | at most 280 uV | 224 to 243 uV, six sigma 0.048 dB | det_noise, tt, ss, ff |
| stage supply ripple | at most 50 mV | 15 mV | openloop, tt |

The trim reads the reference through the comparator. After the table of detector voltage against
code, the first code above the trip is held while IREF ramps under a 125 MHz tester clock, and the
comparator's flip gives its offset (-2.2 mV at tt), which the reference then carries. The whole
list of open items, with the best figure of each, is `signoff/pending`, which CI prints.

## Commands

```
make macro     # the whole macro at typical: trim at 2.0 V and 27 C, then the closed loop from power-down release
make test      # measurement and logic tests (pytest, Icarus)
```

Both install the Python packages of `requirements.txt` first. `make macro` passes when the typical
closed-loop row is met and fails when a simulation fails. `make signoff` runs the sign-off
configuration `signoff/gigtune.toml` at every corner, `make bench BENCH=openloop CORNER=ss` runs one
bench at one corner, and `make crossed` and `make trimcheck` make the runs outside CI that the
design notes record.

## Tools

The project needs ngspice 45 with its XSPICE code models (d_cosim with Icarus), Icarus Verilog,
Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 PDK under `PDK_ROOT`, and the
`signoff` command, which judges every bench against the specification's limits. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

`.ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`, printing
the time that each took.

## Layout of the tree

| folder | contents |
| --- | --- |
| `spice/` | one subcircuit a file: the leaf blocks and the parents `gigtune_tmn`, `gigtune_core`, `gigtune` |
| `rtl/` | `gigtune_pcl.sv`, the power-control loop |
| `benches/` | ngspice decks, the transformer model `gigtune_xfmr.spice`, the configuration of the runs outside CI |
| `gigtune/` | Python: waveform measurements and the command benches (loop, stress, trimcheck) |
| `tests/` | pytest, the Icarus bench of the logic, planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
