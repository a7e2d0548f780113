from pathlib import Path

import numpy as np
import pytest

from begif import blocks, dies, measure, model, modelbench
from begif.trim import Setup
from tables import write_wrdata

ROOT = Path(__file__).resolve().parents[1]

GM = 120e-6
CAPACITANCE = 1.8e-12
CONDUCTANCE = GM / 8
INPUT_GM = 15e-6
F0 = GM / (2 * np.pi * CAPACITANCE)


def ideal_biquad(frequency=None, conductance=CONDUCTANCE, step=30e-15):
    frequency = blocks.sweep_frequencies() if frequency is None else frequency
    omega = 2 * np.pi * frequency
    steps = 1j * np.outer(2.0 ** np.arange(model.BITS), omega) * step
    ones = np.ones(frequency.size)
    return model.Biquad(model.Node(frequency, 1j * omega * CAPACITANCE + conductance, steps),
                        model.Node(frequency, 1j * omega * CAPACITANCE, steps),
                        INPUT_GM * ones, -GM * ones, GM * ones)


def mode_loads(frequency=None, **values):
    """Loads of the sixth-order mode, every one open unless given."""
    frequency = blocks.sweep_frequencies() if frequency is None else frequency
    zero = np.zeros(frequency.size, dtype=complex)
    parts = {name: zero for name in ("damping", "resistor", "unit_input", "unit_output",
                                     "unit_gain", "switch_off", "multiplexer")}
    parts["multiplexer_gain"] = np.ones(frequency.size, dtype=complex)
    for name, value in values.items():
        parts[name] = value * np.ones(frequency.size, dtype=complex)
    return model.ModeLoads(frequency, **parts)


# cascade

def test_filter_response_is_square_of_its_biquad():
    filt = model.Filter(ideal_biquad())
    frequency = np.linspace(9e6, 12e6, 31)
    die = model.Die((1.02, 0.97, 1.05, 0.99), 1.01)
    b = filt.at(frequency, die.scale)
    expected = b.gain(5, die.gm[0], die.gm[1]) * b.gain(5, die.gm[2], die.gm[3])
    assert np.array_equal(filt.response(5, frequency, die), expected)


def test_cascade_multiplies_stages_and_output():
    first, second = ideal_biquad(), ideal_biquad(conductance=2 * CONDUCTANCE)
    frequency = blocks.sweep_frequencies()
    output = np.exp(-1j * frequency / 1e9)
    cascade = model.Cascade((first, second, first), output)
    tones = np.array([10.2e6, 10.7e6, 11.2e6])
    a = cascade.stage(0, tones).gain(3)
    b = cascade.stage(1, tones).gain(3)
    assert cascade.response(3, tones) == pytest.approx(a * b * a * np.exp(-1j * tones / 1e9),
                                                       rel=1e-9)


def test_cascade_die_needs_two_gm_a_stage():
    cascade = model.Cascade((ideal_biquad(),) * 3)
    assert cascade.typical.gm == (1.0,) * 6
    with pytest.raises(ValueError):
        cascade.passband(0, model.TYPICAL)


def test_cascade_on_different_grids_raises():
    with pytest.raises(ValueError):
        model.Cascade((ideal_biquad(), ideal_biquad(np.linspace(3e6, 30e6, 55))))


def test_loaded_node_keeps_its_bank():
    node = ideal_biquad().node_a
    extra = 1e-6 + 2j * np.pi * node.frequency * 5e-15
    loaded = node.loaded(extra)
    assert loaded.at(9) == pytest.approx(node.at(9) + extra, rel=1e-12)
    assert loaded.steps is node.steps


# sixth-order mode

def test_sixth_order_without_loads_is_three_equal_biquads():
    biquad = ideal_biquad()
    filt = model.sixth_order(biquad, mode_loads())
    tones = np.array([10.2e6, 11.2e6])
    single = model.Filter(biquad).at(tones).gain(7)
    assert len(filt.stages) == 3
    assert filt.response(7, tones) == pytest.approx(single ** 3, rel=1e-9)


