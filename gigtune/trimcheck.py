"""Trim check: the trip power of a trimmed part, as its own comparator sees it, at 2.0 V and 27 C.

After the production trim, the code just above the trip is held with the trimmed IREF while the
stage's store pin ramps slowly, so that the output power sweeps through the trip. The power at which
the comparator's decision flips, against the target, is the trip error with the comparator's
offset and the detector's mismatch included.
"""

import sys

import numpy as np

from gigtune import bench, loop, measure, rawfile

DECISIONS = 24
SPAN = 0.10
POWER_WINDOW_NS = 4


def check(corner, includes, code, expected_dbm, iref):
    """Power in dBm at which the comparator flips while VSTORE_PA ramps at the held code."""
    settle = loop.RAMP_SETTLE_NS * 1e-9
    stop = loop.ramp_stop(settle, DECISIONS)
    # Class-D power goes with the supply squared, so this ramp centres the trip.
    centre = 2.0 * 10 ** ((loop.TRIP_DBM - expected_dbm) / 20)
    low, high = centre * (1 - SPAN / 2), centre * (1 + SPAN / 2)
    deck = loop._trim_deck(corner, includes, purpose=f"trip check at code {code:03b}", clock=loop.tester_clock(),
                           codes=loop.held_code(code), iref=f"{iref}", saves="v(sec_p) v(sec_n) v(cmp)",
                           stop=f"{stop}")
    deck = deck.replace("vspa vspa_s 0 {vsup}", f"vspa vspa_s 0 pwl(0 {low} {settle} {low} {stop} {high})")
    if f"pwl(0 {low}" not in deck:
        raise bench.BenchError("the stage's store source was not found in the trim deck")
    raw = corner.folder / "trimcheck.raw"
    bench.run(deck, corner.folder, "trimcheck", minutes=20, raw=raw)
    waves = rawfile.read(raw)
    t, v_load = waves["time"], waves["v(sec_p)"] - waves["v(sec_n)"]
    decide = loop.tester_decisions(settle, stop)
    window = loop._whole_periods(POWER_WINDOW_NS * 1e-9)
    levels = measure.dbm([measure.power(t, v_load, loop.R_LOAD, when - window, when) for when in decide])
    # The supply ripple puts a few hundredths of a dB on each window, so the ramp is read through
    # a straight line fitted to the windows.
    levels = np.polyval(np.polyfit(decide, levels, 1), decide)
    return measure.flip_point(levels, loop.reads_below(waves, decide, corner.vdig))


def main():
    corner = bench.Corner()
    includes = bench.includes(bench.PARENTS + bench.BENCH_PARTS)
    trim = loop.Trim(corner, includes)
    trip_dbm = check(corner, includes, trim.above, trim.power_dbm[trim.above], trim.iref)
    bench.report({"trip_dbm": trip_dbm, "trip_err_db": trip_dbm - loop.TRIP_DBM, "cmp_offset_mv": trim.offset * 1e3,
                  "iref_ua": trim.iref * 1e6})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"trimcheck bench: {error!r}", file=sys.stderr)
        sys.exit(1)
