import numpy as np
import pytest

from gigtune import measure
from gigtune.measure import MeasureError

F0 = 2.45e9


def carrier(amplitude, periods=20, points=200, third=0.0):
    t = np.linspace(0, periods / F0, periods * points + 1)
    v = amplitude * np.sin(2 * np.pi * F0 * t) + third * amplitude * np.sin(2 * np.pi * 3 * F0 * t)
    return t, v


# power

def test_power_of_a_sine_is_half_amplitude_squared_over_r():
    t, v = carrier(2.0)
    watts = measure.power(t, v, 100.0, 0, 10 / F0)
    assert watts == pytest.approx(2.0**2 / 2 / 100, rel=1e-4)


def test_power_in_dbm_of_12_dbm_into_100_ohm():
    amplitude = np.sqrt(2 * 100 * 10 ** (12 / 10) * 1e-3)
    t, v = carrier(amplitude)
    assert measure.dbm(measure.power(t, v, 100.0, 0, 20 / F0)) == pytest.approx(12.0, abs=1e-3)


def test_power_window_outside_the_run_fails():
    t, v = carrier(1.0, periods=4)
    with pytest.raises(MeasureError):
        measure.power(t, v, 100.0, 0, 10 / F0)


def test_power_rejects_nan_and_short_input():
    t, v = carrier(1.0)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        measure.power(t, v, 100.0, 0, 5 / F0)
    with pytest.raises(MeasureError):
        measure.power([0.0], [1.0], 100.0, 0, 1e-9)


def test_dbm_refuses_zero_power():
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


def test_power_track_sees_a_step_in_the_right_window():
    t = np.linspace(0, 40 / F0, 8001)
    v = np.where(t < 20 / F0, 1.0, 2.0) * np.sin(2 * np.pi * F0 * t)
    starts, ends, watts = measure.power_track(t, v, 100.0, 10 / F0, 0, 40 / F0)
    assert len(watts) == 4
    assert watts[0] == pytest.approx(watts[1], rel=1e-3)
    assert watts[2] / watts[1] == pytest.approx(4.0, rel=1e-3)


# harmonics

def test_third_harmonic_level_in_dbc():
    t, v = carrier(1.0, third=0.1)
    assert measure.harmonic_dbc(t, v, F0, 0, 20 / F0) == pytest.approx(-20.0, abs=0.05)


def test_pure_carrier_has_no_third_harmonic():
    t, v = carrier(1.0)
    assert measure.harmonic_dbc(t, v, F0, 0, 20 / F0) < -80


# settling

def test_settle_time_is_start_of_last_inside_run():
    starts = np.arange(10) * 10e-9
    ends = starts + 10e-9
    level = np.array([5, 8, 11.5, 14, 12, 12.1, 12.0, 11.9, 12.2, 12.1])
    assert measure.settle_time(starts, ends, level, 11, 13, release=5e-9) == pytest.approx(35e-9)


def test_settle_time_counts_from_release_not_from_zero():
    starts = np.arange(4) * 10e-9
    level = np.array([5, 12, 12, 12])
    early = measure.settle_time(starts, starts + 10e-9, level, 11, 13, release=0)
    late = measure.settle_time(starts, starts + 10e-9, level, 11, 13, release=4e-9)
    assert early - late == pytest.approx(4e-9)


def test_settle_fails_when_level_ends_outside():
    starts = np.arange(3) * 1e-8
    with pytest.raises(MeasureError):
        measure.settle_time(starts, starts + 1e-8, [12, 12, 14], 11, 13, release=0)


def test_settle_rejects_empty_track():
    with pytest.raises(MeasureError):
        measure.settle_time([], [], [], 11, 13, release=0)


# code

def test_code_from_enables_puts_bit_zero_first():
    en = [np.array([1.2, 0, 0]), np.array([0, 1.2, 0]), np.array([0, 0, 1.2])]
    assert list(measure.code_track(en, 0.6)) == [1, 2, 4]


