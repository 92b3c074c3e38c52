# =============================================================================
# model.py : behavioural model of the Sugtar converter
# =============================================================================
"""Every quantity is in volts, farads and seconds unless its name says
otherwise. A differential voltage is TOPP - TOPN, and a common mode is given
as its distance from the input common mode VCM. Codes follow the controller
(rtl/sugtar_ctrl.sv) bit for bit: twice the raw code in integers, offsets in
quarter LSB, and clipping to 0..1023."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .measure import MeasureError
from .measure.spectrum import power_spectrum, sfdr_db, sinad_db

BOLTZMANN = 1.380649e-23
CODES = 1024
DAC_WEIGHTS = (1, 2, 4, 8, 16, 32, 64, 128, 128)  # halves of bits 0 to 8, in units
UNITS_PER_SIDE = 2048
HALVES = ("pa", "pb", "na", "nb")
THRESHOLD_NAMES = ("low", "mid", "high")
KEPT_LSB = (-256, 0, 256)
LOW, MID, HIGH = 0, 1, 2

# ---- Controller constants ---------------------------------------------------
CAL_AVG = 8
CAL_ERR_LIMIT = 448          # quarter LSB

# ---- Test signals -------------------------------------------------------------
SINE_POINTS = 4096
SINE_BIN = 1983
SINE_AMPLITUDE = 0.475       # 0.95 Vpp differential
SINE_PHASE = 0.3             # keeps samples off the code transitions
SAMPLE_RATE = 2e6
DC_INPUTS = (-0.45, -0.255, -0.245, -0.005, 0.005, 0.245, 0.255, 0.45)
RAMP_STEPS_PER_LSB = 128
RAMP_SPAN = 0.56

# ---- Seeds of the noise draws -------------------------------------------------
SEED_SINE = 1983
SEED_CALIBRATION = 8


# =============================================================================
# Blocks
# =============================================================================

@dataclass(frozen=True)
class Sampler:
    """Held differential and common mode of the bootstrapped pair."""
    gain: float = 1.0
    tau: float = 0.0               # first-order track, s
    memory: float = 0.0            # share of the last held value left after a track
    hd2_db: float = -math.inf
    hd3_db: float = -math.inf
    hd2_sign: float = 1.0
    hd3_sign: float = 1.0
    amplitude: float = SINE_AMPLITUDE
    offset: float = 0.0
    held_cm: float = 0.0
    held_cm_slope: float = 0.0     # V of common mode per V of input
    held_cm_curve: float = 0.0     # V of common mode per V^2 of input
    join_cm: float = 0.0
    join_residue: float = 0.0

    def coefficients(self):
        """Second- and third-order terms that give HD2 and HD3 at the amplitude."""
        second = self.hd2_sign * 2 * 10 ** (self.hd2_db / 20) / self.amplitude
        third = self.hd3_sign * 4 * 10 ** (self.hd3_db / 20) / self.amplitude ** 2
        return second, third

    def tone_gain(self, frequency):
        return self.gain / math.sqrt(1 + (2 * math.pi * frequency * self.tau) ** 2)

    def held(self, vin, frequency=0.0):
        second, third = self.coefficients()
        return self.offset + self.tone_gain(frequency) * (vin + second * vin ** 2 + third * vin ** 3)

    def common_mode(self, vin):
        return self.held_cm + self.held_cm_slope * vin + self.held_cm_curve * vin ** 2


@dataclass(frozen=True)
class SampledNoise:
    """kT/C of each top plate, sampled when the switches open."""
    temp_c: float = 27.0
    top_p: float = 10.5e-12
    top_n: float = 10.5e-12
    enabled: bool = True

    def sigmas(self):
        if not self.enabled:
            return 0.0, 0.0
        kt = BOLTZMANN * (self.temp_c + 273.15)
        side_p, side_n = kt / self.top_p, kt / self.top_n
        return math.sqrt(side_p + side_n), 0.5 * math.sqrt(side_p + side_n)


@dataclass(frozen=True)
class Dac:
    """Capacitance of every half on both sides and of each whole top plate.

    halves[name][bit] is in farads, bits 0 to 8. A DDN move pulls half pa to
    ground and lifts half nb to VREF, so TOPP - TOPN falls (the level that the
    input meets rises). A DUP move lifts pb and pulls na down."""
    halves: dict
    top_p: float
    top_n: float
    vref: float = 1.0

    @classmethod
    def ideal(cls, unit=5.0e-15, vref=1.0, changes=()):
        halves = {half: np.array([weight * unit for weight in DAC_WEIGHTS]) for half in HALVES}
        for half, bit, units in changes:
            halves[half] = halves[half].copy()
            halves[half][bit] += units * unit
        top = UNITS_PER_SIDE * unit
        return cls(halves, top, top, vref)

    def down(self, bit):
        """Fall of the differential and step of the common mode of a DDN move."""
        p = self.vref * self.halves["pa"][bit] / self.top_p
        n = self.vref * self.halves["nb"][bit] / self.top_n
        return p + n, 0.5 * (n - p)

    def up(self, bit):
        """Rise of the differential and step of the common mode of a DUP move."""
        p = self.vref * self.halves["pb"][bit] / self.top_p
        n = self.vref * self.halves["na"][bit] / self.top_n
        return p + n, 0.5 * (p - n)

    def lsb(self):
        return self.vref / CODES


@dataclass(frozen=True)
class Thresholds:
    """Each threshold's error and its shift per volt of common mode.

    errors hold for a decision that follows another at the same threshold, as
    in the fine search. C1 is the first decision after the comparator has been
    idle, and first_error is the mid threshold's error there."""
    errors: tuple = (0.0, 0.0, 0.0)
    cm_shifts: tuple = (0.0, 0.0, 0.0)
    first_error: float = 0.0
    reference_cm: float = 0.0      # common mode at which the errors were found
    vref: float = 1.0

    def levels(self, kept, cm):
        ideal = np.array(KEPT_LSB) * self.vref / CODES
        return (ideal[kept] + np.asarray(self.errors)[kept]
                + np.asarray(self.cm_shifts)[kept] * (cm - self.reference_cm))

    def first_level(self, cm):
        return self.first_error + self.cm_shifts[MID] * (cm - self.reference_cm)


