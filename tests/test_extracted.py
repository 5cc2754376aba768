import subprocess
import sys
from pathlib import Path

import pytest

from gigtune import extracted
from gigtune.extracted import ExtractedError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def devices(text):
    """{name: (nodes, model, {parameter: value})} of every transistor line, continuations joined."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in extracted.MOS_MODELS:
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], words[5], {key: extracted.number(value) for key, value in params.items()})
    return found


def drawn():
    return extracted.by_instance(extracted.read_instances((CASES / "fingers.instances").read_text()))


@pytest.fixture(scope="module")
def merged():
    return extracted.merge((CASES / "fingers.spice").read_text(), drawn())


@pytest.fixture(scope="module")
def folded():
    return extracted.merge((CASES / "fingers.spice").read_text(), extracted.by_finger)


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith(name)]


# by drawn instance

def test_counts_of_the_known_case(merged):
    _, counts = merged
    assert counts == (9, 5, 14, 10)


def test_two_equal_instances_are_one_line_with_m(merged):
    nodes, model, params = devices(merged[0])["X0"]
    assert (nodes, model) == (["OUT", "GN", "VSS", "VSS"], "sg13_hv_nmos")
    assert params["m"] == 2
    assert params["ng"] == 2
    assert params["w"] == pytest.approx(8e-6)
    assert params["ad"] == pytest.approx(3.04e-12 / 2)
    assert params["as"] == pytest.approx(4.24e-12 / 2)
    assert params["pd"] == pytest.approx(17.52e-6 / 2)
    assert params["ps"] == pytest.approx(26.12e-6 / 2)
    assert params["l"] == pytest.approx(0.45e-6)
    assert len(lines_of(merged[0], "X0")) == 1


def test_unequal_instances_are_a_line_each_across_a_continuation(merged):
    found = devices(merged[0])
    pair, single = found["X4_2"][2], found["X4"][2]
    assert (pair["ng"], pair["w"]) == (2, pytest.approx(6e-6))
    assert "ng" not in single and single["w"] == pytest.approx(3e-6)
    assert "m" not in pair and "m" not in single
    assert pair["ad"] + single["ad"] == pytest.approx(2.16e-12)
    assert pair["ad"] == pytest.approx(2 * single["ad"])
    assert not {"X1", "X2", "X3", "X5", "X6"} & set(found)


def test_other_nets_and_other_lengths_stay_apart(merged):
    kept = devices(merged[0])
    assert kept["X7"][0][0] == "TAP" and kept["X7"][2]["w"] == pytest.approx(4e-6)
    assert kept["X8"][2]["l"] == pytest.approx(0.9e-6) and "ng" not in kept["X8"][2]


def test_every_other_line_is_kept_byte_for_byte(merged):
    source = (CASES / "fingers.spice").read_text().splitlines()
    result = merged[0].splitlines()
    untouched = [line for line in source if not line.startswith(("X", "+"))]
    assert [line for line in result if not line.startswith("X")] == untouched
    for name in ("X9", "X10"):
        assert next(line for line in source if line.startswith(name + " ")) in result


def test_an_instance_list_with_other_finger_counts_fails():
    listing = (CASES / "fingers.instances").read_text().replace("GP OUT VSTORE 0.4 1", "GP OUT VSTORE 0.4 2")
    with pytest.raises(ExtractedError, match="fingers extracted"):
        extracted.merge((CASES / "fingers.spice").read_text(),
                        extracted.by_instance(extracted.read_instances(listing)))


def test_a_switch_missing_from_the_instance_list_fails():
    listing = (CASES / "fingers.instances").read_text().replace("sg13_hv_nmos GN TAP VSS 0.45 1\n", "")
    with pytest.raises(ExtractedError, match="no drawn instance"):
        extracted.merge((CASES / "fingers.spice").read_text(),
                        extracted.by_instance(extracted.read_instances(listing)))


def test_an_instance_that_the_extraction_lacks_fails():
    listing = (CASES / "fingers.instances").read_text() + "sg13_hv_pmos GP TAP VSTORE 0.4 3\n"
    with pytest.raises(ExtractedError, match="which the extraction does not"):
        extracted.merge((CASES / "fingers.spice").read_text(),
                        extracted.by_instance(extracted.read_instances(listing)))


@pytest.mark.parametrize("line", ["sg13_hv_nmos GN OUT VSS 0.45", "sg13_hv_nmos GN OUT VSS 0.45 two",
                                  "sg13_hv_nmos GN OUT VSS long 2", "nokit_nmos GN OUT VSS 0.45 2",
                                  "sg13_hv_nmos GN OUT VSS 0.45 0"])
def test_a_garbled_instance_line_fails(line):
    with pytest.raises(ExtractedError, match="instance list line 1"):
        extracted.read_instances(line + "\n")


def test_an_empty_instance_list_fails():
    with pytest.raises(ExtractedError, match="empty"):
        extracted.read_instances("# nothing placed\n")


# finger by finger

def test_fingers_fold_into_one_line_with_m_for_each_finger(folded):
    text, counts = folded
    assert counts == (9, 4, 14, 9)
    params = devices(text)["X0"][2]
    assert (params["m"], params["w"]) == (4, pytest.approx(4e-6))
    assert "ng" not in params
    assert params["ad"] == pytest.approx(3.04e-12 / 4)
    assert params["ps"] == pytest.approx(26.12e-6 / 4)
    assert devices(text)["X4"][2]["m"] == 3


def test_existing_finger_counts_are_summed():
    text = (".subckt s a g b\nX0 a g b b sg13_lv_nmos w=2u l=0.13u ng=2\n"
            "X1 b g a b sg13_lv_nmos w=3u l=0.13u ng=3\n.ends s\n")
    params = devices(extracted.merge(text, extracted.by_finger)[0])["X0"][2]
    assert (params["w"], params["m"]) == (pytest.approx(1e-6), 5)


# refusals

def test_a_garbled_transistor_line_fails():
    with pytest.raises(ExtractedError):
        extracted.merge((CASES / "fingers_garbled.spice").read_text(), extracted.by_finger)


def test_a_parameter_without_a_value_or_number_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w= l=0.45u\n.ends s\n", extracted.by_finger)
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w=wide l=0.45u\n.ends s\n", extracted.by_finger)


def test_a_netlist_that_already_holds_m_fails():
    with pytest.raises(ExtractedError, match="m is given"):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w=1u l=0.45u m=2\n.ends s\n", extracted.by_finger)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w=1u l=0.45u\n", extracted.by_finger)


def test_command_line_writes_both_foldings_and_prints_counts(tmp_path):
    out = tmp_path / "merged" / "fingers.spice"
    done = subprocess.run([sys.executable, "-m", "gigtune.extracted", str(CASES / "fingers.spice"), str(out),
                           "--instances", str(CASES / "fingers.instances")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "9 transistors folded by drawn instances into 5 device lines" in done.stdout
    assert out.read_text() == extracted.merge((CASES / "fingers.spice").read_text(), drawn())[0]
    out = tmp_path / "fingers" / "fingers.spice"
    done = subprocess.run([sys.executable, "-m", "gigtune.extracted", str(CASES / "fingers.spice"), str(out),
                           "--fingers"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "9 transistors folded by fingers into 4 device lines" in done.stdout


@pytest.mark.parametrize("case, extra", [("missing.spice", ["--fingers"]), ("fingers_garbled.spice", ["--fingers"]),
                                         ("fingers.spice", ["--instances", "missing.instances"]),
                                         ("fingers.spice", []), ("fingers.spice", ["--instances"])])
def test_command_line_fails_on_a_missing_or_garbled_input(tmp_path, case, extra):
    out = tmp_path / "out.spice"
    extra = [str(CASES / word) if word.endswith(".instances") else word for word in extra]
    done = subprocess.run([sys.executable, "-m", "gigtune.extracted", str(CASES / case), str(out), *extra],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not out.exists()
