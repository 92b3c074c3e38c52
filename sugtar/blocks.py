# =============================================================================
# blocks.py : block runs that give the model its parameters
# =============================================================================

import math
import re

import numpy as np

from . import model, spice
from .measure import MeasureError
from .measure.netlist import logical_lines
from .measure.waves import read_table

# ---- Search and record sizes --------------------------------------------------------
# The thresholds' mismatch stays under 20 mV at 3 sigma, so a single decision
# searched 40 mV either side of the ideal to 0.6 mV centres the other two
# searches. The shift search, 10 mV of common mode higher, looks 8 mV either
# side of the expected 1.8 mV/mV move, to 0.25 mV. A decision that follows
# another at the same threshold sits up to 11 mV from a single one (ff, high
# threshold), so its search looks 16 mV either side, to 0.25 mV.
THRESHOLD_SEARCH = {"window": 0.040, "steps": 7, "cm_step": 0.010, "cm_guess": 1.8,
                    "cm_window": 0.008, "cm_steps": 6, "context_window": 0.016,
                    "context_steps": 7, "decisions": 2}

# Two DC levels of +/-0.45 V, then twelve held samples of a 968.75 kHz tone, one
# every 187.5 ns, which cover the tone's phase about twice, as a fit of three
# harmonics needs.
SAMPLER_RECORD = {"level": 0.225, "fin": 968.75e3, "amp": 0.2375, "slot": 187.5e-9, "samples": 12}
TRACK = 93.75e-9

THRESHOLD_FIGURES = ("thr_low_mv", "thr_mid_mv", "thr_high_mv", "thr_first_mv",
                     "cm_shift_low", "cm_shift_mid", "cm_shift_high")


# =============================================================================
# Sampler
# =============================================================================

def run_sampler(setup):
    deck = spice.write_deck(setup, "sampler_held", "Sugtar model: sampler held samples and join",
                            [*spice.parameters(SAMPLER_RECORD), spice.fixture("sampler_held")])
    found = spice.need(spice.run(deck), ["join_cm_mv", "join_residue_mv", "held_low_mv", "held_step_mv",
                                         "held_high_mv", "cm_low_mv", "cm_high_mv"], deck.name)
    table = read_table(setup.folder / "sampler_held.txt", ["instant", "source", "held", "mode"])
    level = 2 * SAMPLER_RECORD["level"]
    figures = fit_sampler(table["instant"], table["source"], table["held"], table["mode"],
                          SAMPLER_RECORD["fin"], 2 * SAMPLER_RECORD["amp"],
                          levels=(-level, level),
                          held_levels=(1e-3 * found["held_low_mv"], 1e-3 * found["held_high_mv"]),
                          held_step=1e-3 * found["held_step_mv"],
                          cm_levels=(1e-3 * found["cm_low_mv"], 1e-3 * found["cm_high_mv"]))
    figures.update({name: found[name] for name in ("join_cm_mv", "join_residue_mv")})
    return figures


def harmonic_basis(instants, frequency, harmonics=3):
    phase = 2 * np.pi * frequency * np.asarray(instants)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fit_sampler(instants, source, held, mode, frequency, amplitude, levels, held_levels, held_step,
                cm_levels, track=TRACK):
    """Gain, offset, memory, HD2, HD3 and common mode of the held samples.

    The DC gain and offset come from the two settled levels. The memory is the
    share of the step between them that one track leaves, exp(-track / tau) for
    a first-order track, which also gives tau. The held tone, whose source is
    amplitude sin(2 pi f t), is fitted with a mean and three harmonics. Each
    harmonic carries the sign of the static square or cube law that its phase
    is nearer to. The common mode is a parabola in the input through the levels
    and the tone."""
    instants, source, held, mode = (np.asarray(column, dtype=float)
                                    for column in (instants, source, held, mode))
    if not (instants.size == source.size == held.size == mode.size) or instants.size < 8:
        raise MeasureError(f"{held.size} held samples; a fit of three harmonics needs 8")
    low, high = levels
    dc_gain = (held_levels[1] - held_levels[0]) / (high - low)
    offset = held_levels[0] - dc_gain * low
    if not 0.8 < dc_gain < 1.2:
        raise MeasureError(f"held levels {held_levels} V for inputs {levels} V")
    memory = (held_step - held_levels[1]) / (held_levels[0] - held_levels[1])
    if not -0.01 < memory < 0.05:
        raise MeasureError(f"one track leaves {memory:.4g} of a step")
    tau = -track / math.log(memory) if memory > 1e-12 else 0.0

    basis = harmonic_basis(instants, frequency)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the held samples do not spread over the tone's phase")
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    (c1, s1), (c2, s2), (c3, s3) = coefficients[1:3], coefficients[3:5], coefficients[5:7]
    first = math.hypot(c1, s1)
    tone_gain = first / amplitude
    if not 0.8 < tone_gain < 1.2:
        raise MeasureError(f"held tone of {first:.4g} V against a source of {amplitude:.4g} V")
    phase = math.atan2(c1, s1)
    second_sign = np.sign(-c2 * math.cos(2 * phase) + s2 * math.sin(2 * phase)) or 1.0
    third_sign = np.sign(-c3 * math.sin(3 * phase) - s3 * math.cos(3 * phase)) or 1.0

    inputs = np.concatenate([levels, source])
    modes = np.concatenate([cm_levels, mode])
    curve, slope, centre = np.polyfit(inputs, modes, 2)
    return {
        "sampler_gain": dc_gain,
        "sampler_tone_gain": tone_gain,
        "sampler_memory": memory,
        "sampler_tau_ns": 1e9 * tau,
        "sampler_hd2_db": 20 * math.log10(max(math.hypot(c2, s2), 1e-12) / first),
        "sampler_hd3_db": 20 * math.log10(max(math.hypot(c3, s3), 1e-12) / first),
        "sampler_hd2_sign": float(second_sign),
        "sampler_hd3_sign": float(third_sign),
        "sampler_offset_mv": 1e3 * offset,
        "held_cm_mv": 1e3 * centre,
        "held_cm_slope": slope,
        "held_cm_curve": curve,
    }


