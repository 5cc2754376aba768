import re

import numpy as np
import pytest

from gigtune import bench, loop, netlist


def test_trim_deck_draws_mismatch_in_the_macro_order():
    # A mismatch sample is drawn device by device in netlist order, so the trim deck must place the
    # parts of gigtune that it uses in the order of the gigtune subcircuit, and leave out only parts
    # that come after them, for the trim to belong to that sample.
    macro = netlist.read_subcircuits((bench.ROOT / "spice/gigtune.spice").read_text())["gigtune"][1]
    for comparator in (loop.COMPARATOR, loop.NO_COMPARATOR):
        text = re.sub(r"\n\+", " ", loop.TRIM.replace("{comparator}", comparator))
        trim = [[word for word in line.split() if "=" not in word]
                for line in text.splitlines() if re.match(r"x\w+ ", line)]
        used = [(words[0], words[-1]) for words in trim if words[-1] in {model for _, _, model in macro}]
        assert used == [(name, model) for name, _, model in macro][:len(used)]
    assert [model for _, _, model in macro][:3] == ["gigtune_core", "gigtune_cmp", "gigtune_logic"]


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


def test_first_decision_counts_synchroniser_and_hold_off():
    # Release at 20 ns: the first rising edge is 47.1 ns (edges at 15.6 ns + k x 31.25 ns), then
    # two synchroniser and seven hold-off edges.
    assert loop.first_decision(20e-9) == pytest.approx(15.625e-9 + 10 * 31.25e-9)
    assert loop.first_decision(50e-9) == pytest.approx(15.625e-9 + 11 * 31.25e-9)


def test_loop_timing_follows_the_logic():
    text = (bench.ROOT / "rtl/gigtune_pcl.sv").read_text()
    assert int(re.search(r"HoldTicks = (\d+)", text)[1]) == loop.HOLD_TICKS
    assert "release_sync[1]" in text and loop.SYNC_TICKS == 2


def test_trip_sits_half_the_largest_step_below_12_dbm():
    assert loop.TRIP_DBM == pytest.approx(12.0 - 1.31 / 2)


def test_next_span_moves_towards_the_flip():
    span = (-8e-3, 8e-3)
    assert loop.next_span(span, [True, True, True]) == pytest.approx((-16e-3, 0.0))
    assert loop.next_span(span, [False, False]) == pytest.approx((0.0, 16e-3))
    assert loop.next_span(span, [False, True, True]) is None
    with pytest.raises(loop.measure.MeasureError):
        loop.next_span(span, [])


def test_wakeup_plot_is_written_and_refuses_empty_tracks(tmp_path):
    track = {"time": np.arange(10) * 5e-9, "dbm": np.linspace(7, 12, 10),
             "code_time": np.arange(20) * 2.5e-9, "code": np.repeat([0, 1, 2, 3], 5)}
    loop.plot.wakeup(tmp_path / "w.png", track, (11, 13), "test")
    assert (tmp_path / "w.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(loop.measure.MeasureError):
        loop.plot.wakeup(tmp_path / "x.png", track | {"dbm": np.array([])}, (11, 13), "test")


def test_loop_deck_stops_once_the_code_holds(tmp_path):
    class Corner:
        header, netlist, vdd, temp, vdig = "h.spice", "n.spice", 1.5, 27.0, 1.2
    deck = loop.loop_deck(Corner, "", 10e-6, tmp_path / "loop.raw")
    assert "stop when time > 3.32" in deck
    assert "held ge 2" in deck and "v(xdut.cmp)[n] gt 0.6" in deck
    assert f"tran {loop.STEP} 1.02e-06" in deck


def test_stepped_code_goes_from_the_lower_to_the_upper_code():
    text = loop.stepped_code(3, 4, 64e-9)
    assert "ven0 en0_s 0 pwl(0 {vrail} 6.4e-08 {vrail} 6.41e-08 0)" in text
    assert "ven2 en2_s 0 pwl(0 0 6.4e-08 0 6.41e-08 {vrail})" in text


def test_a_deck_that_finds_no_step_runs_again_finer(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, minutes, raw=None):
        decks.append(deck)
        if len(decks) == 1:
            raise bench.BenchError("trim: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 2e-08)")
        return "done"

    monkeypatch.setattr(bench, "run", run)
    assert loop.simulate(f"x\n.tran {loop.STEP} 100n\n", tmp_path, "trim", 1) == "done"
    assert decks[1] == f"x\n.tran {loop.FALLBACK_STEP} 100n\n"


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    def run(deck, folder, name, minutes, raw=None):
        raise bench.BenchError("loop: ngspice failed (exit 1)")

    monkeypatch.setattr(bench, "run", run)
    with pytest.raises(bench.BenchError):
        loop.simulate(f".tran {loop.STEP} 100n\n", tmp_path, "loop", 1)


def test_progress_counts_down_the_simulated_time(capsys):
    progress = loop.Progress()
    total = loop.table_ns() + loop.ramp_ns() + loop.RELEASE_NS + loop.LOOP_MAX_NS
    progress(f"trim table: {loop.table_ns():.0f} ns at 2.0 V", loop.table_ns())
    progress("closed loop: 100 ns at most", 100)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("phase 1 of 3, trim table") and lines[0].endswith(f"{total:.0f} ns of simulation left")
    assert lines[1].endswith(f"{total - loop.table_ns():.0f} ns of simulation left")
