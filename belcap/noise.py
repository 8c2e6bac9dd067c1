"""Input-referred noise of the comparator, from transients with a noise source for every device that its decision hears.

A noise-free run finds the current of each input, tail and latch device and the conductance of each reset switch
over a clock period, from replicas of the kit devices driven at the comparator's own node voltages, and the gain
from the input to the latch nodes early in regeneration. A .noise run on the input pair and tail at their bias in
the middle of the integration gives the noise of the pair alone and the factor of each channel noise to 2qI. A
second run repeats the same decision many times with a white noise current across every device, and the spread
of the latch nodes early in regeneration over that gain is the figure.
"""

import dataclasses
import math
import os
import re
import sys

import numpy as np

from belcap import ngspice, post
from belcap.arguments import Parser, UsageError, run_paths
from belcap.parsing import NUMBER, parse_number

GENERATOR = "belcap noise"
CELL = "comparator"
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# clock and input, as in the decision bench
FIRST_EDGE = 5e-9
PERIOD = 62.5e-9
CLOCK_HIGH = 42e-9
CLOCK_EDGE = 0.1e-9
INPUT_MOVE = 55e-9
INPUT_RAMP = 1e-9
PREVIOUS_INPUT = -0.1
GAIN_STEP = 0.5e-3
DECISION_AT = 40e-9
TRIP_BOUND = 10e-3
TRIP_STEPS = 16

# readout and noise
READOUT_GAIN = 100
READOUT_RESOLUTION = 10e-12
RESET_WINDOW = 4e-9
COARSE_STEP = 100e-12
FINE_BEFORE = 0.6e-9
FINE_AFTER = 0.4e-9
FINE_STEP = 10e-12
LATE_STEP = (10e-12, 50e-12)
LATE_POINTS = 50
SWITCH_AFTER_EDGE = 1e-9
CHANNEL_BEFORE_EDGE = 0.5e-9
READOUT_MARGIN = 1.25
READOUT_SLACK = 0.5e-9
TRIALS = 40
WHITE_FREQUENCY = 1e9
MAX_ASYMMETRY = 0.2
FACTOR_RANGE = (0.05, 3.0)

PASS_ONE, PASS_TWO = "clean", "noisy"
TOLERANCES = "reltol=1e-4 chgtol=1e-16"
ERROR_LINE = re.compile(r"^.*(?:error|Timestep too small|singular matrix|simulation\(s\) aborted).*$", re.IGNORECASE | re.MULTILINE)


class NoiseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """A device of the comparator: its kit model, total width, length, fingers and deck nets (drain, gate,
    source, body)."""
    model: str
    width: float
    length: float
    fingers: int
    terminals: tuple


@dataclasses.dataclass(frozen=True)
class Source:
    """A noise current across the channel of the devices with a gate net and a drain and source net pair."""
    name: str
    model: str
    gate: str
    channel: tuple
    kind: str
    factor: str = "one"


PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH = "sky130_fd_pr__nfet_01v8"

# nets of the comparator; the channel pair is (drain, source) as the replica is connected
SOURCES = (
    Source("pair_p", PFET, "INP", ("xp", "tail"), "channel", "pair"),
    Source("pair_n", PFET, "INN", ("xn", "tail"), "channel", "pair"),
    Source("tail", PFET, "clkb", ("tail", "VDD"), "channel", "tail"),
    Source("latch_p", PFET, "lp", ("lm", "xp"), "channel"),
    Source("latch_m", PFET, "lm", ("lp", "xn"), "channel"),
    Source("latch_nm", NFET, "lp", ("lm", "VSS"), "channel"),
    Source("latch_np", NFET, "lm", ("lp", "VSS"), "channel"),
    Source("reset_xp", SWITCH, "clkb", ("xp", "VSS"), "switch"),
    Source("reset_xn", SWITCH, "clkb", ("xn", "VSS"), "switch"),
    Source("reset_lp", SWITCH, "clkb", ("lp", "VSS"), "switch"),
    Source("reset_lm", SWITCH, "clkb", ("lm", "VSS"), "switch"),
)
PORTS = {"vdd": "vdd", "vss": "vss", "inp": "inp", "inn": "inn"}


def deck_net(net):
    return PORTS.get(net.lower(), f"xdut.{net}")