# =============================================================================
# Thresholds, comparator noise and DAC
# =============================================================================

def run_thresholds(setup, cm_base):
    values = dict(THRESHOLD_SEARCH, cm_base=cm_base)
    deck = spice.write_deck(setup, "thresholds", "Sugtar model: TCC thresholds by bisection",
                            [*spice.parameters(values), spice.fixture("thresholds")])
    figures = spice.need(spice.run(deck), THRESHOLD_FIGURES, deck.name)
    figures["thr_cm_mv"] = 1e3 * (cm_base - setup.vcm)
    return figures


def run_noise(setup):
    """The comparator's input-referred noise, an estimate from .noise."""
    deck = spice.write_deck(setup, "comparator_noise", "Sugtar model: comparator noise estimate",
                            [spice.fixture("comparator_noise")])
    return spice.need(spice.run(deck), ["noise_uv"], deck.name)


def dac_names():
    return [f"c_{half}{bit}_ff" for bit in range(8, -1, -1) for half in model.HALVES]


UNIT = re.compile(r"^xc(?:(pa|pb|na|nb)(\d)|f(p|n))(?:_\d+)?$")


def dac_units(netlist):
    """Unit capacitor instances of the DAC, by half name (pa8, ..., fp, fn)."""
    units, inside = {}, False
    for line in logical_lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "cdac"
        elif words[0] == ".ends":
            inside = False
        elif inside:
            match = UNIT.match(words[0])
            if match:
                half, bit, fixed = match.groups()
                units.setdefault(f"{half}{bit}" if half else f"f{fixed}", []).append(words[0])
    expected = {f"{half}{bit}" for half in model.HALVES for bit in range(9)} | {"fp", "fn"}
    if set(units) != expected:
        raise MeasureError("DAC units not found for " + ", ".join(sorted(expected - set(units)))
                           + " in " + str(netlist))
    return units


def half_sums(units):
    """Control lines that sum each half's built unit capacitors, in fF."""
    lines = [".control"]
    for half, names in sorted(units.items()):
        lines.append(f"let c_{half}_ff = 0")
        lines += [f"let c_{half}_ff = c_{half}_ff + 1e15*@c.xdac.{name}.c1[capacitance]" for name in names]
        lines.append(f"print c_{half}_ff")
    lines.append(".endc")
    return lines


def run_dac(setup):
    deck = spice.write_deck(setup, "dac_caps", "Sugtar model: DAC half and top-plate capacitance",
                            [spice.fixture("dac_caps")] + half_sums(dac_units(setup.netlist)))
    names = dac_names() + ["c_fp_ff", "c_fn_ff", "top_p_ff", "top_n_ff"]
    return spice.need(spice.run(deck), names, deck.name)


# =============================================================================
# Model from the figures
# =============================================================================

