"""Trim check: the trip power of a trimmed part, as its own comparator sees it, at 27 C.

After the production trim, the code just above the trip is held with the trimmed IREF while the
store sweeps up and then down, so that the output power passes through the trip both ways. The
detector lags a sweep, so the trip is the mean of the two flips, and each is printed.
"""

import sys

import numpy as np

from gigtune import bench, loop, measure, rawfile

SETTLE_NS = 64
DECISIONS = 24
SPAN = 0.14
POWER_WINDOW_NS = 4


def sweep(settle, stop, low, high):
    """The store: held low, then up to high and back down, each way over half the sweep."""
    middle = (settle + stop) / 2
    return f"pwl(0 {low} {settle} {low} {middle} {high} {stop} {low})"


def flips(levels, below, decide, middle):
    """The power at which the decision flips on the way up and on the way down."""
    rising = decide < middle
    return (measure.flip_point(levels[rising], below[rising]),
            measure.flip_point(levels[~rising], below[~rising]))


def check(corner, includes, code, expected_dbm, iref):
    """Power in dBm at which the comparator flips while the store sweeps up and down at the held code."""
    settle = SETTLE_NS * 1e-9
    stop = loop.ramp_stop(settle, 2 * DECISIONS)
    # Class-D power goes with the supply squared, so this sweep centres the trip.
    centre = 2.0 * 10 ** ((loop.TRIP_DBM - expected_dbm) / 20)
    low, high = centre * (1 - SPAN / 2), centre * (1 + SPAN / 2)
    deck = loop._trim_deck(corner, includes, purpose=f"trip check at code {code:03b}", clock=loop.tester_clock(),
                           codes=loop.held_code(code), comparator=loop.COMPARATOR, iref=f"{iref}", saves="v(sec_p) v(sec_n) v(cmp)",
                           stop=f"{stop}")
    # Both store pins sweep, as the store sags. Sweeping the stage's pin alone leaves BP at its
    # place below the other pin, so the PMOS switches lose drive and the power falls about three
    # times faster than the supply squared.
    for pin in ("vspa vspa_s", "vsaux vsaux_s"):
        if f"{pin} 0 {{vsup}}" not in deck:
            raise bench.BenchError(f"the store source {pin.split()[0]} was not found in the trim deck")
        deck = deck.replace(f"{pin} 0 {{vsup}}", f"{pin} 0 {sweep(settle, stop, low, high)}")
    raw = corner.folder / "trimcheck.raw"
    loop.simulate(deck, corner.folder, "trimcheck", minutes=30, raw=raw)
    waves = rawfile.read(raw)
    t, v_load = waves["time"], waves["v(sec_p)"] - waves["v(sec_n)"]
    decide = loop.tester_decisions(settle, stop)
    window = loop._whole_periods(POWER_WINDOW_NS * 1e-9)
    levels = measure.dbm([measure.power(t, v_load, loop.R_LOAD, when - window, when) for when in decide])
    # The supply ripple puts a few hundredths of a dB on each window, so each half of the sweep is
    # read through a straight line fitted to its windows.
    middle = (settle + stop) / 2
    for half in (decide < middle, decide >= middle):
        levels[half] = np.polyval(np.polyfit(decide[half], levels[half], 1), decide[half])
    return flips(levels, loop.reads_below(waves, decide, corner.vdig), decide, middle)


def main():
    corner = bench.Corner()
    includes = bench.includes(bench.PARENTS + bench.BENCH_PARTS)
    trim = loop.Trim(corner, includes)
    up, down = check(corner, includes, trim.above, trim.held[1][0], trim.iref)
    trip_dbm = (up + down) / 2
    bench.report({"trip_dbm": trip_dbm, "trip_err_db": trip_dbm - loop.TRIP_DBM, "trip_up_dbm": up,
                  "trip_down_dbm": down, "cmp_offset_mv": trim.offset * 1e3, "iref_ua": trim.iref * 1e6})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"trimcheck bench: {error!r}", file=sys.stderr)
        sys.exit(1)
