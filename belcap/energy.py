"""Average reference energy of the DAC switching schemes, from the conversion engine.

Every figure is the mean over one mid-code conversion of each code. A whole
cycle integrates each reference's charge over each clock period and counts a
period in which a reference takes charge back as zero, because the external
references source current and do not sink it. The sampling periods see the
same input as the previous reset left on the top plates (a slow ramp), so they
draw nothing. Net figures credit returned charge instead.
"""

import time

import numpy as np

from belcap import engine
from belcap import scheme as schemes

VREF_VOLTS = 1.0
SOURCE_VOLTAGE = np.array([1.0, 0.5])
PAPER_TOP = 0.10
PAPER_BOTTOM = 0.15
BENCHMARK_REPEATS = 5

# literature figures, conversion only and drawn from Vref, for comparison
LITERATURE = {
    ("conventional", "ideal"): (1365.3, "literature value for 10 bits"),
    ("monotonic", "ideal"): (255.5, "literature value for 10 bits"),
    ("split", "ideal"): (10.54, "reference paper, Section 3.3"),
    ("split", "paper"): (15.11, "reference paper, Section 3.4"),
}


def figures(conversions):
    """Mean energies in C Vref², from a run of the engine."""
    bits = conversions.scheme.bits
    charge = conversions.charge
    drawn = np.maximum(charge, 0)
    conversion = slice(engine.SAMPLING_PERIODS, engine.reset_period(bits))
    reset = engine.reset_period(bits)

    def mean(per_period):
        return float(per_period.mean())

    result = {
        "conversion_vref": mean(drawn[:, conversion, 0].sum(axis=1) * SOURCE_VOLTAGE[0]),
        "conversion_vcm": mean(drawn[:, conversion, 1].sum(axis=1) * SOURCE_VOLTAGE[1]),
        "reset_vref": mean(drawn[:, reset, 0] * SOURCE_VOLTAGE[0]),
        "reset_vcm": mean(drawn[:, reset, 1] * SOURCE_VOLTAGE[1]),
        "cycle": mean((drawn * SOURCE_VOLTAGE).sum(axis=(1, 2))),
        "net_conversion": mean((charge[:, conversion] * SOURCE_VOLTAGE).sum(axis=(1, 2))),
        "net_cycle": mean((charge * SOURCE_VOLTAGE).sum(axis=(1, 2))),
    }
    result["conversion"] = result["conversion_vref"] + result["conversion_vcm"]
    result["reset"] = result["reset_vref"] + result["reset_vcm"]
    return result


def study(name, top=0.0, bottom=0.0):
    scheme = schemes.get(name)
    array = engine.Array.build(scheme, top_per_unit=top, bottom_per_unit=bottom)
    return figures(engine.every_code(scheme, array))


def benchmark(names):
    arrays = [(scheme, engine.Array.build(scheme)) for scheme in map(schemes.get, names)]
    times = []
    for _ in range(BENCHMARK_REPEATS):
        start = time.perf_counter()
        for scheme, array in arrays:
            engine.every_code(scheme, array)
        times.append(time.perf_counter() - start)
    return min(times)


def cases(top=None, bottom=None):
    rows = [("ideal", 0.0, 0.0, "no parasitics"), ("paper", PAPER_TOP, PAPER_BOTTOM, "Cpt 10 % of Ctot, Cpb 15 % of C")]
    if top is not None or bottom is not None:
        top = top or 0.0
        bottom = bottom or 0.0
        rows.append(("given", top, bottom, f"Cpt {100 * top:g} % of Ctot, Cpb {100 * bottom:g} % of C"))
    return rows


LINES = (
    ("conversion_vref", "drawn from Vref in the comparison periods"),
    ("conversion_vcm", "drawn from Vcm in the comparison periods"),
    ("conversion", "both references in the comparison periods"),
    ("reset", "both references in the reset, connection switches closed"),
    ("cycle", "whole cycle, each reference clipped at zero a period"),
    ("net_conversion", "comparison periods, returned charge credited"),
    ("net_cycle", "whole cycle, returned charge credited"),
)
PICOJOULE_LINES = ("conversion_vref", "cycle")


def report(names, rows, unit_ff, out):
    for name in names:
        for case, top, bottom, about in rows:
            result = study(name, top, bottom)
            prefix = f"energy.{name}.{case}"
            for key, how in LINES:
                out(f"{prefix}.{key} = {result[key]:.3f} C Vref^2  ({how}, {about}, mean of 1024 codes)")
            if unit_ff is not None:
                for key in PICOJOULE_LINES:
                    picojoule = result[key] * unit_ff * VREF_VOLTS**2 * 1e-3
                    out(f"{prefix}.{key}_pj = {picojoule:.4f} pJ  ({key} at C = {unit_ff:g} fF, Vref = {VREF_VOLTS:g} V)")
            if (name, case) in LITERATURE:
                value, source = LITERATURE[(name, case)]
                deviation = 100 * (result["conversion_vref"] / value - 1)
                out(f"literature.{name}.{case}.conversion_vref = {value:g} C Vref^2  ({source}, comparison only)")
                out(f"{prefix}.conversion_vref_vs_literature = {deviation:+.2f} %  (engine against {value:g}, comparison only)")
