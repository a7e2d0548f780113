from pathlib import Path

import numpy as np
import pytest

from begif import loop, trim
from begif.ngspice import Table

ROOT = Path(__file__).resolve().parents[1]

CMFB = """* small cmfb
.subckt cmfb outp outn vcm vcmfb vbn vdd vss
xa1 dx vc tail vss nfet
xa2 vcmfb vcm tail vss nfet
.ends cmfb
"""

INTEGRATOR = """* small integrator
.subckt integrator inp inn outp outn vcmfb vcm vdd vss
xu1 inp inn outp outn vcmfb vdd vss ota
xu2 inp inn outp outn vcmfb vdd vss ota
xcm outp outn vcm vcmfb vbn vdd vss cmfb
cwf vcmfb vss 20f
.ends integrator
"""

BIQUAD = """.subckt biquad inp inn outp outn vcm vdd vss
xia bn bp outp outn vcmfa vcm vdd vss integrator
xib outp outn bp bn vcmfb vcm vdd vss integrator
xgin inp inn outp outn vcmfa vdd vss ota
.ends biquad
"""

FILTER = """.subckt begif_filter vdd vss inp inn outp outn vcm
xbq1 inp inn mp mn vcm vdd vss biquad
xbq2 mp mn outp
+ outn vcm vdd vss biquad
.ends begif_filter
"""


def write_cells(root, integrator=INTEGRATOR):
    for path, text in ((loop.INTEGRATOR, integrator), (loop.BIQUAD, BIQUAD),
                       (loop.FILTER, FILTER), (loop.CMFB, CMFB)):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)


def test_break_keeps_units_on_the_port_net():
    integrator = loop.read_subckt(INTEGRATOR, "integrator")
    cmfb = loop.read_subckt(CMFB, "cmfb")
    broken, net = loop.break_integrator(integrator, cmfb)

    assert net == "vcmfb"
    assert broken.name == loop.BROKEN_INTEGRATOR
    assert broken.ports == integrator.ports
    body = list(broken.body)
    assert "xcm outp outn vcm cmfb_drive vbn vdd vss cmfb" in body
    assert "xu1 inp inn outp outn vcmfb vdd vss ota" in body
    assert "cwf vcmfb vss 20f" in body
    assert body[-3:] == ["lbreak cmfb_drive vcmfb 1t", "cbreak vcmfb cmfb_inject 1t",
                         "vbreak cmfb_inject 0 dc 0 ac 1"]


def test_loop_copies_only_the_instance_under_test(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, "bq2 node A", "xbq2", "xia")

    assert broken.drive == "xdut.xbq2.xia.cmfb_drive"
    assert broken.units == "xdut.xbq2.vcmfa"
    lines = broken.subckts.splitlines()
    assert "xia bn bp outp outn vcmfa vcm vdd vss integrator_break" in lines
    assert "xib outp outn bp bn vcmfb vcm vdd vss integrator" in lines
    assert "xbq1 inp inn mp mn vcm vdd vss biquad" in lines
    assert "xbq2 mp mn outp outn vcm vdd vss biquad_break" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "integrator_break", "biquad_break", "begif_filter"]


def test_node_b_probes_its_own_net(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, "bq1 node B", "xbq1", "xib")
    assert broken.units == "xdut.xbq1.vcmfb"
    assert "xib outp outn bp bn vcmfb vcm vdd vss integrator_break" in broken.subckts


@pytest.mark.parametrize("integrator, message", [
    (INTEGRATOR.replace("xcm outp outn vcm vcmfb vbn vdd vss cmfb\n", ""), "0 cmfb instances"),
    (INTEGRATOR.replace(" vcmfb vcm vdd", " vcm vdd"), "not a port"),
    (INTEGRATOR.replace("cwf vcmfb", "cwf cmfb_drive"), "already has cmfb_drive"),
    (INTEGRATOR.replace("xu1 inp inn outp outn vcmfb", "xu1 inp inn outp outn vb")
               .replace("xu2 inp inn outp outn vcmfb", "xu2 inp inn outp outn vb"), "driven by"),
])
def test_break_refuses_an_unexpected_integrator(tmp_path, integrator, message):
    write_cells(tmp_path, integrator)
    with pytest.raises(ValueError, match=message):
        loop.broken_loop(tmp_path, "bq1 node A", "xbq1", "xia")


