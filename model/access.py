"""Read access time model"""

from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate
from scipy.stats import norm

REPLICA_STACKS = 3


class ModelError(ValueError):
    """A stage figure or a curve that the model cannot use."""


@dataclass
class Stages:
    """Stage delays in seconds, each from a block simulation at one corner."""

    clock_to_act: float
    en: float
    wl: float
    bitline: float
    sae: float
    sa: float
    ls: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"stage {name}: {value!r} is not a positive delay")


def access_time(stages):
    return (stages.clock_to_act + stages.en + stages.wl + stages.bitline
            + stages.sae + stages.sa + stages.ls)


def _curve(voltages, values, label):
    voltages = np.asarray(voltages, dtype=float)
    values = np.asarray(values, dtype=float)
    if voltages.ndim != 1 or voltages.shape != values.shape or voltages.size < 2:
        raise ModelError(f"{label}: needs two matching one-dimensional arrays of 2 points or more")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values))):
        raise ModelError(f"{label}: not finite")
    order = np.argsort(voltages)
    voltages, values = voltages[order], values[order]
    if np.any(np.diff(voltages) <= 0):
        raise ModelError(f"{label}: repeated voltages")
    return voltages, values


def bitline_time(read_voltages, read_currents, cap_voltages, capacitances, v_start, v_trip,
                 stacks=REPLICA_STACKS):
    """Replica bitline fall from v_start to v_trip: the integral of C(V) dV / (stacks I(V))."""
    read_voltages, read_currents = _curve(read_voltages, read_currents, "read current")
    cap_voltages, capacitances = _curve(cap_voltages, capacitances, "bitline capacitance")
    if not v_trip < v_start:
        raise ModelError(f"trip level {v_trip} V is not below the start {v_start} V")
    for voltages, label in [(read_voltages, "read current"), (cap_voltages, "bitline capacitance")]:
        if voltages[0] > v_trip or voltages[-1] < v_start:
            raise ModelError(f"{label}: does not span {v_trip} to {v_start} V")
    if np.any(read_currents[(read_voltages >= v_trip) & (read_voltages <= v_start)] <= 0):
        raise ModelError("read current: not positive over the swing")
    if np.any(capacitances <= 0):
        raise ModelError("bitline capacitance: not positive")

    # integrate on a fine grid over the swing
    current = interpolate.interp1d(read_voltages, read_currents)
    capacitance = interpolate.interp1d(cap_voltages, capacitances)
    grid = np.linspace(v_trip, v_start, 2001)
    return integrate.trapezoid(capacitance(grid) / (stacks * current(grid)), grid)


def block_leakage(currents_at_reference, reference_temp, temp, doubling_kelvin=10.0):
    """Leakage per block, scaled from its reference temperature by a doubling every few kelvin."""
    scale = 2.0 ** ((temp - reference_temp) / doubling_kelvin)
    return {block: current * scale for block, current in currents_at_reference.items()}


def bit_fail_probability(snm_mean, snm_sigma, margin=0.0):
    """Probability that a cell's SNM falls below the margin, from a normal tail."""
    if not (np.isfinite(snm_mean) and np.isfinite(snm_sigma)) or snm_sigma <= 0:
        raise ModelError(f"SNM mean {snm_mean!r} and sigma {snm_sigma!r} are not usable")
    return norm.cdf((margin - snm_mean) / snm_sigma)


def array_fail_probability(snm_mean, snm_sigma, bits=256, margin=0.0):
    single = bit_fail_probability(snm_mean, snm_sigma, margin)
    return -np.expm1(bits * np.log1p(-single))
