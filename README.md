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
the store. Its NMOS drive lines rise in 34.6 ps at ss, and with the stage and bank drawn and extracted the
closed loop holds 11.62 to 12.57 dBm from 1.5 to 2.5 V at every corner, and 11.43 to 12.63 dBm over
the mismatch samples. The rail's current is counted at the store voltage in every
efficiency figure, because the patch makes the 1.2 V rail from the store.

## Results

The figures below come from one `.ci/run` of commit ac90379 in a clean clone on 8 cores, which took
103 minutes and 720 CPU-minutes. The drawn stage and bank enter every row as their extraction (Magic,
capacitance only, each switch folded into its drawn generator instances), and every other block is
its schematic (hand-written SPICE with kit junction areas and estimated wire loads).
open_loop_range_fingers runs the open-loop bench again with every extracted finger its own device. The schematic column gives the figure before the layout,
from the `.ci/run` of commit f4c475c, where it moved; "same" means that the row's bench holds
neither drawn block, so it did not change. Each figure is the worst over the corners, supplies and
mismatch samples that its row names, so a result gives the least and the greatest value with the
point of each. Closed-loop points trim the part at 2.0 V and 27 C, then run the whole macro from
power-down release. The model rows compare the real-number model with the transistors, and the
logic and flow rows judge the control logic itself. Stretch rows are printed and gate nothing.
The datasheet, `doc/datasheet.md`, gives the same figures with the main curves.

