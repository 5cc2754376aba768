"""Stress bench: the largest voltage between any two terminals of any core device, over all eight codes."""

import sys

from gigtune import bench, measure, netlist

CODE_NS = 20
CORE_NETS = ("rfin_p rfin_n en0 en1 en2 pd iref vdig vdig_drv vstore_pa vstore_aux 0 pri_p pri_n det ref ibc").split()

DECK = """* gigtune core stress, eight codes in open loop
.include "{header}"
.include "{netlist}"
{includes}
.param f0=2.45e9 tcode={code_ns}n vsup={{vdd}} vrail={{vdig}}

{sources}

* codes 000 to 111, one per slot
ven0 en0_s 0 pulse(0 {{vdig}} {{tcode}} 1n 1n {{tcode-1n}} {{2*tcode}})
ven1 en1_s 0 pulse(0 {{vdig}} {{2*tcode}} 1n 1n {{2*tcode-1n}} {{4*tcode}})
ven2 en2_s 0 pulse(0 {{vdig}} {{4*tcode}} 1n 1n {{4*tcode-1n}} {{8*tcode}})
ren0 en0_s en0 1k
ren1 en1_s en1 1k
ren2 en2_s en2 1k
vpd pd_s 0 0
rpd pd_s pd 1k
iiref 0 iref 10u
rshunt iref 0 1meg

xcore {core_nets} gigtune_core
xibc vdig ibc vdig vdig sg13_lv_pmos w=10u l=0.5u ng=2
xload pri_p pri_n sec_p sec_n gigtune_xfmr

{saves}
.tran 10p {{8*tcode}}
{measures}
.end
"""


def _save_lines(nodes, per_line=8):
    """The saved nodes, eight to a line, so that the deck stays readable."""
    return "\n".join(".save " + " ".join(f"v({node})" for node in nodes[start:start + per_line])
                     for start in range(0, len(nodes), per_line))


def main():
    corner = bench.Corner()
    text = corner.netlist.read_text() + "".join((bench.ROOT / path).read_text() for path in bench.PARENTS[:2])
    devices = netlist.flatten(text, "gigtune_core", "xcore", list(CORE_NETS))
    pairs = sorted({tuple(sorted((a, b))) for nodes in devices.values() for i, a in enumerate(nodes) for b in nodes[i + 1:] if a != b})
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    # ngspice's .meas takes no difference of two nodes and allows only 99 par() calls, so the
    # extremes are taken in the control block.
    measures = [".control", "run"]
    for index, (a, b) in enumerate(pairs):
        across = f"v({b})" if a == "0" else f"v({a})-v({b})" if b != "0" else f"v({a})"
        measures.append(f"let hi{index} = vecmax({across})\nlet lo{index} = vecmin({across})\nprint hi{index} lo{index}")
    measures.append(".endc")
    deck = DECK.format(sources=bench.SOURCES, header=corner.header, netlist=corner.netlist, code_ns=CODE_NS,
                       includes=bench.includes(bench.PARENTS[:2] + bench.BENCH_PARTS),
                       core_nets=" ".join(CORE_NETS), saves=_save_lines(nodes),
                       measures="\n".join(measures))
    found = bench.values(bench.run(deck, corner.folder, "stress", minutes=20))
    spans = {pair: (found.get(f"hi{index}"), found.get(f"lo{index}")) for index, pair in enumerate(pairs)}
    worst = measure.worst_span(spans)
    holders = [name for name, nodes in devices.items() if set(worst[1]) <= set(nodes)]
    print(f"worst pair: {worst[1][0]} to {worst[1][1]} on {', '.join(holders[:4])}")
    bench.report({"vmax_v": worst[0], "devices": len(devices)})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"stress bench: {error}", file=sys.stderr)
        sys.exit(1)
