"""Loop bench: the production trim at 2.0 V and 27 C, then the whole macro in closed loop from power-down release."""

import re
import sys

import numpy as np

from gigtune import bench, measure, plot, rawfile

F0 = 2.45e9
R_LOAD = 100.0
# Largest time step. 12 ps runs faster than 10 ps for a few hundredths of a dB, but at some points
# ngspice stops on a too-small step at power-down release, so a deck that stops that way runs
# once more at 10 ps.
STEP = "12p"
FALLBACK_STEP = "10p"
WINDOW_DBM = (11.0, 13.0)

# An up-only loop lands between the trip and the trip plus the step it lands on, so the trip sits
# half the largest landing step (1.31 dB, open-loop tables of the schematic) below 12 dBm.
LARGEST_STEP_DB = 1.31
TRIP_DBM = 12.0 - LARGEST_STEP_DB / 2

# trim table
SETTLE_NS = 32
SLOT_NS = 20
READ_DET_NS = 2
READ_POWER_NS = 5
IREF_LOW, IREF_HIGH = 8e-6, 16e-6

# The bias lines recover for about 80 ns after a unit turns on, and DET rises by 2 to 9 mV over that
# time, so the table's short slots only find the two codes around the trip. A second run holds
# the lower one, steps to the upper one and reads both as a held code reads them.
LOWER_HOLD_NS = 64
UPPER_SETTLE_NS = 48

# offset ramp, decided on the falling edges of a 125 MHz tester clock
# The ramp is centred where the held upper code's DET should be, 5 to 16 mV above its table value,
# since at ss DET still rises by several mV during the ramp. A part whose comparator flips outside
# the span gets another span on that side, overlapping by half.
TESTER_PERIOD_NS = 8
RAMP_DECISIONS = 16
RAMP_SPAN_V = 24e-3
RAMP_CENTRE_V = 10e-3
RAMP_RETRIES = 3
CMP_READ_NS = 3

# closed loop
# The first rising CLK32 edge after release comes 27 ns later, two edges pass the synchroniser
# and seven more the hold-off, as rtl/gigtune_pcl.sv counts them.
RELEASE_NS = 20
TICK = 31.25e-9
CLOCK_DELAY = 15.625e-9
SYNC_TICKS = 2
HOLD_TICKS = 7
LOOP_MAX_NS = 1000
QUIET_TICKS = 2
READ_CODE_NS = 4
TRACK_PERIODS = 12
FINAL_NS = 20
LOOP_CLOCK = "pulse(0 {vrail} 15.625n 1n 1n 14.625n 31.25n)"

# IREF of the nominal typical part after its own trim, from this bench at tt, 2.0 V with no
# mismatch sample (schematic); it gives the printed spread before trim.
IREF_TYPICAL = 10.37e-6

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
{comparator}
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save {saves}
.tran {step} {stop}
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

STEPPED_CODE = """* the code below the trip, then the one above it
ven0 en0_s 0 pwl(0 {low0} {change} {low0} {change_end} {high0})
ven1 en1_s 0 pwl(0 {low1} {change} {low1} {change_end} {high1})
ven2 en2_s 0 pwl(0 {low2} {change} {low2} {change_end} {high2})"""

LOOP = """* gigtune closed loop from power-down release
""" + SHARED + """
xdut rfin_p rfin_n clk32 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n gigtune
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save v(sec_p) v(sec_n) {currents} v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.cmp)

* The run pauses just after each rising CLK32 edge from the first decision on, and ends once the
* code has held for two ticks with the comparator asking for no step, or at the top code.
.control
set filetype=binary
stop when time > {first_check}
tran {step} {stop}
let held = 0
let last = -1
let done = 0
let before = 0
while done eq 0
  let n = length(time) - 1
  let now = time[n]
  if now le before
    echo "loop made no progress at $&now s"
    quit
  end
  let before = now
  let code = (v(xdut.en0)[n] gt {threshold}) + 2 * (v(xdut.en1)[n] gt {threshold}) + 4 * (v(xdut.en2)[n] gt {threshold})
  let asks = v(xdut.cmp)[n] gt {threshold}
  if code eq last
    let held = held + 1
  else
    let held = 0
  end
  let last = code
  echo "loop at $&now s, code $&code"
  if (held ge {quiet}) & ((code eq 7) | (asks eq 0))
    let done = 1
  end
  if now ge {stop_margin}
    let done = 1
  end
  if done eq 0
    let next = now + {tick}
    delete all
    stop when time > $&next
    resume
  end
end
echo "loop stopped at $&now s"
write {raw} v(sec_p) v(sec_n) {currents} v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.cmp)
quit
.endc
.end
"""


