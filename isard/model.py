# ==============================================================================
# model.py   behavioural model of the SAR converter
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS

# cap_mim_m3_1 matching: 0.47 % um over the square root of the unit's area
MIM_MATCHING_UM = 0.0047


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters from the block benches
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    bit_farads: list              # array capacitors, MSB first, then the dummy unit
    parasitic_farads: float       # top plate to ground: wiring, comparator, top-plate switch
    temp_c: float
    vref: float
    vcm: float
    comparator_noise_v: float = 0.0     # rms at the comparator input, one decision
    offset_v: float = 0.0               # comparator flip level after trim, reference side
    leakage_v_per_s: float = 0.0        # drift of the sampled input while held
    tracking_tau: list = field(default_factory=lambda: [0.0])   # tau(vin) polynomial, constant term first
    unit_area_um2: float = 1.0
    frame_s: float = 12 / 600e3
    decision_s: list = field(default_factory=lambda: [(cycle + 0.5) / 600e3 for cycle in range(2, 12)])

    def check(self):
        values = [*self.bit_farads, self.parasitic_farads, self.temp_c, self.vref, self.vcm,
                  self.comparator_noise_v, self.offset_v, self.leakage_v_per_s, *self.tracking_tau,
                  self.unit_area_um2]
        if len(self.bit_farads) != BITS + 1:
            raise ModelError(f"{len(self.bit_farads)} array capacitors, expected {BITS + 1}")
        if len(self.decision_s) != BITS:
            raise ModelError(f"{len(self.decision_s)} decision instants, expected {BITS}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError("a model parameter is missing or not a number")
        if min(self.bit_farads) <= 0 or self.parasitic_farads < 0 or self.unit_area_um2 <= 0:
            raise ModelError("capacitances and areas must be positive")
        if self.vref <= 0 or self.comparator_noise_v < 0 or self.temp_c < -273.15:
            raise ModelError("vref, noise or temperature out of range")


def units(params):
    """Unit count of each array capacitor, from the smallest one."""
    smallest = min(params.bit_farads)
    return [max(1, round(value / smallest)) for value in params.bit_farads]


def array_farads(params):
    return float(sum(params.bit_farads))


def attenuation(params):
    """Top-plate attenuation: array over array plus parasitic."""
    array = array_farads(params)
    return array / (array + params.parasitic_farads)


def ktc_input_v(params):
    """kT/C of the top plate, referred to the input."""
    total = array_farads(params) + params.parasitic_farads
    return math.sqrt(BOLTZMANN * (params.temp_c + 273.15) / total) / attenuation(params)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def mismatched(params, seed):
    """Array capacitors with each unit drawn from the kit's MIM matching."""
    generator = np.random.default_rng(seed)
    sigma = MIM_MATCHING_UM / math.sqrt(params.unit_area_um2)
    drawn = []
    for value, count in zip(params.bit_farads, units(params)):
        unit = value / count
        drawn.append(float(np.sum(unit * (1 + sigma * generator.standard_normal(count)))))
    return drawn


def sampled(params, vin, slope):
    """Input as the array holds it: tracking lag of the input network."""
    tau = np.polynomial.polynomial.polyval(vin, params.tracking_tau)
    return vin - tau * slope


def convert(params, vin, slope=None, noise=True, mismatch_seed=None, noise_seed=1):
    """Codes for the input samples vin (V), with their slopes (V/s) at the sampling instant."""
    params.check()
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    slope = np.zeros_like(vin) if slope is None else np.atleast_1d(np.asarray(slope, dtype=float))
    if slope.shape != vin.shape or not np.all(np.isfinite(vin)) or not np.all(np.isfinite(slope)):
        raise ModelError("inputs and slopes must be finite and of one length")
    bits = params.bit_farads if mismatch_seed is None else mismatched(params, mismatch_seed)
    array = sum(bits)
    total = array + params.parasitic_farads
    generator = np.random.default_rng(noise_seed)

    # sampled charge on the top plate, as (top - vcm) with every bottom plate at 0 V
    held = sampled(params, vin, slope)
    top = -(array / total) * held
    if noise:
        top = top + math.sqrt(BOLTZMANN * (params.temp_c + 273.15) / total) * generator.standard_normal(vin.shape)

    # successive approximation, MSB first; the comparator reads 1 when the
    # top plate lies above vcm less the flip level, and 1 clears the bit
    codes = np.zeros(vin.shape, dtype=int)
    for index in range(BITS):
        weight = 1 << (BITS - 1 - index)
        trial = codes + weight
        dac = sum(bits[position] * ((trial >> (BITS - 1 - position)) & 1) for position in range(BITS))
        level = top + params.vref * dac / total
        level = level - params.leakage_v_per_s * (array / total) * params.decision_s[index]
        if noise:
            level = level + params.comparator_noise_v * generator.standard_normal(vin.shape)
        high = level > -params.offset_v
        codes = np.where(high, codes, trial)
    return codes


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def coherent_tone(points, sample_hz, target_hz):
    """Odd cycle count nearest below target_hz for a record of points samples."""
    cycles = int(target_hz * points / sample_hz)
    cycles -= 1 if cycles % 2 == 0 else 0
    while math.gcd(cycles, points) != 1:
        cycles -= 2
    if cycles <= 0:
        raise ModelError("no coherent tone below the target")
    return cycles, cycles * sample_hz / points


def sine_record(params, points, cycles, amplitude_fs=0.99):
    """Full-scale sine about mid-scale, its samples and slopes."""
    sample_hz = 1 / params.frame_s
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.1
    amplitude = amplitude_fs * params.vref / 2
    vin = params.vref / 2 + amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * cycles * sample_hz / points * np.cos(phase)
    return vin, slope


def sndr_db(codes, cycles):
    """SNDR of a coherent, window-free record: tone bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16 or not 0 < cycles < len(codes) // 2:
        raise ModelError("record too short or tone outside the first Nyquist zone")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("no tone or no noise in the record")
    return 10 * math.log10(signal / rest)


def harmonic_dbc(values, cycles, order):
    """Harmonic of a coherent record against its tone, folded into the first zone."""
    values = np.asarray(values, dtype=float)
    points = len(values)
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    folded = (order * cycles) % points
    folded = points - folded if folded > points // 2 else folded
    if spectrum[cycles] <= 0:
        raise ModelError("no tone in the record")
    return 20 * math.log10(max(spectrum[folded], 1e-30) / spectrum[cycles])


def simulate_sndr(params, points=1024, target_hz=25e3, noise=True, mismatch_seed=1, noise_seed=1):
    cycles, _ = coherent_tone(points, 1 / params.frame_s, target_hz)
    vin, slope = sine_record(params, points, cycles)
    codes = convert(params, vin, slope, noise=noise, mismatch_seed=mismatch_seed, noise_seed=noise_seed)
    return sndr_db(codes, cycles), codes, cycles


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def transitions(params, mismatch_seed=None):
    """Input level of every code transition (1 to 1023), without noise.

    Each transition is found by bisection on the model, which holds because the
    conversion is monotonic in its input once noise is off.
    """
    low = np.full(CODES - 1, -0.1 * params.vref)
    high = np.full(CODES - 1, 1.1 * params.vref)
    targets = np.arange(1, CODES)
    for _ in range(40):
        middle = 0.5 * (low + high)
        codes = convert(params, middle, noise=False, mismatch_seed=mismatch_seed)
        above = codes >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def dnl_inl(levels):
    """DNL and INL in LSB from the transition levels, end-point fit."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise ModelError("transition levels must rise")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl
