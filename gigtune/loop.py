"""Loop bench: the production trim at 2.0 V and 27 C, then the whole macro in closed loop from power-down release.

The trim runs the core in open loop through the eight codes and reads the table of detector voltage
against code. It then holds the first code above the trip, ramps IREF with the comparator clocked by
the tester, and takes the comparator's offset from the flip, so that the reference it sets is the
detector voltage at the trip power as the comparator sees it. The closed loop then runs at the
corner's supply and temperature with that IREF, as a part on the tester would.
"""

import sys

import numpy as np

from gigtune import bench, measure, rawfile

F0 = 2.45e9
R_LOAD = 100.0
TRIP_DBM = 11.6
WINDOW_DBM = (11.0, 13.0)

# trim table
SETTLE_NS = 40
CODE_NS = 16
IREF_LOW, IREF_HIGH = 8e-6, 16e-6

# offset ramp, decided on the falling edges of a 125 MHz tester clock
RAMP_SETTLE_NS = 40
TESTER_PERIOD_NS = 8
RAMP_DECISIONS = 24
# The peak detector creeps up for about 100 ns after a code change, while the table reads it
# 16 ns after the step, as the loop's first decision does. The held code's DET therefore sits
# 15 to 35 mV above its table value during the ramp, and REF trails the IREF ramp by about
# 10 mV, so the ramp is set to reach 72 mV above the table value, in 3 mV steps.
RAMP_RANGE_V = (0.0, 72e-3)
CMP_READ_NS = 3

# closed loop
RELEASE_NS = 20
LOOP_NS = 780
TRACK_PERIODS = 12
FINAL_NS = 20
TICK = 31.25e-9
LOOP_CLOCK = "pulse(0 {vrail} 15.625n 1n 1n 14.625n 31.25n)"

# IREF of the nominal typical part after its own trim, from this bench at tt, 2.0 V with no
# mismatch sample (schematic); it gives the printed spread before trim.
IREF_TYPICAL = 10.43e-6

# The trim decks place the core, comparator and logic at the top level in the same order as the
# gigtune subcircuit, so that a mismatch sample draws the same devices in every run.
SHARED = """.include "{header}"
.include "{netlist}"
{includes}
.param f0=2.45e9 vsup={vdd} vrail={vdig}
.temp {temp}

{sources}

* loop or tester clock
vclk clk_s 0 {clock}
rclk clk_s clk32 100

* XSPICE bridges make ngspice cut trtol to 1, which costs 1.7 times the time points and
* resolves the RF edges no better. trtol 12 read the same power within 0.002 dB as trtol 7.
* The largest step then sets the run time and the power read: code 011 of the trim table at tt
* read 12.100, 12.109, 12.127, 12.142, 12.169 and 12.200 dBm with 5, 7, 10, 12, 15 and 20 ps.
* 12 ps took 22 % less time than 10 ps, but the closed loop at ff, 1.5 V stopped on a too-small
* step at PD release with it, so the step stays at 10 ps (0.03 dB above 5 ps).
* With PD asserted at ss, 2.5 V the operating point did not converge; 10 Gohm from every node
* to ground lets it, at a cost of well under 1 uA.
.options xtrtol=12 rshunt=1e10

* power-down and trim current
vpd pd_s 0 pwl(0 {pd_start} {pd_edge} {pd_start} {pd_after} {pd_end})
rpd pd_s pd 1k
iiref 0 iref {iref}
rshunt iref 0 1meg
"""

TRIM = """* gigtune trim at 2.0 V and 27 C, {purpose}
""" + SHARED + """
{codes}
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k

xcore rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc
+ gigtune_core
xcmp ref det clk32 ibc vdig 0 cmp gigtune_cmp
xlogic clk32 pd cmp code0 code1 code2 vdig 0 gigtune_logic
xcw0 code0 0 cparasitic c=30f
xcw1 code1 0 cparasitic c=30f
xcw2 code2 0 cparasitic c=30f
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save {saves}
.tran 10p {stop}
.end
"""

TABLE_CODES = """* codes 000 to 111, one per slot after the settling start
ven0 en0_s 0 pulse(0 {{vrail}} {first_edge} 1n 1n {{{code}-1n}} {{2*{code}}})
ven1 en1_s 0 pulse(0 {{vrail}} {second_edge} 1n 1n {{2*{code}-1n}} {{4*{code}}})
ven2 en2_s 0 pulse(0 {{vrail}} {third_edge} 1n 1n {{4*{code}-1n}} {{8*{code}}})"""

HELD_CODE = """* the first code above the trip, held
ven0 en0_s 0 {bit0}
ven1 en1_s 0 {bit1}
ven2 en2_s 0 {bit2}"""

