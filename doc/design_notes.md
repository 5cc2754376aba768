# Design notes

Each entry is a failure met while building the macro, with its cause and what was done. Figures
name their bench and corner, and come from the schematic (hand-written SPICE, pre-layout) unless
they say "extracted", which means the drawn stage and bank extracted with the other blocks still
schematic. Runs of single benches were made with `signoff sim` (or `make bench`), and those outside CI with
`make crossed` and `make trimcheck`.

## The first cut's hv driver

These entries belong to the sg13_hv chain that the first cut ran from the store. It was replaced
by the lv chain of the next section and is kept here for the record.

**The driver stops switching at 1.5 V (tt, and ss at -20 C).** This was the first cut's main fault.
It was fixed by moving the chain to sg13_lv on the 1.2 V rail (next section). At 1.5 V an sg13_hv inverter's trip point leaves about
0.2 V of overdrive at tt and none at ss, where V_tn + V_tp is about 1.55 V. Each stage's gain at
2.45 GHz is then at most one at fan-out 1 and about 0.8 at fan-out 1.4, so no taper can grow the
swing from the LO input to the 2.2 pF D load. Two rounds of attempts, all at tt unless noted:

| attempt | result at 1.5 V |
| --- | --- |
| eight DC-coupled stages at fan-out 1.5, P/N 3 | duty error grows stage by stage, nodes stick |
| an AC-coupled self-biased stage in mid-chain, per-stage self-bias, replica-biased stages | gain below one at 2.45 GHz, no switching |
| cross-coupled P/N pairs, a NAND-gated first stage, a loop from D back to the input bias | no switching (the loop hunted) |
| three or four stages at fan-out 2, NOR or NAND first | first stage gives a 0.77 V triangle, D sticks |
| 1 pF first stage, fan-out 1.4, DC-coupled, then the same with every stage AC-coupled | swing decays 1.1, 0.82, 0.68, 0.3 V peak-to-peak |
| seven stages at fan-out 1.2 | swing still decays; equal 1.2 pF stages hold it but cannot drive D |

With an ideal 60 ps drive on D the stage itself gives 9.4 dBm at code 111 (1.5 V, tt), 10.3 dBm
with pre-drivers 2.5 times larger, and 12.0 dBm with a stage 1.6 times larger and 11 pF of D load a
side. NMOS-heavy splits are worse (7.0 dBm at 650/700 um), because the pull-up resistance dominates
the loss. The 1.5 V rows need a faster or stronger gate drive than hv inverters give on a 1.5 V
store, which is an architecture question (a boosted driver rail, or a thin-oxide pre-drive with a
level shift at the stage). It is recorded here and not attempted in the first cut.

**A slow part cannot be trimmed.** At ss, 2.0 V and 27 C (the trim's conditions) the table of
power against code ran only from 4.2 to 5.8 dBm and fell again at the top codes (loop bench, ss),
so no reference could be read from it. The driver, warmer and slower, was at the edge of
switching, which is the same fault as at 1.5 V. With the lv chain the ss table runs from 7.76 to
13.40 dBm and rises at every code (loop bench, ss).

**A DC-coupled chain had no duty margin.** Adding the power-down foot moved the first stage's trip
point by 40 mV and the chain stopped at tt, 2.0 V. It worked only with one NMOS width (22 um, not 20
or 24). Each stage's gain at 2.45 GHz is below its DC gain, so an offset grows along the chain. The
driver is now four stages a side, each AC-coupled and self-biased at its own trip point (1.3 kohm
rppd), with P/N 2.85 in the last stage for a centred duty at 2.0 V.

**Power-down current of 1 mA at ff, 2.5 V.** The first driver's 5 kohm self-bias resistor held its
output at VSTORE against the parked input (pdown, ff). Gating only the first stage left 0.26 to 0.42
uA, because the carrier pumped the node between the input NMOS and the foot up to 2.1 V and the foot
leaked. A switch on the output side gave 0.107 uA but cost 4 dB. Each stage now has an EN-gated foot
(1.2 times the NMOS), a 60 um park device that holds its output at the store, and a 200 um clamp on
the first input. The driver draws 0.126 uA at ff, 2.5 V, 85 C with the carrier running.

**The driver draws 113 mA at ff, 2.5 V with EN high and no carrier.** The self-biased stages then
sit at their trip points. PD must be asserted whenever the LO is off.

**One driver side stuck early in the open-loop run.** A 33 kohm self-bias resistor with the 1.17 pF
coupling capacitor took 39 ns to settle. The resistors are now 1.3 to 5 kohm.

**Gate duty of 67 % at 2.0 V, with the pull-down gate short of the rail.** The last driver stage and
the NOR pull-down pre-driver were too weak, so the stage saw shoot-through. The NOR was widened
(PMOS 2.5x, NMOS 1.5x) with a pre-driver fan-out of 1. The gate edges are 82/91 ps and the duty
50.8 % at tt, 2.0 V (drv_edges).

## Gate drive on the 1.2 V rail

The hv switches stay on the store, and the chain that drives them is sg13_lv on its own 1.2 V rail
(pin VDIG_DRV). Every switch gate has its own coupling MIM and an rppd bias resistor to a local
line of its segment, which a selector connects to BN or BP while the segment is on.

**The first lv chain drew 76 mA at tt.** Its finals were about four times wider than the edges
needed, and weak cross-coupled inverters between the two sides, added to hold the duty at ss,
fought each other on every edge (drv_edges, tt, code 111, with the first estimate of the line
loads). Every line is now exactly four stages from its RFIN (input NAND, enable gate, pre-driver,
final) at fan-out 3, with no keepers, and the duty is held by matched stage delays. The same loads
then took 39.7 mA. A disabled segment holds its NMOS drive lines low and its PMOS lines high, so
that its gates turn off at once when the drive stops and start half a swing closer to their bias
when it resumes.

**The stage's gates came out 1.5 times the first estimate.** The line loads are 0.89/1.77 pF (fixed
segment, N/P), 0.63/1.20, 0.34/0.62 and 0.19/0.33 pF (units 2, 1, 0). The chain is scaled by one
factor a segment to follow them.

**Slow drive edges cost 0.7 dB at the empty store.** With the chain sized for 40 mA the edges at the
lines were 65 ps at tt and 88 to 99 ps at ss, and code 111 gave 11.79 dBm at ss, -20 C, 1.5 V
(openloop). Half as wide again, the chain gives 12.49 dBm there at the same efficiency (11.1 %), so
the wider chain was kept. Edges of 40 ps at ss would need about 50 % more rail current again.

**The input NAND set the edges at ss.** It drove about 300 um of enable gates at a fan-out near 7,
and its own output edges were 110 to 143 ps at ss, so the lines behind it stayed at 51.5 ps (NMOS,
fixed segment) and 56 ps (PMOS) at ss with the DN duty at 58 %. The chain now has five inverting
stages: the input NAND, a shared buffer at fan-out 2.7, the enable gate, the pre-driver and the
final, with the finals at fan-out 2 on the DN lines and 2.7 on the DP lines. Each side starts from
the opposite carrier input, so the odd stage count still puts it in phase. In the enable stacks the
static device sits at the rail at three times the width of the switching one. Each unit's gate and
pre-driver are 8 to 29 % wider per farad than the fixed segment's, because wire is a larger share
of a unit's load, which puts every unit within 1.1 ps of the fixed segment. The attempts, from
drv_edges (rail current at tt from the same bench):

