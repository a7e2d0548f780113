import math
import os
import sys

import numpy as np

from begif import dies, model
from begif.blocks import simulate, simulate_sixth
from begif.ngspice import SimulationError
from begif.search import HIGH_TONE_HZ, LOW_TONE_HZ, search
from begif.trim import IM3_HIGH_HZ, IM3_LOW_HZ, IM3_PEAK, NOMINAL_CODE, Setup

ATTENUATION_HZ = 12.7e6
PARAMETERS_HZ = 10.7e6
CODES = 64


def parameters(filt, code):
    """Node parameters at 10.7 MHz, for the log."""
    b = filt.at([PARAMETERS_HZ])
    w = 2 * math.pi * PARAMETERS_HZ
    lines = []
    for label, node in (("node a", b.node_a), ("node b", b.node_b)):
        lines.append(f"{label} at code {code}: C {1e12 * node.capacitance(code)[0]:.4f} pF, "
                     f"G {1e6 * node.conductance(code)[0]:.4f} uS (differential)")
    for label, k in (("input unit", b.k_in[0]), ("integrator b to a", -b.k_ab[0]),
                     ("integrator a to b", b.k_ba[0])):
        lines.append(f"{label}: gm {1e6 * abs(k):.3f} uS, lag {-1e3 * np.angle(k):.2f} mrad")
    for bit in range(model.BITS):
        step = b.node_a.steps[bit, 0]
        lines.append(f"bank bit {bit}: C {1e15 * step.imag / w:.3f} fF, "
                     f"lead G {1e9 * step.real:.3f} nS")
    return lines


def load_lines(loads, names):
    """Element admittances at 10.7 MHz and the multiplexer's transfer, for the log."""
    w = 2 * math.pi * PARAMETERS_HZ
    lines = []
    for label, name in names:
        y = model.Interpolated(loads.frequency, getattr(loads, name))([PARAMETERS_HZ])[0]
        lines.append(f"{label}: C {1e15 * y.imag / w:.3f} fF, G {1e9 * y.real:.3f} nS")
    gain = model.Interpolated(loads.frequency, loads.multiplexer_gain)([PARAMETERS_HZ])[0]
    lines.append(f"multiplexer: gain {20 * math.log10(abs(gain)):.4f} dB, "
                 f"lag {-1e3 * np.angle(gain):.2f} mrad")
    return lines


def corner_search(filt):
    tones = np.array([LOW_TONE_HZ, HIGH_TONE_HZ])
    return search(lambda code: filt.amplitudes(code, tones)).code


def write_codes(filt, path):
    rows = ["code f0_mhz bw_mhz"]
    for code in range(CODES):
        band = filt.passband(code)
        rows.append(f"{code} {band.centre / 1e6:.6f} {band.bandwidth / 1e6:.6f}")
    path.write_text("\n".join(rows) + "\n")


def write_dies(trimmed, path):
    stages = len(trimmed[0].die.gm) // 2 if trimmed else 2
    gm = [f"gm_{node}{stage}" for stage in range(1, stages + 1) for node in "ab"]
    rows = [" ".join(["die", *gm, "scale code before_mhz after_mhz"])]
    for t in trimmed:
        rows.append(" ".join([str(t.index), *(f"{g:.6f}" for g in t.die.gm),
                              f"{t.die.scale:.6f}", str(t.code),
                              f"{t.before / 1e6:.6f}", f"{t.after / 1e6:.6f}"]))
    path.write_text("\n".join(rows) + "\n")


def report(name, result, out):
    out.append(f"{name}: {len(result.misses)} misses")
    for miss in result.misses:
        out.append(f"miss, {dies.describe(miss)}")


FOURTH_ORDER_LOADS = (
    ("damping cell, switch off", "damping"),
    ("input unit, as a load", "unit_input"),
    ("idle input unit of biquad 3", "idle_unit"),
    ("multiplexer into the rated load", "multiplexer"),
)


