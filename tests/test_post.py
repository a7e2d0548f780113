import math

import numpy as np
import pytest

from begif import post


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


def cascade(frequency, centre):
    s = 1j * frequency / centre
    return ((s / 8) / (s * s + s / 8 + 1)) ** 2


def figures(capsys, kind):
    assert post.main([kind]) == 0
    lines = capsys.readouterr().out.splitlines()
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_tone(folder, capsys):
    time = np.linspace(0, 15e-6, 15001)
    output = 0.05 * 10 ** (-1.5 / 20) * np.sin(2 * np.pi * 10.7e6 * time)
    write_table(folder / "tone.txt", {"time": time, "v(outp)": 0.9 + output / 2,
                                      "v(outn)": 0.9 - output / 2})
    [(name, value)] = figures(capsys, "tone")
    assert name == "gain_db"
    assert value == pytest.approx(-1.5, abs=0.01)


def test_range(folder, capsys):
    frequency = np.logspace(math.log10(5e6), math.log10(22e6), 130)
    for code, centre in ((0, 14e6), (23, 10.7e6), (63, 7e6)):
        response = cascade(frequency, centre)
        write_table(folder / f"range_{code}.txt",
                    {"frequency": frequency, "v(outp)": response / 2, "v(outn)": -response / 2})
    values = dict(figures(capsys, "range"))
    assert values["f0_code23_mhz"] == pytest.approx(10.7, rel=1e-3)
    assert values["up_pct"] == pytest.approx(100 * (14 / 10.7 - 1), abs=0.2)
    assert values["down_pct"] == pytest.approx(100 * (1 - 7 / 10.7), abs=0.2)


def loop(frequency, second_pole):
    s = 1j * frequency
    return 300 / ((1 + s / 1e5) * (1 + s / second_pole))


def test_cmfb_prints_every_loop(folder, capsys):
    frequency = np.logspace(2, 10, 401)
    for name, pole in (("cmfb_a.txt", 3e8), ("cmfb_b.txt", 1e7)):
        write_table(folder / name, {"frequency": frequency, "lg": loop(frequency, pole)})
    lines = figures(capsys, "cmfb")
    assert [name for name, _ in lines] == ["pm_deg", "pm_deg"]
    assert lines[0][1] > 80 and 20 < lines[1][1] < 50


@pytest.mark.parametrize("fault", ["no crossing", "unreadable", "none"])
def test_cmfb_fails_on_any_bad_loop(folder, capsys, fault):
    frequency = np.logspace(2, 10, 401)
    if fault != "none":
        write_table(folder / "cmfb_a.txt", {"frequency": frequency, "lg": loop(frequency, 3e8)})
    if fault == "no crossing":
        write_table(folder / "cmfb_b.txt", {"frequency": frequency[:100],
                                           "lg": loop(frequency[:100], 1e7)})
    elif fault == "unreadable":
        (folder / "cmfb_b.txt").write_text(" frequency lg lg\n 1.0e+02 3.0e+02\n")
    assert post.main(["cmfb"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tone"]) == 1