| attempt | change | DN rise, ss | DP rise, ss | DN duty, ss | rail at tt |
| --- | --- | --- | --- | --- | --- |
| before | four stages, fan-out 3 | 51.5 ps | 56.0 ps | 58.1 % | 59.8 mA |
| 1 | six stages, finals at fan-out 2.4 | 38.5 ps | 46.1 ps | 59.0 % | 65.5 mA |
| 2 | four stages, input NAND 2.4 times wider | 36.8 ps | 45.4 ps | 60.8 % | 61.5 mA |
| 3 | five stages cross-fed, fan-out 2.4, units and duty tuned | 40.1 ps | 45.5 ps | 50.3 % | 65.6 mA |
| 4 | as 3, DN finals at fan-out 2.1, DP at 2.7 | 36.7 ps | 49.3 ps | 49.6 % | 64.7 mA |
| 5, kept | as 4, fixed DN chain 10 % wider, units retuned | 34.3 ps | 49.3 ps | 49.4 % | 65.5 mA |

Attempt 2 loaded each carrier input with about 165 fF, 2.5 times as much as before, and was
dropped. The kept chain gives 25.0 and 20.0 ps at tt and ff and 38.0 ps at ss, 85 C, with the duty
within 49.2 to 51.8 % and the phase within 0.1 deg of 180 at every corner. At tt, 2.0 V it draws
7.4 % more than before (openloop, pdrv 176.7 mW) and code 111 gives 0.27 dB more. The PMOS lines
still miss 40 ps at ss (49.3 ps). A trial with the DP finals at fan-out 2 gave 39.5 ps there but
76 mA at tt, 27 % over the chain before this change, so it was left out, and the row stays open.

**The bias-line selectors could not pass BP at a 1.5 V store.** The first selectors were hv pass
devices. BP sits one PMOS V_SG plus 0.3 V below the store, only 0.56 V above ground at ss, 1.5 V,
so neither an hv PMOS (gate at ground) nor an hv NMOS (gate at the store, with body effect) had any
overdrive. A unit's gates were still 40 % short of their bias 15.6 ns after it was enabled
(unit_step, ss, -20 C). Each line is now switched by an lv device in its own bias domain (an lv
PMOS from BN for NL, an lv NMOS from BP for PL), whose gate small hv switches move between 0 and BN
or between BP and the store. No lv device sees more than VSTORE - BP (about 0.95 V) across it. The
error fell to 5.3 %.

**BP droops when a unit turns on.** The P gates of unit 2 push about 8 pC into BP when the unit is
enabled, against 60 pF and a buffer loop of a few MHz. At ss, -20 C the error 15.6 ns after the
step was 23.5 mV with a loop gain of 20 (bias_step). The gain is now about 40 (RGN and RGP 300 kohm)
and BP's bleed is 24 uA, which gave 17.4 mV. With 400 kohm on BP the start-up at ss, 2.5 V took 483
ns, and with 75 pF on BP the step error grew to 22 mV because the loop slowed more than the dip
shrank. The remaining gate-bias error at the decision is the open G4 item.

**A unit's P gates were 49 mV short at the decision.** With the nodes of unit 2 saved in unit_step
at ss, -20 C, the 49 mV split into 17 mV on BP itself, 5 mV across the selector and 21 to 27 mV
between the gate and its line. The last part falls from 185 mV at 4 ns to 38 mV at 10 ns after the
step, a time constant of 3.5 to 4 ns, twice the 1.8 ns that R_b(C_c + C_gate) gives at tt. The
drive line's own mean also settles only 5 to 7 ns after the enable. The attempts (unit_step, ss):

| attempt | change | worst gate error |
| --- | --- | --- |
| before | BN and BP 60 pF, RGN and RGP 300 kohm, BP bleed 24 uA | 5.3 % |
| 1 | RGN and RGP 150 kohm, bleeds doubled, 30 pF on each line | 4.97 %, BN loop margin 43.9 deg at 2.5 V |
| 2 | as 1, INP moved by a local inverter on ENS, not by the level shifter's ENSB, which trails it by 1.2 ns | 4.46 % |
| 3, kept | as 2 with 45 pF on BN for margin, and the lv selectors twice as wide | 4.68 % with the new chain |
| 4 | as 3 with every R_b halved | 3.38 % |

Attempt 4 was not kept, because the R_b carry the gate's full swing and halving them cost 0.2 dB at
code 111 and 0.7 points of efficiency at tt, 2.0 V (openloop). Even with BP and the line exact, the
gate path alone leaves unit 2 about 2.7 % short. The kept bias cell holds the other rows: BN and BP
within 17.2 mV 15.6 ns after the step at ss (bias_step), a phase margin of 52 deg or more (bias_loop),
start-up within 219 ns (startup) and 287 uA of auxiliary current at tt (current). The row stays open.

**The offset ramp never flipped.** The peak detector keeps creeping up for about 100 ns after a code
change (20 to 35 mV at tt), while the table reads it 16 ns after the step, as the loop's first
decision does. A ramp of +-8 mV around the table value stayed below DET at every corner (loop bench).
Each level is REF minus DET over the two carrier periods before the decision, read through a
straight line fitted to the ramp, since the crest ripple and the latch's kickback made the raw
levels non-monotonic. With the five-stage chain the held code's DET sat 15 to 35 mV above its table
value and REF trailed the IREF ramp by about 10 mV, so a ramp to 42 mV above the table value
flipped on its last decision at ss and ff and not at all at tt (a .ci/run stopped for it). The
ramp was then widened to 24 decisions from the table value to 72 mV above it. Since the trim reads
the held codes, the ramp is centred on the held code's DET instead (next entries).

**A part that holds its code trips 0.6 to 0.8 dB low.** `make trimcheck` holds the code just above the
trip with the part's trimmed IREF and ramps VSTORE_PA, so that the power rises through the trip as it
falls through it while the store sags. The three mismatch samples flipped at 10.84, 11.02 and 10.99
dBm, 0.76, 0.58 and 0.61 dB below 11.6, where 0.15 dB is allowed, and sample 1 even below the 11 dBm
floor (make trimcheck on dbc5c31; an earlier run, whose carrier started at mid-rail, gave -0.56 dB for
sample 3 and stopped on a twice-flipping offset ramp for the others). The table and the loop read DET
16 ns after each code step, when it is still about 20 mV short of its settled value, while a held
code's DET has settled. The trim's REF comes from the 16 ns readings, so a part that holds a code
while its store sags steps up only when the settled DET falls to REF, about 0.6 dB (tt) to 0.8 dB (ss)
below the trip. The closed-loop rows do not show it, because they end right after their last step. A
deck run by hand that held code 010 for 300 ns and then stepped to 011 (core, comparator and logic,
2.0 V, 27 C) read:

| corner | DET before | 16 ns after | 31 ns after | settled | power at 16 ns, settled |
| --- | --- | --- | --- | --- | --- |
| tt | 497.2 mV | 511.7 mV | 527.3 mV | 532.2 mV | 12.09, 12.15 dBm |
| ss | 438.0 mV | 443.3 mV | 458.8 mV | 464.3 mV | 11.35, 11.52 dBm |

Two causes add up. The detector alone (with the bias cell, an ideal sine stepped by 1 dB, tt) is 9.3 mV
short 16 ns after the step with its 2 uA bleed, since the hold node settles with C_H n V_T / I, about
10 ns; 4 uA leaves 4.7 mV and 8 uA 1.7 mV. The rest is the stage: at ss its power itself settles about
30 ns after the step, as the new unit's gates settle through their R_b (unit_gate_bias). A faster
detector alone therefore cannot bring the trip within 0.15 dB at ss; the loop has to decide later after
a step than the 16 ns that the plan's one step per tick allows (for example one step every second tick,
decided 47 ns after the step, which puts the worst settling at 28 ticks, about 890 ns, against the 1000
ns row), with the trim table's slots to match. The next entry gives the fix.

**Decisions and the trim read settled values.** Three changes, each from the entry above:

- The logic blanks the tick after each code step (rtl/gigtune_pcl.sv), so the decision that acts on a
  new code falls 46.9 ns after the step, not 15.6 ns. A held code is still checked on every tick.
