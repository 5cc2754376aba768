import numpy as np
import pytest

from gigtune import bench, measure, outside

PERIOD = 1 / outside.F0


def test_whole_periods_rounds_up_to_the_carrier():
    assert outside.whole_periods(10 * PERIOD) == pytest.approx(10 * PERIOD)
    assert outside.whole_periods(10.2 * PERIOD) == pytest.approx(11 * PERIOD)
    assert outside.whole_periods(40e-9) == pytest.approx(98 * PERIOD)


@pytest.mark.parametrize("seconds", [-1e-9, float("nan"), float("inf")])
def test_whole_periods_rejects_a_time_that_is_no_time(seconds):
    with pytest.raises(measure.MeasureError):
        outside.whole_periods(seconds)


def test_gated_carrier_holds_both_sides_while_stopped():
    lines = [line for line in outside.gated_sources().splitlines() if line.startswith(("brfp", "brfn"))]
    assert len(lines) == 2
    assert all("time > tstop && time < trestart ? 1 : cos(2*pi*f0*time)" in line for line in lines)


def test_gated_carrier_needs_both_carrier_sources():
    with pytest.raises(bench.BenchError):
        outside.gated_sources(bench.SOURCES.replace("brfn rfn_s 0 v={vrail/2*(1+tanh(4.5*cos(2*pi*f0*time)))}", ""))


def test_store_ramp_replaces_both_store_pins_and_no_rail():
    lines = [line for line in outside.ramped_store("20n").splitlines() if line.startswith("v")]
    assert "vspa vspa_s 0 pwl(0 0 20n {vsup})" in lines
    assert "vsaux vsaux_s 0 pwl(0 0 20n {vsup})" in lines
    assert "vdig vdig_s 0 {vrail}" in lines
    assert "vddrv vddrv_s 0 {vrail}" in lines


def test_store_ramp_needs_both_store_sources():
    with pytest.raises(bench.BenchError):
        outside.ramped_store("20n", bench.SOURCES.replace("vsaux vsaux_s 0 {vsup}", "vsaux vsaux_s 0 2.0"))


def test_settled_mean_reads_the_last_window():
    # 30 mA decaying by 2 ns on 50 mA: after 60 ns it is settled to well under a percent.
    t = np.linspace(0, 60e-9, 6001)
    current = 50e-3 + 30e-3 * np.exp(-t / 2e-9)
    assert outside.settled_mean(t, current, 60e-9, 10e-9) == pytest.approx(50e-3, rel=1e-6)
    assert outside.settled_mean(t, -current, 60e-9, 10e-9) == pytest.approx(-50e-3, rel=1e-6)


def test_settled_mean_refuses_a_current_still_moving():
    t = np.linspace(0, 60e-9, 6001)
    current = 50e-3 + 30e-3 * np.exp(-t / 20e-9)
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, current, 60e-9, 10e-9)


def test_settled_mean_holds_a_leakage_to_the_floor():
    # 0.4 uA of leakage under a 60 mA ring at 318 MHz decaying by 10 ns: 100 ns after the stop the
    # ring's residue is well under 1 uA but still more than 2 % of the leakage.
    t = np.linspace(0, 100e-9, 20001)
    current = 0.4e-6 + 60e-3 * np.exp(-t / 10e-9) * np.cos(2 * np.pi * 318e6 * t)
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, current, 100e-9, 10e-9)
    assert abs(outside.settled_mean(t, current, 100e-9, 10e-9, floor=1e-6)) < 1e-6
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, current, 60e-9, 10e-9, floor=1e-6)


def test_settled_mean_refuses_garbled_input():
    t = np.linspace(0, 60e-9, 601)
    current = np.full(t.size, 50e-3)
    current[300] = np.nan
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, current, 60e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, current[:-1], 60e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        outside.settled_mean(t, np.full(t.size, 50e-3), 60e-9, 40e-9)


def _restarted(ramp, end=40e-9, restart=10e-9, volts=3.0):
    """A carrier of the given amplitude that rises linearly from zero over ramp seconds after restart."""
    t = np.arange(0, end, PERIOD / 64)
    envelope = volts * np.clip((t - restart) / ramp, 0, 1)
    return t, envelope * np.sin(2 * np.pi * outside.F0 * t)


def test_restart_time_finds_the_window_where_the_power_settles():
    # Full power is 3 V peak into 100 ohm, 16.53 dBm. A 10 ns linear ramp reaches 0.2 dB below it
    # at 97.7 % of the amplitude, 9.77 ns after the restart; the first window lying above that
    # starts at the next whole window of four periods.
    t, v_load = _restarted(10e-9)
    full = float(measure.dbm(3.0**2 / 2 / outside.R_LOAD))
    assert full == pytest.approx(16.532, abs=1e-3)
    settle = outside.restart_time(t, v_load, full, 10e-9, t[-1])
    window = 4 * PERIOD
    assert settle == pytest.approx(np.ceil(9.77e-9 / window) * window, abs=1e-12)
    t, v_load = _restarted(20e-9, end=50e-9)
    assert outside.restart_time(t, v_load, full, 10e-9, t[-1]) > 1.8 * settle


def test_restart_time_needs_a_settled_end():
    t, v_load = _restarted(10e-9)
    with pytest.raises(measure.MeasureError):
        outside.restart_time(t, v_load, 17.0, 10e-9, t[-1])


def test_restart_time_refuses_garbled_input():
    t, v_load = _restarted(10e-9)
    v_load[100] = np.inf
    with pytest.raises(measure.MeasureError):
        outside.restart_time(t, v_load, 16.53, 10e-9, t[-1])
    with pytest.raises(measure.MeasureError):
        outside.restart_time(t[::-1], v_load[::-1], 16.53, 10e-9, t[-1])
