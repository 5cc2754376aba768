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


@pytest.fixture(scope="module")
def merged():
    return extracted.merge((CASES / "fingers.spice").read_text())


# merging

def test_counts_of_the_known_case(merged):
    _, counts = merged
    assert counts == (9, 4, 14, 9)


def test_nmos_fingers_merge_with_swapped_drain_and_source(merged):
    nodes, model, params = devices(merged[0])["X0"]
    assert (nodes, model) == (["OUT", "GN", "VSS", "VSS"], "sg13_hv_nmos")
    assert params["w"] == pytest.approx(16e-6)
    assert params["ng"] == 4
    assert params["ad"] == pytest.approx(3.04e-12)
    assert params["as"] == pytest.approx(4.24e-12)
    assert params["pd"] == pytest.approx(17.52e-6)
    assert params["ps"] == pytest.approx(26.12e-6)
    assert params["l"] == pytest.approx(0.45e-6)


def test_pmos_fingers_merge_across_a_continuation_line(merged):
    params = devices(merged[0])["X4"][2]
    assert params["w"] == pytest.approx(9e-6)
    assert params["ng"] == 3
    assert params["ad"] == pytest.approx(2.16e-12)
    assert params["as"] == pytest.approx(2.16e-12)
    assert not {"X1", "X2", "X3", "X5", "X6"} & set(devices(merged[0]))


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


def test_merging_twice_changes_nothing(merged):
    again, counts = extracted.merge(merged[0])
    assert again == merged[0]
    assert counts[0] == counts[1] == 4


def test_existing_finger_counts_are_summed():
    text = (".subckt s a g b\nX0 a g b b sg13_lv_nmos w=2u l=0.13u ng=2\n"
            "X1 b g a b sg13_lv_nmos w=3u l=0.13u ng=3\n.ends s\n")
    params = devices(extracted.merge(text)[0])["X0"][2]
    assert (params["w"], params["ng"]) == (pytest.approx(5e-6), 5)


# refusals

def test_a_garbled_transistor_line_fails():
    with pytest.raises(ExtractedError):
        extracted.merge((CASES / "fingers_garbled.spice").read_text())


def test_a_parameter_without_a_value_or_number_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w= l=0.45u\n.ends s\n")
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w=wide l=0.45u\n.ends s\n")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(".subckt s a g b\nX0 a g b b sg13_hv_nmos w=1u l=0.45u\n")


def test_command_line_writes_the_merge_and_prints_counts(tmp_path):
    out = tmp_path / "merged" / "fingers.spice"
    done = subprocess.run([sys.executable, "-m", "gigtune.extracted", str(CASES / "fingers.spice"), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "9 transistors merged into 4" in done.stdout
    assert out.read_text() == extracted.merge((CASES / "fingers.spice").read_text())[0]


@pytest.mark.parametrize("case", ["missing.spice", "fingers_garbled.spice"])
def test_command_line_fails_on_a_missing_or_garbled_netlist(tmp_path, case):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "-m", "gigtune.extracted", str(CASES / case), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not out.exists()
