"""Model bench: block runs at the corner, the fit of the model's laws, and the model itself in Icarus.

The model is fitted to open-loop tables at the two supplies other than the corner's own, and its
power table is then compared with the transistors' at the corner's supply, which the fit never saw.
The trim reads its own table at 2.0 V and 27 C, as the production trim does.
"""

import json
import os
import re
import subprocess
import sys
from concurrent import futures

import numpy as np

from gigtune import bench, fit, loop, measure, rawfile

SUPPLIES = (1.5, 2.0, 2.5)
SETTLE_NS = 32
SLOT_NS = 20
IREF = 10e-6
TRIM_VDD = 2.0
TRIM_TEMP = 27.0

MODEL_SOURCES = ["rtl/gigtune_pcl.sv", "model/gigtune_law.sv", "model/gigtune_model.sv", "model/gigtune_ldo_patch.sv",
                 "model/gigtune_model_tb.sv"]
ICARUS_MINUTES = 5
BURST_FIGURES = ("burst_ms", "burst_outside_us", "burst_steps", "burst_final_code", "tx_s_per_j", "ldo_code", "ldo_dbm",
                 "ldo_burst_ms", "ldo_tx_s_per_j", "tx_ratio")


class ModelError(RuntimeError):
    pass


def table(corner, includes, vdd, temp):
    """Open-loop table at one store voltage and temperature, as a fit.Table."""
    slot = SLOT_NS * 1e-9
    settle = SETTLE_NS * 1e-9
    stop = settle + 8 * slot
    codes = loop.TABLE_CODES.format(code=f"{SLOT_NS}n", first_edge=f"{settle + slot}", second_edge=f"{settle + 2 * slot}",
                                    third_edge=f"{settle + 4 * slot}")
    currents = " ".join(f"i({source})" for source in bench.SUPPLIES.values())
    deck = loop.TRIM.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, includes=includes,
                            step=loop.STEP, vdd=vdd, vdig="{vdig}", temp=temp, pd_start=0, pd_edge="1n",
                            pd_after="2n", pd_end=0, purpose=f"eight codes in open loop at {vdd:g} V and {temp:g} C",
                            clock=loop.LOOP_CLOCK, codes=codes, comparator=loop.NO_COMPARATOR, iref=f"{IREF}",
                            saves=f"v(sec_p) v(sec_n) v(det) v(ref) {currents}", stop=f"{stop}")
    name = f"table_{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")
    raw = corner.folder / f"{name}.raw"
    loop.simulate(deck, corner.folder, name, minutes=30, raw=raw)
    waves = rawfile.read(raw)
    t, v_load = waves["time"], waves["v(sec_p)"] - waves["v(sec_n)"]
    columns = {name: [] for name in ("dbm", "det", "ref", "stage", "chain", "aux")}
    for index in range(8):
        end = settle + (index + 1) * slot
        window = (end - loop._whole_periods(loop.READ_POWER_NS * 1e-9), end)
        columns["dbm"].append(float(measure.dbm(measure.power(t, v_load, loop.R_LOAD, *window))))
        columns["det"].append(measure.mean(t, waves["v(det)"], end - loop.READ_DET_NS * 1e-9, end))
        columns["ref"].append(measure.mean(t, waves["v(ref)"], end - loop.READ_DET_NS * 1e-9, end))
        drawn = {share: -measure.mean(t, waves[f"i({source})"], *window) for share, source in bench.SUPPLIES.items()}
        columns["stage"].append(drawn["stage"])
        columns["chain"].append(drawn["drv"] + drawn["dig"])
        columns["aux"].append(drawn["aux"])
    return fit.Table(np.arange(8), np.full(8, vdd), **columns)


def comparator_deck(corner, deck, **params):
    """A comparator bench deck of the project, with the corner's models and netlist in place of its own includes."""
    text = (bench.ROOT / deck).read_text()
    text = re.sub(r"(?m)^\.include \.\./spice/gigtune_cmp\.spice$", f'.include "{corner.header}"\n.include "{corner.netlist}"', text)
    text = re.sub(r"(?m)^\.param vdd=\S+ vdig=\S+\n", "", text)
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value:.6g}", text)
        if count != 1:
            raise ModelError(f"{deck} sets no {name} to replace")
    return text


