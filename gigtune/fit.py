"""The model's laws in Python, as model/gigtune_law.sv writes them, and their fit to open-loop tables."""

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from gigtune import measure

F0 = 2.45e9
OMEGA = 2 * np.pi * F0
REFERENCE_VDD = 2.0

# off-core transformer and antenna (benches/gigtune_xfmr.spice)
L1, R1, L2, R2, K, R_LOAD = 4.1e-9, 6.31, 4.4e-9, 6.77, 0.7, 100.0


class FitError(ValueError):
    pass


def primary():
    """Primary impedance (R, X) with the loaded secondary reflected, and the load's share of its real part."""
    omega_m = OMEGA * K * np.sqrt(L1 * L2)
    secondary = complex(R2 + R_LOAD, OMEGA * L2)
    reflected = omega_m**2 / secondary
    z = R1 + 1j * OMEGA * L1 + reflected
    return z.real, z.imag, reflected.real * R_LOAD / (R2 + R_LOAD)


PRIMARY_R, PRIMARY_X, LOAD_SHARE = primary()
PRIMARY_MAG = np.hypot(PRIMARY_R, PRIMARY_X)

# The stage's fundamental stays at the ideal (4/pi) VDD. Fitted with the rest, the drive and the
# stage resistance trade against each other along the codes, which all lie below resonance, and the
# drive ran to its bound; the finite edges are left to the fitted resistance instead.
DRIVE = 1.0

POWER_NAMES = ("C_FIXED", "C_BIT0", "C_BIT1", "C_BIT2", "TAU_FIXED", "TAU_UNIT", "TAU_SLOPE")
POWER_START = (1.2e-12, 0.12e-12, 0.24e-12, 0.48e-12, 12e-12, 12e-12, 0.4)
POWER_LOW = (0.3e-12, 0.01e-12, 0.01e-12, 0.01e-12, 0.5e-12, 0.5e-12, -1.0)
POWER_HIGH = (3e-12, 1e-12, 2e-12, 4e-12, 100e-12, 100e-12, 1.0)
# capacitances are fitted in pF and time constants in ps, so that every unknown is of order one
SCALE = np.array([1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 1.0])


def codes_array(codes):
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes > 7)) or not np.issubdtype(codes.dtype, np.integer):
        raise FitError("codes run from 0 to 7")
    return codes


def capacitance(codes, c_fixed, c_bit0, c_bit1, c_bit2):
    codes = codes_array(codes)
    return c_fixed + (codes & 1) * c_bit0 + (codes >> 1 & 1) * c_bit1 + (codes >> 2 & 1) * c_bit2


def loop_current(codes, vdd, params):
    """Fundamental current amplitude in the series loop and the loop's resistance."""
    c = capacitance(codes, *(params[name] for name in POWER_NAMES[:4]))
    vdd = np.asarray(vdd, dtype=float)
    conductance = params["C_FIXED"] / params["TAU_FIXED"] + (c - params["C_FIXED"]) / params["TAU_UNIT"]
    stage_r = (1 + params["TAU_SLOPE"] * (vdd - REFERENCE_VDD)) / conductance
    loop_r = 2 * stage_r + PRIMARY_R
    loop_x = PRIMARY_X - 2 / (OMEGA * c)
    fundamental = params.get("DRIVE", DRIVE) * 4 / np.pi * vdd
    return fundamental / np.hypot(loop_r, loop_x), loop_r, c


def power_w(codes, vdd, params):
    current, _, _ = loop_current(codes, vdd, params)
    return 0.5 * current**2 * LOAD_SHARE


def power_dbm(codes, vdd, params):
    return 10 * np.log10(power_w(codes, vdd, params) / 1e-3)


def primary_swing(watts):
    """Primary amplitude for a power at the load: the same at every code and supply."""
    return np.sqrt(2 * np.asarray(watts, dtype=float) / LOAD_SHARE) * PRIMARY_MAG


def detector(watts, vdd, params):
    return params["DET_ZERO"] + params["DET_GAIN"] * primary_swing(watts) + params["DET_SUPPLY"] * (np.asarray(vdd) - REFERENCE_VDD)


def reference(vdd, params):
    """The replica's REF at the table's IREF, which follows the detector's drift with the store."""
    return params["REF_ZERO"] + params["REF_SUPPLY"] * (np.asarray(vdd) - REFERENCE_VDD)


def store_current(codes, vdd, params):
    current, loop_r, c = loop_current(codes, vdd, params)
    vdd = np.asarray(vdd, dtype=float)
    return (0.5 * current**2 * loop_r / vdd + params["C_SWITCHED"] * c * vdd * F0
            + params["I_CHAIN"] + params["I_CHAIN_PER_F"] * (c - params["C_FIXED"]) + params["I_AUX"])


