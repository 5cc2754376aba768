"""What the command benches share: the sign-off environment, deck assembly and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["spice/gigtune_tmn.spice", "spice/gigtune_core.spice", "spice/gigtune.spice", "spice/gigtune_logic.spice"]
BENCH_PARTS = ["benches/gigtune_xfmr.spice"]


# Supply pins, rails and carrier as the macro's benches feed them; vsup and vrail are deck parameters.
SOURCES = """* store pins and the 1.2 V rails, one source each so that every share reads alone
* Each pin comes through 1 nH of bond wire and 0.2 ohm of store resistance.
vspa vspa_s 0 {vsup}
lspa vspa_s vspa_w 1n
rspa vspa_w vstore_pa 0.2
vsaux vsaux_s 0 {vsup}
lsaux vsaux_s vsaux_w 1n
rsaux vsaux_w vstore_aux 0.2
vdig vdig_s 0 {vrail}
ldig vdig_s vdig_w 1n
rdig vdig_w vdig 0.2
vddrv vddrv_s 0 {vrail}
lddrv vddrv_s vddrv_w 1n
rddrv vddrv_w vdig_drv 0.2

* carrier from the LO buffer on the 1.2 V rail, 32 ps from 10 to 90 %
* A smooth square wave rather than a pulse source: a pulse puts four breakpoints in every
* carrier period, and after each one ngspice restarts at first order with a tenth of the gap,
* which cost a fifth of the run time for the same power within 0.02 dB. P starts low and N high,
* so the operating point finds the inputs at the rails (from mid-rail, drv_edges stopped at ff
* on a too-small step).
brfp rfp_s 0 v={vrail/2*(1-tanh(4.5*cos(2*pi*f0*time)))}
brfn rfn_s 0 v={vrail/2*(1+tanh(4.5*cos(2*pi*f0*time)))}
rrfp rfp_s rfin_p 50
rrfn rfn_s rfin_n 50
"""

# Store shares of the efficiency: the 1.2 V rails are made from the store by the patch's own
# regulator, so their current is counted at the store voltage.
SUPPLIES = {"stage": "vspa", "aux": "vsaux", "dig": "vdig", "drv": "vddrv"}


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner point that signoff hands a command bench, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdig = float(environ["SIGNOFF_VDIG"])
        except KeyError as error:
            raise BenchError(f"run by signoff: {error} is not set") from None
        except ValueError as error:
            raise BenchError(f"a corner value is not a number ({error})") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def includes(paths):
    """The project's own files, read in, so that $ROOT in a d_cosim model line is replaced as well."""
    return "\n".join(f"* {path}\n" + (ROOT / path).read_text() for path in paths)


def with_root(text):
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    return re.sub(r"\$PDK_ROOT\b|\$\{PDK_ROOT\}", os.environ["PDK_ROOT"], text)


def _local_cosim_files(text, folder):
    """ngspice lowers the case of a path in sim_args, and Icarus then finds no file and may hang.
    Each compiled image is linked into the run folder under a lower-case name and given relatively."""

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"{target} is missing: run make rtl")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)("\s*\])', link, text)


def run(deck_text, folder, name, minutes=40, raw=None):
    """Run one deck in batch mode; return the log text. Any ngspice error fails the bench."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(_local_cosim_files(with_root(deck_text), folder))
    try:
        command = ["ngspice", "-b", *(["-r", str(raw)] if raw else []), deck.name]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    trouble = re.findall(r"(?im)^(?:error|fatal).*$|timestep too small.*$|simulation\(s\) aborted.*$|^.*\bfailed\b.*$|"
                         r"^.*mismatched XSPICE/co-simulator.*$", text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(trouble[:3]) or f'exit {done.returncode}'}), see {log}")
    return text


def values(text):
    """Every 'name = number' that ngspice printed, lower-cased names."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[name.lower()] = float(number)
    return found


def report(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
