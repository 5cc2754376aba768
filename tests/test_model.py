from pathlib import Path

import numpy as np
import pytest

from gigtune import fit, model

CASE = (Path(__file__).parent / "cases" / "model_run.txt").read_text()


def test_model_log_gives_table_burst_and_trace():
    table_dbm, figures, trace = model.parse_model(CASE)
    assert table_dbm == pytest.approx(9.5 + 0.8 * np.arange(8))
    assert figures["tx_ratio"] == pytest.approx(1.15)
    assert figures["burst_steps"] == 4
    assert trace.shape == (3, len(model.TRACE_COLUMNS))
    assert trace[2, model.TRACE_COLUMNS.index("code")] == 1


def test_model_log_without_a_code_fails():
    with pytest.raises(model.ModelError):
        model.parse_model(CASE.replace("model_dbm 5 =", "model_dbm 9 ="))


def test_model_log_with_a_figure_twice_or_missing_fails():
    with pytest.raises(model.ModelError):
        model.parse_model(CASE + "tx_ratio = 2.0\n")
    with pytest.raises(model.ModelError):
        model.parse_model(CASE.replace("ldo_code = 4\n", ""))


def test_model_log_without_a_trace_fails():
    with pytest.raises(model.ModelError):
        model.parse_model("\n".join(line for line in CASE.splitlines() if not line.startswith("trace")))


def test_defparams_reach_every_law_and_the_model():
    text = model.defparams({"C_FIXED": np.float64(1.2e-12)}, ("top.a", "top.b"), {"CMP_NOISE": 1.4e-4}, "top.m")
    assert "defparam top.a.C_FIXED = 1.2e-12;" in text
    assert "defparam top.b.C_FIXED = 1.2e-12;" in text
    assert "defparam top.m.CMP_NOISE = 0.00014;" in text
    assert "np." not in text


def test_comparator_deck_takes_the_corner_files(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    text = model.comparator_deck(Corner, "benches/cmp_decide.sp", vcm=0.4321)
    assert f'.include "{Corner.header}"' in text
    assert "../spice/gigtune_cmp.spice" not in text
    assert ".param vcm=0.4321 vspan=12m" in text
    assert "vdig=1.2" not in text
    with pytest.raises(model.ModelError):
        model.comparator_deck(Corner, "benches/cmp_decide.sp", vtail=0.5)


def test_trim_fit_reads_one_supply():
    known = {"TRIM_DET_ZERO": 0.2, "TRIM_DET_GAIN": 0.1, "TRIM_REF": 0.45}
    dbm = np.linspace(9.0, 15.0, 8)
    det = 0.2 + 0.1 * fit.primary_swing(1e-3 * 10 ** (dbm / 10))
    ref = np.full(8, 0.45)
    table = fit.Table(np.arange(8), np.full(8, 2.0), dbm, det, ref, np.zeros(8), np.zeros(8), np.zeros(8))
    found = fit.fit_trim(table)
    for name, value in known.items():
        assert found[name] == pytest.approx(value), name
    two = fit.Table(np.arange(8), np.r_[np.full(4, 2.0), np.full(4, 2.5)], dbm, det, ref, np.zeros(8), np.zeros(8),
                    np.zeros(8))
    with pytest.raises(fit.FitError):
        fit.fit_trim(two)


def test_icarus_model_follows_the_python_law(tmp_path):
    from types import SimpleNamespace

    params = {"C_FIXED": 1.2e-12, "C_BIT0": 0.12e-12, "C_BIT1": 0.24e-12, "C_BIT2": 0.48e-12, "TAU_FIXED": 18e-12,
              "TAU_UNIT": 8e-12, "TAU_SLOPE": 0.4, "DRIVE": 1.0, "DET_ZERO": 0.2, "DET_GAIN": 0.1, "DET_SUPPLY": 0.03,
              "REF_ZERO": 0.45, "REF_SUPPLY": 0.025, "C_SWITCHED": 2.3, "I_CHAIN": 43e-3, "I_CHAIN_PER_F": 5e10,
              "I_AUX": 0.3e-3, "TRIM_DET_ZERO": 0.2, "TRIM_DET_GAIN": 0.1, "TRIM_REF": 0.45, "CMP_OFFSET": 1e-3,
              "CMP_NOISE": 1e-4}
    table_dbm, figures, trace = model.run_model(SimpleNamespace(folder=tmp_path), params, 1.7)
    assert table_dbm == pytest.approx(fit.power_dbm(np.arange(8), 1.7, params), abs=1e-4)
    # The macro's pin sits one ESR drop (0.2 ohm) below the store, taken with the last tick's current,
    # so trace lines whose code differs from the line before are left out: the step may be a tick old.
    columns = {name: trace[1:, index] for index, name in enumerate(model.TRACE_COLUMNS)}
    held = columns["code"] == trace[:-1, model.TRACE_COLUMNS.index("code")]
    pin = columns["vstore"] - 0.2 * columns["istore"]
    expected = fit.store_current(columns["code"].astype(int), pin, params)
    assert columns["istore"][held] == pytest.approx(expected[held], rel=2e-4)
    assert 0 < figures["burst_steps"] <= 7


def test_icarus_model_steps_at_the_trip(tmp_path):
    from types import SimpleNamespace

    # trimmed at the corner's own law, with a replica that follows the detector, and no noise
    params = {"C_FIXED": 1.2e-12, "C_BIT0": 0.12e-12, "C_BIT1": 0.24e-12, "C_BIT2": 0.48e-12, "TAU_FIXED": 18e-12,
              "TAU_UNIT": 8e-12, "TAU_SLOPE": 0.4, "DRIVE": 1.0, "DET_ZERO": 0.2, "DET_GAIN": 0.1, "DET_SUPPLY": 0.03,
              "REF_ZERO": 0.45, "REF_SUPPLY": 0.03, "C_SWITCHED": 2.3, "I_CHAIN": 43e-3, "I_CHAIN_PER_F": 5e10,
              "I_AUX": 0.3e-3, "TRIM_DET_ZERO": 0.2, "TRIM_DET_GAIN": 0.1, "TRIM_REF": 0.45, "CMP_OFFSET": 2e-3,
              "CMP_NOISE": 0.0}
    _, figures, trace = model.run_model(SimpleNamespace(folder=tmp_path), params, 2.0)
    level = trace[:, model.TRACE_COLUMNS.index("pout_dbm")]
    code = trace[:, model.TRACE_COLUMNS.index("code")]
    steps = np.flatnonzero(np.diff(code) > 0)
    assert figures["burst_steps"] == len(steps) >= 3
    # Code 000 at the full store lies below the trip, so the first step comes at wake-up. On the sag,
    # the last trace line before each step lies within one trace interval (about 0.03 dB) above the trip.
    assert level[steps[0]] < 11.0
    assert level[steps[1:]] == pytest.approx(np.full(len(steps) - 1, 11.345), abs=0.04)
    assert np.all(level[steps[1:]] >= 11.345)
    assert np.all(np.diff(code) >= 0)
