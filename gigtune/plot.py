"""Small plots of bench results."""

import numpy as np

from gigtune.measure import MeasureError


def wakeup(path, track, window_dbm, title):
    """Load power with its window, and the code, against time from power-down release."""
    time_ns = np.asarray(track["time"], dtype=float) * 1e9
    level = np.asarray(track["dbm"], dtype=float)
    code_time_ns = np.asarray(track["code_time"], dtype=float) * 1e9
    code = np.asarray(track["code"])
    if time_ns.size == 0 or time_ns.size != level.size or code_time_ns.size == 0 or code_time_ns.size != code.size:
        raise MeasureError("the wake-up plot needs a power track and a code track")

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (power_axis, code_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                                      gridspec_kw={"height_ratios": [3, 1]})
    power_axis.step(time_ns, level, where="post", color="tab:blue")
    for edge in window_dbm:
        power_axis.axhline(edge, color="tab:red", linestyle="--", linewidth=0.8)
    power_axis.set_ylabel("load power (dBm)")
    power_axis.set_ylim(min(level.min(), window_dbm[0]) - 1, max(level.max(), window_dbm[1]) + 1)
    power_axis.set_title(title, fontsize=9)
    power_axis.grid(alpha=0.3)

    code_axis.step(code_time_ns, code, where="post", color="tab:green")
    code_axis.set_ylabel("code")
    code_axis.set_yticks(range(0, 8, 2))
    code_axis.set_ylim(-0.5, 7.5)
    code_axis.set_xlabel("time from power-down release (ns)")
    code_axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