def comparator(corner, common_mode):
    """Offset (V) and input-referred preamp noise (V rms) of the comparator at the detector's trip level."""
    decide = bench.values(bench.run(comparator_deck(corner, "benches/cmp_decide.sp", vcm=common_mode),
                                    corner.folder, "cmp_offset", minutes=10))
    noise = bench.values(bench.run(comparator_deck(corner, "benches/cmp_noise.sp", vcm=common_mode),
                                   corner.folder, "cmp_noise", minutes=10))
    try:
        return decide["vos_mv"] * 1e-3, noise["vn_in_uv"] * 1e-6
    except KeyError as error:
        raise ModelError(f"the comparator runs printed no {error}") from None


def defparams(law, law_paths, model, model_path):
    """Icarus defparam lines that give each instance of the law, and the model, the fitted values."""
    lines = ["// fitted model parameters, written by the model bench", "module gigtune_fit;"]
    for path in law_paths:
        for name, value in law.items():
            lines.append(f"  defparam {path}.{name} = {float(value):.12g};")
    for name, value in model.items():
        lines.append(f"  defparam {model_path}.{name} = {float(value):.12g};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


LAW_INSTANCES = ("gigtune_model_tb.table_law", "gigtune_model_tb.model.law", "gigtune_model_tb.ldo.law")
MODEL_PARAMS = ("TRIM_DET_ZERO", "TRIM_DET_GAIN", "TRIM_REF", "CMP_OFFSET", "CMP_NOISE")


def run_model(corner, params, vdd):
    """Compile and run the model bench in Icarus; return the model's power table, the burst figures and its trace."""
    law = {name: value for name, value in params.items() if name not in MODEL_PARAMS}
    model = {name: params[name] for name in MODEL_PARAMS}
    (corner.folder / "gigtune_fit.sv").write_text(defparams(law, LAW_INSTANCES, model, "gigtune_model_tb.model"))
    image = corner.folder / "gigtune_model_tb.vvp"
    sources = [str(bench.ROOT / path) for path in MODEL_SOURCES] + [str(corner.folder / "gigtune_fit.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {build.stderr.strip()[:400]}")
    try:
        done = subprocess.run(["vvp", "-n", str(image), f"+vdd={vdd:g}"], cwd=corner.folder, capture_output=True,
                              text=True, timeout=ICARUS_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {ICARUS_MINUTES} minutes") from None
    (corner.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", done.stdout + done.stderr):
        raise ModelError(f"the model run failed, see {corner.folder / 'model.log'}")
    return parse_model(done.stdout)


def write_csv(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


TRACE_COLUMNS = ("time_us", "vstore", "code", "pout_dbm", "istore", "ldo_vstore", "ldo_dbm", "ldo_istore")


def parse_model(text):
    """The model's power table (dBm, codes 0 to 7), its burst figures and the burst's trace from its log."""
    table_dbm = {}
    for code, value in re.findall(r"(?m)^model_dbm (\d) = (\S+)$", text):
        table_dbm[int(code)] = float(value)
    if sorted(table_dbm) != list(range(8)):
        raise ModelError("the model printed no power for every code")
    figures = {}
    for name in BURST_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise ModelError(f"the model printed {name} {len(found)} times")
        figures[name] = float(found[0])
    trace = np.array([[float(value) for value in line.split()[1:]] for line in re.findall(r"(?m)^trace .*$", text)])
    if trace.ndim != 2 or trace.shape[0] < 2 or trace.shape[1] != len(TRACE_COLUMNS):
        raise ModelError("the model printed no burst trace")
    return np.array([table_dbm[code] for code in range(8)]), figures, trace


def main():
    corner = bench.Corner()
    # the core's parents only: the tables hold no logic
    includes = bench.includes(bench.PARENTS[:2] + bench.BENCH_PARTS)
    if not any(np.isclose(corner.vdd, SUPPLIES)):
        raise ModelError(f"the corner's supply {corner.vdd:g} V is none of the table supplies")

    # The tables run side by side, one ngspice thread each, since the model's runs come last among the
    # rows and would otherwise keep CI waiting on one core after the loop points.
    points = [(vdd, corner.temp) for vdd in SUPPLIES]
    if corner.temp != TRIM_TEMP:
        points.append((TRIM_VDD, TRIM_TEMP))
    with futures.ThreadPoolExecutor(max_workers=min(len(points), os.cpu_count() or 1)) as pool:
        found = list(pool.map(lambda point: table(corner, includes, *point), points))
    tables = found[:len(SUPPLIES)]
    production = found[-1] if corner.temp != TRIM_TEMP else tables[SUPPLIES.index(TRIM_VDD)]
    everything = fit.Table(*(np.concatenate([getattr(part, name) for part in tables])
                             for name in fit.Table.__dataclass_fields__))
    columns = ("vdd", "codes", "dbm", "det", "ref", "stage", "chain", "aux")
    for vdd, code, dbm, det, ref, stage, chain, aux in zip(*(getattr(everything, name) for name in columns)):
        print(f"table {vdd:g} V code {code:03b}: {dbm:6.2f} dBm  det {det:.4f} V  ref {ref:.4f} V  "
              f"store {1e3 * (stage + chain + aux):.2f} mA")
    checked = everything.at(corner.vdd)
    fitted = fit.fit(everything.without(corner.vdd))
    params = fitted.params | fit.fit_trim(production)

    # the comparator's common mode at the trip, at the corner
    trip_det = float(fit.detector(1e-3 * 10 ** (loop.TRIP_DBM / 10), corner.vdd, params))
    offset, noise = comparator(corner, trip_det)
    print(f"comparator at {trip_det:.4f} V: offset {offset * 1e3:.3f} mV, noise {noise * 1e6:.1f} uV rms")
    params |= {"CMP_OFFSET": offset, "CMP_NOISE": noise}

    model_dbm, burst, trace = run_model(corner, params, corner.vdd)
    for code in range(8):
        print(f"code {code:03b} at {corner.vdd:g} V: transistors {checked.dbm[code]:6.2f} dBm, model {model_dbm[code]:6.2f} dBm")

    # The fit and the burst stay in the run folder, for the datasheet's curves.
    (corner.folder / "fit.json").write_text(json.dumps({"params": params, "fit_residual_db": list(fitted.residual_db)},
                                                       indent=1))
    write_csv(corner.folder / "tables.csv", ("vdd", "code", "dbm", "det", "istore", "model_dbm"),
              zip(everything.vdd, everything.codes, everything.dbm, everything.det,
                  everything.stage + everything.chain + everything.aux,
                  fit.power_dbm(everything.codes, everything.vdd, params)))
    write_csv(corner.folder / "burst.csv", TRACE_COLUMNS, trace)

    bench.report({
        "err_db": fit.largest_difference_db(model_dbm, checked.dbm),
        "fit_residual_db": float(np.max(np.abs(fitted.residual_db))),
        "step_err_lsb": fit.step_error_lsb(params),
        "c_fixed_ff": params["C_FIXED"] * 1e15,
        "c_bit0_ff": params["C_BIT0"] * 1e15,
        "c_bit1_ff": params["C_BIT1"] * 1e15,
        "c_bit2_ff": params["C_BIT2"] * 1e15,
        "tau_fixed_ps": params["TAU_FIXED"] * 1e12,
        "tau_unit_ps": params["TAU_UNIT"] * 1e12,
        "cmp_offset_mv": round(offset * 1e3, 4) + 0.0,
        "cmp_noise_uv": noise * 1e6,
        **burst,
    })


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, rawfile.RawError, fit.FitError, ModelError, KeyError) as error:
        print(f"model bench: {error!r}", file=sys.stderr)
        sys.exit(1)
