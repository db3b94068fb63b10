"""Spurious-free dynamic range and related figures of a sampled record."""

import math
from dataclasses import dataclass

import numpy as np

from sarp import MeasurementError, checks

# 4-term Blackman-Harris, periodic form
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
HIGHEST_HARMONIC = 9
MINIMUM_COHERENT = 16
MINIMUM_WINDOWED = 64


@dataclass(frozen=True)
class SpectrumResult:
    """Fundamental and largest spur of one record."""

    sfdr_db: float
    fundamental_bin: int
    fundamental_amplitude: float
    spur_bin: int
    spur_amplitude: float
    harmonic: int | None
    n_samples: int
    coherent: bool


class _Spectrum:
    """One-sided power spectrum with its fundamental located."""

    def __init__(self, samples, coherent):
        minimum = MINIMUM_COHERENT if coherent else MINIMUM_WINDOWED
        record = checks.vector(samples, "samples", minimum)
        n = record.size
        record = record - record.mean()
        if coherent:
            window = np.ones(n)
            self.half = 0
        else:
            phase = 2.0 * np.pi * np.arange(n) / n
            window = sum((-1) ** m * a * np.cos(m * phase) for m, a in enumerate(BLACKMAN_HARRIS))
            self.half = LOBE_BINS

        # One-sided mean-square spectrum, so a tone's lobe sums to A^2/2
        power = np.abs(np.fft.rfft(record * window)) ** 2 / (n * np.sum(window ** 2))
        power[1:(n + 1) // 2] *= 2.0
        self.power = power
        self.n = n
        self.coherent = coherent

        bins = power.size
        self.fundamental = 1 + int(np.argmax(power[1:]))
        if power[self.fundamental] <= 0.0:
            raise MeasurementError("record holds no tone")
        if self.fundamental <= 2 * self.half:
            raise MeasurementError(
                f"fundamental at bin {self.fundamental} overlaps the DC lobe")

        self.masked = np.zeros(bins, dtype=bool)
        self.masked[:self.half + 1] = True
        self.masked[self.lobe(self.fundamental)] = True
        if self.masked.all():
            raise MeasurementError(f"{n} samples leave no bin outside the fundamental")
        self.fundamental_power = float(np.sum(power[self.lobe(self.fundamental)]))

        # Fundamental in fractional bins, for locating harmonics
        if coherent:
            self.frequency = float(self.fundamental)
        else:
            lobe = self.lobe(self.fundamental)
            self.frequency = float(np.sum(lobe * power[lobe]) / np.sum(power[lobe]))

    def lobe(self, center):
        return np.arange(max(center - self.half, 0), min(center + self.half, self.power.size - 1) + 1)

    def tone(self, center):
        lobe = self.lobe(center)
        return float(np.sum(self.power[lobe[~self.masked[lobe]]]))

    def alias(self, order):
        location = (order * self.frequency) % self.n
        return self.n - location if location > self.n / 2 else location

    def harmonic_of(self, bin_index):
        for order in range(2, HIGHEST_HARMONIC + 1):
            location = self.alias(order)
            if self.coherent and round(location) == bin_index:
                return order
            if not self.coherent and abs(location - bin_index) <= 1.0:
                return order
        return None


def _amplitude(power):
    return math.sqrt(2.0 * power)


def sfdr(samples, coherent=True):
    """SFDR of a record, with rectangular window if coherent, else Blackman-Harris."""
    spectrum = _Spectrum(samples, coherent)

    # Spur candidates are local peaks, ranked by their lobe power rather than their peak bin
    level = np.where(spectrum.masked, -np.inf, spectrum.power)
    left = np.concatenate(([-np.inf], level[:-1]))
    right = np.concatenate((level[1:], [-np.inf]))
    peaks = np.flatnonzero(~spectrum.masked & (level >= left) & (level >= right))
    powers = [spectrum.tone(peak) for peak in peaks]
    spur = int(peaks[int(np.argmax(powers))])
    spur_power = powers[int(np.argmax(powers))]
    if spur_power <= 0.0:
        raise MeasurementError("record holds no spur, SFDR is unbounded")

    return SpectrumResult(
        sfdr_db=10.0 * math.log10(spectrum.fundamental_power / spur_power),
        fundamental_bin=spectrum.fundamental,
        fundamental_amplitude=_amplitude(spectrum.fundamental_power),
        spur_bin=spur,
        spur_amplitude=_amplitude(spur_power),
        harmonic=spectrum.harmonic_of(spur),
        n_samples=spectrum.n,
        coherent=coherent,
    )


def thd(samples, coherent=True, highest=HIGHEST_HARMONIC):
    """Total harmonic distortion up to order `highest`, in dB below the fundamental."""
    spectrum = _Spectrum(samples, coherent)
    if highest < 2:
        raise MeasurementError(f"highest harmonic must be 2 or more, is {highest}")

    # Harmonics that alias onto one bin are counted once
    counted = spectrum.masked.copy()
    total = 0.0
    for order in range(2, highest + 1):
        lobe = spectrum.lobe(int(round(spectrum.alias(order))))
        fresh = lobe[~counted[lobe]]
        total += float(np.sum(spectrum.power[fresh]))
        counted[fresh] = True
    if total <= 0.0:
        raise MeasurementError("harmonics carry no power, THD is unbounded")
    return 10.0 * math.log10(total / spectrum.fundamental_power)


def sndr(samples, coherent=True):
    """Signal to noise and distortion, DC and the fundamental lobe excluded, in dB."""
    spectrum = _Spectrum(samples, coherent)
    rest = float(np.sum(spectrum.power[~spectrum.masked]))
    if rest <= 0.0:
        raise MeasurementError("record holds no noise or distortion, SNDR is unbounded")
    return 10.0 * math.log10(spectrum.fundamental_power / rest)


def coherent_bin(n_samples, f_in, f_s):
    """Cycle count below Nyquist, coprime with the record length, nearest to f_in."""
    n = int(checks.number(n_samples, "n_samples"))
    if n != n_samples or n < MINIMUM_COHERENT:
        raise MeasurementError(f"record length must be an integer of {MINIMUM_COHERENT} or more, is {n_samples}")
    f_in = checks.number(f_in, "f_in")
    f_s = checks.number(f_s, "f_s")
    if f_s <= 0.0 or not 0.0 < f_in < f_s / 2:
        raise MeasurementError(f"f_in {f_in} must lie between 0 and f_s/2 = {f_s / 2}")

    target = f_in * n / f_s
    candidates = [k for k in range(1, (n + 1) // 2) if math.gcd(k, n) == 1]
    return min(candidates, key=lambda k: (abs(k - target), k))