def test_missing_instance_raises(tmp_path):
    write_cells(tmp_path)
    with pytest.raises(ValueError, match="xic"):
        loop.broken_loop(tmp_path, "bq1 node C", "xbq1", "xic")


@pytest.mark.parametrize("label, biquad, integrator", loop.LOOPS)
def test_product_cells_break(label, biquad, integrator):
    broken = loop.broken_loop(ROOT, label, biquad, integrator)
    assert broken.drive.startswith(f"xdut.{biquad}.{integrator}.")
    assert f"{integrator} " in broken.subckts


@pytest.fixture
def setup(tmp_path):
    write_cells(tmp_path)
    (tmp_path / trim.FIXTURE).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / trim.FIXTURE).write_text(".param code=23\nxdut vdd 0 inp inn outp outn begif_filter\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "netlist.spice").write_text("* leaves\n")
    return trim.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)


def test_deck_sets_the_code_and_one_thread(setup):
    broken = loop.broken_loop(setup.root, "bq1 node A", "xbq1", "xia")
    lines = loop.deck(setup, broken, 63).splitlines()
    assert lines[0] == "begif cmfb loop, bq1 node A at code 63"
    assert ".param code=63" in lines and ".param code=23" not in lines
    assert "set num_threads=1" in lines
    assert "let lg = -v(xdut.xbq1.xia.cmfb_drive) / v(xdut.xbq1.vcmfa)" in lines
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert not any(path.endswith("begif_filter.spice") for path in includes)
    assert lines[-1] == ".end"


def test_deck_needs_the_default_code(setup):
    (setup.root / trim.FIXTURE).write_text(".param code=20\n")
    broken = loop.broken_loop(setup.root, "bq1 node A", "xbq1", "xia")
    with pytest.raises(ValueError, match="code=23"):
        loop.deck(setup, broken, 0)


def single_pole(frequency, gain=15, pole=2.5e5):
    return gain / (1 + 1j * frequency / pole)


def fake_run(loop_gain):
    def run(deck, folder, outputs):
        frequency = np.logspace(3, 9, 241)
        table = Table()
        table["frequency"] = frequency
        table["lg"] = loop_gain(frequency)
        return {outputs[0]: table}
    return run


def test_margin_of_a_single_pole_loop(setup, monkeypatch):
    monkeypatch.setattr(loop, "run", fake_run(single_pole))
    broken = loop.broken_loop(setup.root, "bq1 node A", "xbq1", "xia")
    margin = loop.measure_loop(setup, broken, 0)
    assert margin.degrees == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(15 ** 2 - 1))), abs=0.05)
    assert margin.unity_hz == pytest.approx(2.5e5 * np.sqrt(15 ** 2 - 1), rel=1e-3)


@pytest.mark.parametrize("loop_gain, message", [
    (lambda frequency: -single_pole(frequency), "sign"),
    (lambda frequency: 1e-6 * single_pole(frequency), "at or below 1"),
    (lambda frequency: single_pole(frequency) * (1 + 20 * np.exp(-((np.log10(frequency) - 7.5) / 0.1) ** 2)),
     "crosses 1 3 times"),
])
def test_bad_loop_raises(setup, monkeypatch, loop_gain, message):
    monkeypatch.setattr(loop, "run", fake_run(loop_gain))
    broken = loop.broken_loop(setup.root, "bq1 node A", "xbq1", "xia")
    with pytest.raises(ValueError, match=message):
        loop.measure_loop(setup, broken, 0)


def test_main_fails_without_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert loop.main() == 1
    assert capsys.readouterr().out == ""
