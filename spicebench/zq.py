# ----------------------------------------------------------------------------
# zq.py : codes and resistances from the ZQ loop
# ----------------------------------------------------------------------------

import math

import numpy as np

RAIL_SHARE = 0.1


class ZqError(ValueError):
    """A ZQ result that cannot be read."""


def _finite(value, name):
    if isinstance(value, bool):
        raise ZqError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ZqError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ZqError(f"{name} must be finite, got {value!r}")
    return value


# ============================================================================
# Logic levels
# ============================================================================

def level_at_end(samples, vdd, name="signal"):
    """Logic level of the last sample of a bridged digital output.

    The sample must lie within 10% of a rail, so a bit caught mid-edge or
    left undefined fails instead of being read as either level.
    """
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise ZqError(f"vdd must be positive, got {vdd}")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ZqError(f"{name} has no samples")
    last = _finite(samples[-1], name)
    if abs(last) <= RAIL_SHARE * vdd:
        return 0
    if abs(last - vdd) <= RAIL_SHARE * vdd:
        return 1
    raise ZqError(f"{name} ends at {last:.4g} V, between the rails of 0 and {vdd:.4g} V")


def code_at_end(waves, names, vdd):
    """Unsigned code from the last samples of its bits, names MSB first."""
    names = list(names)
    if not names:
        raise ZqError("a code needs at least one bit")
    code = 0
    for name in names:
        if name not in waves:
            raise ZqError(f"no waveform {name!r}")
        code = 2 * code + level_at_end(waves[name], vdd, name)
    return code


# ============================================================================
# Resistance
# ============================================================================

def resistance_ohm(volts, amps):
    """Resistance from the voltage across a unit group and the current into it.

    Both are taken in the direction of conduction, so each must be positive;
    a sign error in the caller fails here instead of printing a negative ohm.
    """
    volts = _finite(volts, "volts")
    amps = _finite(amps, "amps")
    if volts <= 0:
        raise ZqError(f"voltage across the units must be positive, got {volts:.4g} V")
    if amps <= 0:
        raise ZqError(f"current into the units must be positive, got {amps:.4g} A")
    return volts / amps


def unit_group_ohms(pd_source_amps, odt_source_amps, vddq, driver_pad_v, odt_pad_v):
    """Driver and termination resistance from the currents of the pad sources.

    ngspice gives a source's current flowing into its positive node. The
    driver's pad source therefore reads negative, as the pull-downs draw from
    it, and the termination's reads positive, as the units feed it from VDDQ.
    """
    vddq = _finite(vddq, "vddq")
    driver = resistance_ohm(driver_pad_v, -_finite(pd_source_amps, "pull-down source current"))
    odt = resistance_ohm(vddq - _finite(odt_pad_v, "termination pad voltage"),
                         _finite(odt_source_amps, "termination source current"))
    return driver, odt


# ============================================================================
# Agreement with the model
# ============================================================================

def code_error(found, model):
    """Largest code distance between the loop's (pd, pu) codes and the model's."""
    found = tuple(found)
    model = tuple(model)
    if len(found) != 2 or len(model) != 2:
        raise ZqError(f"codes must be (pd, pu) pairs, got {found} and {model}")
    for code in found + model:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
            raise ZqError(f"a unit code must be an integer in 0..31, got {code!r}")
    return int(max(abs(found[0] - model[0]), abs(found[1] - model[1])))
