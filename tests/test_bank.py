import subprocess
import sys
from pathlib import Path

import pytest


def test_bank_post_reads_the_run_log():
    log = Path(__file__).parent / "cases" / "bank_run.txt"
    done = subprocess.run([sys.executable, "-m", "gigtune.bank", str(log)],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["law_err_lsb"]) == pytest.approx(0.2)
    assert float(figures["pn_mismatch_lsb"]) == pytest.approx(0.2)


def test_bank_post_fails_without_its_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gigtune.bank", str(tmp_path / "run.log")],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0


def test_bank_post_fails_on_a_log_without_every_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cap_p_ff_0 = 1000\ncap_n_ff_0 = 1000\nngspice: simulation aborted\n")
    done = subprocess.run([sys.executable, "-m", "gigtune.bank", str(log)],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0
    assert "bank law" in done.stderr
