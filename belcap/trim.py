"""Comparator trim code by bisection, and the residual offset, in one ngspice run a mismatch sample."""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from belcap.arguments import Parser, UsageError
from belcap.parsing import NUMBER, parse_number

GENERATOR = "belcap trim"
CELL = "comparator"
BITS = 5
CODES = 2**BITS
MIDDLE = CODES // 2
TRIM_CM = 0.5
LOW_CM = 0.1

# threshold searches, in volts at the comparator input
RESOLUTION = 0.05e-3
UNTRIMMED_SPAN = 40e-3
END_SPAN = (1e-3, 25e-3)
END_RESOLUTION = 0.2e-3
FLIP_STEPS = 3
RESIDUAL_SPAN = 50e-3

# comparisons
# A comparison still undecided DECIDE_WITHIN after the clock edge is taken by the sign of the latch
# nodes. The time step is a fraction of the delay of a clear decision, measured first, to follow the corner.
CLOCK_DELAY = 0.2e-9
DECIDE_WITHIN = 80e-9
LATCH_LEVEL = 0.7
MIN_GAP = 0.1
MAX_UNDECIDED = 3
CLEAR_INPUT = 20e-3
CLEAR_STEP = 10e-12
STEPS_PER_DECISION = 40

DECK_NAME = "trim.sp"
LOG_NAME = "trim_log.txt"
MESSAGES_NAME = "trim_messages.txt"
END_MARK = "trim_end"
ERROR_LINE = re.compile(r"^.*(\berror\b|timestep too small|aborted|fatal|no such vector|singular matrix).*$", re.IGNORECASE | re.MULTILINE)


class TrimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    steps_per_decision: int = STEPS_PER_DECISION
    decide_within: float = DECIDE_WITHIN
    resolution: float = RESOLUTION


@dataclasses.dataclass(frozen=True)
class Search:
    """A threshold search: the last comparison below and above the trip point, in volts."""

    name: str
    code: int
    cm: float
    low: float
    high: float
    low_seen: bool
    high_seen: bool

    @property
    def threshold(self):
        return 0.5 * (self.low + self.high)


@dataclasses.dataclass
class Record:
    searches: list
    decisions: list
    kept: int
    smallest_gap: float
    undecided: int = 0
    balance: float = 1e9
    clear_delay: float = 0.0

    def search(self, name):
        found = [search for search in self.searches if search.name == name]
        if len(found) != 1:
            raise TrimError(f"the run log holds {len(found)} searches named {name}, not one")
        return found[0]

    def thresholds(self, cm=TRIM_CM):
        """Threshold by code at one common mode, from every search at it."""
        found = {}
        for search in self.searches:
            if search.cm == cm:
                if search.code in found and found[search.code] != search.threshold:
                    raise TrimError(f"code {search.code} was searched twice at {cm} V with different results")
                found[search.code] = search.threshold
        return found


# deck

def code_lines(expression):
    lines = [f"let code = {expression}", "set code = \"$&code\"", "let rest = code"]
    for bit in range(BITS):
        lines += [f"let level = rest - 2*floor(rest/2)", f"alter vbit{bit} dc = $&level", "let rest = floor(rest/2)"]
    return lines


def decision_lines(settings):
    stop = CLOCK_DELAY + settings.decide_within
    return [
        f"tran $dt {stop:g}",
        "let last = length(time) - 1",
        "let gap = abs(v(xdut.lp)[last] - v(xdut.lm)[last])",
        f"if time[last] > {0.999 * stop:g}",
        "  let undecided = undecided + 1",
        "  if gap < balance",
        "    let balance = gap",
        "  end",
        "else",
        "  if gap < smallest_gap",
        "    let smallest_gap = gap",
        "  end",
        "end",
        "set up = 0",
        "if v(xdut.lp)[last] > v(xdut.lm)[last]",
        "  set up = 1",
        "end",
        "destroy all",
    ]