| row | limit | extracted stage and bank (ac90379) | schematic (f4c475c) | bench and points |
| --- | --- | --- | --- | --- |
| function_typical | 11 to 13 dBm | 11.62 dBm (tt vdd=2.0) | 12.15 dBm | loop, 1 point |
| function_corners | at least 1 | 1 at every point | 1 at every point | loop, 9 points |
| closed_loop_power | 11 to 13 dBm | 11.62 to 12.57 dBm (tt vdd=2.0; ss vdd=2.5) | 11.47 to 12.38 dBm | loop, 9 points |
| closed_loop_power_mismatch | 11 to 13 dBm | 11.43 to 12.63 dBm (tt vdd=1.5 sample 1; tt vdd=2.5 sample 1) | 11.33 to 12.32 dBm | loop, 6 points |
| pretrim_power (stretch) | 11 to 13 dBm | 11.09 to 13.61 dBm (ff vdd=2.0; ss vdd=2.0), not met | 10.65 to 13.55 dBm, not met | loop, 3 points |
| open_loop_range | at least 6 dB | 6.12 dB (tt vdd=2.0) | 6.44 dB | openloop, 1 point |
| open_loop_range_fingers | at least 6 dB | 6.02 dB (tt vdd=2.0) | | openloop_fingers, 1 point |
| efficiency_low_store | at least 15 % | 8.06 to 10.82 % (ff vdd=1.5; ss vdd=1.5), not met | 7.42 to 10.36 %, not met | loop, 3 points |
| settle_time | at most 1000 ns | 53.88 to 499.6 ns (ff vdd=2.5; ff vdd=1.5) | 313.5 to 558.4 ns | loop, 6 points |
| powerdown_current | at most 1 uA | 0.093 uA (ff) | 0.0922 uA | pdown, 1 point |
| aux_current | at most 500 uA | 291.8 uA (tt) | 290.2 uA | current, 1 point |
| device_stress | at most 3.6 V | 3.56 V (ff) | 3.435 V | stress, 1 point |
| efficiency_typical (stretch) | at least 25 % | 7.92 % (tt vdd=2.0), not met | 7.52 %, not met | loop, 1 point |
| closed_loop_power_tight (stretch) | 11.5 to 12.5 dBm | 11.62 to 11.75 dBm (tt vdd=2.0; tt vdd=2.5) | 12.08 to 12.38 dBm | loop, 3 points |
| bias_startup | at most 300 ns | 110.6 to 218.9 ns (ff vdd=2.5; ss vdd=1.5) | same | startup, 6 points |
| model_agreement | at most 0.5 dB | 0.075 to 0.303 dB (tt; ss) | | model, 3 points |
| logic_bench | at most 0 | 0 (tt) | | logic, 1 point |
| logic_reset | at most 0 | 0 (tt) | | logic, 1 point |
| flow_violations | at most 0 | 0 (tt) | | flow, 1 point |
| flow_slack_slow | at least 0 ns | 0.376 ns (tt) | | flow, 1 point |
| flow_slack_fast | at least 0 ns | 0.129 ns (tt) | | flow, 1 point |
| model_bank_steps | at most 0.14 LSB | 0.064 to 0.098 LSB (ff; tt) | | model, 3 points |
| detector_settling | at most 0.19 dB | 0.017 to 0.098 dB (ff; ss) | 0.027 to 0.163 dB | openloop, 2 points |
| noise_budget | at most 280 uV | 209.2 to 242.4 uV (ss; ff) | same | det_noise, 3 points |
| noise_trip_share | at most 0.1 dB | 0.044 to 0.046 dB (tt; ff) | same | det_noise, 3 points |
| unit_gate_bias | at most 1 % | 2.13 % (ss), not met | 2.35 %, not met | unit_step, 1 point |
| gate_bias_step_n | at most 20 mV | 0.447 to 8.62 mV (ff; ss) | same | bias_step, 3 points |
| gate_bias_step_p | at most 20 mV | 1.07 to 17.21 mV (ff; ss) | same | bias_step, 3 points |
| gate_bias_stability | at least 45 deg | 52.43 to 63.63 deg (ss vdd=2.5; ff vdd=1.5) | same | bias_loop, 6 points |
| harmonic_rule | at least 2 | 2.53 to 3.42 (ff; ss) | 2.13 to 2.96 | network, 3 points |
| trip_harmonic | -0.15 to 0.15 dB | -0.078 to 0.033 dB (ss; ff) | same | det_harmonic, 3 points |
| trip_temperature | -0.15 to 0.15 dB | 0.0044 to 0.037 dB (tt temp=27; tt temp=85) | same | det_temp, 3 points |
| driver_edges | at most 40 ps | 20.72 to 34.59 ps (ff; ss) | same | drv_edges, 3 points |
| driver_edges_p | at most 40 ps | 27.22 to 49.10 ps (ff; ss), not met | same | drv_edges, 3 points |
| driver_duty | 47 to 53 % | 49.02 to 50.63 % (tt; ff) | same | drv_edges, 3 points |
| driver_duty_p | 47 to 53 % | 50.11 to 51.87 % (tt; ff) | same | drv_edges, 3 points |
| driver_phase | 175 to 185 deg | 179.9 deg at every corner | same | drv_edges, 3 points |
| driver_skew | at most 5 ps | 0.570 to 1.19 ps (ss; ff) | same | drv_edges, 3 points |
| supply_ripple | at most 50 mV | 12.25 to 32.48 mV (ss; ff) | 11.4 to 23.8 mV | openloop, 2 points |
| level_shifter_rise | at most 3 ns | 0.493 to 1.12 ns (ff; ss) | same | ls_flip, 3 points |
| level_shifter_fall | at most 3 ns | 0.770 to 1.73 ns (ff; ss) | same | ls_flip, 3 points |
| comparator_noise | at most 280 uV | 135.5 to 193.7 uV (ss; ff) | same | cmp_noise, 3 points |
| comparator_decision | at most 15 ns | 1.25 to 2.54 ns (ff; ss) | same | cmp_decide, 3 points |
| logic_blank_tick | 62 to 63 ns | 62.50 ns (tt) | same | logic_cosim, 1 point |
| logic_holdoff | at least 1 | 1 (tt) | same | logic_cosim, 1 point |

The drawn blocks' own configurations judge one figure that each block sets alone, on its extraction,
and both end in SIGNOFF PASS with DRC, LVS and the extraction check:

