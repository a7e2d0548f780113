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
    assert body[-2:] == ["vprobe vcmfa cmfb_drive dc 0 ac 0",
                         "iprobe 0 vcmfa dc 0 ac 0"]


def test_break_names_its_probes_by_the_suffix():
    biquad = loop.read_subckt(BIQUAD, "biquad")
    integrator = loop.read_subckt(INTEGRATOR, "integrator")
    broken, _ = loop.break_biquad(biquad, "xia", integrator, "_xia")
    broken, gates = loop.break_biquad(broken, "xib", integrator, "_xib")
    body = list(broken.body)
    assert gates == "vcmfb"
    assert "xia bn bp outp outn cmfb_drive_xia vcmfa vcm vdd vss integrator" in body
    assert "xib outp outn bp bn cmfb_drive_xib vcmfb vcm vdd vss integrator" in body
    assert body[-4:] == ["vprobe_xia vcmfa cmfb_drive_xia dc 0 ac 0",
                         "iprobe_xia 0 vcmfa dc 0 ac 0",
                         "vprobe_xib vcmfb cmfb_drive_xib dc 0 ac 0",
                         "iprobe_xib 0 vcmfb dc 0 ac 0"]
    # a loop already opened is refused, and so are probe names already taken
    with pytest.raises(ValueError, match="expected one net"):
        loop.break_biquad(broken, "xia", integrator, "_again")
    with pytest.raises(ValueError, match="already has"):
        loop.break_biquad(biquad.__class__(broken.name, broken.ports, broken.body + (
            "xic bn bp outp outn vcmfc vcmfc vcm vdd vss integrator",)), "xic", integrator, "_xia")


def test_loop_copies_only_the_biquad_under_test(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq2 node A", "xbq2", "xia")

    assert broken.node == "xdut.xbq2.vcmfa"
    assert broken.probe == "v.xdut.xbq2.vprobe_xia"
    assert broken.source == "i.xdut.xbq2.iprobe_xia"
    lines = broken.subckts.splitlines()
    assert "xbq1 inp inn mp mn vcm vdd vss biquad" in lines
    assert "xbq2 mp mn outp outn vcm vdd vss biquad_break" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "biquad_break", "begif_filter"]


def test_node_b_probes_its_own_net(tmp_path):
    write_cells(tmp_path)
    broken = loop.broken_loop(tmp_path, tmp_path / NETLIST, "bq1 node B", "xbq1", "xib")
    assert broken.node == "xdut.xbq1.vcmfb"
    assert "xib outp outn bp bn cmfb_drive_xib vcmfb vcm vdd vss integrator" in broken.subckts


