"""Behavioural conversion engine for the switching schemes of belcap.scheme.

Capacitances are in units of the unit capacitor C, voltages in units of Vref
(Vcm = 0.5) and charge in C Vref. Side 0 is P and side 1 is N.
"""

from dataclasses import dataclass

import numpy as np

from belcap import scheme as schemes

SAMPLING_PERIODS = 4
PHASES = 2
SOURCES = ("Vref", "Vcm")
SOURCE_LEVELS = (schemes.VREF, schemes.VCM)


class EngineError(ValueError):
    pass


def periods(bits):
    return SAMPLING_PERIODS + bits + 2


def comparison_period(bits, decision):
    return SAMPLING_PERIODS + decision - 1


def reset_period(bits):
    return SAMPLING_PERIODS + bits


def timing(bits):
    """Switch states a period, as (sampling closed, connection closed, comparison) rows."""
    rows = []
    for period in range(periods(bits)):
        sampling = period < SAMPLING_PERIODS
        connected = SAMPLING_PERIODS <= period <= reset_period(bits)
        comparing = SAMPLING_PERIODS <= period < reset_period(bits)
        rows.append((sampling, connected, comparing))
    return rows


def capacitances(values, shape, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise EngineError(f"{name}: {values!r} is not a number or an array of numbers") from None
    if not np.all(np.isfinite(array)):
        raise EngineError(f"{name}: {values!r} holds a value that is not finite")
    if np.any(array < 0):
        raise EngineError(f"{name}: negative capacitance {array.min():g} C")
    try:
        return np.broadcast_to(array, shape).copy()
    except ValueError:
        raise EngineError(f"{name}: shape {array.shape} does not fit {shape}") from None


@dataclass
class Array:
    """Capacitor array of one scheme: the DAC groups and their parasitics.

    capacitance is (2, groups), per side and group. bottom is the bottom-plate
    parasitic of each group to ground, (2, groups). top is the top-plate
    parasitic to ground, (2, sub-arrays), which joins the top node of its sub-array.
    """

    scheme: schemes.Scheme
    capacitance: np.ndarray
    bottom: np.ndarray
    top: np.ndarray

    @classmethod
    def build(cls, scheme, capacitance=None, top_per_unit=None, bottom_per_unit=None, top=None, bottom=None):
        """Array from per-unit parasitics (fractions of C) or from per-group values.

        A top-plate parasitic of `top_per_unit` C for each unit is that fraction
        of Ctot. Give either the per-unit value or the explicit array, not both.
        """
        weights = np.array(scheme.weights, dtype=float)
        groups = len(weights)
        subarrays = scheme.subarray_names
        if capacitance is None:
            capacitance = weights
        capacitance = capacitances(capacitance, (2, groups), "capacitance")
        if np.any(capacitance.sum(axis=1) <= 0):
            raise EngineError("capacitance: a side has no capacitance")

        if bottom is not None and bottom_per_unit is not None:
            raise EngineError("give the bottom-plate parasitic per unit or per group, not both")
        if bottom is None:
            per_unit = capacitances(0.0 if bottom_per_unit is None else bottom_per_unit, (), "bottom-plate parasitic per unit")
            bottom = per_unit * weights
        bottom = capacitances(bottom, (2, groups), "bottom-plate parasitic")

        if top is not None and top_per_unit is not None:
            raise EngineError("give the top-plate parasitic per unit or per sub-array, not both")
        if top is None:
            per_unit = capacitances(0.0 if top_per_unit is None else top_per_unit, (), "top-plate parasitic per unit")
            top = [per_unit * sum(scheme.subarrays[name]) for name in subarrays]
        top = capacitances(top, (2, len(subarrays)), "top-plate parasitic")
        return cls(scheme, capacitance, bottom, top)

    @property
    def top_total(self):
        """Capacitance of each side's joined top node, (2,)."""
        return self.capacitance.sum(axis=1) + self.top.sum(axis=1)


@dataclass
class Conversions:
    """States of n conversions, one row each.

    levels: (n, periods, 2 phases, 2 sides, groups), bottom-plate level in units of Vref (0, 0.5, 1)
    top: (n, periods, 2 phases, 2 sides, sub-arrays), top-plate voltage in units of Vref
    charge: (n, periods, 2 sources), net charge drawn from Vref and Vcm in each period, in C Vref
    decisions: (n, bits), True where the P top plate was the higher
    codes: (n,), the output code, decision 1 the MSB
    inputs: (n, 2), sampled VINP and VINN in units of Vref
    """

    scheme: schemes.Scheme
    array: Array
    levels: np.ndarray
    top: np.ndarray
    charge: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
    inputs: np.ndarray

    @property
    def end_levels(self):
        return self.levels[:, :, 1]


def differential_inputs(vdiff, vcm=0.5):
    try:
        vdiff = np.atleast_1d(np.array(vdiff, dtype=float))
    except (TypeError, ValueError):
        raise EngineError(f"input {vdiff!r} is not a number or an array of numbers") from None
    if vdiff.ndim != 1 or not np.all(np.isfinite(vdiff)):
        raise EngineError("differential inputs must be a flat array of finite numbers")
    inputs = np.stack([vcm + vdiff / 2, vcm - vdiff / 2], axis=1)
    if np.any(inputs < 0) or np.any(inputs > 1):
        worst = vdiff[np.argmax(np.abs(vdiff))]
        raise EngineError(f"differential input {worst:.6g} Vref puts an input outside Gnd to Vref")
    return inputs


def apply_move(move, levels, high, scheme, step):
    """Apply one move to every conversion, (n, 2, groups) int levels in place."""
    count = levels.shape[0]
    rows = np.arange(count)
    if move.side == "both":
        sides = [np.zeros(count, dtype=int), np.ones(count, dtype=int)]
    elif move.side == "high":
        sides = [np.where(high, 0, 1)]
    else:
        sides = [np.where(high, 1, 0)]
    first = scheme.group_index(move.subarray, 0)
    if move.group == schemes.ALL:
        columns = np.arange(first, first + len(scheme.subarrays[move.subarray]))
    else:
        columns = np.array([first + move.group])

    for side in sides:
        current = levels[rows[:, None], side[:, None], columns[None, :]]
        target = current + move.shift
        blocked = np.any((target < schemes.GND) | (target > schemes.VREF), axis=1)
        if np.any(blocked) and move.otherwise is None:
            raise EngineError(f"scheme {scheme.name}, step {step}: '{move.describe()}' leaves the Gnd to Vref range")
        free = ~blocked
        levels[rows[free, None], side[free, None], columns[None, :]] = target[free]
        if np.any(blocked):
            levels_blocked = levels[blocked]
            apply_move(move.otherwise, levels_blocked, high[blocked], scheme, step)
            levels[blocked] = levels_blocked


def top_voltages(levels, inputs, array, reset):
    """Joined top-node voltage of each side, (n, 2), from int levels (n, 2, groups)."""
    shift = (levels - reset) / 2
    return inputs + np.einsum("nsg,sg->ns", shift, array.capacitance) / array.top_total


def transition_charge(before, after, top_before, top_after, array):
    """Charge drawn from each reference when the bottom plates go from one state to the next."""
    bottom_step = (after - before) / 2
    top_step = (top_after - top_before)[:, :, None]
    charge = array.capacitance * (bottom_step - top_step) + array.bottom * bottom_step
    return np.stack([np.where(after == level, charge, 0).sum(axis=(1, 2)) for level in SOURCE_LEVELS], axis=1)


def run(scheme, array, vdiff=None, decisions=None, vcm=0.5):
    """Convert differential inputs, or replay given decisions (n, bits) with mid-scale inputs."""
    if array.scheme != scheme:
        raise EngineError(f"array was built for scheme {array.scheme.name}, not {scheme.name}")
    if (vdiff is None) == (decisions is None):
        raise EngineError("give either the differential inputs or the decisions")
    bits = scheme.bits
    if decisions is not None:
        decisions = np.array(decisions, dtype=bool)
        if decisions.ndim != 2 or decisions.shape[1] != bits:
            raise EngineError(f"decisions must be (conversions, {bits}), got shape {decisions.shape}")
        inputs = differential_inputs(np.zeros(len(decisions)), vcm)
    else:
        inputs = differential_inputs(vdiff, vcm)
    count = len(inputs)
    groups = len(scheme.groups)
    subarray_count = len(scheme.subarrays)

    reset = np.array(scheme.reset_levels, dtype=np.int8)
    levels = np.empty((count, periods(bits), PHASES, 2, groups), dtype=np.int8)
    top = np.empty((count, periods(bits), PHASES, 2), dtype=float)
    charge = np.zeros((count, periods(bits), len(SOURCES)))
    made = np.zeros((count, bits), dtype=bool)
    levels[:] = reset
    top[:] = inputs[:, None, None, :]

    state = np.broadcast_to(reset, (count, 2, groups)).copy()
    voltage = inputs.copy()

    def settle(new_state, period):
        nonlocal state, voltage
        new_voltage = top_voltages(new_state, inputs, array, reset)
        charge[:, period] += transition_charge(state, new_state, voltage, new_voltage, array)
        state, voltage = new_state, new_voltage

    # conversion
    for decision in range(1, bits + 1):
        period = comparison_period(bits, decision)
        if decision == 1 and scheme.start:
            after = state.copy()
            for move in scheme.start:
                apply_move(move, after, np.ones(count, dtype=bool), scheme, "start")
            settle(after, period)
        levels[:, period, 0] = state
        top[:, period, 0] = voltage

        if decisions is None:
            made[:, decision - 1] = voltage[:, 0] > voltage[:, 1]
        else:
            made[:, decision - 1] = decisions[:, decision - 1]
        if decision < bits:
            after = state.copy()
            for move in scheme.steps[decision - 1]:
                apply_move(move, after, made[:, decision - 1], scheme, decision)
            settle(after, period)
        levels[:, period, 1] = state
        top[:, period, 1] = voltage

    # reset with the connection switches closed
    period = reset_period(bits)
    settle(np.broadcast_to(reset, (count, 2, groups)).copy(), period)
    levels[:, period:] = state[:, None, None]
    top[:, period:] = voltage[:, None, None]

    codes = (made * (1 << np.arange(bits - 1, -1, -1))).sum(axis=1)
    top_by_subarray = np.repeat(top[..., None], subarray_count, axis=-1)
    return Conversions(
        scheme=scheme,
        array=array,
        levels=levels / 2,
        top=top_by_subarray,
        charge=charge,
        decisions=made,
        codes=codes,
        inputs=inputs,
    )


def code_decisions(bits, codes=None):
    if codes is None:
        codes = np.arange(2**bits)
    codes = np.asarray(codes)
    return ((codes[:, None] >> np.arange(bits - 1, -1, -1)) & 1).astype(bool)


def decision_offsets(scheme):
    """Bottom-plate shifts before each decision for every code, (codes, bits, 2, groups) in Vref.

    The moves depend on the decisions and levels only, never on the weights, so
    one replay serves every set of weights.
    """
    replay = run(scheme, Array.build(scheme), decisions=code_decisions(scheme.bits))
    first = comparison_period(scheme.bits, 1)
    before = replay.levels[:, first : first + scheme.bits, 0]
    return before - np.array(scheme.reset_levels) / 2


def transition_offsets(scheme):
    """Bottom-plate shifts at the decision where codes c-1 and c part, c = 1 .. 2**bits - 1.

    Shape (2**bits - 1, 2, groups), in Vref, taken along the path of code c.
    """
    codes = np.arange(1, 2**scheme.bits)
    part = scheme.bits - 1 - np.floor(np.log2(codes ^ (codes - 1))).astype(int)
    return decision_offsets(scheme)[codes, part]


def transition_levels(scheme, capacitance, top_total):
    """Differential input of every code transition c-1 to c, in Vref.

    capacitance is (2, groups) or (samples, 2, groups) and top_total (2,) or
    (samples, 2). A transition sits at the comparator threshold of the decision
    where codes c-1 and c part, found exactly from the weights. With mismatch two
    neighbouring transitions can cross, which reads as a DNL below -1 LSB and
    means that the converter skips codes there.
    """
    offsets = transition_offsets(scheme)
    capacitance = np.asarray(capacitance, dtype=float)
    top_total = np.asarray(top_total, dtype=float)
    shift = np.einsum("csg,...sg->...cs", offsets, capacitance) / top_total[..., None, :]
    return shift[..., 1] - shift[..., 0]


def every_code(scheme, array, vcm=0.5):
    """Convert one mid-code input for every code of the array's own transfer curve."""
    levels = transition_levels(scheme, array.capacitance, array.top_total)
    widths = np.diff(levels)
    if np.any(widths <= 0):
        code = int(np.argmax(widths <= 0)) + 1
        raise EngineError(f"code {code} has no input range, so not every code can be converted")
    mean_width = (levels[-1] - levels[0]) / (len(levels) - 1)
    edges = np.concatenate([[levels[0] - mean_width], levels, [levels[-1] + mean_width]])
    conversions = run(scheme, array, vdiff=(edges[:-1] + edges[1:]) / 2, vcm=vcm)
    wrong = np.flatnonzero(conversions.codes != np.arange(2**scheme.bits))
    if wrong.size:
        raise EngineError(f"mid-code input of code {wrong[0]} converted to {conversions.codes[wrong[0]]}")
    return conversions
