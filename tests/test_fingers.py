import pytest

from gigtune import bench, fingers

NETLIST = """* cells
.subckt gigtune_drv a b
X0 a b c d sg13_lv_nmos w=1u l=0.13u
.ends
.subckt gigtune_pa a b
X0 a b c d sg13_hv_nmos w=80u l=0.45u ng=20 m=9
.ends
.subckt gigtune_bank a b
X0 a b c d sg13_hv_pmos w=100u l=0.4u ng=25
.ends
"""


def write_fingers(folder, names=fingers.DRAWN):
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} a b\nX0 a b c d sg13_hv_nmos w=4u l=0.45u m=180\n.ends {name}\n")


def test_both_drawn_blocks_are_swapped_and_the_rest_kept(tmp_path):
    write_fingers(tmp_path)
    text = fingers.with_fingers(NETLIST, tmp_path)
    assert text.count("m=180") == 2
    assert "ng=20 m=9" not in text and "ng=25" not in text
    assert ".subckt gigtune_drv a b\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n" in text


def test_a_missing_finger_netlist_fails(tmp_path):
    write_fingers(tmp_path, ["gigtune_pa"])
    with pytest.raises(bench.BenchError, match="make netlists"):
        fingers.with_fingers(NETLIST, tmp_path)


def test_a_block_found_twice_or_not_at_all_fails(tmp_path):
    write_fingers(tmp_path)
    with pytest.raises(bench.BenchError, match="2 subcircuits gigtune_pa"):
        fingers.with_fingers(NETLIST + NETLIST, tmp_path)
    with pytest.raises(bench.BenchError, match="0 subcircuits gigtune_bank"):
        fingers.with_fingers(NETLIST.replace("gigtune_bank", "gigtune_other"), tmp_path)


def test_the_project_deck_gets_the_corner_header_netlist_and_parents():
    text = fingers.deck((bench.ROOT / fingers.DECK).read_text(), "/run/header.spice", "/run/netlist.spice")
    assert '.include "/run/header.spice"\n.include "/run/netlist.spice"' in text
    assert "../spice/" not in text and ".include gigtune_xfmr.spice" not in text
    assert ".subckt gigtune_tmn" in text and ".subckt gigtune_core" in text and ".subckt gigtune_xfmr" in text
    assert ".param vdd=" not in text
    assert text.index(".subckt gigtune_tmn") < text.index(".subckt gigtune_core") < text.index(".tran")
    assert ".meas tran range_db" in text


def test_a_deck_without_its_supply_line_or_cells_fails():
    text = (bench.ROOT / fingers.DECK).read_text()
    with pytest.raises(bench.BenchError, match="vdd and vdig"):
        fingers.deck(text.replace(".param vdd=2.0 vdig=1.2\n", ""), "h", "n")
    with pytest.raises(bench.BenchError, match="cells, parents and transformer"):
        fingers.deck(text.replace(".include gigtune_xfmr.spice\n", ""), "h", "n")