def cell_lines(text):
    """Device lines of the subcircuit CELL, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    inside, lines = False, []
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM":
            lines.append(line)
    if not lines:
        raise NoiseError(f"no device lines in subcircuit {CELL}")
    return lines


def size(line, name, default=None):
    match = re.search(rf"(?i)(?<![\w.]){name}\s*=\s*({NUMBER})(?![\w.(*/])", line)
    if match is None:
        if default is None:
            raise NoiseError(f"no {name} in '{line.strip()[:80]}'")
        return default
    return parse_number(match[1], NoiseError, name)


def devices(text, source):
    """The devices of one source in a netlist, merged into one: the widths and fingers of every device of the
    model with the source's gate net and its channel between the source's net pair add up."""
    found = []
    for line in cell_lines(text):
        words = line.split()
        models = [index for index, word in enumerate(words) if word.lower() == source.model]
        if not models or models[0] != 5:
            continue
        drain, gate, origin, body = words[1:5]
        if gate.lower() != source.gate.lower() or {drain.lower(), origin.lower()} != {net.lower() for net in source.channel}:
            continue
        for multiplier in ("m", "mult"):
            if size(line, multiplier, 1.0) != 1:
                raise NoiseError(f"device {words[0]} of {source.name} has {multiplier} other than 1")
        found.append((size(line, "w"), size(line, "l"), int(size(line, "nf", 1.0)), body))
    if not found:
        raise NoiseError(f"no {source.model} with gate {source.gate} between {' and '.join(source.channel)} in {CELL}")
    lengths, bodies = {entry[0 + 1] for entry in found}, {entry[3].lower() for entry in found}
    if len(lengths) != 1 or len(bodies) != 1:
        raise NoiseError(f"the devices of {source.name} differ in length or body net")
    terminals = (source.channel[0], source.gate, source.channel[1], found[0][3])
    return Device(source.model, sum(entry[0] for entry in found), lengths.pop(), sum(entry[2] for entry in found),
                  tuple(deck_net(net) for net in terminals))


@dataclasses.dataclass(frozen=True)
class Settings:
    trials: int = TRIALS
    seed: int = 1
    offset: float | None = None


# decks

def edge(period):
    return FIRST_EDGE + period * PERIOD


def input_pwl(inputs):
    """Differential input of each period, moved INPUT_MOVE after the edge before it."""
    points = [(0.0, inputs[0])]
    for period, value in enumerate(inputs[1:], 1):
        move = edge(period - 1) + INPUT_MOVE
        points += [(move, points[-1][1]), (move + INPUT_RAMP, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def instance(name, device, nodes):
    return f"{name} {' '.join(nodes)} {device.model} w={device.width:g} l={device.length:g} nf={device.fingers}"


def replica_lines(source, device):
    """A copy of the device driven at the comparator's node voltages, whose static drain current (or, for a
    switch, its conductance at zero drain voltage) the run saves without the capacitive currents."""
    drain, gate, origin, body = device.terminals
    name = source.name
    lines = [f"eg_{name} g_{name} 0 {gate} 0 1"]
    if source.kind == "switch":
        return lines + [instance(f"xr_{name}", device, ("0", f"g_{name}", "0", "0"))]
    return lines + [f"ed_{name} d_{name} 0 {drain} 0 1", f"es_{name} s_{name} 0 {origin} 0 1", f"eb_{name} b_{name} 0 {body} 0 1",
                    instance(f"xr_{name}", device, (f"d_{name}", f"g_{name}", f"s_{name}", f"b_{name}"))]


def replica_vector(source, device):
    quantity = "gds" if source.kind == "switch" else "id"
    return f"@m.xr_{source.name}.m{device.model}[{quantity}]"


def common_lines(header, netlist, inputs):
    return [
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".option {TOLERANCES}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm cm 0 {vcmin}",
        f"vinput input 0 pwl({input_pwl(inputs)})",
        "vtest diff input dc 0",
        "einp inp cm diff 0 0.5",
        "einn inn cm diff 0 -0.5",
        f"vclk clkc 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK_HIGH:g} {PERIOD:g})",
        "vtrim4 trim4 0 {vdd}",
        "vtrim3 trim3 0 0",
        "vtrim2 trim2 0 0",
        "vtrim1 trim1 0 0",
        "vtrim0 trim0 0 0",
        f"xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn {CELL}",
        "cl1 outp 0 10f",
        "cl2 outn 0 10f",
    ]


def steps(start, stop, step):
    count = max(1, int(round((stop - start) / step)))
    return start + (stop - start) / count * np.arange(count)


def noise_grid(end):
    """Noise points about an edge: coarse while only the integration nodes' switches settle, fine about the
    edge, where the latch nodes' switches open, and then a fiftieth of the readout delay."""
    late = min(max(end / LATE_POINTS, LATE_STEP[0]), LATE_STEP[1])
    return np.concatenate([steps(-RESET_WINDOW, -FINE_BEFORE, COARSE_STEP), steps(-FINE_BEFORE, FINE_AFTER, FINE_STEP),
                           steps(FINE_AFTER, end, late), [end]])


