"""Unit capacitance of the DAC from the linearity and kT/C bounds and the smallest drawable MIM."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from belcap.parsing import NUMBER, parse_number

BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"

# the kit's two model libraries differ about sixfold in MIM mismatch, and the sign-off
# simulates the combined one, so the unit is designed to it and the other is reported beside it
LIBRARIES = {
    "combined": Path("libs.tech") / "combined" / "sky130.lib.spice",
    "ngspice": Path("libs.tech") / "ngspice" / "sky130.lib.spice",
}
DESIGN_LIBRARY = "combined"
OTHER_LIBRARY = "ngspice"

PAPER_LINEARITY_FF = 17.44
PAPER_KTC_FF = 5.21

RESOLUTION = 10
VREF = 1.0
HOT_C = 85.0
ANALYSIS_HZ = 1e6

# the generator is asked for less than any legal MIM so that it draws its minimum
PROBE_SIDE_UM = 0.5

# a run that hangs fails instead of holding CI
TOOL_TIMEOUT_S = 900


class SizeError(Exception):
    pass


def parse_size(text):
    match = re.fullmatch(rf"({NUMBER})(?:x({NUMBER}))?", text.strip())
    if not match:
        raise SizeError(f"size '{text}' is neither W nor WxL in um")
    width = parse_number(match.group(1), SizeError, "size")
    length = parse_number(match.group(2), SizeError, "size") if match.group(2) else width
    if width <= 0 or length <= 0:
        raise SizeError(f"size '{text}' is not positive")
    return width, length


def size_label(size):
    return f"{size[0]:g}x{size[1]:g}"


# bounds

def midscale_units(resolution=RESOLUTION):
    """Units whose mismatch sets the width of the mid-scale codes 511 and 512.

    Each side divides by its own total, so at mid-scale the whole Cm of one side is traded
    against the Cl of the same side, 2^(N-2) units in all. This is the worst transition of the
    behavioural Monte Carlo, ahead of the 2^(N-3) - 1 units traded at the 1/8 transitions.
    """
    return 2 ** (resolution - 2)


def linearity_bound(ksigma_pct_um, kc_ff_um2, resolution=RESOLUTION):
    """Smallest unit (fF) whose 3 sigma DNL at mid-scale stays below 0.5 LSB."""
    ksigma_um = ksigma_pct_um / 100
    return 36 * midscale_units(resolution) * ksigma_um**2 * kc_ff_um2


def midscale_dnl(ksigma_pct_um, kc_ff_um2, unit_ff, resolution=RESOLUTION):
    """3 sigma of the mid-scale DNL in LSB for a unit of unit_ff, 0.5 LSB at the linearity bound."""
    unit_sigma = ksigma_pct_um / 100 * math.sqrt(kc_ff_um2 / unit_ff)
    return 3 * math.sqrt(midscale_units(resolution)) * unit_sigma


def ktc_bound(resolution=RESOLUTION, vref=VREF, temperature_c=HOT_C):
    """Smallest unit (fF) whose sampled differential kT/C noise stays below the quantisation noise.

    Both sub-arrays of a side sample the input, 2^(N-2) units a side, and the two sides add
    their noise. The LSB is that of the differential range of 2 Vref.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    lsb = 2 * vref / 2**resolution
    side_units = 2 ** (resolution - 2)
    return 2 * kt * 12 / (lsb**2 * side_units) * 1e15


def choose_unit(bounds):
    """The largest bound and its name."""
    for name, value in bounds.items():
        if isinstance(value, (bool, str)) or not (math.isfinite(value) and value > 0):
            raise SizeError(f"{name} bound {value!r} is not a positive number")
    name = max(bounds, key=bounds.get)
    return bounds[name], name


# mismatch fit

