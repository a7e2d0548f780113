import math
from pathlib import Path

import numpy as np
import pytest

from begif import blocks, dies, measure, model
from begif.search import DECISION_HZ
from begif.trim import NOMINAL_CODE, Setup
from tables import write_wrdata

GM = 120e-6
CAPACITANCE = 1.8e-12
Q = 8
CONDUCTANCE = GM / Q
INPUT_GM = 36e-6
F0 = GM / (2 * np.pi * CAPACITANCE)
GRID = np.linspace(3e6, 30e6, 1081)

# bank of the trim tests, 1 pF plus 30 fF per code on both nodes
BANK_BASE = 1.0e-12
BANK_UNIT = 30e-15


def ideal_biquad(frequency=GRID, capacitance=CAPACITANCE, conductance=CONDUCTANCE,
                 input_gm=INPUT_GM, step_a=0.0, step_b=0.0):
    """Ideal biquad, bank bit k adding 2^k times the step capacitance to a node."""
    omega = 2 * np.pi * frequency
    weights = 2.0 ** np.arange(model.BITS)
    node_a = model.Node(frequency, 1j * omega * capacitance + conductance,
                        1j * np.outer(weights, omega) * step_a)
    node_b = model.Node(frequency, 1j * omega * capacitance,
                        1j * np.outer(weights, omega) * step_b)
    ones = np.ones(frequency.size)
    return model.Biquad(node_a, node_b, input_gm * ones, -GM * ones, GM * ones)


def ideal_filter(**parts):
    return model.Filter(ideal_biquad(**parts))


def bank_filter():
    return ideal_filter(capacitance=BANK_BASE, step_a=BANK_UNIT, step_b=BANK_UNIT)


def bank_centre(code, scale=1.0):
    return scale * GM / (2 * np.pi * (BANK_BASE + code * BANK_UNIT))


def cascade_edges(centre, q):
    """-3 dB edges of two identical biquads, where |H1|^2 = 1 / (1 + q^2 (x - 1/x)^2)
    falls to 1/sqrt(2), so that x - 1/x = +-sqrt(sqrt(2) - 1) / q."""
    a = math.sqrt(math.sqrt(2) - 1) / q
    upper = max(np.roots([1, -a, -1]).real)
    lower = max(np.roots([1, a, -1]).real)
    return centre * lower, centre * upper


def single_centre(frequency, gain):
    return measure.edges(frequency, np.abs(gain)).centre


# node values written into the fake node runs
def run_admittance(frequency):
    return CONDUCTANCE + 2j * np.pi * frequency * CAPACITANCE


def run_step(frequency, bit):
    return 2j * np.pi * frequency * BANK_UNIT * (1 << bit)


FROM_OTHER = -GM * np.exp(-0.02j)
FROM_INPUT = INPUT_GM * np.exp(-0.01j)


def write_node_runs(folder, deck, frequency=None):
    frequency = blocks.sweep_frequencies() if frequency is None else frequency
    positive, negative = deck.node
    admittance = run_admittance(frequency)
    for output, code, excitation in blocks.node_runs(deck):
        if excitation == blocks.CURRENT:
            steps = sum(run_step(frequency, bit) for bit in range(model.BITS) if code >> bit & 1)
            voltage = 1 / (admittance + steps)
        elif excitation == blocks.FROM_OTHER:
            voltage = FROM_OTHER / admittance
        else:
            voltage = FROM_INPUT / admittance

        # unequal split over the pair, on a common mode, so a swapped pair shows
        write_wrdata(folder / output, {"frequency": frequency,
                                       f"v({positive})": 0.9 + 0.7 * voltage,
                                       f"v({negative})": 0.9 - 0.3 * voltage})
    return folder


# ideal biquad and cascade

def test_biquad_peaks_at_gm_over_c_with_gain_gin_over_g():
    b = ideal_filter().at(np.array([F0]))
    assert F0 == pytest.approx(10.61e6, rel=1e-3)
    assert b.gain(0)[0] == pytest.approx(INPUT_GM / CONDUCTANCE, rel=1e-6)

    frequency = np.linspace(9e6, 12.5e6, 35001)
    gain = np.abs(ideal_filter().at(frequency).gain(0))
    assert frequency[np.argmax(gain)] == pytest.approx(F0, abs=200)


