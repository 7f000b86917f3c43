import math

import numpy as np
import pytest

from curves import GarbledTable, read_table, write_table

COLUMNS = ("phase_deg", "r", "c", "frequency_hz", "nf_db")


def test_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "nf_sweeps.csv"
    write_table(path, COLUMNS, [(45, 12, -9, 1.2e9, 4.3), (315, -3, 31, 1.25e9, 5.012345678)])
    table = read_table(path, COLUMNS)
    assert list(table["r"]) == [12, -3] and list(table["c"]) == [-9, 31]
    assert table["frequency_hz"][1] == 1.25e9
    assert table["nf_db"][1] == pytest.approx(5.012345678, abs=1e-8)
    assert path.read_text().splitlines()[1] == "45,12,-9,1.2e+09,4.3"


def test_half_megahertz_steps_stay_apart(tmp_path):
    path = tmp_path / "cancel_sweeps.csv"
    hz = np.linspace(1.05e9, 1.15e9, 201)
    write_table(path, ("frequency_hz",), [(value,) for value in hz])
    assert np.array_equal(read_table(path, ("frequency_hz",))["frequency_hz"], hz)


def test_missing_file_fails(tmp_path):
    with pytest.raises(GarbledTable, match="no such file"):
        read_table(tmp_path / "nf_sweeps.csv", COLUMNS)


@pytest.mark.parametrize("text", [
    "",
    "phase_deg,r,c,frequency_hz,nf_db\n",
    "phase_deg,r,c,nf_db,frequency_hz\n45,1,2,4.3,1.2e9\n",
    "phase_deg,r,c,frequency_hz,nf_db\n45,1,2,1.2e9\n",
    "phase_deg,r,c,frequency_hz,nf_db\n45,1,2,1.2e9,4.3,0\n",
    "phase_deg,r,c,frequency_hz,nf_db\n45,1,2,1.2e9,abc\n",
    "phase_deg,r,c,frequency_hz,nf_db\n45,1,2,1.2e9,nan\n",
    "phase_deg,r,c,frequency_hz,nf_db\n45,1,2,1.2e9,-inf\n",
], ids=["empty", "header_only", "columns_swapped", "short_row", "long_row", "word", "nan", "infinite"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "nf_sweeps.csv"
    path.write_text(text)
    with pytest.raises(GarbledTable):
        read_table(path, COLUMNS)


@pytest.mark.parametrize("rows", [[], [(45, 1, 2, 1.2e9)], [(45, 1, 2, 1.2e9, math.nan)], [(45, 1, 2, 1.2e9, "4.3")]],
                         ids=["no_rows", "short_row", "nan", "text"])
def test_writing_a_bad_row_fails(tmp_path, rows):
    with pytest.raises(GarbledTable):
        write_table(tmp_path / "nf_sweeps.csv", COLUMNS, rows)