- The detector's bleed and replica currents are 4 uA, twice IB. The hold node alone then comes
  within 0.2 mV (tt) to 0.5 mV (ss) of a 1 dB step 47 ns later, against 1.2 to 2.2 mV at 2 uA. At 8
  uA DET fell far enough that the comparator's tail left saturation at ss (below about 0.33 V), so
  4 uA was kept. The faster hold node let the noise of R_REF and VB through to DET minus REF (292 uV
  against 280 uV at 8 uA), and a 150 fF capacitor on the replica's gate (XCRF) gives R_REF the same
  5 ns filter that RG gives the followers. The detector rows all hold again (runs of this tree):
  noise_budget 209 to 242 uV, trip_temperature within 0.04 dB with det_temp retrimmed to 9.36 uA,
  trip_harmonic within 0.078 dB, and 0.126 dB at ff, -20 C, 2.5 V (0.160 dB before).
- The trim reads the two codes around the trip as a held code reads them. Even with the faster hold
  node, DET goes on rising for about 100 ns after a unit turns on, while BN and BP recover from the
  unit's gate charge. Probe decks of the core (2.0 V, 27 C, 8 uA bleed, unit 2 turned on by the
  step from 011 to 100) read DET minus REF:

| corner | before | 16 ns | 31 ns | 47 ns | 62 ns | 80 ns | 100 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 26.1 mV | 50.7 mV | 56.8 mV | 59.5 mV | 60.7 mV | 61.5 mV | 61.7 mV |
| ss | -15.5 mV | -0.8 mV | 8.2 mV | 11.0 mV | 12.8 mV | 14.0 mV | 14.8 mV |

  BN rose by 10 mV (tt) and 12 mV (ss) at the step and recovered over about 60 ns, and the load
  power peaked at 31 ns and fell by 0.02 to 0.03 dB after it, so the slow part is the stage and its
  bias lines, not the detector. A table settled to 0.5 mV would need slots of about 100 ns, 800 ns
  for eight codes. The table therefore keeps 20 ns slots and only picks the two codes around the
  trip. A second deck holds the lower code for 64 ns from the start, steps to the upper one, waits
  48 ns, ramps IREF for the comparator's offset at that code and ends 248 ns in. Each code's power
  and DET are read at the end of its own hold, and the trip's DET lies on the line through the two
  points (measure.line_level, which allows a quarter step beyond either point, since the short
  slots may read the bracket's powers a little off). At ss the held upper code's DET was still
  rising by about 9 mV between 32 and 86 ns after its step, so the ramp's levels are REF minus DET
  as measured at each decision, not the IREF ramp.

The offset ramp is centred 10 mV above the table's DET for the upper code, since the held DET sits
2 to 16 mV above the 20 ns reading, and spans 24 mV in 16 decisions of 1.5 mV. A part whose
comparator does not flip in the span gets another span, shifted by half its width towards the flip,
up to three times. The first centred ramp at ss (20 mV wide, 6 mV above the table) missed because
DET rose by 9 mV during it, and its shifted span then read "below" throughout, so the flip lay on
the boundary between the two spans. The spans now overlap. The 1.5 mV step puts the flip within
0.75 mV, about 0.025 dB at the detector's 28 to 30 mV/dB (det_harmonic).

**Where the trip sits in the window.** An up-only loop lands between the trip and the trip plus the
step that it lands on, so the trip is 12 dBm less half the largest landing step, 12 - 1.31/2 =
11.345 dBm. With a trip error of 0.15 dB the bottom edge is 11.195 dBm. A decision just after a step
reads DET low by at most 0.163 dB (detector_settling, ss), so the loop may take one step more than a
settled reading would, and the top edge is 11.345 + 0.15 + 0.163 + 1.31 = 12.97 dBm. The open-loop
tables of the .ci/run of 0675555 put their largest steps at 1.25 dB (tt, 2.0 V), 1.20 dB (ss, 1.5 V)
and 1.26 dB (ff, 2.5 V), each from 000 to 001, and the steps at the trip at 0.97 dB (010 to 011, tt),
0.69 dB (100 to 101, ss) and 1.18 dB (001 to 010, ff). The closed loop in that run held 11.47 to
12.38 dBm at the nine corner points and 11.33 to 12.32 dBm over the six mismatch points.

**The trim check now holds.** `make trimcheck` on this tree gave trip errors of -0.016, -0.105 and
+0.071 dB for the three tt samples, +0.059 dB for the ss part and +0.004 dB for the ff part, each the
mean of the flip on the way up and on the way down (the two differ by up to 0.13 dB at ss, where
DET lags the sweep most). Its first runs swept VSTORE_PA alone, as the earlier check did. BP is
set against VSTORE_AUX, so the PMOS switches lost drive as the stage's pin fell, the power fell
about three times faster than the supply squared, and two of the samples never crossed the trip
within a 10 % sweep. The check now sweeps both store pins by 14 % about the supply that should give
the trip, as a sagging store does.

**The loop bench's operating point failed at ss, 2.5 V.** The loop deck starts with PD asserted, and
there the new selectors left INN floating: BN sits at ground in power-down, so the PMOS that pulls
INN up to BN has no gate drive. An NMOS from BN, driven by ENSB, now sits beside it. The operating
point still failed after that, so the loop decks shunt every node to ground with 10 Gohm, which
costs well under 1 uA. An operating point of the loop deck at ss, -20 C, 2.5 V with PD asserted,
solved once with 1 Gohm and once with 100 Gohm shunts, shows which nodes have no path but leakage:
the inner nodes of the chain's series stacks (XNS and XPS of every segment, BS_P and BS_N), which
sit between two devices that PD turns off, and the P replica diode VRP, whose current source is off.
They move by 0.3 to 0.4 V between the two solutions. None of them is a circuit fault, because each
one is the middle of an off stack or the gate of an off device, and leakage sets it in silicon.

**The trim table read units that had not settled.** With the old selectors the table's code 011 read
41 mV low at tt, and at ss code 100 read below code 011. The code slots were then set to 16 ns after
a 40 ns settling time. The table now only picks the codes around the trip (above).

## Network

**Harmonic rule missed at codes 000 and 001.** |Z(3f0)|/|Z(f0)| was 1.62 and 1.87 at tt (1.37 at
ff) against 2 (network bench). At code 000 the large reactance of C_F makes |Z(f0)| big while
|Z(3f0)| is mostly the transformer's leakage inductance. With the new stage, whose switch junctions
and wider fixed segment lower |Z(f0)| at code 000, and C_F 0.99 pF, C_u 0.14 pF, the ratio is at
least 2.13 (ff) at every code (network, tt, ss and ff).

**The stage's switches are set by saturation current.** Sized by triode resistance (900/1800 um N/P
a side at code 111) the stage slewed at ss, 85 C, 1.5 V, because with the coupled swing an hv NMOS
carries only about 60 uA/um and a PMOS about 22 uA/um there. Code 111 reaches 11 dBm at ss, 85 C,
1.5 V with 1600/4200 um a side, half in the fixed segment and the rest 1:2:4 in the units. Their
drain capacitance is hard-switched every half period, which is most of the stage's loss.

**The primary peaks 3.85 V over a resistor's substrate terminal.** The DC resistors from OUT to PRI
had their substrate terminal at ground. They now sit over a well at MID, the mean of OUT_P and
OUT_N through 50 kohm, and the largest voltage across any device at ff, 2.5 V is 3.14 V (stress).

**Range margin.** The starting values (C_F 0.97 pF, C_u 0.115 pF per side) gave 6.15 dB. C_F 0.95 pF
and C_u 0.135 pF gave 6.37 dB with a largest step of 1.31 dB with the first driver, and 6.63 dB with the four-stage driver (openloop, tt, 2.0 V).