def test_biquad_bandwidth_gives_q_of_gm_over_g():
    frequency = np.linspace(8e6, 14e6, 12001)
    band = measure.edges(frequency, np.abs(ideal_filter().at(frequency).gain(0)))
    assert band.centre == pytest.approx(F0, rel=1e-4)
    assert band.bandwidth == pytest.approx(CONDUCTANCE / (2 * np.pi * CAPACITANCE), rel=1e-3)
    assert band.centre / band.bandwidth == pytest.approx(GM / CONDUCTANCE, rel=1e-3)


def test_cascade_gain_centre_and_bandwidth():
    band = ideal_filter().passband(0)
    lower, upper = cascade_edges(F0, Q)
    assert band.peak_gain == pytest.approx((INPUT_GM / CONDUCTANCE) ** 2, rel=1e-5)
    assert band.centre == pytest.approx(F0, rel=1e-5)
    assert band.f_low == pytest.approx(lower, rel=1e-5)
    assert band.f_high == pytest.approx(upper, rel=1e-5)
    assert band.bandwidth == pytest.approx(upper - lower, rel=1e-4)
    assert band.bandwidth == pytest.approx(F0 / Q * math.sqrt(math.sqrt(2) - 1), rel=1e-3)


def test_cascade_response_is_product_of_two_biquads():
    frequency = np.linspace(9e6, 12e6, 7)
    filt = ideal_filter()
    single = filt.at(frequency).gain(0)
    assert filt.response(0, frequency) == pytest.approx(single * single, rel=1e-9)
    assert filt.amplitudes(0, frequency) == pytest.approx(np.abs(single) ** 2, rel=1e-9)


@pytest.mark.parametrize("code", [1, 4, 5, 32])
def test_bank_on_both_nodes_lowers_f0_by_capacitance_ratio(code):
    step = 40e-15
    filt = ideal_filter(step_a=step, step_b=step)
    added = code * step
    assert filt.passband(code).centre == pytest.approx(
        F0 * CAPACITANCE / (CAPACITANCE + added), rel=1e-4)


@pytest.mark.parametrize("code", [1, 4, 5, 32])
def test_bank_on_one_node_lowers_f0_by_root_of_ratio(code):
    step = 40e-15
    frequency = np.linspace(5e6, 14e6, 18001)
    for parts in ({"step_a": step}, {"step_b": step}):
        gain = ideal_filter(**parts).at(frequency).gain(code)
        added = code * step
        assert single_centre(frequency, gain) == pytest.approx(
            F0 * math.sqrt(CAPACITANCE / (CAPACITANCE + added)), rel=1e-4)


# die scaling

def test_die_scale_moves_centre_by_scale():
    filt = ideal_filter()
    typical = filt.passband(0).centre
    for scale in (0.9, 1.07):
        assert filt.passband(0, model.Die(scale=scale)).centre == pytest.approx(
            scale * typical, rel=1e-9)


def test_equal_gm_moves_centre_by_gm():
    filt = ideal_filter()
    for k in (0.9, 1.21):
        band = filt.passband(0, model.Die(gm=(k, k, k, k)))
        assert band.centre == pytest.approx(k * F0, rel=1e-4)


def test_one_integrator_moves_its_own_biquad_by_root_gm():
    k = 1.21
    frequency = np.linspace(6e6, 20e6, 28001)
    filt = ideal_filter()
    b = filt.at(frequency)

    first = filt.response(0, frequency, model.Die(gm=(k, 1, 1, 1)))
    assert single_centre(frequency, first / b.gain(0)) == pytest.approx(
        math.sqrt(k) * F0, rel=1e-4)
    assert single_centre(frequency, first / b.gain(0, k, 1)) == pytest.approx(F0, rel=1e-4)

    second = filt.response(0, frequency, model.Die(gm=(1, 1, 1, k)))
    assert single_centre(frequency, second / b.gain(0)) == pytest.approx(
        math.sqrt(k) * F0, rel=1e-4)
    assert single_centre(frequency, second / b.gain(0, 1, k)) == pytest.approx(F0, rel=1e-4)


