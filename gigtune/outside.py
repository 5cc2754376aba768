"""Outside bench: the core's store current with the carrier stopped and with the 1.2 V rail absent, and its carrier restart."""

import sys

import numpy as np

from gigtune import bench, loop, measure, rawfile

F0 = 2.45e9
R_LOAD = 100.0
CODE = 0b100

# carrier run, stop and restart
RUN_NS = 40
STOPPED_NS = 100
RESTART_NS = 40
REFERENCE_NS = 8
TRACK_PERIODS = 4
SETTLED_DB = 0.2

# Stopped and rail-absent currents are the mean of the last window, and must agree with the
# window before it within DRIFT or FLOOR, since the bond wires ring with the decoupling for tens
# of ns after the carrier stops. The stopped rail draws only leakage, so it is held to FLOOR.
READ_NS = 10
DRIFT = 0.02
FLOOR = 1e-6

# The store rises from 0 V with the rails at 0 V, so that the run starts from an operating point
# with every node at ground. From the store at its supply, Newton found both level shifter
# outputs low at tt, and at ss it failed and its transient start left PDS low and PDSB high.
# At ss, -20 C the bias cell takes about 240 ns to start this way.
NORAIL_RAMP_NS = 20
NORAIL_NS = 500
NORAIL_READ_NS = 50
NORAIL_STEP = "100p"

DECK = """* gigtune core outside normal use, {purpose}
.include "{header}"
.include "{netlist}"
{includes}
.param f0=2.45e9 vsup={{vdd}} vrail={rail} tstop={tstop:.9g} trestart={trestart:.9g}

* 10 Gohm from every node for the operating point, as in the loop bench
.options rshunt=1e10

{sources}

* code {code:03b} held, power-down released
ven0 en0_s 0 {bit0}
ven1 en1_s 0 {bit1}
ven2 en2_s 0 {bit2}
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
vpd pd_s 0 0
rpd pd_s pd 1k
iiref 0 iref 10u
rshunt iref 0 1meg

xcore rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc
+ gigtune_core
xibc vdig ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2
xload pri_p pri_n sec_p sec_n gigtune_xfmr

.save v(sec_p) v(sec_n) i(vspa) i(vsaux) i(vdig) i(vddrv)
.save v(xcore.bn) v(xcore.bp) v(xcore.pds) v(xcore.pdsb)
.tran {step} {stop:.9g}
.end
"""

STORE = ("vspa", "vsaux")
RAILS = ("vdig", "vddrv")


def whole_periods(seconds):
    """The first whole number of carrier periods at or after the given time."""
    if not np.isfinite(seconds) or seconds < 0:
        raise measure.MeasureError(f"no carrier period count for {seconds} s")
    return np.ceil(seconds * F0 - 1e-6) / F0


def gated_sources(sources=bench.SOURCES):
    """The bench's supplies and carrier, with the carrier held between tstop and trestart.

    The cosine is replaced by 1 while stopped, where a whole period leaves it, so P holds low and
    N high and neither source steps.
    """
    wave = "cos(2*pi*f0*time)"
    if sources.count(wave) != 2:
        raise bench.BenchError(f"the carrier sources no longer hold {wave} once a side")
    return sources.replace(wave, f"(time > tstop && time < trestart ? 1 : {wave})")


def ramped_store(ramp, sources=bench.SOURCES):
    """The bench's supplies with both store pins rising from 0 V over the ramp."""
    for pin in ("vspa vspa_s 0", "vsaux vsaux_s 0"):
        line = f"{pin} {{vsup}}"
        if sources.count(line) != 1:
            raise bench.BenchError(f"the store sources no longer hold '{line}'")
        sources = sources.replace(line, f"{pin} pwl(0 0 {ramp} {{vsup}})")
    return sources


def settled_mean(t, signal, stop, window, drift=DRIFT, floor=0.0):
    """Mean over the window before stop, once it agrees with the window before that within
    drift (a share of the mean) or floor (absolute), whichever is larger."""
    last = measure.mean(t, signal, stop - window, stop)
    before = measure.mean(t, signal, stop - 2 * window, stop - window)
    if abs(last - before) > max(drift * abs(last), floor):
        raise measure.MeasureError(f"still moving: {before:.4g} then {last:.4g} over {window * 1e9:g} ns windows")
    return last


