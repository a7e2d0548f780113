import math

import numpy as np
import pytest

from begif import search, sixth, trim
from begif.measure import Intermod, Passband

@pytest.fixture
def bench(project):
    return trim.TransistorBench(project)


def test_deck_replaces_default_code(bench):
    deck = bench.deck("search trial 1", 32, trim.two_tones(10.2e6, 11.2e6, 5e-3), "tran 1n 8u 0 2n")
    lines = deck.splitlines()
    assert ".param code=32" in lines
    assert ".param code=23" not in deck
    includes = [line for line in lines if line.startswith(".include")]
    order = ["header.spice", "netlist.spice", *trim.CELLS]
    assert [line.split('"')[1] for line in includes] == [str(bench.setup.root / name) for name in order]
    assert lines.index(".param code=32") > lines.index(includes[-1])
    assert "vsp1 sp sp1 sin(0 5m 10.2meg)" in lines
    assert "vsn2 sn1 vcm sin(0 -5m 11.2meg)" in lines
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"


def test_deck_takes_klu_unless_told(bench):
    lines = bench.deck("x", 5, "", "op").splitlines()
    assert lines.count(".option klu") == 1
    assert lines.index(".option klu") < lines.index(".control")
    plain = bench.netlist("x", 5, "", klu=False)
    assert ".option klu" not in plain


@pytest.mark.parametrize("code", [-1, 64, 2.0])
def test_deck_rejects_bad_code(bench, code):
    with pytest.raises(ValueError):
        bench.deck("x", code, "", "op")


def test_fixture_without_default_code_raises(bench):
    fixture = bench.setup.root / trim.FIXTURE
    fixture.write_text(fixture.read_text().replace("code=23", "code=20"))
    with pytest.raises(ValueError, match="code=23"):
        trim.TransistorBench(bench.setup)


def test_gain_of_larger_magnitude_keeps_sign():
    low = Intermod(-40.0, 10.6e6, 10.8e6, 0.05 * 10 ** (-0.5 / 20), 0.05 * 10 ** (-2 / 20), 0, 0)
    high = Intermod(-40.0, 10.6e6, 10.8e6, 0.05 * 10 ** (1 / 20), 0.05 * 10 ** (0.5 / 20), 0, 0)
    assert trim.tone_gain_db(low) == pytest.approx(-2)
    assert trim.tone_gain_db(high) == pytest.approx(1)


def test_sixth_order_deck_sets_the_pin(project):
    class Sixth(trim.TransistorBench):
        order6 = 1

    deck = Sixth(project).deck("x", 23, "", "op").splitlines()
    assert ".param order6=1" in deck and ".param order6=0" not in deck


def test_fixture_without_default_order_raises(bench):
    fixture = bench.setup.root / trim.FIXTURE
    fixture.write_text(fixture.read_text().replace("order6=0", "order6=1"))
    with pytest.raises(ValueError, match="order6=0"):
        trim.TransistorBench(bench.setup)


def test_code_commands_hold_every_pin():
    commands = trim.code_commands(37, 1.71)
    assert commands == [
        "alter @vt5[pwl] = [ 0 1.71 1 1.71 2 1.71 ]",
        "alter @vt4[pwl] = [ 0 0 1 0 2 0 ]",
        "alter @vt3[pwl] = [ 0 0 1 0 2 0 ]",
        "alter @vt2[pwl] = [ 0 1.71 1 1.71 2 1.71 ]",
        "alter @vt1[pwl] = [ 0 0 1 0 2 0 ]",
        "alter @vt0[pwl] = [ 0 1.71 1 1.71 2 1.71 ]",
    ]


def test_tone_commands_set_both_inputs():
    assert trim.tone_commands(10.6e6, 10.8e6, 25e-3) == [
        "alter @vsp1[sin] = [ 0 25m 10.6meg ]",
        "alter @vsp2[sin] = [ 0 25m 10.8meg ]",
        "alter @vsn1[sin] = [ 0 -25m 10.6meg ]",
        "alter @vsn2[sin] = [ 0 -25m 10.8meg ]",
    ]


def test_session_tones_are_silent_until_set():
    lines = trim.SESSION_INPUT.splitlines()
    assert "vsp sp sp0 dc 0 ac 0.5" in lines and "vsn sn sn0 dc 0 ac 0.5 180" in lines
    assert "vsp1 sp0 sp1 sin(0 0 10.6meg)" in lines and "vsn2 sn1 vcm sin(0 0 10.8meg)" in lines


def test_session_im3_sets_tones_and_code(project, monkeypatch):
    project.header.write_text("* tt\n.param vdd=1.8\n")
    bench = trim.AcSearchBench(project)
    sent = []
    time = np.linspace(0, 9e-6, 9001)
    tones = 0.05 * (np.sin(2 * np.pi * 10.6e6 * time) + np.sin(2 * np.pi * 10.8e6 * time))
    products = 5e-4 * np.sin(2 * np.pi * 10.4e6 * time)

    def run(name, code, analysis, scale):
        sent.append((name, code, analysis, scale))
        return time, tones + products

    monkeypatch.setattr(bench, "_run", run)
    intermod = bench.intermod(22, "trimmed")
    [(name, code, analysis, scale)] = sent
    assert (name, code, scale) == ("im3_trimmed", 22, "time")
    assert analysis == [*trim.tone_commands(10.6e6, 10.8e6, 25e-3), "tran 1n 9u 0 2n"]
    assert intermod.dbc == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("code", [-1, 64, 2.0])
def test_code_commands_reject_bad_code(code):
    with pytest.raises(ValueError):
        trim.code_commands(code, 1.8)


@pytest.mark.parametrize("header", ["* no supply\n", ".param vdd=1.8\n.param vdd=1.71\n"])
def test_ac_bench_needs_one_supply_level(project, header):
    project.header.write_text(header)
    with pytest.raises(ValueError, match="vdd"):
        trim.AcSearchBench(project)


def test_ac_bench_reads_the_supply(project):
    project.header.write_text("* ss\n.param vdd=1.71\n")
    assert trim.AcSearchBench(project).vdd == pytest.approx(1.71)


class FakeBench:
    parallel_trials = False

    def __init__(self):
        self.calls = []

    def compare(self, code):
        self.calls.append(code)
        return (1.0, 0.5) if code > 24 else (0.5, 1.0)

    def passband(self, code, label):
        self.calls.append(label)
        return Passband(10.7e6, 1.0, 10.3e6, 11.1e6, math.sqrt(10.3e6 * 11.1e6), 0.8e6)

    def response(self, code, label):
        self.calls.append(label)
        frequency = np.linspace(5e6, 22e6, 341)
        return frequency, np.abs(search.biquad_pair(frequency, 10.7e6, 7))

    def close(self):
        self.calls.append("closed")

    def intermod(self, code, label):
        self.calls.append("intermod")
        return Intermod(-40.0, 10.6e6, 10.8e6, 0.05, 0.05, 0, 0)


def test_trim_runs_every_step_in_the_open_session():
    bench = FakeBench()
    lines = dict(trim.trim(bench))
    assert bench.calls == [32, 16, 24, 28, 26, 25, "trimmed", "nominal", "intermod"]
    assert lines["code"] == 24 and lines["im3_dbc"] == -40.0


def test_sixth_order_trim_runs_every_step_in_the_open_session():
    bench = FakeBench()
    lines = dict(sixth.trim(bench))
    assert bench.calls[-2:] == ["trimmed", "intermod"]
    assert lines["f0_mhz"] == pytest.approx(10.7, rel=1e-3)
