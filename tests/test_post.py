import math

import numpy as np
import pytest

from begif import post
from tables import write_wrdata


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
    time = np.linspace(0, 16e-6, 16001)
    output = 0.05 * 10 ** (-1.5 / 20) * np.sin(2 * np.pi * 10.7e6 * time)
    write_wrdata(folder / "tone.txt", {"time": time, "v(outp)": 0.9 + output / 2,
                                      "v(outn)": 0.9 - output / 2})
    [(name, value)] = figures(capsys, "tone")
    assert name == "gain_db"
    assert value == pytest.approx(-1.5, abs=0.01)


def test_range(folder, capsys):
    frequency = np.logspace(math.log10(5e6), math.log10(22e6), 130)
    for code, centre in ((0, 14e6), (23, 10.7e6), (63, 7e6)):
        response = cascade(frequency, centre)
        write_wrdata(folder / f"range_{code}.txt",
                    {"frequency": frequency, "v(outp)": response / 2, "v(outn)": -response / 2})
    values = dict(figures(capsys, "range"))
    assert values["f0_code23_mhz"] == pytest.approx(10.7, rel=1e-3)
    assert values["up_pct"] == pytest.approx(100 * (14 / 10.7 - 1), abs=0.2)
    assert values["down_pct"] == pytest.approx(100 * (1 - 7 / 10.7), abs=0.2)


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tone"]) == 1


# supply rejection

SIGNAL_FREQUENCY = np.linspace(8e6, 14e6, 121)
RIPPLE_FREQUENCY = np.linspace(10.6e6, 10.8e6, 5)


def write_psrr(folder, fault=None):
    frequency = SIGNAL_FREQUENCY
    if fault == "coarse sweep":
        frequency = np.linspace(8e6, 14e6, 31)
    elif fault == "short sweep":
        frequency = np.linspace(9e6, 14e6, 101)
    vcm = np.full(frequency.size, 3e-5 + 1e-5j)

    signal = 0.9 * cascade(frequency, 10.7e6)
    supply = np.full(frequency.size, 1e-3 if fault == "ripple in signal run" else 0, complex)
    op_outn = np.full(frequency.size, 1.05)
    if fault == "op varies":
        op_outn[7] = 1.04
    write_wrdata(folder / "psrr_signal.txt", {
        "frequency": frequency, "v(outp)": signal / 2, "v(outn)": -signal / 2,
        "v(bb)": supply, "v(sp)": vcm + 0.5, "v(sn)": vcm - 0.5, "v(vcm)": vcm,
        "op_outp": np.full(frequency.size, 1.062), "op_outn": op_outn})

    frequency = RIPPLE_FREQUENCY
    if fault == "short ripple sweep":
        frequency = np.linspace(10.65e6, 10.8e6, 4)
    common = 0.07 - 0.03j
    ripple = 0.01 * np.exp(1j * frequency / 1e6) * (fault != "no ripple")
    vcm = np.full(frequency.size, 0.19 + 0.006j)
    inp = vcm + (0.5 if fault == "signal in ripple run" else 0)
    write_wrdata(folder / "psrr_ripple.txt", {
        "frequency": frequency, "v(outp)": common + ripple / 2, "v(outn)": common - ripple / 2,
        "v(bb)": np.ones(frequency.size, complex), "v(sp)": inp, "v(sn)": vcm, "v(vcm)": vcm})


def test_psrr(folder, capsys):
    write_psrr(folder)
    lines = figures(capsys, "psrr")
    assert [name for name, _ in lines] == ["psrr_db", "offset_mv", "f0_mhz"]
    values = dict(lines)
    assert values["psrr_db"] == pytest.approx(20 * math.log10(0.9 / 0.01), abs=1e-3)
    assert values["offset_mv"] == pytest.approx(12, abs=1e-6)
    assert values["f0_mhz"] == pytest.approx(10.7, rel=1e-3)


def test_psrr_ripple_between_points(folder, capsys):
    write_psrr(folder)
    frequency = np.linspace(10.575e6, 10.825e6, 6)
    ripple = 0.01 + 0.002 * (frequency - 10.7e6) / 1e6
    write_wrdata(folder / "psrr_ripple.txt", {
        "frequency": frequency, "v(outp)": ripple / 2 + 0j, "v(outn)": -ripple / 2 + 0j,
        "v(bb)": np.ones(frequency.size, complex), "v(sp)": np.zeros(frequency.size, complex),
        "v(sn)": np.zeros(frequency.size, complex), "v(vcm)": np.zeros(frequency.size, complex)})
    values = dict(figures(capsys, "psrr"))
    assert values["psrr_db"] == pytest.approx(20 * math.log10(0.9 / 0.01), abs=1e-3)


@pytest.mark.parametrize("fault", ["missing signal", "missing ripple", "garbled", "empty",
                                   "ripple in signal run", "signal in ripple run", "no ripple",
                                   "coarse sweep", "short sweep", "short ripple sweep",
                                   "op varies"])
def test_psrr_fails_on_bad_run(folder, capsys, fault):
    write_psrr(folder, fault)
    if fault == "missing signal":
        (folder / "psrr_signal.txt").unlink()
    elif fault == "missing ripple":
        (folder / "psrr_ripple.txt").unlink()
    elif fault == "garbled":
        path = folder / "psrr_ripple.txt"
        path.write_text(path.read_text().replace("e-02", "e-0z", 1))
    elif fault == "empty":
        (folder / "psrr_signal.txt").write_text("")
    assert post.main(["psrr"]) == 1
    assert capsys.readouterr().out == ""