LOOP = """* gigtune closed loop from power-down release
""" + SHARED + """
xdut rfin_p rfin_n clk32 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n gigtune
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save v(sec_p) v(sec_n) {currents} v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.cmp)
.tran 10p {stop}
.end
"""


def _whole_periods(seconds):
    return np.floor(seconds * F0 + 1e-9) / F0


def _trim_deck(corner, includes, **fields):
    return TRIM.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, includes=includes,
                       vdd=2.0, vdig="{vdig}", temp=27, pd_start=0, pd_edge="1n", pd_after="2n", pd_end=0, **fields)


def trim_table(corner, includes):
    """Open-loop table at 2.0 V and 27 C; returns (power dBm per code, detector per code, REF at the two IREF levels)."""
    code = CODE_NS * 1e-9
    settle = SETTLE_NS * 1e-9
    stop = settle + 8 * code
    half = settle + 4 * code
    codes = TABLE_CODES.format(code=f"{CODE_NS}n", first_edge=f"{settle + code}", second_edge=f"{settle + 2 * code}",
                               third_edge=f"{settle + 4 * code}")
    deck = _trim_deck(corner, includes, purpose="eight codes in open loop", clock=LOOP_CLOCK, codes=codes,
                      iref=f"pwl(0 {IREF_LOW} {half - 1e-9} {IREF_LOW} {half} {IREF_HIGH})",
                      saves="v(sec_p) v(sec_n) v(det) v(ref)", stop=f"{stop}")
    raw = corner.folder / "trim.raw"
    bench.run(deck, corner.folder, "trim", minutes=30, raw=raw)
    waves = rawfile.read(raw)
    t, v_load = waves["time"], waves["v(sec_p)"] - waves["v(sec_n)"]
    powers, detectors = [], []
    for index in range(8):
        end = settle + (index + 1) * code
        powers.append(measure.power(t, v_load, R_LOAD, end - _whole_periods(5e-9), end))
        detectors.append(measure.mean(t, waves["v(det)"], end - 2e-9, end))
    references = [measure.mean(t, waves["v(ref)"], end - 2e-9, end) for end in (half, stop)]
    return measure.dbm(powers), np.array(detectors), references


def tester_clock():
    """The tester's comparator clock, falling edges every TESTER_PERIOD_NS."""
    period = TESTER_PERIOD_NS * 1e-9
    return f"pulse(0 {{vrail}} {period / 2} 100p 100p {period / 2 - 100e-12} {period})"


def held_code(code):
    return HELD_CODE.format(**{f"bit{bit}": "{vrail}" if code >> bit & 1 else 0 for bit in range(3)})


def ramp_stop(settle, decisions):
    """End of a tester ramp that leaves room for the given number of decisions after settling."""
    return settle + (decisions + 1) * TESTER_PERIOD_NS * 1e-9


def tester_decisions(settle, stop):
    """Falling tester-clock edges after the settling time whose decision can be read before the stop."""
    period = TESTER_PERIOD_NS * 1e-9
    decide = period * np.arange(np.ceil(settle / period) + 1, np.floor(stop / period) + 1) + 50e-12
    return decide[decide + CMP_READ_NS * 1e-9 < stop]


def reads_below(waves, decide, vdig):
    """The comparator's decision after each edge: True where it reports DET below REF."""
    return np.interp(decide + CMP_READ_NS * 1e-9, waves["time"], waves["v(cmp)"]) > vdig / 2


def comparator_offset(corner, includes, code, detector, references):
    """REF minus DET at which the comparator flips, from an IREF ramp at the given code."""
    settle = RAMP_SETTLE_NS * 1e-9
    stop = ramp_stop(settle, RAMP_DECISIONS)
    irefs = [measure.line_through(IREF_LOW, references[0], IREF_HIGH, references[1], detector + offset)
             for offset in RAMP_RANGE_V]
    deck = _trim_deck(corner, includes, purpose=f"comparator offset at code {code:03b}", clock=tester_clock(),
                      codes=held_code(code), iref=f"pwl(0 {irefs[0]} {settle} {irefs[0]} {stop} {irefs[1]})",
                      saves="v(det) v(ref) v(cmp)", stop=f"{stop}")
    raw = corner.folder / "offset.raw"
    bench.run(deck, corner.folder, "offset", minutes=30, raw=raw)
    waves = rawfile.read(raw)
    t = waves["time"]
    decide = tester_decisions(settle, stop)
    # DET carries the crest ripple and the latch's kickback, so each level is REF minus DET over
    # the two carrier periods before the decision, read through a straight line fitted to the ramp.
    window = 2 / F0
    difference = waves["v(ref)"] - waves["v(det)"]
    levels = np.array([measure.mean(t, difference, when - window, when) for when in decide])
    levels = np.polyval(np.polyfit(decide, levels, 1), decide)
    return measure.flip_point(levels, reads_below(waves, decide, corner.vdig))


