import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gigtune import flow

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def lay_out(work, slow="flow_slack_hold_first.txt", fast="flow_slack_setup_first.txt"):
    """A work folder as flow/run.sh leaves it."""
    log = work / flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.txt", log)
    shutil.copy(CASES / slow, work / "slack_slow.txt")
    shutil.copy(CASES / fast, work / "slack_fast.txt")
    return work


def run(work):
    return subprocess.run([sys.executable, "-m", "gigtune.flow", str(work)],
                          cwd=ROOT, capture_output=True, text=True)


# route log

def test_violations_take_the_last_pass_and_the_last_antenna_check():
    assert flow.violations(case("flow_route.txt")) == 3


def test_a_clean_route_counts_zero():
    text = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.violations(text) == 0


@pytest.mark.parametrize("line", ["Number of violations", "ANT-0002"])
def test_a_route_log_without_a_count_fails(line):
    text = "".join(row for row in case("flow_route.txt").splitlines(True) if line not in row)
    with pytest.raises(flow.FlowError):
        flow.violations(text)


# slack reports

@pytest.mark.parametrize("name, worst", [("flow_slack_setup_first.txt", 0.1274),
                                         ("flow_slack_hold_first.txt", -0.4123)])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_worse_of_setup_and_hold_in_either_order(name, worst, reverse):
    lines = case(name).splitlines()
    if reverse:
        lines = lines[:-2] + lines[-2:][::-1]
    assert flow.worst_slack("\n".join(lines)) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("text", [
    "worst slack max 2.3754\n",
    "worst slack min 0.1274\n",
    "worst slack max 2.37.54\nworst slack min 0.1274\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 2.3754\nworst slack max 1.0\nworst slack min 0.1274\n",
    "Error: constraint.sdc line 12, unknown port 'cmp'.\nworst slack max 2.3754\nworst slack min 0.1274\n",
    "",
])
def test_a_garbled_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


# whole command

def test_the_figures_of_a_run(tmp_path):
    done = run(lay_out(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"violations", "slack_slow_ns", "slack_fast_ns"}
    assert float(figures["violations"]) == 3
    assert float(figures["slack_slow_ns"]) == pytest.approx(-0.4123)
    assert float(figures["slack_fast_ns"]) == pytest.approx(0.1274)


@pytest.mark.parametrize("missing", ["slack_slow.txt", "slack_fast.txt", flow.ROUTE_LOG])
def test_a_missing_report_fails(tmp_path, missing):
    (lay_out(tmp_path) / missing).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "flow:" in done.stderr
    assert done.stdout == ""


def test_a_garbled_report_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "slack_fast.txt").write_text("worst slack max 2.8711\nworst slack mi")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "flow:" in done.stderr