def test_gm_pairs_belong_to_one_biquad():
    k = 1.21
    frequency = np.linspace(6e6, 20e6, 28001)
    filt = ideal_filter()
    b = filt.at(frequency)
    first = filt.response(0, frequency, model.Die(gm=(k, k, 1, 1)))
    assert single_centre(frequency, first / b.gain(0)) == pytest.approx(k * F0, rel=1e-4)
    assert single_centre(frequency, first / b.gain(0, k, k)) == pytest.approx(F0, rel=1e-4)


def test_gm_a_scales_coupling_into_a_and_gm_b_into_b():
    b = ideal_filter().at(np.array([9.5e6, 10.7e6, 12e6]))
    k = 1.3
    assert b.from_node_b(0, k, 1) / b.from_node_b(0, 1, k) == pytest.approx(np.full(3, k))
    assert b.node_b_gain(0, k, 1) / b.node_b_gain(0, 1, k) == pytest.approx(np.full(3, 1 / k))


# gm curve and third order

@pytest.mark.parametrize("shift", [0.0, 0.7e-3], ids=["through zero", "off zero"])
def test_fit_curve_returns_cubic_terms(shift):
    g1, g3 = 118e-6, -430e-6
    voltage = np.linspace(-0.3, 0.3, 301) + shift
    current = 2.5e-6 + g1 * voltage + g3 * voltage ** 3
    curve = blocks.fit_curve(voltage, current)
    assert curve.g1 == pytest.approx(g1, rel=1e-6)
    assert curve.g3 == pytest.approx(g3, rel=1e-6)
    assert curve.span == blocks.FIT_SPAN


def test_read_curve_takes_sweep_and_current(tmp_path):
    voltage = np.linspace(-0.3, 0.3, 301)
    write_wrdata(tmp_path / "curve.txt",
                 {"v-sweep": voltage, "current": 1e-6 + 90e-6 * voltage - 200e-6 * voltage ** 3})
    curve = blocks.read_curve(tmp_path / "curve.txt")
    assert curve.g1 == pytest.approx(90e-6, rel=1e-6)
    assert curve.g3 == pytest.approx(-200e-6, rel=1e-5)


def two_tone_products(g1, g3, u1, u2, bin1, bin2, points=4096):
    """Phasors at 2 f1 - f2 and 2 f2 - f1 of i = g1 u + g3 u^3, over one common period."""
    phase = 2 * np.pi * np.arange(points) / points
    u = np.real(u1 * np.exp(1j * bin1 * phase) + u2 * np.exp(1j * bin2 * phase))
    spectrum = 2 * np.fft.fft(g1 * u + g3 * u ** 3) / points
    return spectrum[2 * bin1 - bin2], spectrum[2 * bin2 - bin1]


def test_third_order_matches_spectrum_of_cubic_unit():
    g1, g3 = 118e-6, -430e-6
    u1, u2 = 0.05 * np.exp(0.3j), 0.08 * np.exp(-1.1j)

    # tones at 10.2 and 11.2 MHz on a 100 kHz grid
    lower, upper = two_tone_products(g1, g3, u1, u2, 102, 112)
    assert abs(lower) > 1e-9
    assert model.third_order(g1, g1, g3, u1, u2) == pytest.approx(lower, rel=1e-9)
    assert model.third_order(g1, g1, g3, u2, u1) == pytest.approx(upper, rel=1e-9)
    assert model.third_order(g1, g1, g3, u2, u1) != pytest.approx(lower, rel=1e-2)


def test_third_order_scales_with_unit_gain():
    gain = 60e-6 * np.exp(-0.2j)
    u1, u2 = 0.05 * np.exp(0.3j), 0.08 * np.exp(-1.1j)
    unit = model.third_order(118e-6, 118e-6, -430e-6, u1, u2)
    assert model.third_order(gain, 118e-6, -430e-6, u1, u2) == pytest.approx(
        unit * gain / 118e-6, rel=1e-12)


# noise