@dataclass(frozen=True)
class Comparator:
    """Input-referred noise of one decision (an estimate from .noise)."""
    noise: float = 0.0

    def draw(self, draws, count):
        if draws is None or self.noise <= 0:
            return np.zeros(count)
        return draws.comparator.normal(0.0, self.noise, count)


class Draws:
    """Independent noise streams from one seed, so that switching one source
    off leaves the draws of the other unchanged."""

    def __init__(self, seed):
        comparator, sampled = np.random.SeedSequence(seed).spawn(2)
        self.comparator = np.random.default_rng(comparator)
        self.sampled = np.random.default_rng(sampled)


# =============================================================================
# Controller
# =============================================================================

def raw_twice(kept, s2, fine):
    """Twice the raw code, as the controller forms it: 1024 + 2T + 256 s2 +
    sum(+/- 256 >> k) over F1..F8 + (+/- 1) for F9. fine[:, 0] is F1."""
    raw2 = np.full(len(kept), 1024, dtype=np.int64)
    raw2 += np.where(kept == LOW, -512, np.where(kept == HIGH, 512, 0))
    raw2 += np.where(s2, 256, -256)
    for step in range(8):
        raw2 += np.where(fine[:, step], 256 >> step, -(256 >> step))
    raw2 += np.where(fine[:, 8], 1, -1)
    return raw2