def fit_density(nominal):
    """Area density Kc (fF/um2) and edge growth dw (um) from nominal capacitances C = Kc (w + dw)(l + dw).

    The dw^2 term is carried over from the previous pass, which leaves a problem linear in Kc and Kc dw.
    """
    sizes = list(nominal)
    if len(sizes) < 2:
        raise SizeError("the area density needs nominal capacitances at two sizes or more")
    design = np.array([[w * l, w + l] for w, l in sizes])
    if np.linalg.matrix_rank(design) < 2:
        raise SizeError("the sizes do not separate area from perimeter")
    capacitance = np.array([nominal[size] for size in sizes])
    corner = 0.0
    for _ in range(50):
        (kc, kc_dw), *_ = np.linalg.lstsq(design, capacitance - corner, rcond=None)
        if not kc > 0:
            raise SizeError(f"area density {kc} fF/um2 is not positive")
        updated = kc_dw**2 / kc
        if abs(updated - corner) < 1e-12 * capacitance.max():
            return kc, kc_dw / kc
        corner = updated
    raise SizeError("the area density fit does not settle")


def fit_ksigma(spreads, areas, counts):
    """Ksigma (% um) from sigma(dC/C) in % at each effective area, with its standard error and the area exponent."""
    if len(spreads) < 2:
        raise SizeError("Ksigma needs samples at two sizes or more")
    spreads, areas, counts = (np.asarray(values, dtype=float) for values in (spreads, areas, counts))
    if np.any(spreads <= 0) or not np.all(np.isfinite(spreads)):
        raise SizeError("a size has no spread in its samples, so mismatch is not on")
    per_size = spreads * np.sqrt(areas)

    # the relative error of a sample sigma is 1/sqrt(2 (n - 1)), so sizes weigh by n - 1
    weights = counts - 1
    ksigma = float(np.sum(weights * per_size) / np.sum(weights))
    error = ksigma / math.sqrt(2 * np.sum(weights))
    exponent = float(np.polyfit(np.log(areas), np.log(spreads), 1)[0])
    return ksigma, error, per_size, exponent


# ngspice