@pytest.mark.parametrize("biquad, integrator, message", [
    (BIQUAD.replace("xia bn bp outp outn vcmfa vcmfa", "xia bn bp outp outn vcmx vcmfa"), INTEGRATOR,
     "expected one net"),
    (BIQUAD, INTEGRATOR.replace(" vcmo vcmfb vcm", " vcmfb vcm"), "no port vcmo"),
    (BIQUAD, INTEGRATOR.replace(" vcmo vcmfb vcm", " vcmo vcm"), "no port vcmfb"),
    (BIQUAD.replace("cwf1 vcmfa", "cwf1 cmfb_drive_xia"), INTEGRATOR, "already has cmfb_drive_xia"),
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
    assert broken.probe == f"v.xdut.{biquad}.vprobe_{integrator}"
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


def test_all_loops_share_one_copy(setup):
    loops = loop.broken_loops(setup.root, setup.netlist, loop.LOOPS)
    assert [entry.label for entry in loops] == [entry[0] for entry in loop.LOOPS]
    assert len({entry.subckts for entry in loops}) == 1
    lines = loops[0].subckts.splitlines()
    assert "xbq1 inp inn mp mn vcm vdd vss biquad_break" in lines
    assert "xbq2 mp mn outp outn vcm vdd vss biquad_break" in lines
    assert len([line for line in lines if line.startswith("vprobe_")]) == 2
    assert [entry.probe for entry in loops] == [
        "v.xdut.xbq1.vprobe_xia", "v.xdut.xbq1.vprobe_xib",
        "v.xdut.xbq2.vprobe_xia", "v.xdut.xbq2.vprobe_xib"]


def test_circuit_holds_the_broken_copies_and_no_control(setup):
    loops = loop.broken_loops(setup.root, setup.netlist, loop.LOOPS)
    lines = loop.circuit(setup, loops, 63).splitlines()
    assert lines[0] == "begif cmfb loop, 4 loops at code 63"
    assert ".param code=63" in lines and ".param code=23" not in lines
    assert not [line for line in lines if line.lower().startswith(".control")]
    assert ".subckt biquad_break inp inn outp outn vcm vdd vss" in lines
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert not any(path.endswith("begif_filter.spice") for path in includes)
    assert not any(path.endswith("integrator.spice") for path in includes)
    assert lines[-1] == ".end"


def test_injection_drives_one_loop_and_silences_the_rest(setup):
    loops = loop.broken_loops(setup.root, setup.netlist, loop.LOOPS[:2])
    assert loop.injection(loops, loops[1], 0, 1) == [
        "alter @v.xdut.xbq1.vprobe_xia[acmag] = 0", "alter @i.xdut.xbq1.iprobe_xia[acmag] = 0",
        "alter @v.xdut.xbq1.vprobe_xib[acmag] = 0", "alter @i.xdut.xbq1.iprobe_xib[acmag] = 1"]
    assert loop.injection(loops, loops[0], 1, 0)[:2] == [
        "alter @v.xdut.xbq1.vprobe_xia[acmag] = 1", "alter @i.xdut.xbq1.iprobe_xia[acmag] = 0"]


def test_circuit_needs_the_default_code(setup):
    (setup.root / trim.FIXTURE).write_text(".param code=20\n")
    loops = loop.broken_loops(setup.root, setup.netlist, loop.LOOPS[:1])
    with pytest.raises(ValueError, match="code=23"):
        loop.circuit(setup, loops, 0)


def single_pole(frequency, gain=15, pole=2.5e5):
    return gain / (1 + 1j * frequency / pole)


def fake_session(loop_gain, shift=1.0, sessions=None):
    class Session:
        def __init__(self, circuit, folder):
            self.folder = Path(folder)
            self.commands = []
            if sessions is not None:
                sessions.append(self)

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def run(self, commands, outputs=()):
            self.commands.append(list(commands))
            frequency = np.logspace(3, 9, 241)
            voltage_run, current_run = probe_runs(loop_gain(frequency),
                                                  np.full(frequency.size, 1e3),
                                                  np.full(frequency.size, 1e12))
            tables = {}
            for output in outputs:
                injected = output.endswith("voltage.txt")
                voltage, current = voltage_run if injected else current_run
                table = Table()
                table["frequency"] = frequency if injected else frequency * shift
                table["v(xdut.xbq1.vcmfa)"] = voltage
                table["i(v.xdut.xbq1.vprobe_xia)"] = current
                tables[output] = table
            return tables
    return Session


def test_margin_of_a_single_pole_loop(setup, monkeypatch):
    sessions = []
    monkeypatch.setattr(loop, "Session", fake_session(single_pole, sessions=sessions))
    broken = [loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")]
    margins = loop.measure_code(setup, broken, 63)
    assert [margin.code for margin in margins] == [63]
    steps = sessions[0].commands
    assert len(steps) == 3
    assert steps[0][-1] == "save v(xdut.xbq1.vcmfa) i(v.xdut.xbq1.vprobe_xia)"
    assert "alter @v.xdut.xbq1.vprobe_xia[acmag] = 0" in steps[2]
    assert steps[2][-1] == ("wrdata bq1_node_a_current.txt "
                            "v(xdut.xbq1.vcmfa) i(v.xdut.xbq1.vprobe_xia)")
    assert sessions[0].folder == setup.folder / "code63"
    margin = margins[0]
    assert margin.degrees == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(15 ** 2 - 1))), abs=0.05)
    assert margin.unity_hz == pytest.approx(2.5e5 * np.sqrt(15 ** 2 - 1), rel=1e-3)


def test_runs_on_different_grids_raise(setup, monkeypatch):
    monkeypatch.setattr(loop, "Session", fake_session(single_pole, shift=1.01))
    broken = [loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")]
    with pytest.raises(ValueError, match="current run"):
        loop.measure_code(setup, broken, 0)


@pytest.mark.parametrize("loop_gain, message", [
    (lambda frequency: -single_pole(frequency), "sign"),
    (lambda frequency: 1e-6 * single_pole(frequency), "at or below 1"),
    (lambda frequency: single_pole(frequency) * (1 + 20 * np.exp(-((np.log10(frequency) - 7.5) / 0.1) ** 2)),
     "crosses 1 3 times"),
])
def test_bad_loop_raises(setup, monkeypatch, loop_gain, message):
    monkeypatch.setattr(loop, "Session", fake_session(loop_gain))
    broken = [loop.broken_loop(setup.root, setup.netlist, "bq1 node A", "xbq1", "xia")]
    with pytest.raises(ValueError, match=message):
        loop.measure_code(setup, broken, 0)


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