def bench(setup, corner):
    blocks = simulate(setup)
    filt = model.fourth_order(blocks.biquad, blocks.loads)
    log = parameters(model.Filter(blocks.biquad), NOMINAL_CODE)
    log += load_lines(blocks.loads, FOURTH_ORDER_LOADS)
    log.append(f"unit gm curve: g1 {1e6 * blocks.curve.g1:.4f} uS, "
               f"g3 {1e6 * blocks.curve.g3:.4f} uA/V^3")

    # agreement with the transistors at the nominal code
    nominal = filt.passband(NOMINAL_CODE)
    transistors = blocks.transistors
    log.append(f"code {NOMINAL_CODE}: model {nominal.centre / 1e6:.4f} MHz, "
               f"transistors {transistors.centre / 1e6:.4f} MHz")

    # the corner's own trim, exact comparisons
    code = corner_search(filt)
    band = filt.passband(code)
    centre, rejected = filt.amplitudes(code, [band.centre, ATTENUATION_HZ])
    products = model.intermod(filt, code, IM3_LOW_HZ, IM3_HIGH_HZ, 2 * IM3_PEAK,
                              blocks.curve.g1, blocks.curve.g3, blocks.curve.g1)
    noise = model.output_noise(filt, code, blocks.noise_frequency, blocks.noise_a,
                               blocks.noise_b)
    noise_in = model.integrated(blocks.noise_frequency, noise) / band.peak_gain
    write_codes(filt, setup.folder / "model_codes.txt")

    # generated dies
    trimmed = dies.trim_all(filt, dies.mismatch_dies())
    local = dies.summary(trimmed)
    write_dies(trimmed, setup.folder / "model_dies.txt")
    report("mismatch dies", local, log)
    figures = [
        ("f0_model_mhz", nominal.centre / 1e6),
        ("f0_transistors_mhz", transistors.centre / 1e6),
        ("f0_error_pct", 100 * abs(nominal.centre / transistors.centre - 1)),
        ("code", code),
        ("f0_trimmed_mhz", band.centre / 1e6),
        ("bw_trimmed_mhz", band.bandwidth / 1e6),
        ("gain_trimmed_db", 20 * math.log10(band.peak_gain)),
        ("attenuation_db", 20 * math.log10(centre / rejected)),
        ("im3_model_dbc", products.dbc),
        ("noise_model_uvrms", 1e6 * noise_in),
        ("hit_pct", local.hit_pct),
        ("dies", len(trimmed)),
        ("error_before_worst_pct", local.before_worst_pct),
        ("error_before_sd_pct", local.before_spread_pct),
        ("error_after_worst_pct", local.after_worst_pct),
        ("error_after_sd_pct", local.after_spread_pct),
    ]

    # the global spread covers every corner, so it is run about tt alone
    if corner == "tt":
        spread = dies.trim_all(filt, dies.global_dies())
        result = dies.summary(spread)
        write_dies(spread, setup.folder / "model_global_dies.txt")
        report("global dies", result, log)
        figures += [
            ("hit_global_pct", result.hit_pct),
            ("global_error_before_worst_pct", result.before_worst_pct),
            ("global_error_after_worst_pct", result.after_worst_pct),
            ("global_error_after_sd_pct", result.after_spread_pct),
        ]
    return log, figures


# sixth-order mode

LOADS = (
    ("damping cell, switch on", "damping"),
    ("fixed resistor of biquad 3", "resistor"),
    ("input unit, as a load", "unit_input"),
    ("second input unit, output", "unit_output"),
    ("open gate pair", "switch_off"),
    ("multiplexer into the rated load", "multiplexer"),
)


def sixth_parameters(filt, loads, code):
    """Stage and element values at 10.7 MHz, for the log."""
    lines = []
    for index in range(len(filt.stages)):
        b = filt.stage(index, [PARAMETERS_HZ])
        for label, node in (("a", b.node_a), ("b", b.node_b)):
            lines.append(f"biquad {index + 1} node {label} at code {code}: "
                         f"C {1e12 * node.capacitance(code)[0]:.4f} pF, "
                         f"G {1e6 * node.conductance(code)[0]:.4f} uS (differential)")
        lines.append(f"biquad {index + 1} input: gm {1e6 * abs(b.k_in[0]):.3f} uS, "
                     f"lag {-1e3 * np.angle(b.k_in[0]):.2f} mrad")
    unit = model.Interpolated(loads.frequency, loads.unit_gain)([PARAMETERS_HZ])[0]
    lines.append(f"second input unit: gm {1e6 * abs(unit):.3f} uS, "
                 f"lag {-1e3 * np.angle(unit):.2f} mrad")
    return lines + load_lines(loads, LOADS)


def bench_sixth(setup, corner):
    blocks = simulate_sixth(setup)
    filt = model.sixth_order(blocks.biquad, blocks.loads)
    log = sixth_parameters(filt, blocks.loads, NOMINAL_CODE)

    nominal = filt.passband(NOMINAL_CODE)
    transistors = blocks.transistors
    log.append(f"code {NOMINAL_CODE}: model {nominal.centre / 1e6:.4f} MHz, "
               f"transistors {transistors.centre / 1e6:.4f} MHz")

    code = corner_search(filt)
    band = filt.passband(code)
    centre, rejected = filt.amplitudes(code, [band.centre, ATTENUATION_HZ])
    write_codes(filt, setup.folder / "model_codes.txt")

    trimmed = dies.trim_all(filt, dies.mismatch_dies(integrators=2 * len(filt.stages)))
    local = dies.summary(trimmed)
    write_dies(trimmed, setup.folder / "model_dies.txt")
    report("mismatch dies", local, log)
    figures = [
        ("f0_model_mhz", nominal.centre / 1e6),
        ("f0_transistors_mhz", transistors.centre / 1e6),
        ("f0_error_pct", 100 * abs(nominal.centre / transistors.centre - 1)),
        ("code", code),
        ("f0_trimmed_mhz", band.centre / 1e6),
        ("bw_trimmed_mhz", band.bandwidth / 1e6),
        ("gain_trimmed_db", 20 * math.log10(band.peak_gain)),
        ("attenuation_db", 20 * math.log10(centre / rejected)),
        ("hit_pct", local.hit_pct),
        ("dies", len(trimmed)),
        ("error_before_worst_pct", local.before_worst_pct),
        ("error_before_sd_pct", local.before_spread_pct),
        ("error_after_worst_pct", local.after_worst_pct),
        ("error_after_sd_pct", local.after_spread_pct),
    ]
    return log, figures


BENCHES = {(): bench, ("6",): bench_sixth}


def main(arguments=None):
    arguments = tuple(sys.argv[1:] if arguments is None else arguments)
    if arguments not in BENCHES:
        print(f"begif.modelbench: expected no argument or 6, got {' '.join(arguments)}",
              file=sys.stderr)
        return 2
    try:
        setup = Setup.from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        print(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, "
              f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
        log, figures = BENCHES[arguments](setup, corner)
    except (ValueError, OSError, SimulationError) as error:
        print(f"begif.modelbench: {error}", file=sys.stderr)
        return 1
    for line in log:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