def test_holds_code_needs_a_quiet_window_and_no_pending_step():
    t = np.arange(10) * 10e-9
    codes = np.array([0, 0, 1, 2, 3, 3, 3, 3, 3, 3])
    assert measure.holds_code(t, codes, 45e-9, top=7, asks_up=False) == 1
    assert measure.holds_code(t, codes, 45e-9, top=7, asks_up=True) == 0
    assert measure.holds_code(t, codes, 25e-9, top=7, asks_up=False) == 0


def test_holds_code_at_the_top_even_while_asking_up():
    t = np.arange(6) * 10e-9
    codes = np.array([5, 6, 7, 7, 7, 7])
    assert measure.holds_code(t, codes, 25e-9, top=7, asks_up=True) == 1
    with pytest.raises(MeasureError):
        measure.holds_code(t, codes, 80e-9, top=7, asks_up=True)


# stress

def test_worst_span_picks_the_largest_pair_in_either_order():
    spans = {("a", "b"): (3.0, -0.5), ("c", "0"): (2.0, 0.0)}
    assert measure.worst_span(spans) == (3.0, ("a", "b"))
    swapped = {("c", "0"): (2.0, 0.0), ("a", "b"): (3.0, -0.5)}
    assert measure.worst_span(swapped) == (3.0, ("a", "b"))


def test_worst_span_counts_a_negative_swing():
    assert measure.worst_span({("a", "b"): (0.1, -3.3), ("c", "d"): (3.2, 0.0)}) == (3.3, ("a", "b"))


def test_worst_span_fails_on_missing_or_garbled_extremes():
    with pytest.raises(MeasureError):
        measure.worst_span({("a", "b"): (1.0,)})
    with pytest.raises(MeasureError):
        measure.worst_span({("a", "b"): (float("nan"), 0.0)})
    with pytest.raises(MeasureError):
        measure.worst_span({("a", "b"): (-1.0, 1.0)})
    with pytest.raises(MeasureError):
        measure.worst_span({})


# trim

POWER = [7.9, 9.1, 10.2, 11.1, 11.9, 12.6, 13.2, 13.7]
DETECTOR = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65]


def test_settle_code_is_first_code_reaching_reference():
    assert measure.settle_code(POWER, DETECTOR, 0.47) == (4, 11.9)
    assert measure.settle_code(POWER, DETECTOR, 0.9) == (7, 13.7)


def test_line_through_two_points():
    assert measure.line_through(10e-6, 0.5, 20e-6, 0.7, 0.6) == pytest.approx(15e-6)
    assert measure.line_through(20e-6, 0.7, 10e-6, 0.5, 0.55) == pytest.approx(12.5e-6)
    with pytest.raises(MeasureError):
        measure.line_through(1, 0.5, 2, 0.5, 0.6)


def test_flip_point_is_midway_between_the_decisions_around_the_change():
    levels = np.linspace(-8e-3, 8e-3, 17)
    decisions = levels > 2.4e-3
    assert measure.flip_point(levels, decisions) == pytest.approx(2.5e-3)


def test_flip_point_on_a_falling_ramp_and_an_opposite_answer():
    levels = np.linspace(8e-3, -8e-3, 17)
    assert measure.flip_point(levels, levels < -3.6e-3) == pytest.approx(-3.5e-3)
    assert measure.flip_point(levels, levels > -3.6e-3) == pytest.approx(-3.5e-3)


def test_flip_point_refuses_no_flip_two_flips_and_garbled_input():
    levels = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.flip_point(levels, np.zeros(5, dtype=bool))
    with pytest.raises(measure.MeasureError):
        measure.flip_point(levels, np.array([False, True, False, True, True]))
    with pytest.raises(measure.MeasureError):
        measure.flip_point(levels[::-1][[0, 2, 1, 3, 4]], np.array([False, False, True, True, True]))
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0, np.nan, 2], np.array([False, True, True]))
    with pytest.raises(measure.MeasureError):
        measure.flip_point(levels, [0, 0, 1, 1, 1])


