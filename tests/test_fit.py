import numpy as np
import pytest

from gigtune import fit

KNOWN = {"C_FIXED": 1.2e-12, "C_BIT0": 0.12e-12, "C_BIT1": 0.24e-12, "C_BIT2": 0.48e-12, "TAU_FIXED": 18e-12,
         "TAU_UNIT": 8e-12, "TAU_SLOPE": 0.4, "DRIVE": 1.0, "DET_ZERO": 0.2, "DET_GAIN": 0.1, "DET_SUPPLY": 0.03,
         "REF_ZERO": 0.45, "REF_SUPPLY": 0.025, "C_SWITCHED": 2.3, "I_CHAIN": 43e-3, "I_CHAIN_PER_F": 5e10, "I_AUX": 0.3e-3}


def known_table(params, supplies=(1.5, 2.5)):
    codes = np.tile(np.arange(8), len(supplies))
    vdd = np.repeat(supplies, 8)
    dbm = fit.power_dbm(codes, vdd, params)
    det = fit.detector(fit.power_w(codes, vdd, params), vdd, params)
    ref = fit.reference(vdd, params)
    total = fit.store_current(codes, vdd, params)
    aux = np.full(codes.size, params["I_AUX"])
    current, loop_r, c = fit.loop_current(codes, vdd, params)
    stage = 0.5 * current**2 * loop_r / vdd + params["C_SWITCHED"] * c * vdd * fit.F0
    return fit.Table(codes, vdd, dbm, det, ref, stage, total - stage - aux, aux)


def test_primary_of_the_transformer():
    # 4.1 nH and 4.4 nH at k 0.7, Q 10, 100 ohm: 20.3 + j54.24 ohm, 64.5 % of it into the load
    assert fit.PRIMARY_R == pytest.approx(20.30, abs=0.01)
    assert fit.PRIMARY_X == pytest.approx(54.24, abs=0.01)
    assert fit.LOAD_SHARE / fit.PRIMARY_R == pytest.approx(0.645, abs=0.001)


def test_power_at_a_hand_worked_point():
    # code 000, 2.0 V: 15 ohm a side, C 1.2 pF; loop 50.3 ohm and 54.24 - 108.25 ohm
    current = 4 / np.pi * 2.0 / np.hypot(50.30, 54.24 - 2 / (fit.OMEGA * 1.2e-12))
    assert fit.power_w(0, 2.0, KNOWN) == pytest.approx(0.5 * current**2 * fit.LOAD_SHARE, rel=1e-3)


def test_units_add_their_own_conductance():
    # code 111 at 2.5 V: 1.2 pF / 18 ps + 0.84 pF / 8 ps = 0.1717 S, times 1.2 for the supply
    current, loop_r, _ = fit.loop_current(7, 2.5, KNOWN)
    assert loop_r == pytest.approx(2 * 1.2 / (1.2 / 18 + 0.84 / 8) + fit.PRIMARY_R, rel=1e-6)


def test_power_goes_with_the_supply_squared_at_a_fixed_resistance():
    params = KNOWN | {"TAU_SLOPE": 0.0}
    assert fit.power_dbm(5, 2.0, params) - fit.power_dbm(5, 1.0, params) == pytest.approx(6.0206, abs=1e-3)


def test_bits_follow_their_binary_order():
    assert fit.capacitance(np.array([0, 1, 2, 4, 7]), 1.0, 0.1, 0.2, 0.4) == pytest.approx([1.0, 1.1, 1.2, 1.4, 1.7])


def test_fit_finds_known_parameters():
    found = fit.fit(known_table(KNOWN)).params
    for name in ("C_FIXED", "C_BIT0", "C_BIT1", "C_BIT2", "TAU_FIXED", "TAU_UNIT", "TAU_SLOPE", "DET_ZERO", "DET_GAIN", "DET_SUPPLY",
                 "C_SWITCHED", "I_CHAIN", "I_CHAIN_PER_F", "I_AUX"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-3, abs=1e-9), name


def test_fit_predicts_a_supply_it_never_saw():
    found = fit.fit(known_table(KNOWN)).params
    checked = known_table(KNOWN, supplies=(2.0,))
    assert fit.largest_difference_db(fit.power_dbm(checked.codes, checked.vdd, found), checked.dbm) < 1e-3


def test_fit_needs_two_supplies():
    with pytest.raises(fit.FitError):
        fit.fit(known_table(KNOWN, supplies=(2.0,)))


def test_table_refuses_a_garbled_column():
    table = known_table(KNOWN)
    with pytest.raises(fit.FitError):
        fit.Table(table.codes, table.vdd, table.dbm[:-1], table.det, table.ref, table.stage, table.chain, table.aux)
    with pytest.raises(fit.FitError):
        fit.Table(table.codes, table.vdd, np.where(table.codes == 3, np.nan, table.dbm), table.det, table.ref,
                  table.stage, table.chain, table.aux)
    with pytest.raises(fit.FitError):
        fit.Table(table.codes + 1, table.vdd, table.dbm, table.det, table.ref, table.stage, table.chain, table.aux)


def test_table_at_a_missing_supply_fails():
    with pytest.raises(fit.FitError):
        known_table(KNOWN).at(2.0)


def test_step_error_of_swapped_bits():
    assert fit.step_error_lsb(KNOWN) == pytest.approx(0.0, abs=1e-9)
    # bits 0 and 1 swapped in size: C 0, 2, 1, 3, ... units, LSB 1, step 001 to 010 at -1, 2 LSB off
    assert fit.step_error_lsb(KNOWN | {"C_BIT0": 0.24e-12, "C_BIT1": 0.12e-12}) == pytest.approx(2.0, abs=1e-6)
    # bit 2 one unit long: LSB 8/7 units, step 011 to 100 at 2 units, 0.75 LSB off
    assert fit.step_error_lsb(KNOWN | {"C_BIT2": 0.60e-12}) == pytest.approx(0.75, abs=1e-6)


def test_step_error_of_a_bank_that_does_not_grow_fails():
    with pytest.raises(fit.FitError):
        fit.step_error_lsb(KNOWN | {"C_BIT0": 0.0, "C_BIT1": 0.0, "C_BIT2": 0.0})


def test_largest_difference_in_both_orders():
    assert fit.largest_difference_db([1.0, 2.0, 3.0], [1.1, 2.0, 2.5]) == pytest.approx(0.5)
    assert fit.largest_difference_db([1.1, 2.0, 2.5], [1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert fit.largest_difference_db([3.0, 2.0, 1.0], [2.5, 2.0, 1.1]) == pytest.approx(0.5)


def test_largest_difference_refuses_unequal_or_missing_tables():
    with pytest.raises(fit.FitError):
        fit.largest_difference_db([1.0, 2.0], [1.0])
    with pytest.raises(fit.FitError):
        fit.largest_difference_db([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(fit.FitError):
        fit.largest_difference_db([], [])