## Efficiency

The row asks for 15 % at 1.5 V at the worst corner. The records so far:

| attempt | design | figure |
| --- | --- | --- |
| 1 | eight-stage DC-coupled driver | nothing at 1.5 V; 6.5 % at 2.0 V, code 111, tt (driver 177 mW, stage 154 mW, 23 mW out) |
| 2 | four AC-coupled stages | nothing at 1.5 V; 8.5 % at 2.0 V, code 111, tt (driver 134 mW, stage 162 mW) |
| 3 | lv chain on the 1.2 V rail, AC-coupled gates, rail counted at the store voltage | closed loop at 1.5 V: 10.3 % at ss, 9.0 % at tt and 7.4 % at ff (loop, .ci/run of dbc5c31) |

An earlier version of this section, and review row R3, said that a driver that costs nothing beyond
charging the gates gives 14.6 %, so the row could not be met. That bound was the plan's estimate,
and the built design does not bear it out. The openloop bench prints every share of the store
power at code 111. At 1.5 V (openloop of this tree, run at each corner with vdd 1.5):

| share at code 111, 1.5 V | tt, 27 C | ss, -20 C | ff, 85 C |
| --- | --- | --- | --- |
| load (pload_mw) | 21.9 mW (13.40 dBm) | 20.3 mW (13.09 dBm) | 19.2 mW (12.84 dBm) |
| into the primary (ppri_mw) | 33.8 mW | 31.7 mW | 29.8 mW |
| transformer model's loss (pxfmr_mw) | 11.9 mW | 11.4 mW | 10.6 mW |
| stage from the store (pstage_mw) | 78.2 mW | 67.3 mW | 82.2 mW |
| drive chain, at the store voltage (pdrv_mw) | 131.9 mW | 107.2 mW | 156.9 mW |
| auxiliary blocks (paux_mw) | 0.3 mW | 0.2 mW | 0.4 mW |
| all of the store (pstore_mw) | 210.4 mW | 174.8 mW | 239.5 mW |
| efficiency (eff111_pct) | 10.4 % | 11.6 % | 8.0 % |

The drive chain takes more than the stage at every corner, about 88 mA from its rail at tt. It
moves about 13 to 16 pF of hv gate charge through the coupling capacitors at code 111 and draws
about twice that charge's C V^2 f. With a chain that cost nothing the figure at tt would be 28 %,
so the row is not out of reach on physical grounds. The stage turns about 43 % of its supply power
into power at the primary, because switches sized for ss, 85 C, 1.5 V hard-switch their drain
capacitance, and the transformer model passes 65 % of that to the load. A trial outside the project
that cut the chain's pre-drivers and finals by 20 to 50 % saved at most 20 % of its current for
0.4 dB and 0.65 points, so the lever is the switches' own gate charge, not the chain's fan-out:
a switch with less gate charge per ohm (an lv device under an hv cascode), a drive that recovers
the gate charge, or a smaller always-on fixed segment. The row stays open with these three attempts
and is taken up again once the drawn core and the model stand.

## Layout

gigtune_pa and gigtune_bank are drawn by one Magic script each (layout/gigtune_pa.tcl and
layout/gigtune_bank.tcl) from the kit's device generators, with their sizes in a table at the top
of the script. `make layout` writes the GDS into build/layout, with a list of the transistor
instances that the script placed, and `make netlists` extracts it (capacitance only) and folds each
switch's fingers into one line for each drawn generator instance, m counting the instances of a
switch. Every configuration simulates that netlist: the macro's rows in signoff/gigtune.toml, and
each block's own row in signoff/gigtune_pa.toml and signoff/gigtune_bank.toml, which run DRC (the
kit's KLayout deck), LVS and the extraction check as well. The deck's TM2.bR (5 um beside a
TopMetal2 line wider than 5 um over a run past 50 um) is run as a shielded separation of TopMetal2
from its own wide part, which hides the pairs it is meant to find, so it reports nothing; no CI step
checks that rule in another way. The same separation run unshielded by hand in KLayout gives no
pair on either block as drawn now. The bank keeps the rule by construction: supply buses 5 um
apart and MIM straps 5.1 um apart. `make netlists` also folds the fingers one by one
(build/fingers), which the row open_loop_range_fingers simulates.

| block | size | drawn devices | device lines after folding |
| --- | --- | --- | --- |
| gigtune_pa | 485.3 x 138.8 um (67,375 um²) | 1,352 MOS fingers, 50 MIM tiles, 4 rppd | 14 (each switch nine rows, m 9) |
| gigtune_bank | 410.5 x 305.3 um (125,310 um²) | 1,427 MOS fingers, 125 MIM tiles (44 dummies), 12 rppd, 10 rhigh | 56 (unit i's switches 2^i instances each) |

The stage's switches are nine rows each (20 NMOS fingers of 4.44 um, 52 PMOS fingers of 4.49 um a
row), and both switches of a side get the same three straps (rail, OUT, rail) over the same
height, so N and P see the same wiring resistance. Each side of the bank is one array of unit MIMs,
two rows of seven with C_F and the binary units interleaved about the centre, inside a ring of
shorted dummies. P and N are mirror images in both blocks, and the bank's extracted P and N
parasitics agree to 0.1 fF on every net. The schematics were changed to draw what the layout holds:
every MIM is a tile of at most 30 um a side with m (the kit's generator stops there), C_F is seven
unit MIMs so that it tracks C_u, and the estimated wire loads of both blocks are gone.

**Which netlist the benches simulate.** Every finger of a switch sits on the same nets, so summing
widths, fingers and junction areas keeps the devices and every wiring capacitor, and only the gate
resistance differs. The kit's PSP model adds its gate resistance offset (RGO, 35 ohm for the hv
NMOS and 15 ohm for the hv PMOS) once a device instance, and m divides it. The benches therefore
fold each switch into its drawn generator instances, which keeps the offset that the kit gives those
cells. Magic's netlist finger by finger divides it further by each instance's fingers. Folded with
m it is exact and costs no more to simulate, and it gives more power at every code and a range
0.09 dB smaller than the per-instance netlist (6.04 against 6.13 dB, openloop_fingers and openloop
at tt, 2.0 V, runs of this tree). The per-instance netlist thus errs low on the power per code and
high on the range, so the range is judged on both.

**The first-cut bank cost 0.9 dB of tuning range.** With both blocks extracted, the open-loop range
at tt, 2.0 V fell from 6.64 dB (schematic, openloop) to 5.78 dB, against 6 dB. Code 000 rose from
8.51 to 9.95 dBm. A disabled unit's C_u sits in series with the capacitance of its floating plate
X_i, which raises C(000), and the plates carried 180, 323 and 595 fF of wiring for units 0, 1 and 2
(schematic estimate 10, 20 and 40 fF), mostly from Metal2 to Metal4 drain straps beside the source
straps and TopMetal2 supply buses over them. Two trials on the extracted netlist showed the levers:
halving every wiring capacitor on the plates gave 6.18 dB, and C_F of six units gave 6.69 dB but a
largest step of 1.43 dB, which the window cannot take (its top edge would pass 13 dBm). The bank's
source straps are now a thin Metal2 strip with a via stack only at their trunks, the drain straps
sit midway between source and gate straps, and the supply buses are opened over every drain trunk.
That left the plates with 118, 199 and 355 fF and a range of 6.05 dB on a netlist that summed each
switch into one device (openloop, tt, 2.0 V, .ci/run of e7184fb). Most of what was left was the
generator's own finger-level coupling, which the next entry takes on.