def test_line_level_interpolates_and_extrapolates_a_little():
    assert measure.line_level((11.0, 0.40), (12.0, 0.44), 11.5) == pytest.approx(0.42)
    assert measure.line_level((11.0, 0.40), (12.0, 0.44), 12.2) == pytest.approx(0.448)
    assert measure.line_level((11.0, 0.40), (12.0, 0.44), 10.9) == pytest.approx(0.396)
    # a swapped pair is refused rather than read backwards
    with pytest.raises(measure.MeasureError):
        measure.line_level((12.0, 0.44), (11.0, 0.40), 11.5)


def test_line_level_refuses_far_targets_and_garbled_points():
    with pytest.raises(measure.MeasureError):
        measure.line_level((11.0, 0.40), (12.0, 0.44), 12.5)
    with pytest.raises(measure.MeasureError):
        measure.line_level((11.0, float("nan")), (12.0, 0.44), 11.5)


def test_bracket_finds_the_codes_around_the_trip():
    table = [7.4, 8.5, 9.6, 10.7, 11.8, 12.9, 13.6, 14.0]
    assert measure.bracket(table, 11.35) == (3, 4)
    assert measure.bracket(table, 7.4) == (0, 1)
    assert measure.bracket(table, 14.0) == (6, 7)


def test_bracket_refuses_a_falling_table_and_an_unreached_trip():
    with pytest.raises(MeasureError):
        measure.bracket([7.4, 8.5, 8.4, 10.7, 11.8, 12.9, 13.6, 14.0], 11.35)
    with pytest.raises(MeasureError):
        measure.bracket([7.4, 8.5, 9.6, 10.0, 10.2, 10.5, 10.8, 11.0], 11.35)



def test_binary_law_of_an_exact_bank():
    lsb, law, step = measure.binary_law(1000 + 140 * np.arange(8))
    assert lsb == pytest.approx(140)
    assert law == pytest.approx(0, abs=1e-12)
    assert step == pytest.approx(0, abs=1e-12)


def test_binary_law_sees_one_code_off_its_line():
    capacitance = 1000 + 100 * np.arange(8.0)
    capacitance[3] += 20
    lsb, law, step = measure.binary_law(capacitance)
    assert lsb == pytest.approx(100)
    assert law == pytest.approx(0.2)
    assert step == pytest.approx(0.2)


def test_binary_law_takes_the_lsb_from_the_end_codes():
    capacitance = 1000 + 100 * np.arange(8.0)
    capacitance[7] += 70
    lsb, law, _ = measure.binary_law(capacitance)
    assert lsb == pytest.approx(110)
    assert law == pytest.approx(6 * 10 / 110)


def test_binary_law_refuses_a_falling_or_odd_bank():
    with pytest.raises(MeasureError):
        measure.binary_law(1000 - 100 * np.arange(8))
    with pytest.raises(MeasureError):
        measure.binary_law(1000 + 100 * np.arange(6))
    with pytest.raises(MeasureError):
        measure.binary_law([1000, np.nan, 1200, 1300])


def test_bank_figures_of_both_sides():
    found = {f"cap_{side}_ff_{code}": 1000 + 100 * code for side in "pn" for code in range(8)}
    found["cap_n_ff_5"] += 50
    figures = measure.bank_figures(found)
    assert figures["law_err_lsb"] == pytest.approx(0.5)
    assert figures["step_err_lsb"] == pytest.approx(0.5)
    assert figures["pn_mismatch_lsb"] == pytest.approx(0.5)
    assert figures["lsb_p_ff"] == pytest.approx(100)
    assert figures["c000_n_ff"] == pytest.approx(1000)


def test_bank_figures_need_every_code():
    found = {f"cap_{side}_ff_{code}": 1000 + 100 * code for side in "pn" for code in range(8)}
    del found["cap_p_ff_4"]
    with pytest.raises(MeasureError):
        measure.bank_figures(found)