def test_white_density_integrates_to_density_times_root_band():
    frequency = np.array([9.7e6, 10.1e6, 10.15e6, 11e6, 11.7e6])
    assert model.integrated(frequency, np.full(5, 30e-9)) == pytest.approx(
        30e-9 * math.sqrt(2e6), rel=1e-12)


def test_closed_form_noise_integral_of_biquad():
    """|V_a / I|^2 of either node integrates to 1 / (4 G C) over all frequency."""
    frequency = np.concatenate([[0.0], np.geomspace(1e3, 1e11, 400001)])
    b = ideal_biquad(frequency)
    expected = 1 / (4 * CONDUCTANCE * CAPACITANCE)
    for transfer in (b.from_node_a(0), b.from_node_b(0)):
        power = np.abs(transfer) ** 2
        independent = np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))
        assert independent == pytest.approx(expected, rel=1e-3)
        assert model.integrated(frequency, np.abs(transfer)) ** 2 == pytest.approx(
            expected, rel=1e-3)


def test_node_transfers_match_node_equations():
    frequency = np.linspace(9e6, 12e6, 31)
    b = ideal_filter().at(frequency)
    y_a = CONDUCTANCE + 2j * np.pi * frequency * CAPACITANCE
    y_b = 2j * np.pi * frequency * CAPACITANCE
    determinant = y_a * y_b + GM ** 2
    assert b.from_node_a(0) == pytest.approx(y_b / determinant, rel=1e-9)
    assert b.from_node_b(0) == pytest.approx(-GM / determinant, rel=1e-9)
    assert b.gain(0) == pytest.approx(INPUT_GM * y_b / determinant, rel=1e-9)
    assert b.node_b_gain(0) == pytest.approx(GM * INPUT_GM / determinant, rel=1e-9)


def test_first_biquad_noise_integrates_to_closed_form():
    # a weak input unit leaves the second biquad's own noise alone at the output
    frequency = np.geomspace(1e3, 1e11, 60001)
    filt = ideal_filter(frequency=frequency, input_gm=1e-6 * CONDUCTANCE)
    density_a, density_b = 3e-12, 5e-12
    expected = 1 / (4 * CONDUCTANCE * CAPACITANCE)
    zero = np.zeros(frequency.size)

    from_a = model.output_noise(filt, 0, frequency, np.full(frequency.size, density_a), zero)
    assert model.integrated(frequency, from_a) ** 2 == pytest.approx(
        density_a ** 2 * expected, rel=1e-3)
    from_b = model.output_noise(filt, 0, frequency, zero, np.full(frequency.size, density_b))
    assert model.integrated(frequency, from_b) ** 2 == pytest.approx(
        density_b ** 2 * expected, rel=1e-3)


def test_output_noise_of_cascade():
    frequency = GRID
    density_a, density_b = 3e-12, 5e-12
    y_a = CONDUCTANCE + 2j * np.pi * frequency * CAPACITANCE
    y_b = 2j * np.pi * frequency * CAPACITANCE
    determinant = y_a * y_b + GM ** 2
    second = INPUT_GM * y_b / determinant
    at_a = np.abs(y_b / determinant * density_a) ** 2 + np.abs(GM / determinant * density_b) ** 2
    expected = np.sqrt(at_a * np.abs(second) ** 2 + at_a)

    density = model.output_noise(ideal_filter(), 0, frequency, np.full(frequency.size, density_a),
                                 np.full(frequency.size, density_b))
    assert density == pytest.approx(expected, rel=1e-9)
    power = expected ** 2
    assert model.integrated(frequency, density) == pytest.approx(
        math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))), rel=1e-9)


# die generators

def test_mismatch_dies_repeat_from_seed():
    first = dies.mismatch_dies(50, seed=7, spread=0.05)
    assert first == dies.mismatch_dies(50, seed=7, spread=0.05)
    assert first != dies.mismatch_dies(50, seed=8, spread=0.05)


def test_mismatch_dies_follow_spread():
    spread, count = 0.05, 5000
    generated = dies.mismatch_dies(count, seed=7, spread=spread)
    gm = np.array([die.gm for die in generated])
    assert gm.shape == (count, 4)
    assert all(die.scale == 1.0 for die in generated)
    assert np.std(gm, axis=0) == pytest.approx(np.full(4, spread), rel=0.05)
    assert np.all(np.abs(np.mean(gm, axis=0) - 1) < 3 * spread / math.sqrt(count))


