# gigtune datasheet

gigtune is a 2.45 GHz class-D transmit power amplifier for IHP SG13G2. It runs straight from a
harvested supercapacitor store that sags from 2.5 to 1.5 V, with no regulator in the supply path,
and holds 12 dBm within ±1 dB into a 100 ohm differential antenna over that discharge. A 3-bit
switched series capacitance between the stage and an off-chip transformer scales the load that the
stage sees with the store voltage, and a 32 MHz loop picks the code from a peak detector on the
transformer's primary. The reference of that detector is trimmed once per part, at 2.0 V and 27 C.

## Block diagram

```
 VDIG_DRV 1.2 V (sg13_lv)                VSTORE_PA 1.5-2.5 V (sg13_hv)                          off-core
 RFIN_P/N ─► gigtune_drv: shared chain ─C_c─► gigtune_pa: fixed segment ── OUT ── C_F ──┐
 2.45 GHz    + gated final per segment ─C_c─► gigtune_bank: 3 unit segments ─ X_i ─ C_i ─┴─ PRI_P/N ─► transformer ─► 100 ohm
             ▲ EN[2:0], PD (1.2 V)      ▲ bias lines switched between BN/BP and VSS/VSTORE       k 0.7, Q 10
 PD ──► gigtune_ls ──► gigtune_bias ── IB, VB, BN, BP ──► gigtune_det (divider, low-pass, followers, replica)
 VDIG 1.2 V   CLK32 ──► gigtune_pcl (SystemVerilog) ◄── CMP ◄── gigtune_cmp (preamp + StrongARM) ◄── DET, REF
```

## Pins

| pin | direction | domain | function |
| --- | --- | --- | --- |
| RFIN_P, RFIN_N | input | 1.2 V | carrier, 2.45 GHz, a 0 to 1.2 V square wave on each side in antiphase |
| CLK32 | input | 1.2 V | loop clock, 32 MHz; the comparator decides on the falling edge, the logic steps on the rising edge |
| PD | input | 1.2 V | power-down, active high, asynchronous; release starts the wake-up. It is the code's only reset, so it must be high while the 1.2 V rail comes up |
| IREF | input | store | trim current into the replica's reference resistor, set once per part. The pin sits at VB plus IREF times 33.5 kohm, about 1.3 V, so its source must be fed from the store (see operating conditions) |
| VSTORE_PA | supply | store | output stage and bank, 1.5 to 2.5 V |
| VSTORE_AUX | supply | store | bias cell, detector and level shifters, 1.5 to 2.5 V |
| VDIG_DRV | supply | 1.2 V | drive chain |
| VDIG | supply | 1.2 V | comparator and control logic |
| VSS | ground | | |
| PRI_P, PRI_N | output | store | to the transformer's primary |

## Operating conditions

| parameter | value |
| --- | --- |
| store voltage (VSTORE_PA, VSTORE_AUX) | 1.5 to 2.5 V |
| 1.2 V rail (VDIG, VDIG_DRV) | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| carrier | 2.45 GHz, 32 ps from 10 to 90 %, through 50 ohm a side |
| loop clock | 32 MHz (31.25 ns) |
| load | transformer 4.1 nH primary, 4.4 nH secondary, k 0.7, Q 10, into 100 ohm differential |
| supply pins | each through 1 nH and 0.2 ohm (bond wire and the store's series resistance) |
| trim | IREF set once at 2.0 V and 27 C so that the loop trips at 11.35 dBm |
| IREF pin voltage at 10 uA | 1.27 V at typical (2.0 V, 27 C), 1.15 to 1.37 V at a 1.5 V store and 1.17 to 1.39 V at 2.5 V over the corners and -20 to 85 C |

The 1.2 V rail is made from the store by the patch's own regulator, so every efficiency figure
counts the rail's current at the store voltage.

The IREF source must be fed from the store and hold its current with 0.13 V across it, which is
what a 1.5 V store leaves above the pin at the slow corner and -20 C. A source on the 1.2 V rail
cannot drive the pin at all. A starved IREF lowers REF, and the loop then stops on a code below the
window. The pin voltages above come from a hand run of the bias cell and the detector (schematic)
with 10 uA into IREF, at tt, ss and ff, 1.5, 2.0 and 2.5 V and -20, 27 and 85 C.

## Operation

PD must be high while the 1.2 V rail comes up. It is the only reset of the code, which never steps
down, so a part whose rail comes up with PD low starts from an unknown code (in Icarus the code
stays unknown until PD is asserted) and may hold 111 at a full store, about 16 to
18 dBm, until PD is pulsed.

PD is asserted asynchronously and released through two flops of CLK32. The code then stays at 000
for seven more ticks while the bias cell and the detector start. From then on the comparator
compares DET with REF on every falling CLK32 edge, and the logic steps the code up by one on the
next rising edge whenever DET reads below REF. The tick after a step is blanked, so every decision
reads a detector that has settled for 47 ns. The code never steps down, and it holds 111 where the
target is out of reach. As the store sags, a held code's power falls until the detector passes the
reference again, and the loop steps once more.

The loop only steps up, so it lands between the trip and the trip plus the step that it lands on.
The trip sits at 11.35 dBm, 12 dBm less half the largest landing step of the schematic (1.31 dB), so both edges of
the window keep the same margin. The production trim reads the reference through the comparator
once, at 2.0 V and 27 C, so the comparator's offset is trimmed out with it, and IREF holds the
result. The replica follower that sets REF sits on the same store as the detector's followers, so
REF follows the detector's drift with the store and temperature.

## Results

Every figure below comes from the `.ci/run` of commit ac90379 in a clean clone, unless the table
names another run. "Extracted" means that the stage and the bank are their Magic extraction, each
switch folded into its drawn generator instances, and every other block its schematic. "Model" means the real-number model with parameters fitted from
that run's own transistor tables. Corners are tt (2.0 V, 27 C), ss (1.5 V, -20 C) and ff (2.5 V,
85 C); a row that names supplies runs them at every corner. Each entry gives the worst values with
their points.

