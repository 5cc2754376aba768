import numpy as np
import pytest

from gigtune import measure, trimcheck


def test_sweep_rises_then_falls_back():
    assert trimcheck.sweep(10e-9, 50e-9, 1.9, 2.1) == "pwl(0 1.9 1e-08 1.9 3e-08 2.1 5e-08 1.9)"


def test_flips_reads_each_half_of_the_sweep():
    # Power rises from 11.0 to 11.7 dBm and falls back; the comparator reads "below" under 11.3 dBm
    # on the way up and under 11.2 dBm on the way down, as a lagging detector would.
    decide = np.arange(16) * 1e-9
    levels = np.concatenate((np.linspace(11.0, 11.7, 8), np.linspace(11.7, 11.0, 8)))
    below = np.concatenate((levels[:8] < 11.3, levels[8:] < 11.2))
    up, down = trimcheck.flips(levels, below, decide, 7.5e-9)
    assert up == pytest.approx(11.3, abs=0.06)
    assert down == pytest.approx(11.2, abs=0.06)
    assert up > down


def test_flips_fails_when_one_half_never_flips():
    decide = np.arange(8) * 1e-9
    levels = np.concatenate((np.linspace(11.0, 11.7, 4), np.linspace(11.7, 11.0, 4)))
    with pytest.raises(measure.MeasureError):
        trimcheck.flips(levels, np.array([True, True, False, False, False, False, False, False]), decide, 3.5e-9)