def test_global_dies_scale_is_gm_over_capacitance():
    gm, capacitance = (1.0, 1.2), (0.5, 0.6)
    generated = dies.global_dies(2000, seed=11, gm=gm, capacitance=capacitance)
    scale = np.array([die.scale for die in generated])
    assert scale.min() >= gm[0] / capacitance[1]
    assert scale.max() <= gm[1] / capacitance[0]
    assert scale.min() < 1.8 and scale.max() > 2.2
    assert generated == dies.global_dies(2000, seed=11, gm=gm, capacitance=capacitance)
    assert generated != dies.global_dies(2000, seed=12, gm=gm, capacitance=capacitance)


@pytest.mark.parametrize("generate", [dies.mismatch_dies, dies.global_dies])
def test_bad_die_request_raises(generate):
    with pytest.raises(ValueError):
        generate(0)
    with pytest.raises(ValueError):
        generate(10, spread=-0.01)


# trim on model dies

def decision_code(scale):
    above = [code for code in range(64) if bank_centre(code, scale) >= DECISION_HZ]
    return max(above)


@pytest.mark.parametrize("scale", [0.96, 1.0, 1.05])
def test_trim_die_finds_code_just_above_decision(scale):
    filt = bank_filter()
    die = model.Die(scale=scale)
    code = decision_code(scale)
    assert bank_centre(NOMINAL_CODE) / dies.CENTRE_HZ - 1 > 0.05
    assert 0 < code < 63
    assert bank_centre(code + 1, scale) < DECISION_HZ * 0.998

    trimmed = dies.trim_die(filt, die, 3, np.random.default_rng(0), error_db=0)
    assert (trimmed.index, trimmed.die, trimmed.code) == (3, die, code)
    assert trimmed.before == pytest.approx(bank_centre(NOMINAL_CODE, scale), rel=1e-4)
    assert trimmed.after == pytest.approx(bank_centre(code, scale), rel=1e-4)


def test_trim_all_keeps_die_order():
    scales = (1.05, 0.96, 1.0)
    trimmed = dies.trim_all(bank_filter(), [model.Die(scale=s) for s in scales], error_db=0)
    assert [t.index for t in trimmed] == [0, 1, 2]
    assert [t.code for t in trimmed] == [decision_code(s) for s in scales]


def test_hit_window_is_centre_plus_minus_one_and_a_half_percent():
    assert dies.hit(10.7e6)
    assert dies.hit(10.7e6 * 1.0149)
    assert dies.hit(10.7e6 * 0.9851)
    assert not dies.hit(10.7e6 * 1.0151)
    assert not dies.hit(10.7e6 * 0.9849)


def trimmed_dies(before, after):
    return [dies.Trimmed(index, model.Die(), 23, 10.7e6 * (1 + b / 100), 10.7e6 * (1 + a / 100))
            for index, (b, a) in enumerate(zip(before, after))]


def test_summary_takes_worst_error_of_either_sign():
    result = dies.summary(trimmed_dies([3.0, -5.0, 1.0], [1.2, -0.4, 2.0]))
    assert result.before_worst_pct == pytest.approx(-5.0)
    assert result.after_worst_pct == pytest.approx(2.0)
    assert result.after_spread_pct == pytest.approx(np.std([1.2, -0.4, 2.0]), rel=1e-6)
    assert [t.index for t in result.misses] == [2]
    assert result.hit_pct == pytest.approx(200 / 3)

    result = dies.summary(trimmed_dies([-5.0, 6.0, 1.0], [-1.7, 1.2, 0.1]))
    assert result.before_worst_pct == pytest.approx(6.0)
    assert result.after_worst_pct == pytest.approx(-1.7)
    assert [t.index for t in result.misses] == [0]


def test_summary_of_no_dies_raises():
    with pytest.raises(ValueError):
        dies.summary([])


# block results