| configuration and row | limit | extracted (ac90379) | schematic | bench |
| --- | --- | --- | --- | --- |
| gigtune_pa, stage_power (fundamental into C_F and twice the primary's impedance, 1.5 V store) | at least 11.1 dBm | 12.64 to 13.07 dBm (ss; ff) | 11.61 to 12.23 dBm | pa, 3 points |
| gigtune_bank, bank_steps (largest code step of the series capacitance off one LSB) | at most 0.14 LSB | 0.062 to 0.067 LSB (ss; ff) | 0.092 to 0.117 LSB | bank, 3 points |

The schematic figures of the two block rows come from `signoff sim --schematic` of the same
benches on this tree. The bank bench also prints the law error (each code against C(000) plus code
times one LSB), 0.109 to 0.125 LSB, and the P-N mismatch, 0.

The openloop rows at tt (`detector_settling_typical` 0.036 dB and `supply_ripple_typical` 17.7 mV)
name vdd 2.0, as open_loop_range does, so that one run at tt serves all three.

Rows left open, each with its best figure and the attempts behind it, are listed in
`signoff/pending`, which CI prints; the attempts are in `doc/design_notes.md`.

The model bench fits the model to open-loop tables of the transistors at the two supplies other
than the corner's own and compares it at the corner's supply, which the fit never saw. It then
discharges a 1 mF store from 2.5 to 1.5 V through the model and, beside it, through the patch's
present design (an ideal LDO to 1.5 V ahead of the same stage with a fixed match). The macro
transmits at 11 dBm or more for 5.37, 6.19 and 4.40 s per joule of store at tt, ss and ff, against
4.99, 5.90 and 4.04 s for the LDO patch, 1.05 to 1.09 times as long, with 3 to 4 steps and at most
0.25 us outside the window, during the wake-up. The logic's bench runs the model with
rtl/gigtune_pcl.sv inside for about 6,300 ticks of wake-ups, a sag from 2.5 to 1.5 V, a store too
low to reach the target and power-downs at random moments, and checks every tick's code against
what the loop must do. The flow routes the logic as 37 cells after synthesis (47 with the clock tree and repair
buffers) on a 100 x 100 um block.

The trim reads the reference through the comparator, once, at 2.0 V and 27 C. A table of the eight
codes picks the two codes around the trip (11.35 dBm, 12 dBm less half the largest landing step).
A second run holds the lower code, steps to the upper one and ramps IREF under a 125 MHz tester
clock, so that the comparator's flip gives its offset at that code. Both codes' power and detector
voltage are read at the end of their own holds, as a code that the loop holds reads them, and the
reference is the detector voltage at the trip on the line between them plus the offset. The loop
blanks the tick after each step, so each decision reads the detector 46.9 ns after a step rather
than 15.6 ns, and a held code is still checked on every tick.

`make trimcheck` (outside CI, its cost does not fit there yet) trims a part, holds the code above
the trip with the part's IREF and sweeps the store up and down through the trip, so that the
comparator's flips give the trip power that a held code sees as the store sags. Its runs of this
tree with the stage and bank extracted gave, beside its runs of commit 0675555 on the schematic:

| part | trip error, extracted | flip on the way up, down | trip error, schematic |
| --- | --- | --- | --- |
| tt, sample 1 | -0.011 dB | 11.34, 11.33 dBm | -0.016 dB |
| tt, sample 2 | -0.072 dB | 11.29, 11.26 dBm | -0.105 dB |
| tt, sample 3 | +0.097 dB | 11.44, 11.44 dBm | +0.071 dB |
| tt, nominal | +0.023 dB | 11.37, 11.37 dBm | -0.023 dB |
| ss, nominal | +0.021 dB | 11.32, 11.41 dBm | +0.059 dB |
| ff, nominal | +0.015 dB | 11.37, 11.35 dBm | +0.004 dB |

Every part is within the 0.15 dB that the window allows (the trip is 11.345 dBm). The tt samples
are those of the loop bench's mismatch rows, whose comparators flip 1.04, -2.58 and 3.23 mV from
DET at the extracted trip's code. Before the loop decided on settled readings, the same samples held
their codes 0.58 to 0.76 dB below the trip (schematic).

## Layout

The output stage and the capacitor bank are drawn by one Magic script each from the kit's device
generators. The stage (485 x 139 um) has the P side's gate MIMs, NMOS and PMOS switches on the left
and the N side mirrored on the right, with OUT leaving on the top edge and the drive lines entering
on the bottom. The bank (411 x 305 um) holds two mirrored arrays of unit MIMs at the bottom, each
with C_F and the binary units interleaved inside a ring of dummies, the unit switches and shared
bias selectors above them, and the gate MIMs at the top. The design notes give the floorplans and
what the extraction moved.

![gigtune_pa](doc/gigtune_pa.png)

![gigtune_bank](doc/gigtune_bank.png)

## Commands

```
make macro     # the whole macro at typical: trim at 2.0 V and 27 C, then the closed loop from power-down release
make test      # measurement and model tests (pytest, Icarus)
```

Both install the Python packages of `requirements.txt` first, and `make macro` draws and extracts
the stage and the bank before it simulates. It prints each phase of the
loop bench as it starts (trim table, held codes with the offset ramp, closed loop) with the
simulated time left, ends with the bench's figures and `build/macro_wakeup.png` (load power and code
against time from power-down release), passes when the typical closed-loop row is met and fails
when a simulation fails. `make signoff` runs the sign-off
configuration `signoff/gigtune.toml` at every corner, `make bench BENCH=openloop CORNER=ss` runs one
bench at one corner, and `make crossed` and `make trimcheck` make the runs outside CI that the
design notes record. `make layout` draws the stage and the bank into `build/layout`, `make netlists`
extracts them and folds each switch's fingers into its drawn generator instances (`build/merged`,
which every bench simulates) and one by one (`build/fingers`, for the range finger by finger), and
`make pictures` redraws the layout pictures
from the GDS. `make bench BENCH=model CORNER=ss` runs the model bench at one corner, `make flow`
takes the control logic through the kit's stock OpenROAD flow into `build/flow`, and `make outside`
runs the bench of the datasheet's conditions outside normal use at tt, ss and ff. `make curves
RUN=<folder>/build/signoff/gigtune/spec` draws the datasheet's curves from a sign-off run.

## Tools

The project needs ngspice 45 with its XSPICE code models (d_cosim with Icarus), Icarus Verilog,
Magic with the kit's device generators, OpenROAD-flow-scripts under `FLOW_HOME` with its Yosys
(read_slang built in) and OpenROAD, Python 3 with numpy, scipy, pytest, matplotlib and the
klayout module, the IHP SG13G2 PDK under `PDK_ROOT`, and the
`signoff` command, which judges every bench against the specification's limits. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

`.ci/run` runs `make test`, draws and extracts the stage and the bank (`make netlists`), and then
runs `signoff run` on every configuration in `signoff/` (the macro, `gigtune_bank` and
`gigtune_pa`), printing the minutes and CPU-minutes that each took. The run of ac90379 in a clean
clone took 103 minutes and 720 CPU-minutes on 8 cores, against CI's limit of 120. The macro's rows
took 88 minutes of it, and its planted faults 14. A run of 59ab7c5, whose benches and netlists are
the same, gave the same figures on the same machine in 123 minutes and 860 CPU-minutes, over that
limit, so the run's length on 8 cores follows the machine's speed and does not stay inside the
limit. The run of 6d3d52f had taken 54 minutes and 352 CPU-minutes. A loop point now costs 28 to
41 CPU-minutes against the 22 to 25 of the design notes' budget, while a held-code run on this machine took the same time with each switch summed into one
device and folded into its drawn instances (about 105 s for 60 ns), so the folding does not explain
the growth, and it was not traced further. Fifteen closed-loop
points make most of the rows' cost, each a trim table, a run that holds the two codes around the
trip while IREF ramps, and a closed loop that ends once its code holds (`doc/design_notes.md`, "A
loop point's budget"). The model bench's runs come after them, and the planted bank fault runs the
model bench again at every corner once the rows are done. On a machine with 2 cores the same work
needs about 720 / 2, roughly 360 minutes, which is far more than CI's limit of 120, so CI does not
finish there.

## Layout of the tree

| folder | contents |
| --- | --- |
| `spice/` | one subcircuit a file: the leaf blocks and the parents `gigtune_tmn`, `gigtune_core`, `gigtune` |
| `rtl/` | `gigtune_pcl.sv`, the power-control loop |
| `model/` | the real-number model (`gigtune_law.sv`, `gigtune_model.sv`, the LDO patch it is compared with), its bench, and the logic's self-checking bench with its checker |
| `flow/` | the stock flow's configuration, constraints and timing script for the control logic |
| `layout/` | the Magic scripts of `gigtune_pa` and `gigtune_bank`, the GDS finishing step, the picture script |
| `benches/` | ngspice decks, the transformer model `gigtune_xfmr.spice`, the configuration of the runs outside CI |
| `gigtune/` | Python: waveform measurements, the command benches (loop, model, stress, outside, trimcheck), the model's fit, the flow's figures, the bank bench's post, the open-loop bench finger by finger, the finger folding of extracted netlists and the datasheet's curves |
| `tests/` | pytest, the Icarus bench of the logic alone, planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet with its curves, design review, design notes, layout pictures |