def restart_time(t, v_load, reference_dbm, restart, stop, periods=TRACK_PERIODS, tolerance=SETTLED_DB):
    """Time from the carrier's restart until the power in windows of a few periods stays within tolerance."""
    starts, ends, watts = measure.power_track(t, v_load, R_LOAD, periods / F0, restart, stop)
    level = measure.dbm(np.maximum(watts, 1e-15))
    return measure.settle_time(starts, ends, level, reference_dbm - tolerance, reference_dbm + tolerance, restart)


def _deck(corner, purpose, rail, sources, tstop, trestart, step, stop):
    bits = {f"bit{bit}": "{vrail}" if CODE >> bit & 1 else 0 for bit in range(3)}
    return DECK.format(purpose=purpose, header=corner.header, netlist=corner.netlist,
                       includes=bench.includes(bench.PARENTS[:2] + bench.BENCH_PARTS), rail=rail,
                       tstop=tstop, trestart=trestart, sources=sources, code=CODE, step=step, stop=stop, **bits)


def _store_current(waves):
    return -sum(waves[f"i({source})"] for source in STORE)


def _rail_current(waves):
    return -sum(waves[f"i({source})"] for source in RAILS)


def carrier_stop(corner):
    """Running, stopped and restarted carrier at the corner's supply and rail."""
    stop = whole_periods(RUN_NS * 1e-9)
    restart = whole_periods(stop + STOPPED_NS * 1e-9)
    end = whole_periods(restart + RESTART_NS * 1e-9)
    deck = _deck(corner, f"carrier stopped for {(restart - stop) * 1e9:.1f} ns and restarted", "{vdig}",
                 gated_sources(), stop, restart, loop.STEP, end)
    raw = corner.folder / "carrier.raw"
    loop.simulate(deck, corner.folder, "carrier", minutes=20, raw=raw)
    waves = rawfile.read(raw)
    t = waves["time"]
    v_load = waves["v(sec_p)"] - waves["v(sec_n)"]
    store, rail = _store_current(waves), _rail_current(waves)

    reference = (stop - whole_periods(REFERENCE_NS * 1e-9), stop)
    reference_dbm = float(measure.dbm(measure.power(t, v_load, R_LOAD, *reference)))
    read = READ_NS * 1e-9
    figures = {
        "pout_running_dbm": reference_dbm,
        "istore_running_ma": measure.mean(t, store, *reference) * 1e3,
        "irail_running_ma": measure.mean(t, rail, *reference) * 1e3,
        "istore_stopped_ma": settled_mean(t, store, restart, read) * 1e3,
        "irail_stopped_ma": settled_mean(t, rail, restart, read, floor=FLOOR) * 1e3,
        "bn_stopped_v": measure.mean(t, waves["v(xcore.bn)"], restart - read, restart),
        "bp_stopped_v": measure.mean(t, waves["v(xcore.bp)"], restart - read, restart),
    }
    figures["t_restart_ns"] = restart_time(t, v_load, reference_dbm, restart, t[-1]) * 1e9
    return figures


def rail_absent(corner):
    """The store brought up to the corner's supply with the 1.2 V rails, carrier, code and PD at 0 V."""
    end = NORAIL_NS * 1e-9
    deck = _deck(corner, "store brought up with the 1.2 V rails at 0 V", 0, ramped_store(f"{NORAIL_RAMP_NS}n"),
                 0, 0, NORAIL_STEP, end)
    raw = corner.folder / "norail.raw"
    bench.run(deck, corner.folder, "norail", minutes=20, raw=raw)
    waves = rawfile.read(raw)
    t = waves["time"]
    read = NORAIL_READ_NS * 1e-9
    stop = t[-1]
    levels = {f"{net}_norail_v": measure.mean(t, waves[f"v(xcore.{net})"], stop - read, stop)
              for net in ("pds", "pdsb", "bn", "bp")}
    return {"istore_norail_ua": settled_mean(t, _store_current(waves), stop, read) * 1e6, **levels}


def main():
    corner = bench.Corner()
    figures = carrier_stop(corner)
    figures |= rail_absent(corner)
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"outside bench: {error!r}", file=sys.stderr)
        sys.exit(1)
