"""Noise from ngspice .noise spectra (single-sided densities per root hertz)."""

import numpy as np

from . import ModelError


def _check(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("a noise spectrum needs two or more points, one density a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and rising")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise densities must be positive numbers")
    return frequency, density


def integrated(frequency, density):
    """Total variance, the integral of density^2 over the spectrum, each segment a power law
    between its two points (exact for log-log interpolation)."""
    frequency, density = _check(frequency, density)
    power = density ** 2
    f1, f2, s1, s2 = frequency[:-1], frequency[1:], power[:-1], power[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    ratio = f2 / f1
    flat = np.abs(slope + 1) < 1e-9
    safe = np.where(flat, 0.0, slope + 1)
    general = s1 * f1 * (ratio ** (slope + 1) - 1) / np.where(flat, 1.0, safe)
    logarithmic = s1 * f1 * np.log(ratio)
    return float(np.sum(np.where(flat, logarithmic, general)))


def windowed(frequency, density, window, points_per_decade=2000):
    """Variance of the mean over a window T: the integral of density^2 sinc^2(pi f T), for an
    integrate-and-dump over T (a white density S gives S^2 / 2T)."""
    frequency, density = _check(frequency, density)
    if window <= 0:
        raise ModelError(f"an integration window must be positive, got {window}")
    decades = np.log10(frequency[-1] / frequency[0])
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), int(decades * points_per_decade) + 2)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = np.sinc(grid * window) ** 2
    return float(np.trapezoid(power * weight, grid))
