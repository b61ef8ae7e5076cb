"""Model of the converter's errors and noise, in input LSBs of vref/504."""

from dataclasses import dataclass, replace

import numpy as np

from .positions import POSITIONS

VREF_V = 1.2
LSB_V = VREF_V / 504
BOLTZMANN = 1.380649e-23

# units on one side of bits 9 to 0 and of the dither weights; the last six sit behind the bridge
UNIT_COUNTS = (64, 32, 16, 8, 4, 2, 1, 32, 16, 8, 4, 2, 1)
SAMPLED_BITS = 6

# cap_mim_m3_1, 2 fF/um2 on (w + 0.15 um) x (l + 0.15 um), 3 um unit
UNIT_CAP_F = 2e-15 * (3 + 0.15) ** 2
SAMPLED_CAP_F = 126 * UNIT_CAP_F

# unit mismatch of a 3 um cap_mim_m3_1: 0.47 % um in the continuous models that the sign-off
# simulates, 2.8 % um in the older card under libs.ref
SIGNED_OFF_UNIT_SIGMA = 0.0047 / 3
OLDER_CARD_UNIT_SIGMA = 0.028 / 3

NATIVE_BITS = 10
STEP_NAMES = [f"step_b{bit}" for bit in range(9, -1, -1)] + ["step_d2", "step_d1", "step_d0"]
EXTENDED_BITS = 13
MID_CODE = 512
TOP_CODE = 1023

NATIVE_RATE_HZ = 100e3
EXTENDED_RATE_HZ = 25e3
RECORD = 4096
SINE_CYCLES = 2039
SINE_DBFS = -1.0
FULL_SCALE_V = 1.2

POSITION_NAMES = tuple(position.name for position in POSITIONS)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Converter:
    """Bit weights (bit 9 first) and dither weights (1/2, 1/4, 1/8) in LSB, threshold and noise.

    threshold is the comparator's alone; offsets holds the further threshold of each decision
    position, in the order of positions.POSITIONS, and is empty where none was measured.
    """

    bits: tuple = tuple(float(2 ** i) for i in range(9, -1, -1))
    dither: tuple = (0.5, 0.25, 0.125)
    threshold: float = float(MID_CODE)
    comparator_noise: float = 0.0
    sampling_noise: float = 0.0
    offsets: tuple = ()

    def __post_init__(self):
        if len(self.bits) != NATIVE_BITS or len(self.dither) != 3:
            raise ModelError("a converter has ten bit weights and three dither weights")
        if len(self.offsets) not in (0, len(POSITIONS)):
            raise ModelError(f"a converter has no position offsets or {len(POSITIONS)} of them")
        weights = np.array(self.bits + self.dither + (self.threshold,) + tuple(self.offsets),
                           dtype=float)
        if not np.all(np.isfinite(weights)):
            raise ModelError("a weight, the threshold or an offset is not a number")
        if min(self.bits) <= 0 or min(self.dither) <= 0:
            raise ModelError("every weight must be positive")
        if self.comparator_noise < 0 or self.sampling_noise < 0:
            raise ModelError("noise is an rms value")


# conversion

def decision_offset(converter, decision, kept, dither_pass):
    """Threshold of decision 1 to 10 beyond the comparator's own, from the decision positions.

    kept: whether the decision before kept its bit (not used by decision 1).
    """
    if not converter.offsets:
        return 0.0
    offset = dict(zip(POSITION_NAMES, converter.offsets))
    if decision == 1 and dither_pass:
        return offset["first_dither"]
    if decision == 1:
        return (offset["first_after_low"] + offset["first_after_high"]) / 2
    if decision == 2:
        return np.where(kept, offset["second_up"], offset["second_down"])

    # decisions 4 to 9 have no position of their own. an offset follows the size of the DAC step
    # into its decision (2^(10 - k) LSB into decision k), so they lie on a line in log2 of that
    # step between decisions 3 and 10 of the same direction, the measured ends.
    near = np.where(kept, offset["third_up"], offset["third_down"])
    far = np.where(kept, offset["last_kept"], offset["last_cleared"])
    fraction = (decision - 3) / (NATIVE_BITS - 3)
    return (1 - fraction) * near + fraction * far


def native(converter, held, shift=0.0, rng=None, dither_pass=False):
    """Codes of the held inputs (LSB, 0 at mid-scale) with a dither shift, by the SAR search.

    comp is high where the DAC level lies above the input, and then the trial bit is dropped.
    dither_pass marks passes 2 to 4 of extended mode, whose first decision has a position of its
    own.
    """
    held = np.asarray(held, dtype=float)
    code = np.zeros(held.shape, dtype=int)
    level = np.zeros(held.shape) + shift
    keep = np.ones(held.shape, dtype=bool)
    for index, weight in enumerate(converter.bits):
        value = 1 << (NATIVE_BITS - 1 - index)
        trial = level + weight
        threshold = converter.threshold + decision_offset(converter, index + 1, keep, dither_pass)
        noise = 0.0
        if rng is not None and converter.comparator_noise > 0:
            noise = rng.normal(0.0, converter.comparator_noise, held.shape)
        keep = held + threshold + noise >= trial
        code = code + keep * value
        level = level + keep * weight
    return code