def search_lines(name, low, high, settings, low_seen=0, high_seen=0, resolution=None):
    """Bisection of the input for the trip point at the present code and common mode, within [low, high].

    The count of comparisons follows from the span and the resolution. The result is stored as $t_NAME.
    """
    body = [
        f"let low = {low}",
        f"let high = {high}",
        "set low = \"$&low\"",
        "set high = \"$&high\"",
        f"set low_seen = {low_seen}",
        f"set high_seen = {high_seen}",
        f"let count = ceil(log(($high - $low)/{resolution or settings.resolution:g})/log(2))",
        "set count = \"$&count\"",
        "repeat $count",
        "  let middle = ($low + $high)/2",
        "  set middle = \"$&middle\"",
        "  alter vtest dc = $middle",
        *("  " + line for line in decision_lines(settings)),
        "  if $up",
        "    set high = $middle",
        "    set high_seen = 1",
        "  else",
        "    set low = $middle",
        "    set low_seen = 1",
        "  end",
        "end",
        f"let t_{name} = ($low + $high)/2",
        f"set t_{name} = \"$&t_{name}\"",
        f"echo \"trim_search {name} code $code cm $cm low $low high $high seen $low_seen $high_seen\"",
    ]
    return body


def control(settings):
    lines = [
        "save v(xdut.lp) v(xdut.lm)",
        f"stop when xdut.lp > {LATCH_LEVEL:g}",
        f"stop when xdut.lm > {LATCH_LEVEL:g}",
        "let smallest_gap = 1e9",
        "let balance = 1e9",
        "let undecided = 0",
        "set below = -1",
        "set above = -1",
        "set t_below = 0",
        "set t_above = 0",
        f"set cm = {TRIM_CM:g}",
        f"alter vcm dc = {TRIM_CM:g}",
        "",
        f"* time step from the delay of a clear decision at code {MIDDLE}",
        *code_lines(MIDDLE),
        f"alter vtest dc = {CLEAR_INPUT:g}",
        f"tran {CLEAR_STEP:g} {CLOCK_DELAY + settings.decide_within:g}",
        "let last = length(time) - 1",
        "let clear_delay = time[last] - " + f"{CLOCK_DELAY:g}",
        "echo \"trim_clear_delay $&clear_delay\"",
        f"let dt = (time[last] - {CLOCK_DELAY:g})/{settings.steps_per_decision}",
        "set dt = \"$&dt\"",
        "echo \"trim_time_step $dt\"",
        "destroy all",
        "",
        f"* untrimmed offset, code {MIDDLE} in the middle of the bank",
        *code_lines(MIDDLE),
        *search_lines("middle", -UNTRIMMED_SPAN, UNTRIMMED_SPAN, settings),
        "",
        "* half range from the ends of the bank",
        *code_lines(0),
        *search_lines("first", f"$t_middle + {END_SPAN[0]:g}", f"$t_middle + {END_SPAN[1]:g}", settings, resolution=END_RESOLUTION),
        *code_lines(CODES - 1),
        *search_lines("last", f"$t_middle - {END_SPAN[1]:g}", f"$t_middle - {END_SPAN[0]:g}", settings, resolution=END_RESOLUTION),
        f"let step = abs($t_first - $t_last)/{CODES - 1}",
        "set step = \"$&step\"",
        "",
        "* code by bisection at zero input; the threshold falls as the code rises",
        "alter vtest dc = 0",
        "if $t_first <= 0",
        "  set kept = 0",
        f"else",
        f"  if $t_last >= 0",
        f"    set kept = {CODES - 1}",
        "  else",
        "    set below = 0",
        f"    set above = {CODES - 1}",
        "    if $t_middle > 0",
        f"      set below = {MIDDLE}",
        "    else",
        f"      set above = {MIDDLE}",
        "    end",
        f"    repeat {BITS - 1}",
        "      if $above - $below > 1",
        "        let probe = floor(($below + $above)/2)",
        *("        " + line for line in code_lines("probe")),
        *("        " + line for line in decision_lines(settings)),
        "        echo \"trim_decision code $code up $up\"",
        "        if $up",
        "          set above = $code",
        "        else",
        "          set below = $code",
        "        end",
        "      end",
        "    end",
        "",
        "    * the two codes about the flip as thresholds, the nearer kept",
        f"    if $below = 0",
        "      set t_below = $t_first",
        f"    else",
        f"      if $below = {MIDDLE}",
        "        set t_below = $t_middle",
        "      else",
        *("        " + line for line in code_lines("$below")),
        *("        " + line for line in search_lines("below", 0, f"{FLIP_STEPS}*$step", settings, low_seen=1)),
        "      end",
        "    end",
        f"    if $above = {CODES - 1}",
        "      set t_above = $t_last",
        "    else",
        f"      if $above = {MIDDLE}",
        "        set t_above = $t_middle",
        "      else",
        *("        " + line for line in code_lines("$above")),
        *("        " + line for line in search_lines("above", f"-{FLIP_STEPS}*$step", 0, settings, high_seen=1)),
        "      end",
        "    end",
        "    if abs($t_below) <= abs($t_above)",
        "      set kept = $below",
        "    else",
        "      set kept = $above",
        "    end",
        "  end",
        "end",
        "echo \"trim_kept code $kept\"",
        "",
        f"* residual at {LOW_CM:g} V common mode",
        "if $kept = 0",
        "  set t_kept = $t_first",
        "end",
        f"if $kept = {CODES - 1}",
        "  set t_kept = $t_last",
        "end",
        "if $kept = $below",
        "  set t_kept = $t_below",
        "end",
        "if $kept = $above",
        "  set t_kept = $t_above",
        "end",
        f"set cm = {LOW_CM:g}",
        f"alter vcm dc = {LOW_CM:g}",
        *code_lines("$kept"),
        *search_lines("low_cm", f"$t_kept - {RESIDUAL_SPAN:g}", f"$t_kept + {RESIDUAL_SPAN:g}", settings),
        "echo \"trim_gap $&smallest_gap\"",
        "echo \"trim_undecided $&undecided balance $&balance\"",
        f"echo \"{END_MARK}\"",
    ]
    return lines


