# ----------------------------------------------------------------------------
# fit.py   Model parameters from block-run measures
# ----------------------------------------------------------------------------
"""Turns the measures of the block runs into the parameters of noocel_model."""

import math

VR = 0.9
VREF = 0.9
UNITS = 5
UNITS_MSB = 64
UNITS_ARRAY = 128
C_U = 39.6e-15


class FitFailed(Exception):
    pass


# ============================================================================
# Front end
# ============================================================================

def geometric(held):
    """(contraction, fixed point) of a sequence that converges geometrically.

    held[0] is the output before the first step. The contraction is the
    median ratio of successive differences that stand above the noise floor,
    and the fixed point extrapolates the last difference.
    """
    if len(held) < 3:
        raise FitFailed(f"{len(held)} held outputs, at least 3 needed")
    if any(not math.isfinite(value) for value in held):
        raise FitFailed("held output not a number")
    steps = [after - before for before, after in zip(held, held[1:])]
    floor = 1e-3 * abs(steps[0])
    if abs(steps[0]) < 1e-6:
        raise FitFailed("the first step does not move the output")
    ratios = [after / before for before, after in zip(steps, steps[1:]) if abs(before) > floor and abs(after) > floor]
    if not ratios:
        # settled within one step
        return 0.0, held[-1]
    ratios.sort()
    contraction = ratios[len(ratios) // 2]
    if not 0.0 <= contraction < 1.0:
        raise FitFailed(f"held output does not converge (step ratio {contraction:.3g})")
    fixed = held[-1] + steps[-1] * contraction / (1.0 - contraction)
    return contraction, fixed


def sense_node(c1, c2, cp, c_d, c_x):
    """Capacitance of a sense node: the cell, and every C_D and C_X unit, parked or not."""
    return 0.5 * (c1 + c2) + cp + UNITS * (c_x + c_d)


def sigma(c1, c2, cp, c_d, c_x):
    """Inverse feedback factor of the transfer loop at RANGE = 0, C_OSA taken as large."""
    return sense_node(c1, c2, cp, c_d, c_x) / c_d


def step_settling(contraction, a0, ratio, c_d, c_x):
    """Settling s of one transfer that gives the measured step contraction.

    In the model one step maps the held output h to
    ((1 - s C_X / C_D) h + (C_OSA / C_H) h / A0) / (1 + (1 + C_OSA / C_H) / A0)
    plus a constant, where ratio is C_OSA / C_H.
    """
    return (1.0 + ratio / a0 - contraction * (1.0 + (1.0 + ratio) / a0)) * c_d / c_x


def k_settle(settled, sigma_value, a0):
    """K_SETTLE that gives the settling s of one transfer at this sigma and gain."""
    loop_gain = a0 / sigma_value
    settled_time = settled * (1.0 + loop_gain) / loop_gain
    if not 0.0 < settled_time < 1.0:
        raise FitFailed(f"step settling {settled:.4g} can't be met with A0 = {a0:.4g} at sigma = {sigma_value:.4g}")
    return -math.log(1.0 - settled_time) / (1.0 / sigma_value + 1.0 / a0)


def settling(k_value, sigma_value, a0):
    """Settling s of one transfer: a single-pole OTA of gain a0 in a loop of 1 / sigma."""
    loop_gain = a0 / sigma_value
    return (1.0 - math.exp(-k_value * (1.0 / sigma_value + 1.0 / a0))) * loop_gain / (1.0 + loop_gain)


def c_x(fixed, c1, c2, cp, c_d, a0, v_os, settled):
    """C_X unit that puts the model's fixed point at the measured held output.

    From the model's step at its fixed point with equal parasitics:
    held / A0 - V_OS = s (-C_X held - dC (VR - a)) / C_D, where a is the
    sense-node rise of the common-mode charge.
    """
    if fixed == 0.0:
        raise FitFailed("held output of zero")
    delta_c = c1 - c2
    value = c_d
    for _ in range(20):
        sense = 0.5 * (c1 + c2) * VR / sense_node(c1, c2, cp, c_d, value)
        value = (-delta_c * (VR - sense) - c_d * (fixed / a0 - v_os) / settled) / fixed
    if value <= 0.0:
        raise FitFailed(f"C_X of {value:.4g} F from a held output of {fixed:.4g} V")
    return value


# ============================================================================
# CDAC and comparator
# ============================================================================

def top_parasitic(step, vref=VREF, unit=C_U):
    """Top-plate parasitic a side, in F of the nominal unit, from the MSB group's step."""
    ideal = vref * UNITS_MSB / UNITS_ARRAY
    if not 0.0 < step <= ideal * 1.05:
        raise FitFailed(f"top-plate step of {step:.4g} V against {ideal:.4g} V")
    attenuation = min(step / ideal, 1.0)
    return UNITS_ARRAY * unit * (1.0 / attenuation - 1.0), attenuation


def comparator_offset(levels, decisions, window=1e-3):
    """Offset at the comparator input, from decisions over a rising input.

    Near its balance a comparator may decide either way for a few levels.
    The offset is minus the midpoint between the first level read high and
    the last read low, which must lie within window of each other; it is
    what the model adds to the input.
    """
    if len(levels) != len(decisions) or len(levels) < 2:
        raise FitFailed("comparator levels and decisions do not pair up")
    if decisions[0] or not decisions[-1]:
        raise FitFailed("comparator decision does not flip inside the ramp")
    first_high = decisions.index(True)
    last_low = len(decisions) - 1 - decisions[::-1].index(False)
    if abs(levels[last_low] - levels[first_high]) > window:
        raise FitFailed(f"comparator decisions mixed over {abs(levels[last_low] - levels[first_high]) * 1e3:.3g} mV")
    return -0.5 * (levels[first_high] + levels[last_low])