class Trim:
    """A part's production trim at 2.0 V and 27 C: its table, the comparator's offset and IREF."""

    def __init__(self, corner, includes):
        self.power_dbm, self.detector, self.references = trim_table(corner, includes)
        for index, (level, volts) in enumerate(zip(self.power_dbm, self.detector)):
            print(f"trim code {index:03b}: {level:6.2f} dBm  det {volts:.4f} V")
        sys.stdout.flush()
        self.det_trip = measure.trip_level(self.power_dbm, self.detector, TRIP_DBM)
        self.above, _ = measure.settle_code(self.power_dbm, self.detector, self.det_trip)
        self.offset = comparator_offset(corner, includes, self.above, self.detector[self.above], self.references)
        self.iref = measure.line_through(IREF_LOW, self.references[0], IREF_HIGH, self.references[1],
                                         self.det_trip + self.offset)
        if not 0 < self.iref < 100e-6:
            raise bench.BenchError(f"trim gives IREF {self.iref * 1e6:.2f} uA, outside the source's range")


def closed_loop(corner, includes, iref):
    release = RELEASE_NS * 1e-9
    stop = release + LOOP_NS * 1e-9
    currents = " ".join(f"i({source})" for source in bench.SUPPLIES.values())
    deck = LOOP.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, includes=includes, vdd=corner.vdd,
                       vdig="{vdig}", temp=corner.temp, clock=LOOP_CLOCK, pd_start="{vrail}", pd_edge=f"{release}",
                       pd_after=f"{release + 1e-9}", pd_end=0, iref=f"{iref}", currents=currents, stop=f"{stop}")
    raw = corner.folder / "loop.raw"
    bench.run(deck, corner.folder, "loop", minutes=75, raw=raw)
    waves = rawfile.read(raw)
    t = waves["time"]
    v_load = waves["v(sec_p)"] - waves["v(sec_n)"]
    final = (stop - _whole_periods(FINAL_NS * 1e-9), stop)

    p_out = measure.power(t, v_load, R_LOAD, *final)
    shares = {name: -corner.vdd * measure.mean(t, waves[f"i({source})"], *final) for name, source in bench.SUPPLIES.items()}
    p_store = sum(shares.values())
    if p_store <= 0:
        raise bench.BenchError("the store delivers no power in the final window")

    starts, ends, watts = measure.power_track(t, v_load, R_LOAD, TRACK_PERIODS / F0, release, stop)
    codes = measure.code_track([waves[f"v(xdut.en{bit})"] for bit in range(3)], corner.vdig / 2)
    below = waves["v(xdut.cmp)"][-1] > corner.vdig / 2
    locked = measure.holds_code(t, codes, stop - 3 * TICK, top=7, asks_up=below)
    figures = {
        "pout_dbm": float(measure.dbm(p_out)),
        "locked": locked,
        "eff_pct": 100 * p_out / p_store,
        "code": int(codes[-1]),
        "pstore_mw": p_store * 1e3,
        **{f"p{name}_mw": watts_ * 1e3 for name, watts_ in shares.items()},
        "h3_dbc": measure.harmonic_dbc(t, v_load, F0, *final),
    }

    # An output that ends outside the window has no settling time, and the figure is left out so
    # that its row fails.
    try:
        settle = measure.settle_time(starts, ends, measure.dbm(np.maximum(watts, 1e-15)), *WINDOW_DBM, release)
        figures["t_settle_ns"] = settle * 1e9
    except measure.MeasureError as error:
        print(f"not settled: {error}")
    return figures


def main():
    corner = bench.Corner()
    includes = bench.includes(bench.PARENTS + bench.BENCH_PARTS)
    trim = Trim(corner, includes)
    print(f"comparator flips {trim.offset * 1e3:.2f} mV above DET at code {trim.above:03b}")

    references = trim.references
    typical_ref = references[0] + (IREF_TYPICAL - IREF_LOW) * (references[1] - references[0]) / (IREF_HIGH - IREF_LOW)
    _, pretrim = measure.settle_code(trim.power_dbm, trim.detector, typical_ref - trim.offset)
    figures = closed_loop(corner, includes, trim.iref)
    figures |= {"pretrim_dbm": pretrim, "iref_ua": trim.iref * 1e6, "det_trip_v": trim.det_trip,
                "cmp_offset_mv": trim.offset * 1e3, "range_trim_db": float(trim.power_dbm[-1] - trim.power_dbm[0])}
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"loop bench: {error!r}", file=sys.stderr)
        sys.exit(1)