REQUIRED = (["sampler_gain", "sampler_tone_gain", "sampler_memory", "sampler_tau_ns",
             "sampler_hd2_db", "sampler_hd3_db", "sampler_hd2_sign", "sampler_hd3_sign",
             "sampler_offset_mv", "held_cm_mv", "held_cm_slope", "held_cm_curve",
             "join_cm_mv", "join_residue_mv", "thr_cm_mv", "noise_uv",
             "c_fp_ff", "c_fn_ff", "top_p_ff", "top_n_ff"]
            + list(THRESHOLD_FIGURES) + dac_names())


def checked(figures):
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise MeasureError("block figures missing: " + ", ".join(missing))
    values = {}
    for name in REQUIRED:
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise MeasureError(f"block figure {name} is not a number: {figures[name]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"block figure {name} is {value}")
        values[name] = value
    return values


def dac_from(values, vref):
    halves = {half: np.zeros(9) for half in model.HALVES}
    for bit in range(9):
        for half in model.HALVES:
            halves[half][bit] = 1e-15 * values[f"c_{half}{bit}_ff"]
    unit = halves["pa"][0]
    for half in model.HALVES:
        for bit, weight in enumerate(model.DAC_WEIGHTS):
            if not 0.5 * weight * unit < halves[half][bit] < 1.5 * weight * unit:
                raise MeasureError(f"half {half}{bit} is {1e15 * halves[half][bit]:.4g} fF,"
                                   f" {weight} units of {1e15 * unit:.4g} fF expected")
    for side, fixed, top in (("p", "c_fp_ff", "top_p_ff"), ("n", "c_fn_ff", "top_n_ff")):
        mim = sum(1e15 * halves[half].sum() for half in model.HALVES if half[0] == side) + values[fixed]
        share = values[top] / mim - 1
        if not 0 <= share < 0.1:
            raise MeasureError(f"top plate {side} is {values[top]:.5g} fF against {mim:.5g} fF of MIM")
    return model.Dac(halves, 1e-15 * values["top_p_ff"], 1e-15 * values["top_n_ff"], vref)


def converter_from(figures, temp_c, vref=1.0):
    """The model that the block figures describe; a missing or odd figure fails."""
    values = checked(figures)
    if not (0.8 < values["sampler_gain"] < 1.2 and 0.8 < values["sampler_tone_gain"] < 1.2
            and values["sampler_tau_ns"] >= 0):
        raise MeasureError(f"sampler gain {values['sampler_gain']:.5g} at DC,"
                           f" {values['sampler_tone_gain']:.5g} at the tone")
    if not 0 < values["noise_uv"] < 5000:
        raise MeasureError(f"comparator noise of {values['noise_uv']:.4g} uV")
    sampler = model.Sampler(
        gain=values["sampler_gain"],
        tau=1e-9 * values["sampler_tau_ns"],
        memory=values["sampler_memory"],
        hd2_db=values["sampler_hd2_db"], hd3_db=values["sampler_hd3_db"],
        hd2_sign=values["sampler_hd2_sign"], hd3_sign=values["sampler_hd3_sign"],
        amplitude=2 * SAMPLER_RECORD["amp"],
        offset=1e-3 * values["sampler_offset_mv"],
        held_cm=1e-3 * values["held_cm_mv"],
        held_cm_slope=values["held_cm_slope"],
        held_cm_curve=values["held_cm_curve"],
        join_cm=1e-3 * values["join_cm_mv"],
        join_residue=1e-3 * values["join_residue_mv"])
    thresholds = model.Thresholds(
        errors=tuple(1e-3 * values[f"thr_{name}_mv"] for name in model.THRESHOLD_NAMES),
        cm_shifts=tuple(values[f"cm_shift_{name}"] for name in model.THRESHOLD_NAMES),
        first_error=1e-3 * values["thr_first_mv"],
        reference_cm=1e-3 * values["thr_cm_mv"],
        vref=vref)
    dac = dac_from(values, vref)
    noise = model.SampledNoise(temp_c=temp_c, top_p=dac.top_p, top_n=dac.top_n)
    return model.Converter(sampler, noise, dac, thresholds, model.Comparator(1e-6 * values["noise_uv"]))


def run_all(setup, times=None):
    """Every block run at the setup's corner and sample, in the order they need.

    times, if given, receives the CPU seconds of each run."""
    times = {} if times is None else times
    figures = {}

    def timed(name, run, *arguments):
        start = spice.cpu_seconds()
        figures.update(run(setup, *arguments))
        times[name] = spice.cpu_seconds() - start

    timed("sampler", run_sampler)
    timed("thresholds", run_thresholds, setup.vcm + 1e-3 * figures["held_cm_mv"])
    timed("dac", run_dac)
    timed("noise", run_noise)
    return figures