@pytest.mark.parametrize("deck", [blocks.NODE_A, blocks.NODE_B], ids=["a", "b"])
def test_read_node_recovers_admittance_and_couplings(tmp_path, deck):
    run = blocks.read_node(write_node_runs(tmp_path, deck), deck)
    frequency = blocks.sweep_frequencies()
    admittance = run_admittance(frequency)
    assert run.admittance == pytest.approx(admittance, rel=1e-6)
    assert run.from_other == pytest.approx(np.full(frequency.size, FROM_OTHER), rel=1e-6)
    if deck is blocks.NODE_A:
        steps = np.array([run_step(frequency, bit) for bit in range(model.BITS)])
        assert run.steps == pytest.approx(steps, rel=1e-5)
        assert run.from_input == pytest.approx(np.full(frequency.size, FROM_INPUT), rel=1e-6)
    else:
        assert run.steps is None and run.from_input is None


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "short grid", "shifted grid"])
def test_bad_node_run_raises(tmp_path, fault):
    frequency = blocks.sweep_frequencies()
    if fault == "short grid":
        frequency = np.linspace(blocks.SWEEP_START, blocks.SWEEP_STOP, blocks.SWEEP_POINTS - 1)
    elif fault == "shifted grid":
        frequency = 1.001 * frequency
    write_node_runs(tmp_path, blocks.NODE_A, frequency)

    path = tmp_path / "admittance_16.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        lines = path.read_text().splitlines(keepends=True)
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("".join(lines))
    with pytest.raises(ValueError):
        blocks.read_node(tmp_path, blocks.NODE_A)


def test_read_noise_returns_density(tmp_path):
    frequency = blocks.noise_frequencies()
    density = 20e-9 * (1 + frequency / 1e8)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": density})
    assert blocks.read_noise(tmp_path / "noise.txt", frequency) == pytest.approx(density, rel=1e-8)


@pytest.mark.parametrize("value", [0.0, -20e-9])
def test_read_noise_with_non_positive_density_raises(tmp_path, value):
    frequency = blocks.noise_frequencies()
    density = np.full(frequency.size, 20e-9)
    density[12] = value
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": density})
    with pytest.raises(ValueError):
        blocks.read_noise(tmp_path / "noise.txt", frequency)


@pytest.mark.parametrize("fault", ["few points", "narrow", "short below", "short above",
                                   "negative slope"])
def test_bad_gm_curve_raises(fault):
    voltage = np.linspace(-0.3, 0.3, 301)
    if fault == "few points":
        voltage = np.linspace(-0.3, 0.3, 8)
    elif fault == "narrow":
        voltage = np.linspace(-0.12, 0.12, 121)
    elif fault == "short below":
        voltage = np.linspace(-0.1, 0.3, 201)
    elif fault == "short above":
        voltage = np.linspace(-0.3, 0.1, 201)
    slope = -118e-6 if fault == "negative slope" else 118e-6
    with pytest.raises(ValueError):
        blocks.fit_curve(voltage, slope * voltage - 430e-6 * voltage ** 3)


def test_interpolated_outside_grid_raises():
    values = model.Interpolated(GRID, 2j * np.pi * GRID * CAPACITANCE)
    assert values(np.array([10e6])) == pytest.approx([2j * np.pi * 10e6 * CAPACITANCE], rel=1e-9)
    for frequency in ([2.9e6], [29e6, 30.1e6]):
        with pytest.raises(ValueError):
            values(np.array(frequency))


@pytest.mark.parametrize("code", [64, -1, 2.5])
def test_node_code_outside_six_bits_raises(code):
    node = ideal_biquad().node_a
    with pytest.raises(ValueError):
        node.at(code)


# elements of the mode at fourth-order levels

def fourth_loads(frequency=GRID, **values):
    """Fourth-order loads, every one open unless given."""
    zero = np.zeros(frequency.size, dtype=complex)
    parts = {name: zero for name in ("damping", "unit_input", "idle_unit", "multiplexer")}
    parts["multiplexer_gain"] = np.ones(frequency.size, dtype=complex)
    for name, value in values.items():
        parts[name] = value * np.ones(frequency.size, dtype=complex)
    return model.FourthOrderLoads(frequency, **parts)