def mismatch_deck(library, sizes, instances, smallest, seed, draws):
    names = []
    lines = ["* cap_mim_m3_1 mismatch samples, generated by belcap size", f".lib {library} tt_mm", "vdrive top 0 dc 0 ac 1"]
    for index, (width, length) in enumerate(sizes):
        for slot in range(instances):
            names.append(f"{index}_{slot}")
            lines.append(f"vs_{index}_{slot} top n_{index}_{slot} 0")
            lines.append(f"x_{index}_{slot} n_{index}_{slot} 0 {MIM} w={width:g} l={length:g}")
    lines.append("vs_min top n_min 0")
    lines.append(f"x_min n_min 0 {MIM} w={smallest[0]:g} l={smallest[1]:g}")

    def measure(header, with_smallest):
        block = [f"ac lin 1 {ANALYSIS_HZ:g} {ANALYSIS_HZ:g}", f"echo \"{header}\""]
        measured = names + (["min"] if with_smallest else [])
        vectors = [f"c_{name}" for name in measured]
        for name in measured:
            block.append(f"let c_{name} = imag(i(vs_{name}))/(2*pi*{ANALYSIS_HZ:g})")
        for start in range(0, len(vectors), 20):
            block.append("print " + " ".join(vectors[start:start + 20]))
        return block

    # mc_source re-reads the deck and draws new mismatch, reset would keep the old draw, and
    # .option seed would make every re-read draw the same values, so the seed is set before each read
    lines += [".control", "set numdgt=10"]
    for draw in range(1, draws + 1):
        lines += [f"setseed {seed + draw}", "mc_source"] + measure(f"draw {draw} seed {seed + draw}", False)
    lines += [f"setseed {seed + 1}", "mc_source"] + measure(f"repeat 1 seed {seed + 1}", False)
    lines += ["alterparam mc_mm_switch = 0", "mc_source"] + measure("nominal", True)
    lines += ["echo \"end of run\"", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_mismatch_log(log, sizes, instances, draws):
    """Capacitances in fF from the mismatch run: samples[size index] over every draw, and the nominal values."""
    sections = {}
    current = None
    for line in log.splitlines():
        header = re.fullmatch(r"(draw|repeat) (\d+) seed (\d+)|nominal|end of run", line.strip())
        if header:
            if line.strip() == "end of run":
                current = None
                sections["end"] = {}
                continue
            current = line.strip() if line.strip() == "nominal" else f"{header.group(1)} {header.group(2)}"
            if current in sections:
                raise SizeError(f"the run log holds '{current}' twice")
            sections[current] = {}
            continue
        value = re.fullmatch(r"\s*c_(\d+_\d+|min)\s*=\s*(\S+)\s*", line)
        if value and current is not None:
            name = value.group(1)
            if name in sections[current]:
                raise SizeError(f"{current}: c_{name} printed twice")
            capacitance = parse_number(value.group(2), SizeError, f"{current}: c_{name}") * 1e15
            if capacitance <= 0:
                raise SizeError(f"{current}: c_{name} = {capacitance} fF is not positive")
            sections[current][name] = capacitance
        elif re.match(r"\s*c_\S+\s*=", line):
            raise SizeError(f"unparsed capacitance line '{line.strip()}'")

    if "end" not in sections:
        raise SizeError("the run log stops before 'end of run'")
    expected = [f"draw {draw}" for draw in range(1, draws + 1)] + ["repeat 1", "nominal"]
    for section in expected:
        if section not in sections:
            raise SizeError(f"the run log has no '{section}' section")
        wanted = {f"{index}_{slot}" for index in range(len(sizes)) for slot in range(instances)}
        if section == "nominal":
            wanted.add("min")
        missing = wanted - set(sections[section])
        if missing:
            raise SizeError(f"{section}: {len(missing)} of {len(wanted)} capacitances missing, c_{sorted(missing)[0]} first")

    if sections["repeat 1"] != sections["draw 1"]:
        raise SizeError("the same seed gave different samples")
    for draw in range(2, draws + 1):
        same = [name for name, value in sections[f"draw {draw}"].items() if sections["draw 1"][name] == value]
        if same:
            raise SizeError(f"draw {draw} repeats draw 1 at c_{same[0]}, so mc_source did not redraw the mismatch")

    samples = {}
    nominal = {}
    for index in range(len(sizes)):
        samples[index] = np.array([sections[f"draw {draw}"][f"{index}_{slot}"]
                                   for draw in range(1, draws + 1) for slot in range(instances)])
        nominal[index] = sections["nominal"][f"{index}_0"]
        if any(sections["nominal"][f"{index}_{slot}"] != nominal[index] for slot in range(instances)):
            raise SizeError(f"nominal capacitances of size {size_label(sizes[index])} differ, so mismatch is still on")
    return samples, nominal, sections["nominal"]["min"]


def mismatch_figures(samples, nominal, sizes):
    spreads, areas, counts = [], [], []
    kc, dw = fit_density({sizes[index]: nominal[index] for index in samples})
    for index, values in samples.items():
        if len(values) < 30:
            raise SizeError(f"size {size_label(sizes[index])} has {len(values)} samples, too few for a sigma")
        relative = values / nominal[index] - 1
        deviation = np.abs(relative - np.median(relative))
        if deviation.max() > 10 * 1.4826 * np.median(deviation):
            raise SizeError(f"size {size_label(sizes[index])}: an outlier of {deviation.max() * 100:.3f} % among the samples")
        spread = float(np.std(relative, ddof=1)) * 100
        offset = float(np.mean(relative)) * 100
        if abs(offset) > 5 * spread / math.sqrt(len(values)):
            raise SizeError(f"size {size_label(sizes[index])}: sample mean sits {offset:.3f} % from nominal")
        width, length = sizes[index]
        spreads.append(spread)
        areas.append((width + dw) * (length + dw))
        counts.append(len(values))
    ksigma, error, per_size, exponent = fit_ksigma(spreads, areas, counts)
    return {"kc_ff_um2": kc, "dw_um": dw, "ksigma_pct_um": ksigma, "ksigma_error_pct_um": error,
            "area_exponent": exponent, "spreads_pct": spreads, "areas_um2": areas,
            "ksigma_per_size": [float(value) for value in per_size], "counts": counts}


# magic

def magic_script():
    return "\n".join([
        "# smallest cap_mim_m3_1 of the sky130 generator, generated by belcap size",
        "load scratch -force",
        "box 0 0 0 0",
        f"set defaults [sky130::{MIM}_defaults]",
        "puts \"defaults wmin [dict get $defaults wmin] lmin [dict get $defaults lmin]\"",
        f"magic::gencell sky130::{MIM} unit w {PROBE_SIDE_UM} l {PROBE_SIDE_UM}",
        "select cell unit",
        "load [instance list celldef]",
        "extract all",
        "ext2spice lvs",
        "ext2spice -o mim.spice",
        "quit -noprompt",
        "",
    ])


def parse_magic(output, netlist):
    defaults = re.search(rf"^defaults wmin ({NUMBER}) lmin ({NUMBER})\s*$", output, re.MULTILINE)
    if not defaults:
        raise SizeError("Magic printed no generator defaults")
    minimum = (parse_number(defaults.group(1), SizeError, "wmin"), parse_number(defaults.group(2), SizeError, "lmin"))
    devices = re.findall(rf"^X\S*\s.*\b{MIM}\b(.*)$", netlist, re.MULTILINE)
    if len(devices) != 1:
        raise SizeError(f"the extracted netlist holds {len(devices)} MIM devices instead of one")
    parameters = dict(re.findall(r"\b([wl])=(\S+)", devices[0]))
    if set(parameters) != {"w", "l"}:
        raise SizeError(f"the extracted MIM has no w and l: '{devices[0].strip()}'")
    drawn = (parse_number(parameters["w"], SizeError, "w"), parse_number(parameters["l"], SizeError, "l"))
    if not (drawn[0] > PROBE_SIDE_UM and drawn[1] > PROBE_SIDE_UM):
        raise SizeError(f"the generator drew {size_label(drawn)} um when asked for less than its minimum")
    if not np.allclose(drawn, minimum, atol=0.005):
        raise SizeError(f"the generator drew {size_label(drawn)} um but its defaults give {size_label(minimum)} um")
    return drawn


# tools

def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise SizeError(f"{tool} is not on PATH")
    return path


def run_tool(command, folder, log_name):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SizeError(f"{command[0]} did not finish within {TOOL_TIMEOUT_S} s in {folder}") from None
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise SizeError(f"{command[0]} exited {result.returncode} in {folder}:\n{tail}")
    return result.stdout


def fresh_folder(path, stale):
    path.mkdir(parents=True, exist_ok=True)
    for pattern in stale:
        for old in path.glob(pattern):
            old.unlink()
    return path


def smallest_mim(pdk, folder):
    magic = require("magic")
    rcfile = pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise SizeError(f"missing {rcfile}")
    folder = fresh_folder(folder, ["*.ext", "*.spice", "*.log"])
    (folder / "smallest_mim.tcl").write_text(magic_script())
    output = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "smallest_mim.tcl"], folder, "magic.log")
    netlist = folder / "mim.spice"
    if not netlist.is_file():
        errors = [line for line in output.splitlines() if "rror" in line]
        raise SizeError(f"Magic wrote no extracted netlist in {folder}" + "".join(f"\n{line}" for line in errors))
    return parse_magic(output, netlist.read_text())