def deck(header, netlist, settings=Settings()):
    lines = [
        f"* comparator trim by bisection, generated by {GENERATOR}",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        ".option noinit",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vcm cm 0 dc {TRIM_CM:g}",
        "vtest diff 0 dc 0",
        "einp inp cm diff 0 0.5",
        "einn inn cm diff 0 -0.5",
        f"vclk clkc 0 pulse(0 {{vdd}} {CLOCK_DELAY:g} 0.1n 0.1n {2 * DECIDE_WITHIN:g} {4 * DECIDE_WITHIN:g})",
    ]
    for bit in reversed(range(BITS)):
        lines += [f"vbit{bit} bit{bit} 0 dc 0", f"etrim{bit} trim{bit} 0 bit{bit} 0 {{vdd}}"]
    lines += [
        f"xdut vdd vss inp inn clkc {' '.join(f'trim{bit}' for bit in reversed(range(BITS)))} outp outn {CELL}",
        "cl1 outp 0 10f",
        "cl2 outn 0 10f",
        "",
        ".control",
        *control(settings),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# run

def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise TrimError("ngspice is not on PATH")
    return path


def run_ngspice(folder):
    """Output and messages of the run; they go to two files, as the stop messages would split output lines."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log, messages = folder / LOG_NAME, folder / MESSAGES_NAME
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run([ngspice_path(), "-b", DECK_NAME], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=errors)
    text, notes = log.read_text(errors="replace"), messages.read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"ngspice exited {result.returncode} in {folder}; see {log} and {messages}")
    return text, notes


# log

def parse(log, messages=""):
    if trouble := ERROR_LINE.search(messages) or ERROR_LINE.search(log):
        raise TrimError(f"ngspice: {trouble.group(0).strip()}")
    if not re.search(rf"^{END_MARK}\s*$", log, re.MULTILINE):
        raise TrimError("the run log stops before the end of the trim run")

    searches = []
    for line in re.findall(r"^trim_search .*$", log, re.MULTILINE):
        match = re.fullmatch(rf"trim_search (\w+) code (\d+) cm ({NUMBER}) low ({NUMBER}) high ({NUMBER}) seen ([01]) ([01])\s*", line)
        if not match:
            raise TrimError(f"unreadable search line '{line.strip()}'")
        name, code, cm, low, high, low_seen, high_seen = match.groups()
        searches.append(Search(name, code_number(code), float(cm), parse_number(low, TrimError), parse_number(high, TrimError), low_seen == "1", high_seen == "1"))

    decisions = []
    for line in re.findall(r"^trim_decision .*$", log, re.MULTILINE):
        match = re.fullmatch(r"trim_decision code (\d+) up ([01])\s*", line)
        if not match:
            raise TrimError(f"unreadable decision line '{line.strip()}'")
        decisions.append((code_number(match[1]), match[2] == "1"))

    kept = re.findall(r"^trim_kept code (\S+)\s*$", log, re.MULTILINE)
    gap = re.findall(r"^trim_gap (\S+)\s*$", log, re.MULTILINE)
    undecided = re.findall(r"^trim_undecided (\S+) balance (\S+)\s*$", log, re.MULTILINE)
    clear = re.findall(r"^trim_clear_delay (\S+)\s*$", log, re.MULTILINE)
    if len(kept) != 1 or len(gap) != 1 or len(undecided) != 1 or len(clear) != 1:
        raise TrimError("the run log lacks the kept code, the latch differences, the undecided count or the clear delay")
    count = parse_number(undecided[0][0], TrimError)
    if count != int(count) or count < 0:
        raise TrimError(f"'{undecided[0][0]}' is not a count of comparisons")
    return Record(searches, decisions, code_number(kept[0]), parse_number(gap[0], TrimError), int(count), parse_number(undecided[0][1], TrimError),
                  parse_number(clear[0], TrimError))


def code_number(text):
    value = parse_number(text, TrimError)
    if value != int(value) or not 0 <= value < CODES:
        raise TrimError(f"{text} is not a trim code")
    return int(value)


# figures

def check_monotonic(thresholds, decisions=()):
    """The threshold must fall as the code rises, at the measured codes and at the single decisions."""
    codes = sorted(thresholds)
    for lower, higher in zip(codes, codes[1:]):
        if not thresholds[lower] > thresholds[higher]:
            raise TrimError(f"the trim transfer is not monotonic: {1e3 * thresholds[lower]:.3f} mV at code {lower}, "
                            f"{1e3 * thresholds[higher]:.3f} mV at code {higher}")
    # a decision up at zero input means a threshold below zero
    signs = {code: threshold < 0 for code, threshold in thresholds.items()}
    for code, up in decisions:
        if signs.setdefault(code, up) != up:
            raise TrimError(f"code {code} was decided both ways at zero input")
    for code, up in signs.items():
        for other, other_up in signs.items():
            if other > code and up and not other_up:
                raise TrimError(f"the trim transfer is not monotonic: zero input is above the threshold at code {code} "
                                f"and below it at code {other}")


def nearer(first, second):
    """Of two (code, threshold) pairs, the one whose threshold lies nearer zero; the lower code on a tie."""
    ranked = sorted([first, second], key=lambda pair: (abs(pair[1]), pair[0]))
    return ranked[0][0]


def chosen_code(thresholds, decisions=()):
    """The code that the bisection must keep, from the thresholds and the decisions at zero input."""
    first, last = thresholds.get(0), thresholds.get(CODES - 1)
    if first is None or last is None:
        raise TrimError("the thresholds at codes 0 and 31 are missing")
    if first <= 0:
        return 0
    if last >= 0:
        return CODES - 1
    signs = {code: threshold < 0 for code, threshold in thresholds.items()} | dict(decisions)
    below = max(code for code, up in signs.items() if not up)
    above = min(code for code, up in signs.items() if up)
    if above != below + 1:
        raise TrimError(f"the bisection stopped between codes {below} and {above}, which are not neighbours")
    if below not in thresholds or above not in thresholds:
        raise TrimError(f"codes {below} and {above} about the flip were not both measured as thresholds")
    return nearer((below, thresholds[below]), (above, thresholds[above]))


def figures(record):
    for search in record.searches:
        if not (search.low_seen and search.high_seen):
            raise TrimError(f"search {search.name} at code {search.code} and {search.cm:g} V never decided "
                            f"{'below' if not search.low_seen else 'above'} its trip point, so the trip point "
                            f"lies outside [{1e3 * search.low:.3f}, {1e3 * search.high:.3f}] mV")
        if not search.low < search.high:
            raise TrimError(f"search {search.name} ended with an empty interval")
    if not record.clear_delay < 0.999 * DECIDE_WITHIN:
        raise TrimError(f"the clear decision at {1e3 * CLEAR_INPUT:g} mV was still undecided "
                        f"{1e9 * DECIDE_WITHIN:g} ns after the clock edge")
    if record.undecided > MAX_UNDECIDED:
        raise TrimError(f"{record.undecided} comparisons were still undecided {1e9 * DECIDE_WITHIN:g} ns after the "
                        f"clock edge, more than {MAX_UNDECIDED}")
    if record.undecided and not record.balance > 0:
        raise TrimError("an undecided comparison ended with the latch nodes equal")
    if not record.smallest_gap > MIN_GAP:
        raise TrimError(f"a comparison ended with the latch nodes {record.smallest_gap:.3g} V apart, "
                        f"not more than {MIN_GAP:g} V")

    thresholds = record.thresholds(TRIM_CM)
    check_monotonic(thresholds, record.decisions)
    code = chosen_code(thresholds, record.decisions)
    if code != record.kept:
        raise TrimError(f"the run kept code {record.kept}, but its thresholds give code {code}")
    low_cm = record.search("low_cm")
    if low_cm.code != code or low_cm.cm != LOW_CM:
        raise TrimError(f"the residual at {LOW_CM:g} V was measured at code {low_cm.code} and {low_cm.cm:g} V")

    untrimmed = record.search("middle").threshold
    half_range = 0.5 * (thresholds[0] - thresholds[CODES - 1])
    residual = thresholds[code]
    values = {
        "vos_mv": 1e3 * max(abs(residual), abs(low_cm.threshold)),
        "vos_untrimmed_ratio": untrimmed / half_range,
        "code": code,
        "untrimmed_mv": 1e3 * untrimmed,
        "half_range_mv": 1e3 * half_range,
        "step_mv": 1e3 * (thresholds[0] - thresholds[CODES - 1]) / (CODES - 1),
        "residual_0p5_mv": 1e3 * residual,
        "residual_0p1_mv": 1e3 * low_cm.threshold,
        "undecided": record.undecided,
    }
    if 0 < code < CODES - 1 or thresholds[0] > 0 > thresholds[CODES - 1]:
        below = max(found for found in thresholds if thresholds[found] > 0)
        values["flip_step_mv"] = 1e3 * (thresholds[below] - thresholds[below + 1])
    return values


def trim(header, netlist, folder, settings=Settings()):
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise TrimError(f"missing {what} {path}")
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", netlist.read_text(errors="replace")):
        raise TrimError(f"{netlist} defines no subcircuit {CELL}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_NAME).write_text(deck(header.resolve(), netlist.resolve(), settings))
    return figures(parse(*run_ngspice(folder)))


def format_value(name, value):
    return f"{name} = {value}" if name in ("code", "undecided") else f"{name} = {value:.5g}"


def main(argv=None):
    parser = Parser(prog="belcap trim", description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help=f"netlist holding {CELL} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--steps", type=int, default=STEPS_PER_DECISION, help="time steps in the delay of a clear decision")
    try:
        args = parser.parse_args(argv)
        for value, option in ((args.header, "--header"), (args.netlist, "--netlist"), (args.dir, "--dir")):
            if not value:
                raise UsageError(f"{option} is not given and its SIGNOFF_ variable is not set")
        if args.steps < 10:
            raise UsageError(f"--steps {args.steps} is fewer than 10 time steps for a decision")
        values = trim(Path(args.header), Path(args.netlist), Path(args.dir), Settings(steps_per_decision=args.steps))
    except UsageError as error:
        print(f"belcap trim: {error}", file=sys.stderr)
        return 2
    except (TrimError, OSError) as error:
        print(f"belcap trim: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(format_value(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