def test_fourth_order_without_loads_is_the_filter():
    biquad = ideal_biquad()
    tones = np.array([10.2e6, 10.7e6, 11.2e6])
    filt = model.fourth_order(biquad, fourth_loads())
    assert len(filt.stages) == 2
    assert filt.response(9, tones) == pytest.approx(model.Filter(biquad).response(9, tones),
                                                    rel=1e-12)


def test_fourth_order_places_each_load_on_its_node():
    biquad = ideal_biquad()
    values = {"damping": 1.0, "unit_input": 10.0, "idle_unit": 100.0, "multiplexer": 1e3}
    first, second = model.fourth_order(biquad, fourth_loads(**values)).stages
    a = biquad.node_a.admittance
    assert first.node_a.admittance == pytest.approx(a + 1.0)
    assert second.node_a.admittance == pytest.approx(a + 1.0 - 10.0 + 2 * 100.0 + 1e3)
    for stage in (first, second):
        assert stage.node_b.admittance == pytest.approx(biquad.node_b.admittance)
        assert stage.node_a.steps is biquad.node_a.steps
        assert stage.k_in == pytest.approx(biquad.k_in)
        assert stage.k_ab == pytest.approx(biquad.k_ab)
        assert stage.k_ba == pytest.approx(biquad.k_ba)


def test_fourth_order_output_goes_through_the_multiplexer():
    biquad = ideal_biquad()
    tones = np.array([10.7e6])
    plain = model.fourth_order(biquad, fourth_loads()).response(0, tones)
    gated = model.fourth_order(biquad, fourth_loads(multiplexer_gain=0.9j)).response(0, tones)
    assert gated == pytest.approx(0.9j * plain, rel=1e-9)


def test_capacitance_on_node_a_of_the_second_biquad_lowers_the_centre():
    frequency = np.linspace(9e6, 12e6, 6001)
    extra = 2j * np.pi * GRID * 0.04 * CAPACITANCE
    loaded = model.fourth_order(ideal_biquad(), fourth_loads(multiplexer=extra))
    first = single_centre(frequency, loaded.stage(0, frequency).gain(0))
    second = single_centre(frequency, loaded.stage(1, frequency).gain(0))
    assert first == pytest.approx(F0, rel=1e-4)
    assert second == pytest.approx(F0 / math.sqrt(1.04), rel=2e-3)


def test_fourth_order_loads_on_another_grid_raise():
    with pytest.raises(ValueError):
        model.fourth_order(ideal_biquad(), fourth_loads(blocks.sweep_frequencies()))


def test_cascade_without_output_passes_node_a():
    transfer = model.Filter(ideal_biquad()).transfer([10e6, 11e6])
    assert np.array_equal(transfer, np.ones(2, dtype=complex))


def test_intermod_of_equal_stages_matches_the_filter():
    biquad = ideal_biquad()
    arguments = (5, 10.2e6, 11.2e6, 0.05, 118e-6, -430e-6, 40e-6)
    filt = model.intermod(model.Filter(biquad), *arguments)
    cascade = model.intermod(model.Cascade((biquad, ideal_biquad())), *arguments)
    for name in ("lower", "upper", "tone_low", "tone_high"):
        assert getattr(cascade, name) == pytest.approx(getattr(filt, name), rel=1e-12)


def test_intermod_through_the_output_transfer():
    biquad = ideal_biquad()
    arguments = (5, 10.2e6, 11.2e6, 0.05, 118e-6, -430e-6, 40e-6)
    plain = model.intermod(model.Filter(biquad), *arguments)
    gated = model.intermod(model.Cascade((biquad, biquad), np.full(GRID.size, 0.8j)),
                           *arguments)
    assert gated.lower == pytest.approx(0.8j * plain.lower, rel=1e-9)
    assert gated.upper == pytest.approx(0.8j * plain.upper, rel=1e-9)
    assert gated.dbc == pytest.approx(plain.dbc, abs=1e-9)