def mismatch_run(pdk, library_name, folder, sizes, samples, seed, draws, smallest):
    ngspice = require("ngspice")
    library = pdk / LIBRARIES[library_name]
    if not library.is_file():
        raise SizeError(f"missing {library}")
    instances = math.ceil(samples / draws)
    folder = fresh_folder(folder, ["*.log"])
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "mim_mismatch.sp").write_text(mismatch_deck(library, sizes, instances, smallest, seed, draws))
    log = run_tool([ngspice, "-b", "mim_mismatch.sp"], folder, "ngspice.log")
    return parse_mismatch_log(log, sizes, instances, draws)


# report

def study(args):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizeError("PDK_ROOT is not set")
    pdk = Path(pdk_root) / "sky130A"
    if not pdk.is_dir():
        raise SizeError(f"PDK_ROOT={pdk_root} holds no sky130A")
    sizes = [parse_size(text) for text in args.sizes.split(",")]
    if len(set(sizes)) < 2:
        raise SizeError("Ksigma needs two sizes or more")
    if args.samples < 30 or args.draws < 2:
        raise SizeError("at least 30 samples a size in two draws or more are needed")

    work = Path(args.work)
    smallest = smallest_mim(pdk, work / "magic")
    libraries = {}
    for name in (DESIGN_LIBRARY, OTHER_LIBRARY):
        samples, nominal, smallest_ff = mismatch_run(pdk, name, work / name, sizes, args.samples, args.seed, args.draws, smallest)
        libraries[name] = library_figures(name, pdk, sizes, nominal, mismatch_figures(samples, nominal, sizes), smallest_ff)

    design = libraries[DESIGN_LIBRARY]
    unit = design["bound_ff"]
    for entry in libraries.values():
        entry["midscale_dnl_lsb"] = midscale_dnl(entry["ksigma_pct_um"], entry["kc_ff_um2"], unit)

    result = {
        "sizes_um": [list(size) for size in sizes],
        "seeds": [args.seed + draw for draw in range(1, args.draws + 1)],
        "resolution": RESOLUTION,
        "vref_v": VREF,
        "temperature_c": HOT_C,
        "smallest_mim_um": list(smallest),
        **{key: value for key, value in design.items() if key != "bound_ff"},
        "unit_ff": unit,
        "paper_linearity_ff": PAPER_LINEARITY_FF,
        "paper_ktc_ff": PAPER_KTC_FF,
        "other_library": libraries[OTHER_LIBRARY],
    }
    check_finite(result)
    return result