def clean_inputs():
    return [PREVIOUS_INPUT, 0.0, PREVIOUS_INPUT, GAIN_STEP, PREVIOUS_INPUT, -GAIN_STEP]


CLEAN_MEASURED = (1, 3, 5)


def clean_deck(header, netlist, window, sized):
    """Noise-free run: three measured decisions at zero and at either gain step, each after one on
    PREVIOUS_INPUT, with breakpoints at the noise points of the noisy run; then the
    .noise of the pair and tail replicas at their bias in the middle of the first measured integration."""
    inputs = clean_inputs()
    grid = np.concatenate([edge(period) + noise_grid(window[1]) for period in CLEAN_MEASURED])
    stop = edge(len(inputs))
    first = edge(CLEAN_MEASURED[0])
    pair_nodes = ("dpp", "inp_static", "tail_bias", "vdd"), ("dpn", "inn_static", "tail_bias", "vdd")
    lines = [f"* comparator noise, noise-free run, generated by {GENERATOR}", *common_lines(header, netlist, inputs)]
    lines.append("vgrid grid 0 pwl(" + " ".join(f"{time:.6g} 0" for time in grid) + ")")
    for source, device in sized:
        lines += replica_lines(source, device)
    pair, tail = sized[0][1], sized[2][1]
    lines += [
        "* pair and tail at a static bias, for .noise",
        "vstatic in_static 0 dc 0 ac 1",
        "einps inp_static cm in_static 0 0.5",
        "einns inn_static cm in_static 0 -0.5",
        "vtail_bias tail_bias 0 dc 0",
        "vdrain_bias drain_bias 0 dc 0",
        instance("xpp", pair, pair_nodes[0]),
        instance("xpn", pair, pair_nodes[1]),
        "vsensep dpp drain_bias 0",
        "vsensen dpn drain_bias 0",
        "hsensep sp 0 vsensep 1",
        "hsensen sn 0 vsensen 1",
        "vtail_gate tail_gate 0 dc 0 ac 1",
        instance("xtt", tail, ("dtt", "tail_gate", "vdd", "vdd")),
        "vsenset dtt tail_bias 0",
        "hsenset st 0 vsenset 1",
        "",
        ".control",
        "save v(xdut.lp) v(xdut.lm) v(xdut.xp) v(xdut.xn) v(xdut.tail) " + " ".join(replica_vector(source, device) for source, device in sized),
        f"tran {FINE_STEP:g} {stop:g} 0 {PERIOD / 100:g}",
        "let vint = (v(xdut.xp) + v(xdut.xn))/2",
        "let vlatch = (v(xdut.lp) + v(xdut.lm))/2",
        f"meas tran t_start when vint=0.02 rise=1 from={first:g}",
        f"meas tran t_end when vlatch=0.05 rise=1 from={first:g}",
        "let t_int = t_end - t_start",
        "let t_mid = t_start + t_int/2",
        "meas tran v_mid find vint at=$&t_mid",
        "meas tran v_tail find v(xdut.tail) at=$&t_mid",
        "echo \"t_int_s = $&t_int\"",
        "echo \"v_mid = $&v_mid\"",
        "echo \"v_tail = $&v_tail\"",
        "let vdiff = v(xdut.lp) - v(xdut.lm)",
        "wrdata clean.txt vlatch vdiff " + " ".join(replica_vector(source, device) for source, device in sized),
        "delete all",
        "alter vtail_bias dc = $&v_tail",
        "alter vdrain_bias dc = $&v_mid",
        "op",
        "let pair_current = abs(i(vsensep))",
        "let tail_current = abs(i(vsenset))",
        "echo \"pair_current_a = $&pair_current\"",
        "echo \"tail_current_a = $&tail_current\"",
        "noise v(sp, sn) vstatic dec 20 1e3 1e12",
        "setplot noise1",
        "wrdata noise_density.txt inoise_spectrum",
        "wrdata pair_output.txt onoise_spectrum",
        "noise v(st) vtail_gate dec 20 1e3 1e12",
        "setplot noise3",
        "wrdata tail_output.txt onoise_spectrum",
        "echo \"clean_end\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trip_deck(header, netlist):
    """Trip point of a decision after one on PREVIOUS_INPUT, by bisection without noise."""
    lines = [f"* comparator trip point, generated by {GENERATOR}", *common_lines(header, netlist, [PREVIOUS_INPUT, 0.0])]
    lines += [
        "",
        ".control",
        "save v(outp) v(outn)",
        f"set low = {-TRIP_BOUND:g}",
        f"set high = {TRIP_BOUND:g}",
        f"repeat {TRIP_STEPS}",
        "  let middle = ($low + $high)/2",
        "  set middle = \"$&middle\"",
        "  alter vtest dc = $middle",
        f"  tran {FINE_STEP:g} {edge(1) + DECISION_AT:g} 0 {PERIOD / 100:g}",
        "  let last = length(v(outp)) - 1",
        "  if v(outp)[last] > v(outn)[last]",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "  destroy all",
        "end",
        "let trip = ($low + $high)/2",
        "echo \"trip_v = $&trip\"",
        "echo \"trip_end\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noisy_inputs(trials, level):
    inputs = []
    for _trial in range(trials):
        inputs += [PREVIOUS_INPUT, level]
    return inputs


def pwl_text(name, nodes, times, values):
    pairs = [f"{time:.9g} {value:.5g}" for time, value in zip(times, values)]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return f"i_{name} {nodes[0]} {nodes[1]} pwl(" + "\n+ ".join(rows) + ")"


def noise_currents(profiles, sized, trials, window, rng):
    """PWL noise currents of every source over the noise window of each measured period.

    Each source is a white noise current of one-sided density S(t), drawn as independent normal points and
    interpolated linearly. About a point whose neighbours lie a mean spacing D away this has the density
    2 A^2 D for an amplitude A, so A = (S/(2 D))^0.5. S(t) follows the noise-free run at the same time after
    the edge."""
    grid = noise_grid(window[1])
    spacing = np.gradient(grid)
    lines = []
    for source, device in sized:
        if source.kind == "switch":
            kept = grid <= SWITCH_AFTER_EDGE
        else:
            kept = grid >= -CHANNEL_BEFORE_EDGE
        offsets = grid[kept]
        density = np.interp(offsets, profiles["time"], profiles[source.name])
        amplitude = np.sqrt(density / (2 * spacing[kept]))
        amplitude[0] = amplitude[-1] = 0.0
        times, values = [0.0], [0.0]
        for trial in range(trials):
            measured = edge(2 * trial + 1)
            times += list(measured + offsets)
            values += list(amplitude * rng.standard_normal(len(offsets)))
        lines.append(pwl_text(source.name, (device.terminals[0], device.terminals[2]), times, values))
    return lines


def noisy_deck(header, netlist, profiles, sized, window, settings, level):
    inputs = noisy_inputs(settings.trials, level)
    rng = np.random.default_rng(settings.seed)
    lines = [f"* comparator noise, noisy run, generated by {GENERATOR}", *common_lines(header, netlist, inputs)]
    lines += noise_currents(profiles, sized, settings.trials, window, rng)
    lines += [
        "",
        ".control",
        "save v(xdut.lp) v(xdut.lm) v(outp) v(outn)",
        f"tran {FINE_STEP:g} {edge(len(inputs)):g} 0 {PERIOD / 100:g}",
        "let vdiff = v(xdut.lp) - v(xdut.lm)",
        "let vout = v(outp) - v(outn)",
        "wrdata noisy.txt vdiff vout",
        "echo \"noisy_end\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# run

def run_ngspice(folder, name):
    text, notes = ngspice.run(folder, f"{name}.sp", folder / f"{name}.log", folder / f"{name}.messages", NoiseError)
    if trouble := ERROR_LINE.search(notes) or ERROR_LINE.search(text):
        raise NoiseError(f"ngspice: {trouble.group(0).strip()}")
    if not re.search(rf"^{name}_end\s*$", text, re.MULTILINE):
        raise NoiseError(f"the {name} run log stops before its end")
    return text


# figures

def read_value(log, name):
    try:
        return post.read_value(log, name)
    except post.BenchError as error:
        raise NoiseError(str(error)) from error


def read_table(path, columns):
    """Columns of a wrdata file, which repeats the time before every vector."""
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise NoiseError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        rows.append([parse_number(field, NoiseError, f"{path}:{number}") for field in fields[1::2]] + [parse_number(fields[0], NoiseError)])
    table = np.array(rows)
    if len(table) < 10 or np.any(np.diff(table[:, -1]) < 0):
        raise NoiseError(f"{path}: too few rows or time running backwards")
    return table[:, -1], table[:, :-1].T


def after_edge(time, signal, period, offsets):
    return np.interp(edge(period) + offsets, time, signal)


def readout_moment(time, difference):
    """Time after the edge at which the noise-free gain from the input to lp - lm first reaches READOUT_GAIN,
    with the gain and the differences at zero input and at either step there."""
    offsets = np.arange(0.0, CLOCK_HIGH, READOUT_RESOLUTION)
    zero, up, down = (after_edge(time, difference, period, offsets) for period in CLEAN_MEASURED)
    gain = (up - down) / (2 * GAIN_STEP)
    reached = np.nonzero(gain >= READOUT_GAIN)[0]
    if len(reached) == 0:
        raise NoiseError(f"the gain from the input to lp - lm stays below {READOUT_GAIN} while CLKC is high")
    index = reached[0]
    if index == 0:
        raise NoiseError("the gain from the input to lp - lm is already reached at the clock edge")
    fraction = (READOUT_GAIN - gain[index - 1]) / (gain[index] - gain[index - 1])
    moment = offsets[index - 1] + fraction * READOUT_RESOLUTION
    return moment, *(float(np.interp(moment, offsets, values)) for values in (zero, up, down))


def channel_factor(density, current, name):
    """Ratio of a drain current noise density to 2qI, which is 1 in weak inversion and falls in strong inversion."""
    if not current > 0:
        raise NoiseError(f"{name} current {current} A is not positive")
    factor = density / (2 * CHARGE * current)
    if not FACTOR_RANGE[0] <= factor <= FACTOR_RANGE[1]:
        raise NoiseError(f"{name} noise is {factor:.3g} times 2qI, outside {FACTOR_RANGE[0]} to {FACTOR_RANGE[1]}")
    return factor


def static_figures(folder, log):
    """Integration window, noise of the pair alone over it, and the pair's and tail's channel noise over 2qI."""
    window = read_value(log, "t_int_s")
    try:
        frequency, density = post.read_spectrum(folder / "noise_density.txt")
        static = post.integrated_noise(frequency, density, window)
        pair = post.density_at(*post.read_spectrum(folder / "pair_output.txt"), WHITE_FREQUENCY)
        tail = post.density_at(*post.read_spectrum(folder / "tail_output.txt"), WHITE_FREQUENCY)
    except post.BenchError as error:
        raise NoiseError(str(error)) from error

    # the pair's output holds both devices
    pair_factor = channel_factor(pair**2 / 2, read_value(log, "pair_current_a"), "pair")
    tail_factor = channel_factor(tail**2, read_value(log, "tail_current_a"), "tail")
    return window, static, pair_factor, tail_factor


def profiles_of(folder, sized, pair_factor, tail_factor, temperature):
    """Noise density of every source against time from the edge of the first measured period."""
    time, columns = read_table(folder / "clean.txt", 2 + len(sized))
    factors = {"one": 1.0, "pair": pair_factor, "tail": tail_factor}
    profiles = {"time": time - edge(CLEAN_MEASURED[0])}
    for (source, _device), values in zip(sized, columns[2:]):
        if source.kind == "switch":
            profiles[source.name] = 4 * BOLTZMANN * temperature * np.clip(values, 0, None)
        else:
            profiles[source.name] = 2 * CHARGE * factors[source.factor] * np.abs(values)
    return profiles


def gain_of(zero, up, down):
    """Gain from the input to lp - lm at the readout, and the trip point that it puts the zero readout at."""
    gain = (up - down) / (2 * GAIN_STEP)
    if not math.isfinite(gain) or gain <= 0:
        raise NoiseError(f"gain {gain:.4g} from the input to lp - lm is not positive")
    asymmetry = abs(up + down - 2 * zero) / abs(up - down)
    if asymmetry > MAX_ASYMMETRY:
        raise NoiseError(f"the readout is not linear over +-{GAIN_STEP * 1e3:g} mV (asymmetry {asymmetry:.3g})")
    return gain, -zero / gain


def noise(header, netlist, folder, settings=Settings(), temperature=None):
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise NoiseError(f"missing {what} {path}")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", text):
        raise NoiseError(f"{netlist} defines no subcircuit {CELL}")
    sized = [(source, devices(text, source)) for source in SOURCES]
    if temperature is None:
        temperature = header_temperature(header)
    folder.mkdir(parents=True, exist_ok=True)

    # the clean run also places the readout, which sets the end of the noise window
    probe = (RESET_WINDOW, PERIOD - CLOCK_HIGH)
    (folder / f"{PASS_ONE}.sp").write_text(clean_deck(header.resolve(), netlist.resolve(), probe, sized))
    log = run_ngspice(folder, PASS_ONE)
    time, (_latch, difference, *_replicas) = read_table(folder / "clean.txt", 2 + len(sized))
    delay, zero, up, down = readout_moment(time, difference)
    gain, trip = gain_of(zero, up, down)
    window = (RESET_WINDOW, READOUT_MARGIN * delay + READOUT_SLACK)

    integration, static, pair_factor, tail_factor = static_figures(folder, log)
    profiles = profiles_of(folder, sized, pair_factor, tail_factor, temperature)
    level = 0.0
    if settings.offset is not None:
        (folder / "trip.sp").write_text(trip_deck(header.resolve(), netlist.resolve()))
        level = checked_trip(read_value(run_ngspice(folder, "trip"), "trip_v")) + settings.offset
    (folder / f"{PASS_TWO}.sp").write_text(noisy_deck(header.resolve(), netlist.resolve(), profiles, sized, window, settings, level))
    run_ngspice(folder, PASS_TWO)
    time, (difference, output) = read_table(folder / "noisy.txt", 2)
    spread = [float(after_edge(time, difference, 2 * trial + 1, delay)) for trial in range(settings.trials)]
    values = {
        "vn_mv": float(np.std(spread, ddof=1)) / gain * 1e3,
        "vn_static_mv": static * 1e3,
        "gain": gain,
        "trip_mv": trip * 1e3,
        "readout_ns": delay * 1e9,
        "t_int_ns": integration * 1e9,
        "pair_factor": pair_factor,
        "tail_factor": tail_factor,
        "trials": settings.trials,
    }
    if settings.offset is not None:
        high = sum(float(after_edge(time, output, 2 * trial + 1, DECISION_AT)) > 0 for trial in range(settings.trials))
        values["trip_decided_mv"] = level * 1e3 - settings.offset * 1e3
        values["offset_mv"] = settings.offset * 1e3
        values["high"] = high
    return values


def checked_trip(trip):
    if not abs(trip) < 0.9 * TRIP_BOUND:
        raise NoiseError(f"trip point {trip * 1e3:.3g} mV lies at the edge of the search range of +-{TRIP_BOUND * 1e3:g} mV")
    return trip


def header_temperature(header):
    matches = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", header.read_text(errors="replace"))
    if len(matches) != 1:
        raise NoiseError(f"{header} holds {len(matches)} .temp lines, not one")
    return parse_number(matches[0], NoiseError, ".temp") + 273.15


def format_value(name, value):
    return f"{name} = {value}" if name in ("trials", "high") else f"{name} = {value:.5g}"


def main(argv=None):
    parser = Parser(prog="belcap noise", description=__doc__)
    parser.add_run_options(CELL)
    parser.add_argument("--trials", type=int, default=TRIALS, help="noisy decisions")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1), help="seed of the noise points")
    parser.add_argument("--offset-mv", type=float, default=None,
                        help="set the input this far above the trip point and count the decisions that come out high")
    try:
        args = parser.parse_args(argv)
        header, netlist, folder = run_paths(args)
        if args.trials < 10:
            raise UsageError(f"--trials {args.trials} is fewer than 10")
        offset = None if args.offset_mv is None else args.offset_mv * 1e-3
        values = noise(header, netlist, folder, Settings(args.trials, args.seed, offset))
    except UsageError as error:
        print(f"belcap noise: {error}", file=sys.stderr)
        return 2
    except (NoiseError, OSError) as error:
        print(f"belcap noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(format_value(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