**The range missed 6 dB with the gate resistance counted as drawn.** Summing every finger of a
switch into one device gave each stage switch nine times the RGO of its nine drawn rows. The slower
gate edges cost code 000 more power than code 111, so that netlist read the range 0.10 to 0.17 dB
high. With codes 000 and 111 each held from the DC start (tt, 2.0 V, fundamental of the load power)
the range was 6.07 dB summed, 5.97 dB per drawn instance and 5.90 dB finger by finger. A disabled
unit hangs on the primary as its C_u in series with its plate's capacitance, whose switch junctions
outweigh the wiring, so the range moves by only about 0.005 dB for each femtofarad that the plates
lose in the bank bench's C(000). The attempts, with held codes and total load power at tt, 2.0 V,
the stage and bank extracted, and C(000) from the bank bench's deck at tt:

| attempt | bank switches | C(000) | range per instance | range finger by finger |
| --- | --- | --- | --- | --- |
| before | contacts along the whole finger | 1663.8 fF | 5.95 dB | 5.87 dB |
| 1 | contacts along the middle 75 % of each finger | 1648.2 fF | 6.04 dB | 5.96 dB |
| 2 | 50 %, each source stripe carried down to its strap on Metal1 | 1634.9 fF | 6.11 dB | 6.03 dB |
| 3 | 60 %, drain straps on Metal2 and Metal3 only, taller for the same current density | 1641.9 fF | not run | not run |
| 4, kept | 40 % | 1630.0 fF | 6.14 dB | 6.05 dB |

Attempt 3 undid most of what dropping Metal4 saved, because a strap on two layers must be half as
tall again, and with Metal2 alone the straps would break the 2 mA/um that they are sized for. The
kept contacts gave 6.13 dB per instance and 6.04 dB finger by finger (openloop and
openloop_fingers, tt, 2.0 V).