@dataclass
class Table:
    """Open-loop transistor figures, one entry a code and supply."""

    codes: np.ndarray
    vdd: np.ndarray
    dbm: np.ndarray
    det: np.ndarray
    ref: np.ndarray
    stage: np.ndarray
    chain: np.ndarray
    aux: np.ndarray

    def __post_init__(self):
        sizes = {len(np.atleast_1d(getattr(self, name))) for name in self.__dataclass_fields__}
        if len(sizes) != 1:
            raise FitError("every column of the table needs one entry a point")
        self.codes = codes_array(self.codes)
        for name in ("vdd", "dbm", "det", "ref", "stage", "chain", "aux"):
            values = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(values)):
                raise FitError(f"{name} holds a value that is not a number")
            setattr(self, name, values)

    def at(self, vdd):
        pick = np.isclose(self.vdd, vdd)
        if not pick.any():
            raise FitError(f"the table has no point at {vdd:g} V")
        return Table(*(getattr(self, name)[pick] for name in self.__dataclass_fields__))

    def without(self, vdd):
        pick = ~np.isclose(self.vdd, vdd)
        return Table(*(getattr(self, name)[pick] for name in self.__dataclass_fields__))


@dataclass
class Fit:
    params: dict
    residual_db: np.ndarray = field(default_factory=lambda: np.zeros(0))


def fit_power(table):
    """Stage and bank parameters from the table's power, least squares in dB."""
    if len(np.unique(np.round(table.vdd, 6))) < 2:
        raise FitError("the fit needs tables at two supplies or more")
    if len(table.codes) < len(POWER_NAMES):
        raise FitError("the fit needs more points than unknowns")

    def residual(scaled):
        params = dict(zip(POWER_NAMES, scaled * SCALE))
        return power_dbm(table.codes, table.vdd, params) - table.dbm

    result = optimize.least_squares(residual, np.array(POWER_START) / SCALE,
                                    bounds=(np.array(POWER_LOW) / SCALE, np.array(POWER_HIGH) / SCALE),
                                    x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"the power fit did not converge: {result.message}")
    return dict(zip(POWER_NAMES, result.x * SCALE)) | {"DRIVE": DRIVE}, result.fun


def fit_detector(table, params):
    """DET = DET_ZERO + DET_GAIN x primary swing + DET_SUPPLY x (VDD - 2 V), least squares on the transistors' powers,
    and the replica's REF = REF_ZERO + REF_SUPPLY x (VDD - 2 V)."""
    watts = 1e-3 * 10 ** (table.dbm / 10)
    columns = np.column_stack([np.ones_like(watts), primary_swing(watts), table.vdd - REFERENCE_VDD])
    solution, *_ = np.linalg.lstsq(columns, table.det, rcond=None)
    replica, *_ = np.linalg.lstsq(columns[:, [0, 2]], table.ref, rcond=None)
    return dict(zip(("DET_ZERO", "DET_GAIN", "DET_SUPPLY", "REF_ZERO", "REF_SUPPLY"), (*solution, *replica)))


def fit_trim(table):
    """The detector's law at the trim point, one supply: TRIM_DET_ZERO + TRIM_DET_GAIN x primary swing, and the
    replica's REF there, TRIM_REF."""
    if len(np.unique(np.round(table.vdd, 6))) != 1:
        raise FitError("the trim table holds one supply")
    watts = 1e-3 * 10 ** (table.dbm / 10)
    columns = np.column_stack([np.ones_like(watts), primary_swing(watts)])
    solution, *_ = np.linalg.lstsq(columns, table.det, rcond=None)
    return {"TRIM_DET_ZERO": solution[0], "TRIM_DET_GAIN": solution[1], "TRIM_REF": float(np.mean(table.ref))}


def fit_current(table, params):
    """Store current: the stage's switched capacitance, the chain's and the rest, each least squares."""
    current, loop_r, c = loop_current(table.codes, table.vdd, params)
    fundamental = 0.5 * current**2 * loop_r / table.vdd
    switched, *_ = np.linalg.lstsq((c * table.vdd * F0)[:, None], table.stage - fundamental, rcond=None)
    chain, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(c), c - params["C_FIXED"]]), table.chain, rcond=None)
    return {"C_SWITCHED": switched[0], "I_CHAIN": chain[0], "I_CHAIN_PER_F": chain[1], "I_AUX": float(np.mean(table.aux))}


def fit(table):
    power, residual = fit_power(table)
    params = power | fit_detector(table, power)
    params |= fit_current(table, params)
    return Fit(params, residual)


def step_error_lsb(params):
    """Largest distance of one code's step of the fitted C(code) from one LSB, as the bank's own bench measures it."""
    c = capacitance(np.arange(8), *(params[name] for name in POWER_NAMES[:4]))
    try:
        _, _, step = measure.binary_law(c)
    except measure.MeasureError as error:
        raise FitError(f"the fitted bank: {error}") from None
    return float(step)


def largest_difference_db(model_dbm, transistor_dbm):
    model_dbm = np.asarray(model_dbm, dtype=float)
    transistor_dbm = np.asarray(transistor_dbm, dtype=float)
    if model_dbm.shape != transistor_dbm.shape or model_dbm.size == 0:
        raise FitError("model and transistors need the same codes")
    if not (np.all(np.isfinite(model_dbm)) and np.all(np.isfinite(transistor_dbm))):
        raise FitError("a power is not a number")
    return float(np.max(np.abs(model_dbm - transistor_dbm)))