def test_sixth_order_places_each_load_on_its_node():
    biquad = ideal_biquad()
    values = {"damping": 1.0, "resistor": 10.0, "unit_input": 100.0, "unit_output": 1e3,
              "switch_off": 1e4, "multiplexer": 1e5, "unit_gain": 7.0}
    first, second, third = model.sixth_order(biquad, mode_loads(**values)).stages
    a = biquad.node_a.admittance
    assert first.node_a.admittance == pytest.approx(a + 1.0)
    assert second.node_a.admittance == pytest.approx(a + 1.0 + 100.0 + 1e4)
    assert third.node_a.admittance == pytest.approx(a + 10.0 + 1e3 + 1e4 + 1e5 - 100.0)
    assert first.node_b.admittance == pytest.approx(biquad.node_b.admittance)
    assert third.node_b.admittance == pytest.approx(biquad.node_b.admittance + 1e4)
    assert third.k_in == pytest.approx(biquad.k_in + 7.0)
    assert first.k_in == pytest.approx(biquad.k_in) and second.k_in == pytest.approx(biquad.k_in)


def test_third_biquad_takes_both_units_over_its_resistor():
    resistor = 3 * CONDUCTANCE
    third = model.sixth_order(ideal_biquad(), mode_loads(resistor=resistor,
                                                         unit_gain=INPUT_GM)).stages[2]
    filt = model.Cascade((third,))
    frequency = np.linspace(8e6, 14e6, 12001)
    band = measure.edges(frequency, np.abs(filt.response(0, frequency)))
    assert band.peak_gain == pytest.approx(2 * INPUT_GM / (CONDUCTANCE + resistor), rel=1e-4)
    assert band.bandwidth == pytest.approx((CONDUCTANCE + resistor) / (2 * np.pi * CAPACITANCE),
                                           rel=1e-3)
    assert band.centre == pytest.approx(F0, rel=1e-3)


def test_multiplexer_gain_scales_the_output():
    biquad = ideal_biquad()
    tones = np.array([10.7e6])
    plain = model.sixth_order(biquad, mode_loads()).response(0, tones)
    gated = model.sixth_order(biquad, mode_loads(multiplexer_gain=0.5j)).response(0, tones)
    assert gated == pytest.approx(0.5j * plain, rel=1e-9)


def test_mode_loads_on_another_grid_raise():
    with pytest.raises(ValueError):
        model.sixth_order(ideal_biquad(), mode_loads(np.linspace(3e6, 30e6, 55)))


# dies

def test_four_integrator_dies_keep_their_draws():
    rng = np.random.default_rng(dies.SEED)
    expected = 1 + dies.INTEGRATOR_SPREAD * rng.standard_normal((dies.DIES, 4))
    drawn = np.array([die.gm for die in dies.mismatch_dies()])
    assert np.array_equal(drawn, expected)


def test_six_integrator_dies_trim_on_a_sixth_order_cascade():
    generated = dies.mismatch_dies(count=5, integrators=6)
    assert all(len(die.gm) == 6 for die in generated)
    filt = model.sixth_order(ideal_biquad(), mode_loads())
    trimmed = dies.trim_all(filt, generated)
    assert [t.index for t in trimmed] == list(range(5))
    with pytest.raises(ValueError):
        dies.trim_all(filt, dies.mismatch_dies(count=1))


@pytest.mark.parametrize("integrators", [5, 8, True])
def test_odd_integrator_count_raises(integrators):
    with pytest.raises(ValueError):
        dies.mismatch_dies(count=3, integrators=integrators)


def test_die_table_names_every_integrator(tmp_path):
    filt = model.sixth_order(ideal_biquad(), mode_loads())
    trimmed = dies.trim_all(filt, dies.mismatch_dies(count=2, integrators=6))
    modelbench.write_dies(trimmed, tmp_path / "six.txt")
    header, *rows = (tmp_path / "six.txt").read_text().splitlines()
    assert header == "die gm_a1 gm_b1 gm_a2 gm_b2 gm_a3 gm_b3 scale code before_mhz after_mhz"
    assert len(rows) == 2 and len(rows[0].split()) == len(header.split())

    four = dies.trim_all(model.Filter(ideal_biquad()), dies.mismatch_dies(count=1))
    modelbench.write_dies(four, tmp_path / "four.txt")
    assert (tmp_path / "four.txt").read_text().splitlines()[0] == \
        "die gm_a1 gm_b1 gm_a2 gm_b2 scale code before_mhz after_mhz"


# element runs

def test_renamed_maps_whole_nets_and_keeps_parameters():
    line = "xrd3 m3p m3n vss sky130_fd_pr__res_high_po_0p35 l=93"
    assert blocks.renamed(line, {"m3p": "rp", "m3": "no", "vss": "0"}, "_r") == \
        "xrd3_r rp m3n 0 sky130_fd_pr__res_high_po_0p35 l=93"