def simulate(deck, folder, name, minutes, raw=None):
    """Run a deck at STEP, or at FALLBACK_STEP where ngspice finds no step at STEP."""
    try:
        return bench.run(deck, folder, name, minutes=minutes, raw=raw)
    except bench.BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: too small a step at {STEP}, run again at {FALLBACK_STEP}", flush=True)
    finer = re.sub(rf"^(\.?tran) {STEP} ", rf"\1 {FALLBACK_STEP} ", deck, flags=re.M)
    if finer == deck:
        raise bench.BenchError(f"{name}: no tran line at {STEP} to run again")
    return bench.run(finer, folder, name, minutes=minutes, raw=raw)


def _whole_periods(seconds):
    return np.floor(seconds * F0 + 1e-9) / F0


# The trim decks place the core and the comparator at the top level in the order of the gigtune
# subcircuit, so that a mismatch sample draws the same devices in every run. The logic comes after
# them and plays no part in a trim, so it is left out. A table needs no comparator, and a diode
# takes the comparator's bias current.
COMPARATOR = "xcmp ref det clk32 ibc vdig 0 cmp gigtune_cmp"
NO_COMPARATOR = "xibc vdig ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2"


def _trim_deck(corner, includes, **fields):
    return TRIM.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, includes=includes, step=STEP,
                       vdd=2.0, vdig="{vdig}", temp=27, pd_start=0, pd_edge="1n", pd_after="2n", pd_end=0, **fields)


def table_ns():
    return SETTLE_NS + 8 * SLOT_NS


def ramp_ns():
    return ramp_stop((LOWER_HOLD_NS + UPPER_SETTLE_NS) * 1e-9, RAMP_DECISIONS) * 1e9


def trim_table(corner, includes):
    """Open-loop table at 2.0 V and 27 C; returns (power dBm per code, detector per code, REF at the two IREF levels)."""
    slot = SLOT_NS * 1e-9
    settle = SETTLE_NS * 1e-9
    stop = settle + 8 * slot
    half = settle + 4 * slot
    codes = TABLE_CODES.format(code=f"{SLOT_NS}n", first_edge=f"{settle + slot}", second_edge=f"{settle + 2 * slot}",
                               third_edge=f"{settle + 4 * slot}")
    deck = _trim_deck(corner, includes, purpose="eight codes in open loop", clock=LOOP_CLOCK, codes=codes,
                      comparator=NO_COMPARATOR,
                      iref=f"pwl(0 {IREF_LOW} {half} {IREF_LOW} {half + 1e-9} {IREF_HIGH})",
                      saves="v(sec_p) v(sec_n) v(det) v(ref)", stop=f"{stop}")
    raw = corner.folder / "trim.raw"
    simulate(deck, corner.folder, "trim", minutes=30, raw=raw)
    waves = rawfile.read(raw)
    t, v_load = waves["time"], waves["v(sec_p)"] - waves["v(sec_n)"]
    powers, detectors = [], []
    for index in range(8):
        end = settle + (index + 1) * slot
        powers.append(measure.power(t, v_load, R_LOAD, end - _whole_periods(READ_POWER_NS * 1e-9), end))
        detectors.append(measure.mean(t, waves["v(det)"], end - READ_DET_NS * 1e-9, end))
    references = [measure.mean(t, waves["v(ref)"], end - READ_DET_NS * 1e-9, end) for end in (half, stop)]
    return measure.dbm(powers), np.array(detectors), references


def tester_clock():
    """The tester's comparator clock, falling edges every TESTER_PERIOD_NS."""
    period = TESTER_PERIOD_NS * 1e-9
    return f"pulse(0 {{vrail}} {period / 2} 100p 100p {period / 2 - 100e-12} {period})"


def held_code(code):
    return HELD_CODE.format(**{f"bit{bit}": "{vrail}" if code >> bit & 1 else 0 for bit in range(3)})


def stepped_code(lower, upper, change):
    levels = {}
    for bit in range(3):
        levels[f"low{bit}"] = "{vrail}" if lower >> bit & 1 else 0
        levels[f"high{bit}"] = "{vrail}" if upper >> bit & 1 else 0
    return STEPPED_CODE.format(change=f"{change:.6g}", change_end=f"{change + 100e-12:.6g}", **levels)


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


