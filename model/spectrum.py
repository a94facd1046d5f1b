"""Coherent sine record and its SNDR, SNR, SFDR and ENOB."""

import math
from dataclasses import dataclass

import numpy as np

SAMPLE_RATE_HZ = 100e3
FULL_SCALE_VPP = 1.0
LEVEL_DBFS = -0.5
HARMONICS = range(2, 10)


@dataclass(frozen=True)
class SineRecord:
    vin: np.ndarray
    vin_at_strobe: np.ndarray
    cycles: int
    frequency_hz: float
    amplitude_v: float


def is_prime(number):
    if number < 2:
        return False
    return all(number % factor for factor in range(2, math.isqrt(number) + 1))


def prime_cycles(points):
    """The prime number of cycles nearest to a tenth of the record (the lower one on a tie)."""
    target = points / 10
    for distance in range(points):
        for candidate in (math.floor(target - distance), math.ceil(target + distance)):
            if is_prime(candidate) and candidate < points // 2:
                return candidate
    raise ValueError(f"no prime number of cycles fits {points} points")


def sine_record(points, vcm_v, strobe_delay_s=0.0):
    """Sine at -0.5 dBFS of the 1.0 Vpp range about vcm, coherent over the record, near fs/10.

    vin_at_strobe is the same sine strobe_delay_s later, where the first digit is decided.
    """
    if points < 2048:
        raise ValueError(f"a record of {points} points is shorter than 2048")
    cycles = prime_cycles(points)
    frequency = cycles * SAMPLE_RATE_HZ / points
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (LEVEL_DBFS / 20)
    times = np.arange(points) / SAMPLE_RATE_HZ
    vin = vcm_v + amplitude * np.sin(2 * np.pi * frequency * times)
    strobed = vcm_v + amplitude * np.sin(2 * np.pi * frequency * (times + strobe_delay_s))
    return SineRecord(vin, strobed, cycles, frequency, amplitude)


def folded_bin(harmonic, cycles, points):
    """Bin of a harmonic after folding about fs/2."""
    position = (harmonic * cycles) % points
    return min(position, points - position)


def analyse(codes, cycles):
    """SNDR, SNR, SFDR (dB) and ENOB of a coherent record, without a window.

    DC is left out of everything. SNR also leaves out harmonics 2 to 9, each folded into the first
    Nyquist band. ENOB is (SNDR - 1.76) / 6.02 at the record's own level, not corrected to full scale.
    """
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 16 or not 0 < cycles < points // 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {points} points")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds values that are not finite")

    # one-sided power; every bin but DC and Nyquist stands for two
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:(points + 1) // 2] *= 2
    power[0] = 0.0

    signal = power[cycles]
    if signal <= 0:
        raise ValueError("the record holds no signal at its own frequency")
    rest = power.sum() - signal
    harmonic_bins = {folded_bin(h, cycles, points) for h in HARMONICS} - {0, cycles}
    noise = rest - sum(power[b] for b in harmonic_bins)
    spurs = power.copy()
    spurs[cycles] = 0.0
    largest_spur = spurs.max()

    sndr = 10 * math.log10(signal / rest) if rest > 0 else math.inf
    snr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(signal / largest_spur) if largest_spur > 0 else math.inf
    return {"sndr_db": sndr, "snr_db": snr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}