def test_rated_load_is_the_fixture_tail():
    text = "xdut a b c begif_filter\n* next stage: a unit\ncop outp 0 50f\n\ncon outn 0 50f\n"
    assert blocks.rated_load(text) == ["cop outp 0 50f", "con outn 0 50f"]


@pytest.mark.parametrize("text", ["cop outp 0 50f\n", "* next stage\ncop outp 0 50f\n",
                                  "* next stage\ncop outp 0 50f\n* next stage\ncon outn 0 50f\n"])
def test_rated_load_without_its_block_raises(text):
    with pytest.raises(ValueError):
        blocks.rated_load(text)


def test_mode_deck_drives_every_network_from_the_filter_cell(tmp_path):
    setup = Setup(ROOT, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = blocks.mode_deck(setup)
    lines = deck.splitlines()
    elements = [line for line in lines if line and line[0] in "xce"]

    # no net of the filter cell is left open in the deck
    for net in ("mp", "mn", "m2p", "m2n", "m3p", "m3n", "vpark", "vss", "vcmfa3", "vbn3"):
        assert not any(net in line.split()[1:] for line in elements), net
    for label, (positive, negative) in blocks.LOAD_PAIRS.items():
        assert f"e{label}p {positive} cm_{label} d_{label} 0 0.5" in lines
        assert f"vd_{label} d_{label} 0 dc 0 ac {{drive_{label}}}" in lines
    for output, _, sensed in blocks.MODE_RUNS:
        assert any(line.startswith(f"wrdata {output} current") for line in lines)
    assert "set num_threads=1" in lines
    assert any(line.startswith("xgin3 gip gin gop gon g_cmfb vbn ") for line in lines)
    assert any(line.startswith("cop_load outp 0") for line in lines)


def write_mode_runs(folder, frequency=None):
    frequency = blocks.sweep_frequencies() if frequency is None else frequency
    omega = 2 * np.pi * frequency
    currents = {output: (index + 1) * 1e-6 + 1j * omega * (index + 1) * 1e-15
                for index, (output, _, _) in enumerate(blocks.MODE_RUNS)}
    for output, current in currents.items():
        columns = {"frequency": frequency, "current": current}
        if output == "multiplexer.txt":
            columns["output"] = np.exp(-1j * omega * 1e-10)
        write_wrdata(folder / output, columns)
    return currents


def test_read_mode_takes_currents_per_volt(tmp_path):
    currents = write_mode_runs(tmp_path)
    loads = blocks.read_mode(tmp_path)
    assert loads.damping == pytest.approx(currents["damping.txt"], rel=1e-8)
    assert loads.resistor == pytest.approx(currents["resistor.txt"], rel=1e-8)
    assert loads.unit_input == pytest.approx(currents["unit_input.txt"], rel=1e-8)
    assert loads.unit_output == pytest.approx(currents["unit_output.txt"], rel=1e-8)
    assert loads.unit_gain == pytest.approx(-currents["unit_gain.txt"], rel=1e-8)
    assert loads.switch_off == pytest.approx(currents["switch_off.txt"], rel=1e-8)
    assert loads.multiplexer == pytest.approx(currents["multiplexer.txt"], rel=1e-8)
    omega = 2 * np.pi * blocks.sweep_frequencies()
    assert loads.multiplexer_gain == pytest.approx(np.exp(-1j * omega * 1e-10), rel=1e-8)


@pytest.mark.parametrize("fault", ["missing", "shifted grid", "no output"])
def test_bad_mode_run_raises(tmp_path, fault):
    frequency = blocks.sweep_frequencies()
    write_mode_runs(tmp_path, 1.001 * frequency if fault == "shifted grid" else frequency)
    if fault == "missing":
        (tmp_path / "resistor.txt").unlink()
    elif fault == "no output":
        write_wrdata(tmp_path / "multiplexer.txt",
                     {"frequency": frequency, "current": 1e-6 + 0j * frequency})
    with pytest.raises(ValueError):
        blocks.read_mode(tmp_path)


# command

def test_modelbench_takes_no_argument_or_six(capsys):
    assert modelbench.main(["4"]) == 2
    assert "expected no argument or 6" in capsys.readouterr().err


def test_sixth_order_bench_needs_its_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert modelbench.main(["6"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_sixth_order_transistor_bench_sets_order6(project):
    deck = blocks.SixthOrderBench(project).netlist("ac sweep", 23, "")
    assert deck[0].endswith("sixth order")
    assert ".param order6=1" in "\n".join(deck).splitlines()
