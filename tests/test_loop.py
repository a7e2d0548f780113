from pathlib import Path

import numpy as np
import pytest

from begif import loop, trim
from begif.ngspice import Table

ROOT = Path(__file__).resolve().parents[1]

INTEGRATOR = """* integrator as the netlist gives it
.subckt integrator inp inn outp outn vcmo vcmfb vcm vdd vss
xu1 inp inn outp outn vcmfb vdd vss ota
xcm outp outn vcm vcmo vbn vdd vss cmfb
.ends integrator
"""

BIQUAD = """.subckt biquad inp inn outp outn vcm vdd vss
xia bn bp outp outn vcmfa vcmfa vcm vdd vss integrator
xib outp outn bp bn vcmfb vcmfb vcm vdd vss integrator
xgin inp inn outp outn vcmfa vdd vss ota
cwf1 vcmfa vss 10f
.ends biquad
"""

FILTER = """.subckt begif_filter vdd vss inp inn outp outn vcm
xbq1 inp inn mp mn vcm vdd vss biquad
xbq2 mp mn outp
+ outn vcm vdd vss biquad
.ends begif_filter
"""

NETLIST = "netlist.spice"


def write_cells(root, biquad=BIQUAD, integrator=INTEGRATOR):
    for path, text in ((loop.BIQUAD, biquad), (loop.FILTER, FILTER), (NETLIST, integrator)):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)


def test_break_opens_the_wire_between_cmfb_output_and_gates():
    biquad = loop.read_subckt(BIQUAD, "biquad")
    integrator = loop.read_subckt(INTEGRATOR, "integrator")
    broken, gates = loop.break_biquad(biquad, "xia", integrator)

    assert gates == "vcmfa"
    assert broken.name == loop.BROKEN_BIQUAD
    assert broken.ports == biquad.ports
    body = list(broken.body)
    assert "xia bn bp outp outn cmfb_drive vcmfa vcm vdd vss integrator" in body
    assert "xib outp outn bp bn vcmfb vcmfb vcm vdd vss integrator" in body
    assert "xgin inp inn outp outn vcmfa vdd vss ota" in body
    assert body[-2:] == ["vprobe vcmfa cmfb_drive dc 0 ac {probe_v}",
                         "iprobe 0 vcmfa dc 0 ac {probe_i}"]


def test_loop_copies_only_the_biquad_under_test(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq2 node A", "xbq2", "xia")

    assert broken.node == "xdut.xbq2.vcmfa"
    assert broken.probe == "v.xdut.xbq2.vprobe"
    lines = broken.subckts.splitlines()
    assert "xbq1 inp inn mp mn vcm vdd vss biquad" in lines
    assert "xbq2 mp mn outp outn vcm vdd vss biquad_break" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "biquad_break", "begif_filter"]