def extended(converter, held, rng=None):
    """13-bit codes: the native pass, then three passes that keep a shift unless the code falls."""
    held = np.asarray(held, dtype=float)
    first = native(converter, held, 0.0, rng)
    shift = np.zeros(held.shape)
    kept_bits = []
    for weight in converter.dither:
        trial = shift + weight
        kept = native(converter, held, trial, rng, dither_pass=True) >= first
        kept_bits.append(kept.astype(int))
        shift = np.where(kept, trial, shift)
    return 8 * first + 4 * kept_bits[0] + 2 * kept_bits[1] + kept_bits[2]


def sample(converter, inputs, rng=None):
    """Inputs as held on the plates, with kT/C noise."""
    inputs = np.asarray(inputs, dtype=float)
    if rng is None or converter.sampling_noise == 0:
        return inputs
    return inputs + rng.normal(0.0, converter.sampling_noise, inputs.shape)


def dac_level(converter, codes, shift=0.0):
    """DAC level of native codes in LSB: the weights of the bits set, and the dither shift."""
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < 0) or np.any(codes > TOP_CODE):
        raise ModelError("a native code lies outside 0..1023")
    level = np.zeros(codes.shape) + shift
    for index, weight in enumerate(converter.bits):
        level = level + ((codes >> (NATIVE_BITS - 1 - index)) & 1) * weight
    return level


# static linearity

def transitions(convert, codes, low, high, steps=48):
    """Lowest input that reads each code or above, by bisection; the transfer must not fall."""
    codes = np.asarray(codes)
    lower = np.full(codes.shape, low)
    upper = np.full(codes.shape, high)
    if np.any(convert(lower) >= codes) or np.any(convert(upper) < codes):
        raise ModelError("a code lies outside the search range")
    for _ in range(steps):
        middle = (lower + upper) / 2
        above = convert(middle) >= codes
        upper = np.where(above, middle, upper)
        lower = np.where(above, lower, middle)
    return upper