**The model's bank law missed 0.14 LSB once the gate resistance was counted as drawn.** In the
.ci/run of 6585843, which had the kept contacts and the per-instance netlist, model_bank_steps gave
0.152 LSB at tt: the fitted unit 2 came out at 431 fF against 114 fF for unit 0, so the step from
011 to 100 was 15 % short. The same model bench with the bank contacted along the whole finger gave
0.180 LSB, so the cause was the folding and not the contacts. Each bank switch was one generator
instance (unit 2's PMOS two), and the kit counts the gate resistance offset once an instance, so
unit 2's 102-finger NMOS had the offset of unit 0's 25 fingers on four times the gate, about 30 ps
of gate time constant against 8 ps, and switched more slowly than a binary copy would. Each unit's
switches are now 2^i generator instances of the same size (25 or 26 NMOS fingers and 66 or 67 PMOS
fingers), placed one finger pitch apart along the band rows that they had, so that every unit is an
array of one unit switch, as its capacitor is an array of one unit MIM. The model bench then gave
0.097 LSB at tt, bank_steps 0.062 to 0.067 LSB (signoff run of gigtune_bank), and with codes held
from the DC start a range of 6.12 dB per instance and 6.04 dB finger by finger (tt, 2.0 V). The
plates carry 96, 156 and 272 fF.

The .ci/run of 8a73f2e then gave open_loop_range 6.12 dB and open_loop_range_fingers 6.03 dB, and
model_bank_steps 0.063 to 0.097 LSB. The largest open-loop step, 000 to 001, grew with the range to
1.33 dB at tt, 2.0 V and 1.38 dB at ff, 2.5 V (1.22 dB at ss, 1.5 V), above the 1.31 dB from which
the trip is placed. Every closed-loop point held 11.43 to 12.63 dBm. Three rows moved by more than
0.2 dB or 5 % against the .ci/run of e7184fb, each with each switch summed into one device there:

| row | e7184fb | 8a73f2e | why |
| --- | --- | --- | --- |
| efficiency_low_store | 8.19 (ff) to 11.72 % (ss) | 8.06 (ff) to 10.82 % (ss) | every code gives about 0.4 dB more, so the loop locks one code lower and lands lower in the window (ss, 1.5 V: code 011 at 11.63 dBm) |
| device_stress | 3.196 V | 3.56 V | not isolated; the stage's gates switch faster with the gate resistance of its drawn rows |
| unit_gate_bias | 1.56 % | 2.13 % | not isolated |

The stage's own row, stage_power, rose from 12.08 to 12.64 dBm at ss, since its switches carry the
gate resistance offset of nine rows each and no longer of one device.

The extraction is capacitance only, so it does not see the resistance that partial contacting adds.
With contacts along the middle 40 % of a 4.5 um finger, the current of each finger's ends runs along
up to 1.3 um of silicided active to them. Taking the kit's 7 ohm per square of silicided poly for the
active and the 14 ohm a contact of its rpnd resistor, a hand estimate puts each finger's added
resistance near 13 ohm, against 1.2 kohm (unit NMOS) and 3.9 kohm (unit PMOS) a finger at ss,
85 C, 1.5 V: about 1 % and 0.3 % of a unit's on-resistance. It was not simulated.


**The stage's outputs carried 681 fF of wiring each** (schematic estimate 30 fF), 379 fF of it to
VSTORE, which the stage charges every half period. The generator's full-length Metal2 on every
finger put source and drain Metal2 side by side. Each finger now has Metal2 and vias only on the
half next to its own bus, the gate contacts sit on the source side, and Metal4 lies only where a
strap lands on its buses. OUT carries 415 fF, of which about 309 fF belongs to the generator's
switch rows themselves, and the stage row rose from 11.92 to 12.08 dBm at ss.

**make netlists handed back its own output.** With `extracted` set in a block's configuration,
`signoff extract` returns that file rather than extracting again, so after a layout change the
merged netlist was rebuilt from its previous copy and every row simulated the old wiring, while DRC
and LVS judged the new layout. The configurations now take the path from a [vars] entry, which
`make netlists` clears for its extraction.

**A Tcl error left the old GDS in place.** magic.sh checked only that the raw GDS existed, and a
script that stopped on an error kept the previous one. magic.sh now removes it first.

**Magic's via cuts sat inside the painted area by only 5 nm** (contact cuts by none), which broke
the metal enclosure rules at via stacks and TopMetal1 landings. Both scripts paint the metal over
the whole region and the cut area shrunk to the enclosure rule (0.06 um for Via1 to Via4, 0.33 um
for TopVia1, 0.07 um for contacts). A TopVia1 landing under about 1.3 um gets no cut at all. With
the generator's own gate vias (`viagate`) a multi-finger device's gate Metal2 came 0.105 um from its
source and drain stripes (M2.b), so the stage draws its own gate vias. Magic also writes rppd and
rhigh without EXTBlock and rhigh without nSD. layout/finish_gds.py adds both on the resistor's poly
plus 0.18 um, which is the resistor's own pSD, so an rhigh must be drawn without the generator's
guard ring.

**What the extraction moved.** The .ci/run of 12b735f (extracted stage and bank) against the
.ci/run of f4c475c (schematic), for the rows that moved by more than 0.2 dB or 5 %:

| row | schematic | extracted | why |
| --- | --- | --- | --- |
| open_loop_range | 6.44 dB | 6.05 dB | the plates' wiring raises C(000), above |
| closed_loop_power_mismatch, lowest | 11.33 dBm | 11.87 dBm | sample 2 at 2.5 V, the lowest before, holds code 001 in both runs, and that code now gives 1.15 dB more |
| efficiency_low_store | 7.42 to 10.36 % | 8.19 to 11.72 % | one code lower at 1.5 V (tt and ss 101 to 100, ff 110 to 101), so fewer unit segments are driven |
| settle_time, shortest | 313.5 ns | 63.7 ns | at tt, 2.5 V code 000 now gives about 11.8 dBm, inside the window from the bias cell's start |
| device_stress | 3.435 V | 3.196 V | the worst pair is still PRI_P across unit 0's MIM; the cause of the drop was not isolated |
| harmonic_rule | 2.13 to 2.96 | 2.59 to 3.45 | a larger C(000) brings code 000 nearer resonance, so its |Z(f0)| falls |
| unit_gate_bias | 2.35 % | 1.56 % | not isolated |
| detector_settling, ss | 0.163 dB | 0.087 dB | not isolated |
| supply_ripple, ff | 23.8 mV | 25.5 mV | not isolated |
| stage_power (block row, ss) | 11.61 dBm | 12.08 dBm | extracted devices carry pre_layout=0, which takes the kit model's own allowance for layout (longer gate overlap, fringe capacitance) off the gates, and the extraction adds less than that |

Thirteen of the fifteen loop points locked one code lower than on the schematic, and the other two
(sample 2 at 1.5 and at 2.5 V) kept theirs, because each code gives more power, most at the low
codes: at tt, 2.0 V code 000 gives 9.86 dBm against 8.51 dBm, code 001 11.14 against 9.78 dBm and
code 111 15.91 against 15.14 dBm (openloop, extracted in the .ci/run of 12b735f, schematic in a run
of this tree before the layout). `make trimcheck` on the extracted blocks gave trip errors of -0.072 to
+0.097 dB over the three tt samples and +0.015 to +0.023 dB at the nominal tt, ss and ff parts,
against ±0.15 dB.

## Crossed corners

`make crossed` ran each block's shortest bench at ss, 85 C, 1.5 V; ff, 85 C, 1.5 V; ff, -20 C, 2.5 V;
and tt with slow and with fast passives, the core in open loop at ss, 85 C, 1.5 V with both capacitor
extremes, and the whole macro in closed loop there. The figures below are from its run on dbc5c31
(smooth carrier, five-stage chain). What missed:

| bench | crossing | figure | limit or budget |
| --- | --- | --- | --- |
| drv_edges | ss, 85 C, 1.5 V | PMOS lines rise in 52.4 ps (NMOS lines 38.3 ps, duty 49.7 %) | 40 ps |
| bias_step | ss, 85 C, 1.5 V | BP 23.6 mV off at the decision | 20 mV |
| det_harmonic | ff, -20 C, 2.5 V | trip shift 0.160 dB | 0.15 dB |

Everything else held: the network ratio is 2.13 or more, the level shifter flips in 2.07 ns or less,
the bias cell settles in 189 ns or less, the comparator decides in 2.74 ns or less, and with tt
transistors the slow and the fast passives pass every block row (det_harmonic 0.134 dB with fast
passives). In open loop at ss, 85 C, 1.5 V code 111 gives 12.39 dBm with cap wcs and 11.15 dBm with
cap bcs (10.60 dBm with the four-stage chain), so both reach 11 dBm. The closed loop there, trimmed at
2.0 V and 27 C, locks at code 110 with 11.86 dBm (cap wcs) and at code 111 with 11.15 dBm (cap bcs),
settling in 593 and 656 ns (loop, row slow_hot_power of benches/offline.toml): it holds, with 0.15 dB
to spare at the top code. The misses stay on the pending list.

In short, what failed at the crossings on dbc5c31 was the PMOS drive lines' edges and BP's error at
the decision at ss, 85 C, 1.5 V, and the detector's trip shift with a third harmonic at ff, -20 C,
2.5 V. With the 4 uA detector bleed of this tree, det_harmonic gives 0.126 dB at ff, -20 C, 2.5 V,
inside 0.15 dB. The loop now decides 46.9 ns after a step, while bias_step still judges BP 15.6 ns
after it, so its 23.6 mV at ss, 85 C is a stricter reading than the loop sees. The other crossed
runs were not repeated with this tree.

## Detector and bias

**Bias cell at the wrong current.** MN2's drain had its own node, so the PMOS diode was missing and
the cell ran at about 1 uA. MN2 and MP2 drains now share PB.

**Slow start-up at ss, 1.5 V (258 ns).** The start-up device fed PB into NB, so the NB diode limited
its current and PB slewed slowly through about 200 fF of PMOS gate. Its source now goes to VSS, which
brought the start-up to 93 ns.

**Harmonic trip shift of 0.22 dB at tt.** The follower's gate is bootstrapped by its own source, so
the second pole that the filter counted on was missing (|H3/H1| only -5 dB). A 20 fF MIM was added at
the gate, the shunt at the tap removed and C3 set to 50 fF, with R1 and R2 scaled by 1.05 to centre the
RC corners. The shift is now within 0.1 dB at every corner (det_harmonic). The poles sit near 3 GHz
rather than 5 GHz, and the third harmonic is 8.8 dB down at the gate, not 15 dB. The row holds
because the flattened crest and the follower's response to it partly cancel.

**Trip moved with temperature.** With R_REF all rppd the trip moved -0.18 dB at -20 C and +0.26 dB at
85 C, because the follower reads below the crest by a term that grows with temperature and the DC
replica lacks it. R_REF is now 22.7 kohm of rppd in series with 10.8 kohm of rhigh, about -630 ppm/K
in all, and the trip stays within 0.05 dB from -20 to 85 C at all three processes (det_temp).

**Tap capacitor over 60 fF.** A 6.3 um square gave 60.5 fF at tt. It is now 6.2 um (58.6 fF).

**DET under 0.3 V at low amplitude.** With VB at 0.86 V, DET fell to 0.25 V at 0.6 V peak at ss. The
VB follower's PMOS was halved, which raised VB to 0.93 V.

## Comparator and logic

**The code counted two steps per tick.** The adc_bridge had a band between in_low and in_high, so
every rising clock edge reached Icarus as 0, x, 1, which it counts as two rising edges. The bridge
now has one threshold at half the rail.

**6.35 mV of hysteresis.** The SR latch hung on the StrongARM outputs, and its state-dependent input
capacitance unbalanced the next decision. Two inverters now sit on each side before the SR latch.

**Runt on CMP near the threshold.** At small inputs both latch outputs dip to about 0.5 V before
they part, which briefly set both SR inputs. The first buffer stages are skewed to switch near 0.4 V.
This costs decision time (0.66 to 1.6 ns at tt).

**The flow's first constraints let CMP arrive half a period before the sampling edge.** CMP is
decided on the falling edge and settles 1.3 to 2.6 ns later (cmp_decide), so the constraint file
now budgets it at 5 ns after that edge, with EN due 12.2 ns before the next falling edge for the
level shifters and the bias selectors. Hold is the tighter check at both Liberty corners.

**Offset sigma of 3.6 mV.** The latch devices (4u/0.2u) were small behind a preamp gain of 5.3. The
latch pair is now 8u/0.4u and the loads 20 kohm, for 2.3 mV from five mismatch seeds.

## Model

The real-number model (model/gigtune_law.sv, model/gigtune_model.sv) keeps the transistors' power per
code as a law with a handful of fitted numbers. The stage's fundamental, (4/pi) VDD differential,
drives each side's series capacitance C(code) and the transformer's primary, whose impedance
(20.3 + j54.2 ohm, 64.5 % of it reaching the load) comes from the lumped transformer itself. Each
segment's switch width goes with its capacitor, so the stage conducts C_FIXED/TAU_FIXED plus the
enabled units' capacitance over TAU_UNIT, scaled by (1 + TAU_SLOPE (VDD - 2 V)). DET is linear in
the primary swing with a supply term, and so is the replica's REF. The comparator adds its offset
and a seeded Gaussian draw of its noise at every falling CLK32 edge, and rtl/gigtune_pcl.sv runs
unchanged inside the model.

The model bench (`make bench BENCH=model CORNER=ss`) simulates open-loop tables of the core at 1.5,
2.0 and 2.5 V at the corner's temperature, and a fourth at 2.0 V and 27 C for the trim where the
corner is not at 27 C. Each table is the trim table's deck (32 ns start, eight 20 ns slots) with the
store currents saved. It fits the law to the two supplies other than the corner's own and compares
the model's power at each code with the transistors' at the corner's supply, which the fit never
saw. The comparator's offset and noise come from the cmp_decide and cmp_noise decks run at the
detector's trip level. The fit, the tables and the burst's trace stay in the run folder.

**The drive and the stage resistance traded against each other.** With a free drive factor on the
fundamental, the fit ran the drive to its bound (1.5 times (4/pi) VDD) and the stage resistance to
26 ohm a side, because every code sits below series resonance and a higher drive behind a higher
resistance gives the same curve there. The fundamental now stays at (4/pi) VDD and the fitted
resistance takes the finite edges. The tt fit's residual stayed at 0.09 dB.

**One time constant for every segment left 0.49 dB at ss.** With the stage's resistance written as
TAU/C(code), the model fitted at 2.0 and 2.5 V missed the ss transistors at 1.5 V by up to 0.49 dB,
too little power at code 000 and too much at every code with unit 2 on. The fixed segment and the
units get their own time constants now (about 19 to 22 ps against 7 to 8 ps), and the same tables
gave 0.29 dB. A resistance that grew with the loop's current fitted worse (up to 1.02 dB on the supply left out).

**The model's loop held code 000 down to 10.65 dBm at ss.** REF was a fixed voltage set by the trim,
while the fitted DET rises by 33 mV for each volt of store at a fixed power. The replica follower
sits on the same store and moves with it, so REF is now fitted from the same tables (its own zero
and supply slope), and the trim shifts it by what the 27 C table asks. The held codes at ss then
step at the trip, and the burst's time outside the window fell from 2.55 ms to the wake-up's 0.28 us.

**The comparator's offset entered with the wrong sign.** A pytest case that runs the model with a
2 mV offset and no noise found the held codes stepping 0.125 dB below the trip, twice the offset
through the detector's slope. cmp_decide measures the offset as DET - REF at the flip, and the model
now adds it on the REF side, where the trim takes it out again.

**The defparams did not compile.** The first ss run wrote numpy's repr (np.float64(...)) into the
fitted parameter file and Icarus stopped. The file now holds plain numbers.

**The LDO patch.** The comparison discharges the same 1 mF store (0.2 ohm ESR) from 2.5 to 1.5 V
through the macro and through the patch's present design, an LDO to 1.5 V ahead of the same stage
with a fixed match. The LDO is ideal (no dropout, no ground current), and the match is the code
that comes nearest 12 dBm at 1.5 V, which is where the window is centred. Both count the 1.2 V
rail's current at the store voltage. The figure is the time at 11 dBm or more for each joule that
the store gives up between 2.5 and 1.5 V, so the store's size drops out. The macro's gain over the
patch is modest, because the drive chain draws about two thirds of the store power at the store
voltage in both, and the macro's loop holds up to one step above the trip where the patch's
fixed code sits near 12 dBm.

**The bank's law in circuit.** The fitted C(code) holds the switches' resistance and the floating
plates as the running stage sees them, where bank_steps sees the bank alone in an AC analysis, and
model_bank_steps holds its steps to the same 0.14 LSB. The planted fault
tests/faults/bank_bits_swapped.patch swaps the sizes of units 0 and 1 in the schematic and the
layout alike, so LVS still matches, and the fitted law must show it.

## Outside normal use

`make outside` (benches/offline.toml, gigtune/outside.py) holds code 100 in open loop and runs the
core with the carrier stopped and restarted, and with the 1.2 V rails absent. Its run on e7184fb
gave these findings, which the datasheet lists as conditions of use rather than rows.

**The stage crowbars while the carrier stops.** With PD released and no carrier, the AC-coupled
gates settle at BN and BP within a few ns, both switches of each enabled segment conduct, and the
store draws 25.3, 16.3 and 37.5 mA at tt, ss and ff (52.3, 38.4 and 63.5 mA while running). PD must
be asserted whenever the carrier stops. A fix in the macro would gate the bias lines with a
carrier-present detector, which is not built.

**The macro runs when the 1.2 V rail is absent.** PD comes from the 1.2 V domain, so it reads as
released, and the PD level shifter has no input drive. Brought up from 0 V with the rails down,
both of its outputs stay near 0 V, the bias cell starts and the store draws 0.42 to 0.93 mA. In a
trial outside the bench (tt, code 000, the rail removed while the macro ran), the level shifter
kept its state and the store drew 16.2 mA. A store-side pull-up that asserts PDS unless the rail is
present would make the absent rail a power-down; it is not built, so the rail must come up before
the store is connected.

**The first `make outside` stopped on its own time-out.** Run at nice 19 beside a `.ci/run`, each
carrier deck (1.5 CPU-minutes) waited past its 20-minute limit for a core. Run alone, the three
corners took about 2 minutes.

## Simulation

**The loop bench ran past its time limit with every core busy.** In a clean-clone run of .ci/run the
first eight loop points ran side by side, and the tt and ff points were stopped by signoff's
45-minute limit during their closed loop (the ss points finished in time). The loop bench now has
110 minutes, its decks 30 to 75, and the offset ramp 16 decisions instead of 24 (24 again since
the ramp was widened, under "The offset ramp never flipped"). The fifteen loop
points cost about 600 CPU-minutes, so a full CI run takes roughly 90 to 100 minutes on 8 cores,
more than the 60 minutes aimed at. The .ci/run of afd7571 in a clean clone took 103 minutes. The
fifteen points run in two waves on 8 cores, about 45 minutes each with every core busy, so the run
stays near 100 minutes until one loop point costs under about 25 CPU-minutes.

**The loop points still ran in two waves of about 50 minutes.** A profile of the trim deck (perf, tt)
put 83 % of ngspice's time in loading the devices, 70 % in the PSP model of the 373 MOS, at about four
Newton iterations a time point, so the cost goes with the number of time points. Two things set it:
the carrier's pulse sources put four breakpoints in every period, after each of which ngspice restarts
at first order with a tenth of the gap to the next, and the 10 ps step. The carrier is now a smooth
square wave, V_RAIL/2 (1 -+ tanh(4.5 cos 2 pi f t)), 32 ps from 10 to 90 % like the pulse. On the trim
table at tt (168 ns; the run times come from two batches run side by side, so they compare only
roughly):

| carrier, step | run time | code 011 | code 111 |
| --- | --- | --- | --- |
| pulse, 10 ps | 501 s | 12.118 dBm | 15.179 dBm |
| smooth, 5 ps | 619 s | 12.100 dBm | 15.165 dBm |
| smooth, 10 ps | 403 s | 12.127 dBm | 15.184 dBm |
| smooth, 12 ps | 314 s | 12.142 dBm | 15.196 dBm |
| smooth, 15 ps | 308 s | 12.169 dBm | 15.217 dBm |
| smooth, 20 ps | 316 s | 12.200 dBm | 15.247 dBm |

The power read grows about linearly with the step; at 10 ps it sits 0.03 dB above a 5 ps run. Beyond
12 ps the truncation-error control sets the step and the run time stops falling. reltol 2e-3, looser
abstol and vntol, KLU, gear integration and a looser trtol each changed the run time of a 15 ns start
by less than 10 %, or made it longer. The carrier first started at mid-rail (a sine phase), and
drv_edges at ff stopped on a too-small step there and the offset ramps at ss read "below" on their
first decisions; it now starts with P low and N high, as the pulse did.

The loop decks ran at 12 ps in a clean-clone .ci/run of 5ee4032, and there the closed loop at ff,
1.5 V stopped on a too-small step 1 ns after PD release (node vspa_w). The first 30 ns of that run's
loop decks at ff (1.5, 2.0 and 2.5 V) and ss (1.5 V, and 2.0 V for some) then ran again with 10, 11
and 12 ps, with trtol 7 at 12 ps and with the pulse carrier at 12 ps: only the smooth carrier at 12 ps
failed, and only at ff, 1.5 V, so the failure belongs to the step, not to the circuit. The loop decks
keep 10 ps, and that CI run was stopped. The .ci/run of dbc5c31 in a clean clone took 89 minutes, each
loop point about 40 minutes in two waves, with the runs outside CI at the lowest priority beside it.
That is still more than the 60 minutes aimed at: under 60 needs each point under about 25
CPU-minutes, that is, fewer time points or fewer simulated nanoseconds (trim table 168 ns, offset ramp
240 ns, closed loop 800 ns).

**A loop point's budget.** Before settled decisions a loop point simulated 1208 ns: a trim table of
168 ns (40 ns start and eight 16 ns slots), an offset ramp of 240 ns (40 ns and 25 tester periods)
and 800 ns of closed loop (20 ns in power-down and 780 ns from release), at about 2 s a nanosecond
with every core busy, so about 40 CPU-minutes. Fifteen points took two waves of about 40 minutes
on 8 cores (.ci/run of dbc5c31, 89 minutes). Settled decisions alone would have made it longer:
seven steps with blanked ticks end about 840 ns after release, and eight settled table slots need
about 800 ns (above). The point now runs:

| phase | simulated | how it is set | elapsed at tt, 2.0 V |
| --- | --- | --- | --- |
| trim table | 192 ns | 32 ns start, eight 20 ns slots that only pick the bracket, no comparator or logic | 435 s (2.3 s/ns) |
| held codes and offset ramp | 248 ns | lower code 64 ns, upper code 48 ns, 17 tester periods | 454 s (1.8 s/ns) |
| closed loop | 20 ns + 2 ticks a step + 308 ns | hold-off of seven ticks, ends two ticks after its last step | 785 s for 520 ns (1.5 s/ns) |

The elapsed times come from the runs of this tree at tt, 2.0 V; ss, 1.5 V and ff, 2.5 V, three at
once beside up to eight other simulations on 8 cores. The three points took 22.1, 23.8 and 24.5
CPU-minutes and locked at codes 011, 101 and 010, the closed loop ending 500, 625 and 437 ns after
release. The hold-off was twelve ticks, and the bias cell starts within 219 ns at every corner
(startup, ss, 1.5 V), so seven ticks put the first decision at least 234 ns after release whatever
the phase of CLK32. At that decision the code is 000, at least 1 dB below the trip at every corner
and supply. The closed loop ends once its code has held over two decisions with the comparator
asking for no step, or at 111, through a .control loop that pauses ngspice after every CLK32 edge.
The step is 12 ps, with a 10 ps rerun of any deck that stops on a too-small step, as the loop deck at
ff, 1.5 V did at 12 ps on power-down release in a .ci/run of 5ee4032, in a run of this tree (14 ps
passed there, and 10 ps ran 11 % slower than 14 ps over those 120 ns) and in the .ci/run of 0675555,
where the rerun took that point to 687 ns of closed loop at 10 ps. The same three points run again
in full at 10 ps gave 12.137, 11.900 and 11.844 dBm against 12.153, 11.908 and 11.862 dBm at 12 ps,
with the same codes, settling times and IREF within 0.01 uA, so the step moves the loop's figures by
0.008 to 0.018 dB.

The .ci/run of 0675555 in a clean clone took 58 minutes and 394 CPU-minutes on 8 cores (89 minutes
before), with runs outside CI at the lowest priority beside it. The fifteen loop points finished 46
minutes in, and openloop (three corners and a second run at tt for the row that names 2.0 V),
unit_step and stress ran after them for another 12 minutes, because signoff starts runs in the
order of the rows and those rows came late. Their rows now come first among the project's rows,
and the openloop rows at tt name vdd 2.0 so that one run serves them. The .ci/run of f4c475c in a
clean clone, with nothing beside it, then took 43 minutes and 300 CPU-minutes with the same
figures. On a 2-core machine the same work needs about 300 / 2, roughly 150 minutes, against CI's
limit of 120, so CI on such a machine would not finish. Bringing it within 120 minutes on 2 cores
needs about 220 CPU-minutes, that is loop points of about 14 CPU-minutes, which the extracted core
will make harder.

The .ci/run of 12b735f, with the stage and bank extracted, took 34 minutes and 224 CPU-minutes on 8
cores, of which the layout, its extraction and the two blocks' own configurations took under a
minute. The merged netlists keep the schematic's device count (14 and 48 MOS) and add 112 and 476
wiring capacitors, and the loop points ended sooner, because they lock one code lower and
the closed loop stops two ticks after its last step. On 2 cores that is about 115 minutes, inside
CI's limit of 120 with little to spare, so the model bench and the flow must come with cheaper
loop points.

The .ci/run of e7184fb, with the model bench, the logic's bench around the model, the flow and two
more planted faults, took 69 minutes and 344 CPU-minutes on 8 cores. The loop points ended 32
minutes in and the model's three runs, which come after them in the order of the rows, ran their
three or four tables one after another until 45 minutes. The planted bank fault then ran the model
bench again at every corner for 23 minutes. The model bench now runs its tables side by side, one
ngspice thread each, and the .ci/run of 6d3d52f took 54 minutes and 352 CPU-minutes with the same
figures: 44 minutes for the rows and 8 for the faults. The flow takes about a minute and the
logic's bench a second. On 2 cores that run needs about 175 minutes, over CI's limit of 120; the
loop points still hold two thirds of it.

The .ci/run of 8a73f2e on this 8-core machine took 105 minutes and 722 CPU-minutes: 88 minutes for
the rows and 15 for the faults, with open_loop_range_fingers adding one open-loop run (20
CPU-minutes). Its loop points took 28 to 41 CPU-minutes each, against the 22 to 25 of the budget
above. A held-code deck (60 ns at tt) took 100 to 112 s of CPU with each switch summed into one
device and 104 to 111 s with each switch folded into its drawn instances, so the folding does not
explain the growth. It was not traced further, and it leaves 15 minutes of CI's limit.

**The core costs about 2 s of CPU per simulated nanosecond.** The lv chain, the selectors and the
bias buffers doubled the device count of the first cut, and a loop point (trim table, offset ramp
and 780 ns of closed loop) takes about 35 CPU-minutes. A 20 ps step ran 15 % faster but the
rejected steps sent Icarus back in time, and reltol 2e-3 stopped the bias cell's release at ff on
a too-small step, so both stay at their earlier values.


**The whole-macro transient ran at 9 CPU-seconds per nanosecond.** A `.tran 2p` step caps ngspice's
internal step at 2 ps. The benches now use a 10 ps step and the default trapezoidal integration,
which ran the RF path 3.5 times faster than gear at reltol 1e-4 and agreed within 0.07 dB on output
power.

**The logic did not run in the loop bench.** ngspice reported "mismatched XSPICE/co-simulator input
counts: 3/0" because the d_cosim model line in an included file still held `$ROOT`, which only the
deck's own text had replaced. The loop bench now reads the project's files into its deck.

**The logic stood still, or ngspice hung, in a clone whose path had capitals.** ngspice lowers the
case of a sim_args path, so Icarus found no image and reported no ports, and one run of eight waited
for ever. The command benches now link the compiled image into the run folder under a lower-case
name and give it relatively, and a mismatched port count fails the bench.

**Output power 2.3 dB low in the trim run.** The store pins were fed through 0.1 ohm with no
decoupling, and the driver's peak current pulled the rail down. The benches then fed the store pins
from ideal sources. They now feed every supply pin through 1 nH and 0.2 ohm, and the core holds 100 pF
on VSTORE_PA and 150 pF on VDIG_DRV (gigtune_core) and the chain 100 pF on VDIG (gigtune_drv).