| figure | limit | result | points | view |
| --- | --- | --- | --- | --- |
| closed-loop output power after trim | 11 to 13 dBm | 11.62 dBm (tt, 2.0 V) to 12.57 dBm (ss, 2.5 V) | 9 | extracted |
| closed-loop power with mismatch, own trim | 11 to 13 dBm | 11.43 to 12.63 dBm | 6 (tt, 3 samples at 1.5 and 2.5 V) | extracted |
| power at typical, 2.0 V | 11 to 13 dBm | 11.62 dBm at code 001 | 1 | extracted |
| power before trim, with the typical part's reference | printed | 11.09 (ff) to 13.61 dBm (ss) | 3 at 2.0 V | extracted |
| open-loop range, code 111 over 000 | at least 6 dB | 6.12 dB, and 6.02 dB with every extracted finger its own device | tt, 2.0 V | extracted |
| efficiency at 1.5 V, closed loop | at least 15 % | 8.06 (ff) to 10.82 % (ss), not met | 3 | extracted |
| efficiency at 2.0 V, typical (stretch) | at least 25 % | 7.92 %, not met | 1 | extracted |
| settling from power-down release | at most 1000 ns | 53.9 (ff, 2.5 V) to 499.6 ns (ff, 1.5 V) | 6 | extracted |
| store current in power-down, 1.2 V rail held | at most 1 uA | 0.093 uA | ff | extracted |
| analog current but driver and stage | at most 500 uA | 291.8 uA | tt | extracted |
| largest voltage across any device, 8 codes | at most 3.6 V | 3.56 V | ff | extracted |
| bias start-up from release | at most 300 ns | 110.6 to 218.9 ns | 6 | extracted |
| model against transistors, power per code | at most 0.5 dB | 0.075 (tt) to 0.303 dB (ss) | 3 | model against extracted |
| bank steps in the model's fitted law | at most 0.14 LSB | 0.064 (ff) to 0.098 LSB (tt) | 3 | model |
| logic bench around the model, failed checks | 0 | 0 | 1 | model and RTL |
| unknown outputs after reset | 0 | 0 | 1 | RTL |
| routing and DRC violations of the logic | 0 | 0 | 1 | routed logic |
| worst slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.376 ns and 0.129 ns | 1 | routed logic |