def linearity(levels):
    """DNL and INL in LSB after an endpoint fit of the transition levels (first to last)."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise ModelError("need at least three transition levels")
    if np.any(np.diff(levels) < 0):
        raise ModelError("transition levels fall")
    width = (levels[-1] - levels[0]) / (levels.size - 1)
    if width <= 0:
        raise ModelError("transition levels span no range")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(levels.size)
    return dnl, inl


def search_range(converter, margin=8.0):
    """Inputs below every decision and above every weight and shift together."""
    top = sum(converter.bits) + sum(converter.dither)
    return -converter.threshold - margin, top - converter.threshold + margin


def native_transitions(converter):
    low, high = search_range(converter)
    return transitions(lambda x: native(converter, x), np.arange(1, TOP_CODE + 1), low, high)


def extended_transitions(converter):
    """From code 8 up: below it the search saturates at 7, since a shift only lowers the input."""
    low, high = search_range(converter)
    return transitions(lambda x: extended(converter, x), np.arange(8, 2 ** EXTENDED_BITS), low, high)


# dynamic test

def sine_inputs(amplitude_lsb, record=RECORD, cycles=SINE_CYCLES):
    """A coherent sine: cycles and record share no factor, so every sample has its own phase."""
    if np.gcd(record, cycles) != 1:
        raise ModelError("cycles and record length must share no factor")
    return amplitude_lsb * np.sin(2 * np.pi * cycles * np.arange(record) / record)


def sndr_db(codes, cycles):
    """Signal over everything else but DC, from the spectrum of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ModelError("need a record of codes")
    if not 0 < cycles < codes.size // 2:
        raise ModelError("the sine's bin lies outside the spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("no signal or no error in the record")
    return 10 * np.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def sine_amplitude_lsb(dbfs=SINE_DBFS):
    return FULL_SCALE_V * 10 ** (dbfs / 20) / LSB_V


def native_sndr(converter, seed, record=RECORD, cycles=SINE_CYCLES):
    rng = np.random.default_rng(seed)
    held = sample(converter, sine_inputs(sine_amplitude_lsb(), record, cycles), rng)
    return sndr_db(native(converter, held, 0.0, rng), cycles)


def extended_sndr(converter, seed, record=RECORD, cycles=SINE_CYCLES):
    rng = np.random.default_rng(seed)
    held = sample(converter, sine_inputs(sine_amplitude_lsb(), record, cycles), rng)
    return sndr_db(extended(converter, held, rng), cycles)


# parameters from block runs

def dac_steps(dac):
    """Top-plate steps of bits 9 to 0 and of the dither weights, in volts."""
    missing = [name for name in STEP_NAMES if name not in dac]
    if missing:
        raise ModelError(f"{', '.join(missing)} missing from the DAC run")
    steps = np.array([dac[name] for name in STEP_NAMES], dtype=float)
    if np.any(~np.isfinite(steps)) or np.any(steps <= 0):
        raise ModelError("every DAC step must be a positive number of volts")
    return steps


def top_volts_per_lsb(dac):
    """Top-plate difference per input LSB."""

    # the sampled bits carry the input, so the input gain is half their summed step over vref
    gain = dac_steps(dac)[:SAMPLED_BITS].sum() / (2 * VREF_V)
    return gain * LSB_V


def from_blocks(dac, comparator, temperature_c):
    """Converter from the DAC's top-plate steps and the comparator's threshold and noise.

    dac: base (top_p - top_n at code 512 after a mid-scale sample), step_b9 .. step_b0 and
    step_d2 .. step_d0 (each bit raised on the p side and lowered on the n side), in volts.
    comparator: threshold_v (top_p - top_n at which comp flips) and noise_v (rms).
    """
    for name in STEP_NAMES + ["base"]:
        if name not in dac:
            raise ModelError(f"{name} missing from the DAC run")
    for name in ("threshold_v", "noise_v"):
        if name not in comparator:
            raise ModelError(f"{name} missing from the comparator run")
    steps = dac_steps(dac)
    volts_per_lsb = top_volts_per_lsb(dac)
    gain = volts_per_lsb / LSB_V

    # top_p - top_n = base - gain vd + the steps above code 512; comp is high above threshold_v
    bits = steps[:NATIVE_BITS] / volts_per_lsb
    dither = steps[NATIVE_BITS:] / volts_per_lsb
    threshold = bits[0] + (comparator["threshold_v"] - dac["base"]) / volts_per_lsb

    # kT/C of the sampled bottoms and of the top plates, referred to the input, both sides
    kt = BOLTZMANN * (temperature_c + 273.15)
    total_cap = SAMPLED_CAP_F / gain
    sampled_variance = 2 * kt / SAMPLED_CAP_F + 2 * kt / total_cap / gain ** 2
    return Converter(
        bits=tuple(bits), dither=tuple(dither), threshold=float(threshold),
        comparator_noise=comparator["noise_v"] / volts_per_lsb,
        sampling_noise=np.sqrt(sampled_variance) / LSB_V,
    )


def position_shift(converter, position):
    """Dither shift of a position's pass, from the converter's own first dither weight."""
    return converter.dither[0] if position.pass_index == 1 else 0.0


def predicted_flips(converter):
    """Input at which each position's decision flips with the comparator's own threshold."""
    return {position.name: float(dac_level(converter, position.trial,
                                           position_shift(converter, position)))
            - converter.threshold for position in POSITIONS}


def position_offsets(converter, flips):
    """Offset of each decision position from the input at which its decision flips.

    flips: position name to the input (LSB, 0 at mid-scale) above which the decision keeps its
    trial bit. The position's threshold is its trial level less that input, and the offset is
    that threshold less the comparator's own.
    """
    missing = [name for name in POSITION_NAMES if name not in flips]
    if missing:
        raise ModelError(f"no flip for {', '.join(missing)}")
    offsets = {}
    for position in POSITIONS:
        try:
            flip = float(flips[position.name])
        except (TypeError, ValueError):
            flip = np.nan
        if not np.isfinite(flip):
            raise ModelError(f"the flip of {position.name} is not a number")
        trial_level = float(dac_level(converter, position.trial, position_shift(converter, position)))
        offsets[position.name] = trial_level - flip - converter.threshold
    return offsets


def with_positions(converter, flips):
    """The converter with the offsets of the decision positions from their flips."""
    offsets = position_offsets(converter, flips)
    return replace(converter, offsets=tuple(offsets[name] for name in POSITION_NAMES))


def with_unit_spread(converter, sigma, seed):
    """Weights with a further random spread of each unit, both sides, the gain taken again."""
    rng = np.random.default_rng(seed)
    units = np.array(UNIT_COUNTS, dtype=float)
    weights = np.array(converter.bits + converter.dither)

    # a weight of n units on each side strays by sigma / sqrt(2 n)
    drawn = weights * (1 + sigma * rng.standard_normal(units.size) / np.sqrt(2 * units))
    gain = drawn[:SAMPLED_BITS].sum() / weights[:SAMPLED_BITS].sum()
    drawn = drawn / gain
    return replace(converter, bits=tuple(drawn[:NATIVE_BITS]), dither=tuple(drawn[NATIVE_BITS:]),
                   threshold=converter.threshold - converter.bits[0] + drawn[0])
