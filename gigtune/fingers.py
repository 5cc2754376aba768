"""Open-loop bench with the drawn blocks finger by finger: benches/openloop.sp as it stands, with the
stage and the bank taken from build/fingers (each switch one line with m for its fingers) in place of
their drawn generator instances, which every other bench simulates."""

import re
import sys

from gigtune import bench

DECK = "benches/openloop.sp"
DRAWN = ("gigtune_pa", "gigtune_bank")
FIGURES = ("p000_dbm", "p001_dbm", "p010_dbm", "p011_dbm", "p100_dbm", "p101_dbm", "p110_dbm", "p111_dbm",
           "range_db", "step_max_db")


def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist, which must hold exactly one."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} subcircuits {name} where one was expected")
    return found[0]


def with_fingers(netlist, folder):
    """The sign-off netlist with each drawn block replaced by its netlist finger by finger."""
    for name in DRAWN:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise bench.BenchError(f"{path} is missing: run make netlists")
        drawn = subcircuit(netlist, name)
        netlist = netlist.replace(drawn, subcircuit(path.read_text(), name).rstrip("\n") + "\n")
    return netlist


def deck(text, header, netlist):
    """The open-loop deck with the corner's header and netlist in place of its own includes and supplies."""
    leaves = [line for line in text.splitlines() if re.match(r"\.include \.\./spice/\S+\.spice$", line)]
    parents = [line for line in leaves if line.split("/")[-1][:-len(".spice")] in ("gigtune_tmn", "gigtune_core")]
    cells = [line for line in leaves if line not in parents]
    if not cells or len(parents) != 2 or ".include gigtune_xfmr.spice" not in text.splitlines():
        raise bench.BenchError(f"{DECK} does not include its cells, parents and transformer as expected")
    text, count = re.subn(r"(?m)^\.param vdd=\S+ vdig=\S+\n", "", text)
    if count != 1:
        raise bench.BenchError(f"{DECK} sets vdd and vdig on no single line")
    text = text.replace(cells[0], f'.include "{header}"\n.include "{netlist}"')
    for line in cells[1:]:
        text = text.replace(line + "\n", "")
    parts = [path.split(" ", 1)[1].replace("../", "") for path in parents] + bench.BENCH_PARTS
    text = text.replace(parents[0], bench.includes(parts))
    text = text.replace(parents[1] + "\n", "").replace(".include gigtune_xfmr.spice\n", "")
    return text


def main():
    corner = bench.Corner()
    netlist = corner.folder / "fingers_netlist.spice"
    netlist.write_text(with_fingers(corner.netlist.read_text(), bench.ROOT / "build" / "fingers"))
    found = bench.values(bench.run(deck((bench.ROOT / DECK).read_text(), corner.header, netlist),
                                   corner.folder, "openloop_fingers", minutes=40))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise bench.BenchError(f"the deck printed no {', '.join(missing)}")
    bench.report({name: found[name] for name in FIGURES})


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        print(f"fingers bench: {error}", file=sys.stderr)
        sys.exit(1)