def test_output_noise_of_unequal_stages():
    frequency = GRID
    first, second = ideal_biquad(), ideal_biquad(conductance=2 * CONDUCTANCE)
    output = np.full(frequency.size, 0.5 + 0.5j)
    filt = model.Cascade((first, second), output)
    density_a, density_b = 3e-12, 5e-12
    one, two = filt.stage(0, frequency), filt.stage(1, frequency)

    def own(b):
        return (np.abs(b.from_node_a(0) * density_a) ** 2
                + np.abs(b.from_node_b(0) * density_b) ** 2)

    expected = np.sqrt(own(one) * np.abs(two.gain(0)) ** 2 + own(two)) * abs(0.5 + 0.5j)
    density = model.output_noise(filt, 0, frequency, np.full(frequency.size, density_a),
                                 np.full(frequency.size, density_b))
    assert density == pytest.approx(expected, rel=1e-9)


def test_fourth_order_deck_holds_biquad_3_idle(tmp_path):
    root = Path(__file__).resolve().parents[1]
    setup = Setup(root, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = blocks.mode_deck(setup, 4).splitlines()
    elements = [line for line in lines if line and line[0] in "xce"]

    assert "von on 0 0" in lines and "voff off 0 {vdd}" in lines
    for net in ("mp", "mn", "m2p", "m2n", "m3p", "m3n", "vpark", "vss", "vcmfa3", "vbn3"):
        assert not any(net in line.split()[1:] for line in elements), net
    assert "xd1 dp dn on off vdd 0 damping" in lines
    assert "xgin3 fp fn held held vdd 0 vbnc vbpc vdd 0 ota" in lines
    assert "xo2p xp outp off on vdd 0 tgate" in lines
    assert "xo3p held outp on off vdd 0 tgate" in lines
    assert any(line.startswith("xnext_ui uip uin ") for line in lines)
    assert any(line.startswith("cop_load outp 0") for line in lines)
    for label, (positive, negative) in blocks.FOURTH_PAIRS.items():
        assert f"e{label}p {positive} cm_{label} d_{label} 0 0.5" in lines
    for output, _, _ in blocks.FOURTH_RUNS:
        assert any(line.startswith(f"wrdata {output} current") for line in lines)
    assert "wrdata multiplexer.txt current output" in lines
    assert "set num_threads=1" in lines


def test_mode_deck_of_another_order_raises(tmp_path):
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError):
        blocks.mode_deck(setup, 5)


def write_fourth_runs(folder, frequency=None):
    frequency = blocks.sweep_frequencies() if frequency is None else frequency
    omega = 2 * np.pi * frequency
    currents = {}
    for index, (output, _, _) in enumerate(blocks.FOURTH_RUNS):
        currents[output] = (index + 1) * 1e-8 + 1j * omega * (index + 1) * 1e-15
        columns = {"frequency": frequency, "current": currents[output]}
        if output == "multiplexer.txt":
            columns["output"] = np.exp(-1j * omega * 2e-10)
        write_wrdata(folder / output, columns)
    return currents


def test_read_fourth_takes_currents_per_volt(tmp_path):
    currents = write_fourth_runs(tmp_path)
    loads = blocks.read_fourth(tmp_path)
    assert loads.damping == pytest.approx(currents["damping.txt"], rel=1e-8)
    assert loads.unit_input == pytest.approx(currents["unit_input.txt"], rel=1e-8)
    assert loads.idle_unit == pytest.approx(currents["idle_unit.txt"], rel=1e-8)
    assert loads.multiplexer == pytest.approx(currents["multiplexer.txt"], rel=1e-8)
    omega = 2 * np.pi * blocks.sweep_frequencies()
    assert loads.multiplexer_gain == pytest.approx(np.exp(-1j * omega * 2e-10), rel=1e-8)


@pytest.mark.parametrize("fault", ["missing", "shifted grid", "no output"])
def test_bad_fourth_order_run_raises(tmp_path, fault):
    frequency = blocks.sweep_frequencies()
    write_fourth_runs(tmp_path, 1.001 * frequency if fault == "shifted grid" else frequency)
    if fault == "missing":
        (tmp_path / "idle_unit.txt").unlink()
    elif fault == "no output":
        write_wrdata(tmp_path / "multiplexer.txt",
                     {"frequency": frequency, "current": 1e-6 + 0j * frequency})
    with pytest.raises(ValueError):
        blocks.read_fourth(tmp_path)
