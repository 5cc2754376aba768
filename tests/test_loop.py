import re

import numpy as np
import pytest

from gigtune import bench, loop, netlist


def test_trim_deck_draws_mismatch_in_the_macro_order():
    # A mismatch sample is drawn device by device in netlist order, so the trim deck must place the
    # parts of gigtune in the order of the gigtune subcircuit for the trim to belong to that sample.
    macro = netlist.read_subcircuits((bench.ROOT / "spice/gigtune.spice").read_text())["gigtune"][1]
    trim = [[word for word in line.split() if "=" not in word]
            for line in re.sub(r"\n\+", " ", loop.TRIM).splitlines() if re.match(r"x\w+ ", line)]
    assert [(words[0], words[-1]) for words in trim][:len(macro)] == [(name, model) for name, _, model in macro]


def test_loop_deck_runs_the_whole_macro():
    instances = [line.split() for line in loop.LOOP.splitlines() if re.match(r"x\w+ ", line)]
    assert [words[-1] for words in instances] == ["gigtune", "gigtune_xfmr"]


def test_tester_decisions_fall_on_the_clock_and_leave_time_to_read():
    period = loop.TESTER_PERIOD_NS * 1e-9
    decide = loop.tester_decisions(20e-9, 20e-9 + 5 * period)
    assert len(decide) == 4
    assert decide[0] > 20e-9
    assert np.allclose(np.diff(decide), period)
    assert decide[-1] + loop.CMP_READ_NS * 1e-9 < 20e-9 + 5 * period


def test_reads_below_follows_the_comparator_after_each_decision():
    # CMP reports "below" until 30 ns, then "above"; decisions at 10, 20, 30 and 40 ns are read
    # 3 ns later, so the third one already sees the new level.
    t = np.array([0.0, 29.9e-9, 30e-9, 60e-9])
    waves = {"time": t, "v(cmp)": np.array([1.2, 1.2, 0.0, 0.0])}
    below = loop.reads_below(waves, np.array([10e-9, 20e-9, 30e-9, 40e-9]), 1.2)
    assert below.tolist() == [True, True, False, False]
    below = loop.reads_below({"time": t, "v(cmp)": 1.2 - waves["v(cmp)"]}, np.array([10e-9, 40e-9]), 1.2)
    assert below.tolist() == [False, True]


def test_reads_below_needs_the_comparator_wave():
    with pytest.raises(KeyError):
        loop.reads_below({"time": np.array([0.0, 1e-9])}, np.array([0.5e-9]), 1.2)