def offset_from(raw2):
    """Quarter-LSB offset of one threshold from its CAL_AVG conversions."""
    raw2 = np.asarray(raw2, dtype=np.int64)
    if raw2.size != CAL_AVG:
        raise MeasureError(f"{raw2.size} calibration conversions, {CAL_AVG} expected")
    shift = int(math.log2(CAL_AVG))
    mean4 = (2 * int(raw2.sum()) + CAL_AVG // 2) >> shift
    return mean4 - 4 * 512


def corrected_codes(raw2, kept, offsets):
    corrected4 = 2 * raw2 - np.asarray(offsets, dtype=np.int64)[kept]
    return np.clip(corrected4 >> 2, 0, CODES - 1)


def calibration_error(offsets):
    return (abs(offsets[MID] - offsets[LOW]) > CAL_ERR_LIMIT
            or abs(offsets[MID] - offsets[HIGH]) > CAL_ERR_LIMIT)


# =============================================================================
# Converter
# =============================================================================

@dataclass(frozen=True)
class Converter:
    sampler: Sampler = field(default_factory=Sampler)
    sampled_noise: SampledNoise = field(default_factory=SampledNoise)
    dac: Dac = field(default_factory=Dac.ideal)
    thresholds: Thresholds = field(default_factory=Thresholds)
    comparator: Comparator = field(default_factory=Comparator)

    @classmethod
    def ideal(cls, vref=1.0):
        return cls(Sampler(), SampledNoise(enabled=False), Dac.ideal(vref=vref),
                   Thresholds(vref=vref), Comparator())

    def quiet(self):
        """The same converter with its noise off."""
        return replace(self, sampled_noise=replace(self.sampled_noise, enabled=False),
                       comparator=Comparator())

    # ---- Sampling ----------------------------------------------------------------

    def sample(self, vin, draws=None, frequency=0.0, sequence=False):
        """Held difference and common mode of each input.

        In a sequence each sample keeps the sampler's memory of the one before,
        and the first one follows a sample of its own input."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        diff = self.sampler.held(vin, frequency)
        if sequence and self.sampler.memory:
            kept = diff.copy()
            for index in range(1, kept.size):
                kept[index] += self.sampler.memory * (kept[index - 1] - diff[index])
            diff = kept
        cm = self.sampler.common_mode(vin)
        return self._with_sampled_noise(diff, cm, draws)

    def sample_joined(self, count, draws=None):
        diff = np.full(count, self.sampler.join_residue)
        cm = np.full(count, self.sampler.join_cm)
        return self._with_sampled_noise(diff, cm, draws)

    def _with_sampled_noise(self, diff, cm, draws):
        sigma_diff, sigma_cm = self.sampled_noise.sigmas()
        if draws is not None and sigma_diff > 0:
            diff = diff + draws.sampled.normal(0.0, sigma_diff, diff.size)
            cm = cm + draws.sampled.normal(0.0, sigma_cm, cm.size)
        return diff, cm

    # ---- Search ------------------------------------------------------------------

    def search(self, diff, cm, draws=None, calibrating=None):
        """Kept threshold index and twice the raw code of each conversion.

        The comparator reads TOPP - TOPN against the kept threshold at the
        present common mode. During calibration C1 and C2 are replaced by the
        values that keep the threshold under calibration."""
        count = diff.size
        dac, comparator, thresholds = self.dac, self.comparator, self.thresholds

        def decide(level, kept, cm_now):
            noisy = diff - level + comparator.draw(draws, count)
            return noisy > thresholds.levels(kept, cm_now)

        level = np.zeros(count)
        cm_now = cm.copy()
        if calibrating is None:
            s1 = diff + comparator.draw(draws, count) > thresholds.first_level(cm_now)
            kept = np.where(s1, HIGH, LOW)
            s2 = decide(level, kept, cm_now)
        else:
            kept = np.full(count, calibrating)
            s2 = np.full(count, calibrating != HIGH)

        fine = np.zeros((count, 9), dtype=bool)
        above = s2
        for step, bit in enumerate(range(8, -1, -1)):
            down_diff, down_cm = dac.down(bit)
            up_diff, up_cm = dac.up(bit)
            level = level + np.where(above, down_diff, -up_diff)
            cm_now = cm_now + np.where(above, down_cm, up_cm)
            above = decide(level, kept, cm_now)
            fine[:, step] = above
        return kept, raw_twice(kept, s2, fine)

    def raw_codes(self, vin, draws=None, sequence=False):
        diff, cm = self.sample(vin, draws, sequence=sequence)
        _, raw2 = self.search(diff, cm, draws)
        return raw2 / 2

    # ---- Calibration and codes ---------------------------------------------------

    def calibrate(self, draws=None):
        offsets = []
        for index in (LOW, MID, HIGH):
            diff, cm = self.sample_joined(CAL_AVG, draws)
            _, raw2 = self.search(diff, cm, draws, calibrating=index)
            offsets.append(offset_from(raw2))
        return offsets

    def codes(self, vin, offsets, draws=None, frequency=0.0, sequence=False):
        diff, cm = self.sample(vin, draws, frequency, sequence)
        kept, raw2 = self.search(diff, cm, draws)
        return corrected_codes(raw2, kept, offsets)


# =============================================================================
# Figures of merit
# =============================================================================

def sine_input(points=SINE_POINTS, tone=SINE_BIN, amplitude=SINE_AMPLITUDE, phase=SINE_PHASE):
    index = np.arange(points)
    return amplitude * np.sin(2 * np.pi * tone * index / points + phase)


@dataclass
class SineResult:
    codes: np.ndarray
    offsets: list
    cal_err: bool
    sinad_db: float
    sfdr_db: float
    enob_bits: float
    spectrum_db: np.ndarray


def sine_test(converter, noisy=True):
    """Calibrate, then convert the 4096-point sine; SINAD is not scaled to full scale."""
    calibration_draws = Draws(SEED_CALIBRATION) if noisy else None
    sine_draws = Draws(SEED_SINE) if noisy else None
    offsets = converter.calibrate(calibration_draws)
    frequency = SAMPLE_RATE * SINE_BIN / SINE_POINTS
    codes = converter.codes(sine_input(), offsets, sine_draws, frequency, sequence=True)
    sinad = sinad_db(codes, SINE_BIN)
    power = power_spectrum(codes)
    spectrum = 10 * np.log10(np.maximum(power, 1e-30) / power[SINE_BIN])
    return SineResult(codes, offsets, calibration_error(offsets), sinad, sfdr_db(codes, SINE_BIN),
                      (sinad - 1.76) / 6.02, spectrum)


@dataclass
class Linearity:
    transitions: np.ndarray   # input of each code's lower edge, codes 1 to 1023
    dnl: np.ndarray           # inner codes 1 to 1022
    inl: np.ndarray

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))


def linearity(converter, offsets=None):
    """DNL and INL of the noise-free transfer from a fine ramp.

    A code's width is the number of ramp steps that return it. Widths are scaled
    by the mean width of the inner codes 1 to 1022, so gain and offset drop out,
    and INL is the end-point distance of each lower edge in those widths."""
    quiet = converter.quiet()
    if offsets is None:
        offsets = quiet.calibrate()
    lsb = quiet.dac.lsb()
    step = lsb / RAMP_STEPS_PER_LSB
    ramp = np.arange(-RAMP_SPAN, RAMP_SPAN, step)
    codes = quiet.codes(ramp, offsets)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError(f"the ramp reaches codes {codes[0]} to {codes[-1]}, not the full range")
    counts = np.bincount(codes, minlength=CODES)
    widths = counts[1:CODES - 1] * step
    mean = float(np.sum(widths)) / widths.size
    dnl = widths / mean - 1
    reached = np.maximum.accumulate(codes)
    edges = ramp[np.searchsorted(reached, np.arange(1, CODES), side="left")]
    inner = edges[:CODES - 2]
    ideal = inner[0] + mean * np.arange(inner.size)
    inl = (inner - ideal) / mean
    return Linearity(edges, dnl, inl)


# =============================================================================
# Error terms
# =============================================================================

def ideal_dac(dac):
    """The same top plates with every half at its nominal share of the mean unit."""
    units = sum(float(np.sum(dac.halves[half])) for half in HALVES) / (4 * sum(DAC_WEIGHTS))
    halves = {half: np.array([weight * units for weight in DAC_WEIGHTS]) for half in HALVES}
    return replace(dac, halves=halves)


TERMS = {
    "comparator_noise": lambda c: replace(c, comparator=Comparator()),
    "sampled_noise": lambda c: replace(c, sampled_noise=replace(c.sampled_noise, enabled=False)),
    "dac_mismatch": lambda c: replace(c, dac=ideal_dac(c.dac)),
    "threshold_errors": lambda c: replace(c, thresholds=replace(
        c.thresholds, errors=(0.0, 0.0, 0.0), first_error=0.0)),
    "cm_shift": lambda c: replace(c, thresholds=replace(c.thresholds, cm_shifts=(0.0, 0.0, 0.0))),
    "sampler_distortion": lambda c: replace(c, sampler=replace(
        c.sampler, hd2_db=-math.inf, hd3_db=-math.inf)),
}


def without(converter, term):
    """The converter with one error term switched off."""
    if term not in TERMS:
        raise MeasureError(f"no error term {term}; the terms are {', '.join(TERMS)}")
    return TERMS[term](converter)
