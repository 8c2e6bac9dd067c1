"""Offset and shift sigma of the comparator with a preamplifier, from preamp_sensitivity runs.

python3 benches/preamp_offset.py --netlist build/xschem/preamp/comparator.spice RUNS/spec/preamp_sensitivity
reads every CORNER_vcmin_V/run.log below the folder and prints, a corner at a time, the untrimmed offset
sigma at each common mode and the sigma of the shift of the trip point against 0.5 V.
"""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFERENCE_CM = 0.5
SMALLEST_GAP = 1e-3

# kit threshold mismatch, mV um, per device over the root of W L
AVT = {"pfet_01v8_lvt": 10.89, "nfet_01v8_lvt": 5.456, "nfet_01v8": 3.356, "pfet_01v8": 5.856}

# device class: (subcircuit, instance) of one device of the pair, in the netlist
CLASSES = {
    "input": ("cmp_preamp", "XMIP"),
    "latch_input": ("comparator", "XMINP"),
    "latch_cross": ("comparator", "XMLP1"),
    "latch_nfet": ("comparator", "XMLN1"),
    "isolation_nfet": ("comparator", "XMIPN"),
    "isolation_pfet": ("comparator", "XMIPP"),
    "clear": ("comparator", "XMCLP"),
    "hold": ("comparator", "XMHP"),
}


class OffsetError(Exception):
    pass


def device_sizes(netlist):
    """W, L and model of one device of each class, read from the xschem netlist."""
    text = Path(netlist).read_text()
    sizes = {}
    for name, (cell, instance) in CLASSES.items():
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not body:
            raise OffsetError(f"{netlist}: no subcircuit {cell}")
        line = re.search(rf"^{instance} .*$", body.group(0), re.M)
        if not line:
            raise OffsetError(f"{netlist}: no device {instance} in {cell}")
        model = re.search(r"sky130_fd_pr__(\w+)", line.group(0))
        width = re.search(rf"\bW=({NUMBER})", line.group(0))
        length = re.search(rf"\bL=({NUMBER})", line.group(0))
        if not (model and width and length) or model.group(1) not in AVT:
            raise OffsetError(f"{netlist}: {instance} in {cell} has no readable model, W and L")
        sizes[name] = (model.group(1), float(width.group(1)), float(length.group(1)))
    return sizes


def pair_sigma(model, width, length):
    """Threshold sigma of the difference of a pair, mV."""
    return AVT[model] / math.sqrt(width * length) * math.sqrt(2)


def read_run(path):
    """Sensitivities of one run, mV of trip point per mV of threshold."""
    if not path.is_file():
        raise OffsetError(f"missing run log {path}")
    text = path.read_text(errors="replace")
    figures = {}
    for name in CLASSES:
        found = re.findall(rf"^sens_{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise OffsetError(f"{path}: {len(found)} values of sens_{name}, not one")
        if not re.fullmatch(NUMBER, found[0]):
            raise OffsetError(f"{path}: sens_{name} = '{found[0]}' is not a number")
        figures[name] = float(found[0])
    # a comparison still resolving at the end of the transient is taken by the sign of the latch nodes,
    # which must then differ by more than the solver's noise
    gap = re.findall(rf"^smallest_gap_v\s*=\s*({NUMBER})\s*$", text, re.M)
    if len(gap) != 1:
        raise OffsetError(f"{path}: no smallest latch difference")
    if float(gap[0]) < SMALLEST_GAP:
        raise OffsetError(f"{path}: a comparison ended with the latch nodes {float(gap[0]):.3g} V apart, below {SMALLEST_GAP:g} V")
    return figures


def read_runs(folder):
    """Sensitivities by corner and common mode, from the run folders CORNER_vcmin_V."""
    runs = {}
    for path in sorted(Path(folder).glob("*_vcmin_*")):
        match = re.fullmatch(rf"(\w+?)_vcmin_({NUMBER})", path.name)
        if not match:
            raise OffsetError(f"unreadable run folder name {path.name}")
        runs.setdefault(match[1], {})[float(match[2])] = read_run(path / "run.log")
    if not runs:
        raise OffsetError(f"no preamp_sensitivity runs in {folder}")
    for corner, levels in runs.items():
        if REFERENCE_CM not in levels or len(levels) < 2:
            raise OffsetError(f"corner {corner} lacks the run at {REFERENCE_CM} V or any other common mode")
    return runs


def sigma(weights, sizes):
    """Total sigma and the term of each class, mV."""
    terms = {name: weight * pair_sigma(*sizes[name]) for name, weight in weights.items()}
    return math.sqrt(sum(term**2 for term in terms.values())), terms


def figures(runs, sizes):
    """Offset sigma by common mode and shift sigma against 0.5 V, with the worst of each, for one corner."""
    offset = {cm: sigma(weights, sizes)[0] for cm, weights in runs.items()}
    reference = runs[REFERENCE_CM]
    shift = {}
    for cm, weights in runs.items():
        if cm != REFERENCE_CM:
            shift[cm] = sigma({name: weights[name] - reference[name] for name in weights}, sizes)
    worst_cm = max(shift, key=lambda cm: shift[cm][0])
    return offset, shift, worst_cm


def report(folder, netlist):
    sizes = device_sizes(netlist)
    lines = []
    for corner, runs in read_runs(folder).items():
        offset, shift, worst = figures(runs, sizes)
        lines.append(f"{corner} offset sigma: " + ", ".join(f"{cm:g} V {value:.3f} mV" for cm, value in sorted(offset.items(), reverse=True)))
        for cm, (total, terms) in sorted(shift.items(), reverse=True):
            detail = ", ".join(f"{name} {value:+.3f}" for name, value in terms.items())
            lines.append(f"{corner} shift sigma {REFERENCE_CM:g} to {cm:g} V: {total:.3f} mV ({detail})")
        lines.append(f"{corner} worst shift sigma: {shift[worst][0]:.3f} mV at {worst:g} V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="preamp_offset")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        print(report(args.folder, args.netlist))
    except (OffsetError, OSError) as error:
        print(f"preamp_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
