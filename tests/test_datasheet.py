import numpy as np
import pytest

from gigtune import datasheet


def test_csv_columns(tmp_path):
    path = tmp_path / "burst.csv"
    path.write_text("vstore,pout_dbm\n2.5,11.4\n2.4,11.2\n")
    columns = datasheet.read_csv(path)
    assert columns["vstore"] == pytest.approx(np.array([2.5, 2.4]))
    assert columns["pout_dbm"] == pytest.approx(np.array([11.4, 11.2]))


def test_csv_missing_empty_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_csv(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("vstore,pout_dbm\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_csv(empty)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("vstore,pout_dbm\n2.5,nan-ish\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_csv(garbled)


def test_loop_figures_read_and_refuse(tmp_path):
    folder = tmp_path / "loop" / "ss_vdd_1.5"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("pout_dbm = 12.1179\neff_pct = 11.72\n")
    found = datasheet.loop_figures(tmp_path, "ss", 1.5)
    assert found["pout_dbm"] == pytest.approx(12.1179)
    assert found["eff_pct"] == pytest.approx(11.72)
    (folder / "command.log").write_text("pout_dbm = 12.1179\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_figures(tmp_path, "ss", 1.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_figures(tmp_path, "ff", 2.5)
