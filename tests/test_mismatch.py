import pytest

from begif import mismatch

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_summary_of_known_samples(tmp_path):
    path = table(tmp_path, [
        "supply_rejection,tt sample 1,35.0,dB,schematic\n",
        "supply_rejection,tt sample 2,28.5,dB,schematic\n",
        "startup,tt,12.0,mV,schematic\n",
        "supply_rejection,tt sample 3,41.0,dB,schematic\n",
        "supply_rejection,tt sample 4,29.9,dB,schematic\n",
    ])
    result = mismatch.summary(mismatch.samples(path))
    assert result == {"samples": 4, "worst_db": 28.5, "worst_sample": 2,
                      "median_db": pytest.approx(32.45), "under_limit": 2}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_either_order(tmp_path, order):
    values = {1: 31.0, 2: 24.0}
    path = table(tmp_path, [f"supply_rejection,tt sample {n},{values[n]},dB,x\n" for n in order])
    assert mismatch.summary(mismatch.samples(path))["worst_sample"] == 2


def test_missing_row_fails(tmp_path, capsys):
    path = table(tmp_path, ["startup,tt,12.0,mV,schematic\n"])
    assert mismatch.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert mismatch.main([str(tmp_path / "values.csv")]) == 1


def test_garbled_value_fails(tmp_path):
    path = table(tmp_path, ["supply_rejection,tt sample 1,n/a,dB,schematic\n"])
    assert mismatch.main([str(path)]) == 1