At typical the closed loop gives 11.62 to 11.75 dBm at 1.5, 2.0 and 2.5 V, inside the ±0.5 dB
stretch. The block rows of the design review (detector settling, supply ripple, gate biases,
driver edges, level shifters, comparator and the logic's co-simulation) are in the README's table,
with the same run.

## Curves

The curves are drawn by `make curves` (gigtune/datasheet.py) from the run folders of the same
`.ci/run`.

Output power against store voltage in closed loop. The points are the transistor closed loop at
each corner and supply, and the lines the model's discharge burst at the same corner. The power
falls along each held code until it reaches the trip, and the loop then steps once.

![closed-loop power against store voltage](datasheet_power.png)

Power per code in open loop at typical and 1.5, 2.0 and 2.5 V, transistors and model. The model
was fitted at 1.5 and 2.5 V, so the 2.0 V line is its prediction.

![power per code](datasheet_codes.png)

Efficiency against store voltage, output power over all store power with the 1.2 V rail counted at
the store voltage. The model's burst gives the lines and the transistor closed loop the points.

![efficiency against store voltage](datasheet_efficiency.png)

Wake-up at typical, 2.0 V, from power-down release (transistors, extracted stage and bank).

![wake-up](datasheet_wakeup.png)

The drawn output stage (485 x 139 um) and capacitor bank (411 x 305 um).

![output stage layout](gigtune_pa.png)

![bank layout](gigtune_bank.png)

## Model

The real-number SystemVerilog model (model/gigtune_law.sv, model/gigtune_model.sv) runs the tuning
law, the detector with its replica, the trimmed comparator with a seeded noise draw, and
rtl/gigtune_pcl.sv itself. Its parameters are fitted in Python, at every corner of the CI run, to
open-loop tables of the transistors at the two supplies other than the corner's own, and the
model's power per code at the corner's supply, which the fit never saw, is then compared with the
transistors'. It is the only view that runs a whole discharge of the store.

| corner | model against transistors | fitted C_F, bits 0, 1, 2 (fF) | fixed and unit time constants (ps) | comparator noise |
| --- | --- | --- | --- | --- |
| tt, 2.0 V | 0.075 dB | 1351, 111, 216, 424 | 18.2, 6.2 | 163 uV rms |
| ss, 1.5 V | 0.303 dB | 1380, 102, 200, 392 | 19.7, 7.2 | 140 uV rms |
| ff, 2.5 V | 0.091 dB | 1286, 102, 200, 396 | 20.0, 5.2 | 196 uV rms |

A discharge burst takes a 1 mF store (0.2 ohm ESR) from 2.5 to 1.5 V with the loop running. The
patch's present design, an ideal LDO to 1.5 V ahead of the same stage with a fixed match (the code
nearest 12 dBm at 1.5 V), discharges the same store beside it. Both count the 1.2 V rail at the
store voltage. Transmit time at 11 dBm or more per joule that the store gives up:

| corner | gigtune | LDO patch | ratio | burst | steps | outside the window |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.37 s/J | 4.99 s/J (code 011, 11.63 dBm) | 1.077 | 10.73 ms | 3 | 0 |
| ss | 6.19 s/J | 5.90 s/J (code 011, 11.69 dBm) | 1.049 | 12.38 ms | 3 | 0 |
| ff | 4.40 s/J | 4.04 s/J (code 100, 11.74 dBm) | 1.090 | 8.80 ms | 4 | 0.25 us, wake-up |

The gain over the LDO patch is 5 to 9 %, well short of the 1/0.75 that the LDO's own loss would
suggest, because the drive chain draws about two thirds of the store power and is fed through the
patch's regulator in both.

## Outside normal use

These figures come from `make outside` on commit e7184fb (transistors, extracted stage and bank,
code 100 held in open loop), at the three corners.

| condition | tt | ss | ff |
| --- | --- | --- | --- |
| store current while running | 52.3 mA | 38.4 mA | 63.5 mA |
| store current with PD released and the carrier stopped | 25.3 mA | 16.3 mA | 37.5 mA |
| store current with the 1.2 V rail absent, store brought up from 0 V | 765 uA | 415 uA | 932 uA |
| carrier restart to output within 0.2 dB of its level before the stop | 8.2 ns | 8.2 ns | 4.9 ns |

With the carrier stopped, the AC-coupled switch gates drift to BN and BP within a few ns and both
switches of every enabled segment conduct, so the store keeps feeding 42 to 59 % of its running
current into the stage with no output. PD must be asserted whenever the carrier stops.

With the 1.2 V rail absent, PD reads as released and the PD level shifter has no input drive. In
the run that brings the store up from 0 V both of its outputs stay near 0 V, the bias cell starts
and the store draws 0.4 to 0.9 mA. The level shifter's state depends on history. In a trial outside the
bench (tt, code 000, the rail removed while the macro ran) it kept the macro released, and the
store drew 16.2 mA. The store
must therefore not be connected while the 1.2 V rail is down, or the rail must come up first.
The restart time is counted in windows of four carrier periods (1.63 ns).

## Unmet rows

| row | limit | best figure | reason |
| --- | --- | --- | --- |
| efficiency_low_store | at least 15 % at 1.5 V | 8.06 % (ff) to 10.82 % (ss) | the drive chain takes about two thirds of the store power; three attempts are recorded in the design notes |
| unit_gate_bias | at most 1 % | 2.13 % (ss) | BN and BP recover from a unit's gate charge in about 60 ns |
| driver_edges_p | at most 40 ps | 49.1 ps (ss) | the PMOS drive lines at ss |
| efficiency_typical (stretch) | at least 25 % at 2.0 V | 7.92 % | as efficiency_low_store |
| pretrim_power (stretch) | 11 to 13 dBm before trim | 11.09 to 13.61 dBm | printed spread; the trim is what holds the window |

Each is listed in signoff/pending with its attempts, which CI prints.