def library_figures(name, pdk, sizes, nominal, figures, smallest_ff):
    """Figures and bounds of one model library, with the largest bound and its name."""
    bounds = {
        "linearity": linearity_bound(figures["ksigma_pct_um"], figures["kc_ff_um2"]),
        "ktc": ktc_bound(),
        "smallest_mim": smallest_ff,
    }
    bound, set_by = choose_unit(bounds)
    return {
        "library": name,
        "library_file": str(pdk / LIBRARIES[name]),
        "samples_per_size": figures["counts"],
        "nominal_ff": [nominal[index] for index in range(len(sizes))],
        "sigma_pct": figures["spreads_pct"],
        "effective_area_um2": figures["areas_um2"],
        "ksigma_per_size_pct_um": figures["ksigma_per_size"],
        "kc_ff_um2": figures["kc_ff_um2"],
        "dw_um": figures["dw_um"],
        "ksigma_pct_um": figures["ksigma_pct_um"],
        "ksigma_error_pct_um": figures["ksigma_error_pct_um"],
        "area_exponent": figures["area_exponent"],
        "linearity_bound_ff": bounds["linearity"],
        "ktc_bound_ff": bounds["ktc"],
        "smallest_mim_ff": bounds["smallest_mim"],
        "bound_ff": bound,
        "set_by": set_by,
    }


def check_finite(result):
    for name, value in result.items():
        if isinstance(value, dict):
            check_finite(value)
        elif not isinstance(value, str) and not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise SizeError(f"{name} is not finite: {value}")


def mismatch_lines(prefix, entry, sizes, seeds):
    labels = ", ".join(size_label(size) for size in sizes)
    lines = []
    for index, size in enumerate(sizes):
        lines.append(f"{prefix}sigma_{size_label(size)} = {entry['sigma_pct'][index]:.4f} %  "
                     f"(sigma(dC/C) of {entry['samples_per_size'][index]} tt_mm samples about the nominal "
                     f"{entry['nominal_ff'][index]:.3f} fF, effective area {entry['effective_area_um2'][index]:.3f} um2)")
    lines += [
        f"{prefix}kc = {entry['kc_ff_um2']:.4f} fF/um2  (fit of C = Kc (w + dw)(l + dw) to the nominal capacitances at {labels} um, mismatch off)",
        f"{prefix}dw = {entry['dw_um']:.4f} um  (same fit)",
        f"{prefix}ksigma = {entry['ksigma_pct_um']:.4f} % um  (Monte Carlo of {MIM} in ngspice, tt_mm, "
        f"{sum(entry['samples_per_size'])} samples at {labels} um in {len(seeds)} draws, "
        f"seeds {seeds[0]} to {seeds[-1]}, sigma(dC/C) sqrt((w + dw)(l + dw)) averaged over the sizes, standard error "
        f"{entry['ksigma_error_pct_um']:.4f}, area exponent {entry['area_exponent']:.3f})",
        f"{prefix}linearity_bound = {entry['linearity_bound_ff']:.4f} fF  (3 sigma DNL at mid-scale below 0.5 LSB, "
        f"Cm against Cl of one side, C >= 36 2^(N-2) Ksigma^2 Kc for N = {RESOLUTION})",
    ]
    return lines