def next_span(span, decisions):
    """The ramp span to try after one whose decisions never changed, or None once it flipped.

    A ramp that read "below" throughout started above the flip, so the next span lies lower.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.size == 0:
        raise measure.MeasureError("the ramp made no decision")
    if decisions.any() and not decisions.all():
        return None
    width = span[1] - span[0]
    shift = -width / 2 if decisions.all() else width / 2
    return (span[0] + shift, span[1] + shift)


class Ramp:
    """The bracket around the trip read as held codes, and an IREF ramp at the upper code.

    levels holds REF minus DET at each tester decision and below the comparator's answers; lower
    and upper are (power dBm, DET) of the two codes, each read at the end of its own hold.
    """

    def __init__(self, corner, includes, codes, detector, references, span, attempt):
        lower, upper = codes
        step = LOWER_HOLD_NS * 1e-9
        settle = step + UPPER_SETTLE_NS * 1e-9
        stop = ramp_stop(settle, RAMP_DECISIONS)
        irefs = [measure.line_through(IREF_LOW, references[0], IREF_HIGH, references[1], detector + offset)
                 for offset in span]
        deck = _trim_deck(corner, includes, purpose=f"codes {lower:03b} and {upper:03b} held, comparator offset",
                          clock=tester_clock(), codes=stepped_code(lower, upper, step), comparator=COMPARATOR,
                          iref=f"pwl(0 {irefs[0]} {settle} {irefs[0]} {stop} {irefs[1]})",
                          saves="v(sec_p) v(sec_n) v(det) v(ref) v(cmp)", stop=f"{stop}")
        raw = corner.folder / f"ramp{attempt}.raw"
        simulate(deck, corner.folder, f"ramp{attempt}", minutes=30, raw=raw)
        waves = rawfile.read(raw)
        t = waves["time"]
        v_load = waves["v(sec_p)"] - waves["v(sec_n)"]

        def held(end):
            watts = measure.power(t, v_load, R_LOAD, end - _whole_periods(READ_POWER_NS * 1e-9), end)
            return float(measure.dbm(watts)), measure.mean(t, waves["v(det)"], end - READ_DET_NS * 1e-9, end)

        self.lower, self.upper = held(step), held(t[-1])
        decide = tester_decisions(settle, stop)
        # DET carries the crest ripple and the latch's kickback, so each level is REF minus DET over
        # the two carrier periods before the decision, read through a straight line fitted to the ramp.
        window = 2 / F0
        difference = waves["v(ref)"] - waves["v(det)"]
        levels = np.array([measure.mean(t, difference, when - window, when) for when in decide])
        self.levels = np.polyval(np.polyfit(decide, levels, 1), decide)
        self.below = reads_below(waves, decide, corner.vdig)


class Trim:
    """A part's production trim at 2.0 V and 27 C: its table, the held bracket, the comparator's offset and IREF."""

    def __init__(self, corner, includes, progress=lambda text, length_ns: print(text)):
        progress(f"trim table: {table_ns():.0f} ns at 2.0 V and 27 C", table_ns())
        self.power_dbm, self.detector, self.references = trim_table(corner, includes)
        for index, (level, volts) in enumerate(zip(self.power_dbm, self.detector)):
            print(f"trim code {index:03b}: {level:6.2f} dBm  det {volts:.4f} V")
        sys.stdout.flush()
        codes = measure.bracket(self.power_dbm, TRIP_DBM)
        self.above = codes[1]

        progress(f"held codes and offset ramp: {ramp_ns():.0f} ns at codes {codes[0]:03b} and {codes[1]:03b}", ramp_ns())
        centre = self.detector[self.above] + RAMP_CENTRE_V
        span = (-RAMP_SPAN_V / 2, RAMP_SPAN_V / 2)
        for attempt in range(RAMP_RETRIES + 1):
            ramp = Ramp(corner, includes, codes, centre, self.references, span, attempt)
            following = next_span(span, ramp.below)
            if following is None:
                break
            print(f"offset ramp {span[0] * 1e3:+.1f} to {span[1] * 1e3:+.1f} mV about {centre:.4f} V did not flip")
            span = following
        else:
            raise bench.BenchError(f"the comparator did not flip within {RAMP_RETRIES + 1} ramps")
        for code, (level, volts) in zip(codes, (ramp.lower, ramp.upper)):
            print(f"held code {code:03b}: {level:6.2f} dBm  det {volts:.4f} V")
        self.held = (ramp.lower, ramp.upper)
        self.det_trip = measure.line_level(ramp.lower, ramp.upper, TRIP_DBM)
        self.offset = measure.flip_point(ramp.levels, ramp.below)
        self.iref = measure.line_through(IREF_LOW, self.references[0], IREF_HIGH, self.references[1],
                                         self.det_trip + self.offset)
        if not 0 < self.iref < 100e-6:
            raise bench.BenchError(f"trim gives IREF {self.iref * 1e6:.2f} uA, outside the source's range")


def first_decision(release):
    """Time of the rising CLK32 edge at which the loop makes its first decision after a release."""
    first_edge = CLOCK_DELAY + TICK * np.ceil((release + 1e-9 - CLOCK_DELAY) / TICK)
    return first_edge + (SYNC_TICKS + HOLD_TICKS) * TICK


def loop_deck(corner, includes, iref, raw):
    release = RELEASE_NS * 1e-9
    stop = release + LOOP_MAX_NS * 1e-9
    currents = " ".join(f"i({source})" for source in bench.SUPPLIES.values())
    return LOOP.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, includes=includes, step=STEP,
                       vdd=corner.vdd, vdig="{vdig}", temp=corner.temp, clock=LOOP_CLOCK, pd_start="{vrail}",
                       pd_edge=f"{release}", pd_after=f"{release + 1e-9}", pd_end=0, iref=f"{iref}",
                       currents=currents, stop=f"{stop:.6g}",
                       first_check=f"{first_decision(release) + READ_CODE_NS * 1e-9:.6g}",
                       threshold=f"{corner.vdig / 2:.6g}", quiet=QUIET_TICKS, tick=f"{TICK:.6g}",
                       stop_margin=f"{stop - 1e-12:.9g}", raw=raw.name)


def closed_loop(corner, includes, iref):
    release = RELEASE_NS * 1e-9
    raw = corner.folder / "loop.raw"
    raw.unlink(missing_ok=True)
    log = simulate(loop_deck(corner, includes, iref, raw), corner.folder, "loop", minutes=75)
    if "loop stopped at" not in log or not raw.is_file():
        raise bench.BenchError("the closed loop did not reach its stop")
    waves = rawfile.read(raw)
    t = waves["time"]
    stop = t[-1]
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
    locked = measure.holds_code(t, codes, stop - QUIET_TICKS * TICK, top=7, asks_up=below)
    figures = {
        "pout_dbm": float(measure.dbm(p_out)),
        "locked": locked,
        "eff_pct": 100 * p_out / p_store,
        "code": int(codes[-1]),
        "t_stop_ns": (stop - release) * 1e9,
        "pstore_mw": p_store * 1e3,
        **{f"p{name}_mw": watts_ * 1e3 for name, watts_ in shares.items()},
        "h3_dbc": measure.harmonic_dbc(t, v_load, F0, *final),
    }
    track = {"time": (starts - release), "dbm": measure.dbm(np.maximum(watts, 1e-15)),
             "code_time": t - release, "code": codes}

    # An output that ends outside the window has no settling time, and the figure is left out so
    # that its row fails.
    try:
        settle = measure.settle_time(starts, ends, track["dbm"], *WINDOW_DBM, release)
        figures["t_settle_ns"] = settle * 1e9
    except measure.MeasureError as error:
        print(f"not settled: {error}")
    return figures, track


class Progress:
    """Prints each phase as it starts, with the simulated time left in the run."""

    def __init__(self):
        self.left_ns = table_ns() + ramp_ns() + RELEASE_NS + LOOP_MAX_NS
        self.phase = 0

    def __call__(self, text, length_ns):
        self.phase += 1
        print(f"phase {self.phase} of 3, {text}; about {self.left_ns:.0f} ns of simulation left", flush=True)
        self.left_ns -= length_ns


def main():
    corner = bench.Corner()
    includes = bench.includes(bench.PARENTS + bench.BENCH_PARTS)
    progress = Progress()
    trim = Trim(corner, includes, progress)
    print(f"comparator flips {trim.offset * 1e3:.2f} mV above DET at code {trim.above:03b}")

    references = trim.references
    typical_ref = references[0] + (IREF_TYPICAL - IREF_LOW) * (references[1] - references[0]) / (IREF_HIGH - IREF_LOW)
    _, pretrim = measure.settle_code(trim.power_dbm, trim.detector, typical_ref - trim.offset)
    progress(f"closed loop: {RELEASE_NS + LOOP_MAX_NS} ns at most, at {corner.vdd:g} V and {corner.temp:g} C",
             RELEASE_NS + LOOP_MAX_NS)
    figures, track = closed_loop(corner, includes, trim.iref)
    figures |= {"pretrim_dbm": pretrim, "iref_ua": trim.iref * 1e6, "det_trip_v": trim.det_trip,
                "cmp_offset_mv": trim.offset * 1e3, "range_trim_db": float(trim.power_dbm[-1] - trim.power_dbm[0])}
    bench.report(figures)
    plot.wakeup(corner.folder / "wakeup.png", track, WINDOW_DBM,
                f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C: {figures['pout_dbm']:.2f} dBm at code {figures['code']:03b}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"loop bench: {error!r}", file=sys.stderr)
        sys.exit(1)