def test_node_b_probes_its_own_net(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq1 node B", "xbq1", "xib")
    assert broken.node == "xdut.xbq1.vcmfb"
    assert "xib outp outn bp bn cmfb_drive vcmfb vcm vdd vss integrator" in broken.subckts


@pytest.mark.parametrize("biquad, integrator, message", [
    (BIQUAD.replace("xia bn bp outp outn vcmfa vcmfa", "xia bn bp outp outn vcmx vcmfa"), INTEGRATOR,
     "expected one net"),
    (BIQUAD, INTEGRATOR.replace(" vcmo vcmfb vcm", " vcmfb vcm"), "no port vcmo"),
    (BIQUAD, INTEGRATOR.replace(" vcmo vcmfb vcm", " vcmo vcm"), "no port vcmfb"),
    (BIQUAD.replace("cwf1 vcmfa", "cwf1 cmfb_drive"), INTEGRATOR, "already has cmfb_drive"),
    (BIQUAD.replace("xia bn bp outp outn vcmfa vcmfa vcm", "xia bn bp outp outn vcm vcm vcm"),
     INTEGRATOR, "is a port"),
    (BIQUAD.replace("vdd vss integrator\nxib", "vdd vss ota\nxib"), INTEGRATOR, "not a integrator"),
])
def test_break_refuses_an_unexpected_biquad(tmp_path, biquad, integrator, message):
    write_cells(tmp_path, biquad, integrator)
    with pytest.raises(ValueError, match=message):
        loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq1 node A", "xbq1", "xia")


def test_missing_instance_raises(tmp_path):
    write_cells(tmp_path)
    with pytest.raises(ValueError, match="xic"):
        loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq1 node C", "xbq1", "xic")


def test_netlist_without_integrator_raises(tmp_path):
    write_cells(tmp_path, integrator="* leaves\n")
    with pytest.raises(ValueError, match="0 definitions of subckt integrator"):
        loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq1 node A", "xbq1", "xia")


@pytest.mark.parametrize("label, biquad, integrator", loop.LOOPS)
def test_product_cells_break(tmp_path, label, biquad, integrator):
    text = (ROOT / "cells/integrator.spice").read_text()
    (tmp_path / NETLIST).write_text(text)
    broken = loop.broken_loop(ROOT, tmp_path / NETLIST, label, biquad, integrator)
    assert broken.probe == f"v.xdut.{biquad}.vprobe"
    assert f"{integrator} " in broken.subckts


# a unilateral loop: the amplifier drives its output through z_out, the
# gates load it with z_in, so the loop gain is a z_in / (z_in + z_out)
def probe_runs(gain, z_out, z_in):
    ratio = z_out / z_in
    total = 1 + gain + ratio
    voltage_run = (1 / total, -1 / (total * z_in))
    current_run = (z_out / total, (1 + gain) / total)
    return voltage_run, current_run


def test_return_ratio_keeps_both_loadings():
    frequency = np.logspace(3, 9, 7)
    gain = 40 / (1 + 1j * frequency / 1e5)
    z_out = 2e3 / (1 + 1j * frequency / 5e7)
    z_in = 1 / (1j * 2 * np.pi * frequency * 1e-12) + 1e3
    expected = gain * z_in / (z_in + z_out)
    assert loop.return_ratio(*probe_runs(gain, z_out, z_in)) == pytest.approx(expected, rel=1e-9)


def test_return_ratio_is_not_the_unloaded_gain():
    ratio = loop.return_ratio(*probe_runs(np.array([10.0]), np.array([1e3]), np.array([1e3])))
    assert ratio[0] == pytest.approx(5.0)


@pytest.fixture
def setup(tmp_path):
    write_cells(tmp_path)
    (tmp_path / trim.FIXTURE).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / trim.FIXTURE).write_text(".param code=23\n.param order6=0\nxdut vdd 0 inp inn outp outn begif_filter\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    return trim.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)


def test_deck_sets_the_code_and_one_thread(setup):
    broken = loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")
    lines = loop.deck(setup, broken, 63).splitlines()
    assert lines[0] == "begif cmfb loop, bq1 node A at code 63"
    assert ".param code=63" in lines and ".param code=23" not in lines
    assert "set num_threads=1" in lines
    assert ".param probe_v=1 probe_i=0" in lines
    runs = [number for number, line in enumerate(lines) if line == loop.SWEEP]
    assert len(runs) == 2
    between = lines[runs[0]:runs[1]]
    assert "alterparam probe_v=0" in between and "alterparam probe_i=1" in between
    assert "wrdata voltage.txt v(xdut.xbq1.vcmfa) i(v.xdut.xbq1.vprobe)" in between
    assert "wrdata current.txt v(xdut.xbq1.vcmfa) i(v.xdut.xbq1.vprobe)" in lines[runs[1]:]
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert not any(path.endswith("begif_filter.spice") for path in includes)
    assert not any(path.endswith("integrator.spice") for path in includes)
    assert lines[-1] == ".end"


def test_deck_needs_the_default_code(setup):
    (setup.root / trim.FIXTURE).write_text(".param code=20\n")
    broken = loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")
    with pytest.raises(ValueError, match="code=23"):
        loop.deck(setup, broken, 0)


def single_pole(frequency, gain=15, pole=2.5e5):
    return gain / (1 + 1j * frequency / pole)


def fake_run(loop_gain, shift=1.0):
    def run(deck, folder, outputs):
        frequency = np.logspace(3, 9, 241)
        voltage_run, current_run = probe_runs(loop_gain(frequency), np.full(frequency.size, 1e3),
                                              np.full(frequency.size, 1e12))
        tables = {}
        for output, (voltage, current) in zip(outputs, (voltage_run, current_run)):
            table = Table()
            table["frequency"] = frequency if output == outputs[0] else frequency * shift
            table["v(xdut.xbq1.vcmfa)"] = voltage
            table["i(v.xdut.xbq1.vprobe)"] = current
            tables[output] = table
        return tables
    return run


def test_margin_of_a_single_pole_loop(setup, monkeypatch):
    monkeypatch.setattr(loop, "run", fake_run(single_pole))
    broken = loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")
    margin = loop.measure_loop(setup, broken, 0)
    assert margin.degrees == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(15 ** 2 - 1))), abs=0.05)
    assert margin.unity_hz == pytest.approx(2.5e5 * np.sqrt(15 ** 2 - 1), rel=1e-3)


def test_runs_on_different_grids_raise(setup, monkeypatch):
    monkeypatch.setattr(loop, "run", fake_run(single_pole, shift=1.01))
    broken = loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")
    with pytest.raises(ValueError, match="current run"):
        loop.measure_loop(setup, broken, 0)


@pytest.mark.parametrize("loop_gain, message", [
    (lambda frequency: -single_pole(frequency), "sign"),
    (lambda frequency: 1e-6 * single_pole(frequency), "at or below 1"),
    (lambda frequency: single_pole(frequency) * (1 + 20 * np.exp(-((np.log10(frequency) - 7.5) / 0.1) ** 2)),
     "crosses 1 3 times"),
])
def test_bad_loop_raises(setup, monkeypatch, loop_gain, message):
    monkeypatch.setattr(loop, "run", fake_run(loop_gain))
    broken = loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")
    with pytest.raises(ValueError, match=message):
        loop.measure_loop(setup, broken, 0)


def test_main_fails_without_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert loop.main([]) == 1
    assert capsys.readouterr().out == ""


def test_sixth_order_loops_cover_biquad_three():
    assert loop.LOOPS6[:len(loop.LOOPS)] == loop.LOOPS
    assert {entry[1] for entry in loop.LOOPS6} == {"xbq1", "xbq2", "xbq3"}


def test_main_refuses_unknown_mode():
    assert loop.main(["8"]) == 2


@pytest.mark.parametrize("label, biquad, integrator", loop.LOOPS6)
def test_product_cells_break_in_sixth_order(tmp_path, label, biquad, integrator):
    text = (ROOT / "cells/integrator.spice").read_text()
    (tmp_path / NETLIST).write_text(text)
    broken = loop.broken_loop(ROOT, tmp_path / NETLIST, label, biquad, integrator)
    number = biquad[-1]
    assert broken.node == f"xdut.vcmf{'a' if integrator == 'xia' else 'b'}{number}"