def report(result):
    sizes = [tuple(size) for size in result["sizes_um"]]
    seeds = result["seeds"]
    other = result["other_library"]
    prefix = f"{other['library']}_library."
    unit = result["unit_ff"]
    lines = [f"library = {result['library']}  ({result['library_file']}, which the sign-off simulates, so the unit is designed to it)"]
    lines += mismatch_lines("", result, sizes, seeds)
    lines += [
        f"paper_linearity_bound = {result['paper_linearity_ff']:.2f} fF  (reference paper, Section 3.6, comparison only)",
        f"ktc_bound = {result['ktc_bound_ff']:.4f} fF  (2 kT / (2^(N-2) C) below LSB^2/12 at {result['temperature_c']:g} C, "
        f"LSB = 2 Vref / 2^N with Vref = {result['vref_v']:g} V)",
        f"paper_ktc_bound = {result['paper_ktc_ff']:.2f} fF  (reference paper, Section 3.6, comparison only)",
        f"smallest_mim = {size_label(result['smallest_mim_um'])} um  (Magic's sky130 generator asked for "
        f"{PROBE_SIDE_UM:g}x{PROBE_SIDE_UM:g} um, extracted, and its defaults' wmin and lmin)",
        f"smallest_mim_c = {result['smallest_mim_ff']:.4f} fF  (ngspice on the kit model at that size, mismatch off)",
        f"unit = {unit:.4f} fF  (largest of the linearity bound, the kT/C bound and the smallest MIM)",
        f"set_by = {result['set_by']}  (the bound that gives the unit)",
        f"midscale_dnl = {result['midscale_dnl_lsb']:.4f} LSB  (3 sigma DNL at codes 511 and 512 with the {unit:.4f} fF unit)",
        f"{other['library']}_library = {other['library_file']}  (comparison only, same Monte Carlo, sizes and seeds)",
    ]
    lines += mismatch_lines(prefix, other, sizes, seeds)
    lines += [
        f"{prefix}ktc_bound = {other['ktc_bound_ff']:.4f} fF  (same rule, independent of the library)",
        f"{prefix}smallest_mim_c = {other['smallest_mim_ff']:.4f} fF  (the {size_label(result['smallest_mim_um'])} um MIM in this library, mismatch off)",
        f"{prefix}set_by = {other['set_by']}  (the largest bound under this library, {other['bound_ff']:.4f} fF)",
        f"{prefix}midscale_dnl = {other['midscale_dnl_lsb']:.4f} LSB  (3 sigma DNL at codes 511 and 512 with the {unit:.4f} fF unit)",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="belcap size", description=__doc__)
    parser.add_argument("--samples", type=int, default=200, help="Monte Carlo samples a size")
    parser.add_argument("--sizes", default="2,4,8", help="MIM sizes in um, W or WxL, comma separated")
    parser.add_argument("--draws", type=int, default=5, help="mismatch draws in the run, the samples spread over them")
    parser.add_argument("--seed", type=int, default=1000, help="first seed, one more for each draw")
    parser.add_argument("--work", default="build/size", help="folder for the Magic and ngspice runs")
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)
    try:
        result = study(args)
        print(report(result))
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(result, indent=2) + "\n")
    except (SizeError, OSError) as error:
        print(f"belcap size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
