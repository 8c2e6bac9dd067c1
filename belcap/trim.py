"""Comparator trim code by bisection, and the residual offset, in one ngspice run a mismatch sample."""

import dataclasses
import math
import re
import sys

from belcap import ngspice
from belcap.arguments import Parser, UsageError, run_paths
from belcap.parsing import NUMBER, parse_number

GENERATOR = "belcap trim"
CELL = "comparator"
BITS = 5
CODES = 2**BITS
MIDDLE = CODES // 2
TRIM_CM = 0.5
RESIDUAL_CMS = (0.25, 0.1, 0.0)
LOW_CM = 0.1

# threshold searches, in volts at the comparator input
# A search starts at an estimate and steps out from it by its reach, doubled at each step, until a decision
# goes the other way, so a poor estimate costs time but never the result. Reaches are counted in resolutions
# and are powers of two, so that the bisection ends exactly at the resolution. The estimates come from the
# samples of 2026-12-25 at the three corners. Code 31 lies about LAST_RATIO as far from code 16 as code 0 on the
# other side, the step between codes 15 and 16 is FLIP_JUMP mean steps, the residual at 0.25 V lies
# about FIRST_SHIFT from the one at 0.5 V, and each further shift is about GROWTH times the one before.
RESOLUTION = 0.05e-3
END_RESOLUTION = 0.2e-3
RESOLUTION_SLACK = 1.01
UNTRIMMED_SPAN = 40e-3
UNTRIMMED_REACH = 32
END_SPAN = 25e-3
END_ESTIMATE = 10e-3
END_REACH = (8, 2)
LAST_RATIO = 0.9
FLIP_JUMP = 1.7
FLIP_REACH = 2
FLIP_SPAN = 10e-3
RESIDUAL_SPAN = 50e-3
FIRST_SHIFT = -2.5e-3
RESIDUAL_REACH = {0.25: 32, 0.1: 8, 0.0: 16}
RESIDUAL_GROWTH = {0.25: 1.0, 0.1: 1.7, 0.0: 1.6}

# A shift below NEAR_SHIFT says little of the next one, so the next residual is then searched at the one
# before, NEAR_REACH out. The comparator with a preamplifier moves by about 0.05 mV over the whole common mode
# range, and its residuals at 0.1 V and 0 V took about six comparisons more a sample searched from the shift.
NEAR_SHIFT = 0.5e-3
NEAR_REACH = 2

# comparisons
# Each comparison follows a decision on PREVIOUS_INPUT of the other sign one clock period earlier, in the
# same transient, with the input moved 55 ns after the previous edge as in the decision bench. Zero input
# follows a negative one. A comparison still undecided DECIDE_WITHIN after its clock edge is taken by the
# sign of the latch nodes. The time step is a fraction of the delay of a clear decision, measured first, to
# follow the corner.
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 0.1e-9
PERIOD = 62.5e-9
CLOCK_HIGH = 42e-9
MEASURED_EDGE = CLOCK_DELAY + PERIOD
INPUT_MOVE = 55e-9
PREVIOUS_INPUT = 0.1
DECIDE_WITHIN = 80e-9
LATCH_LEVEL = 0.7
MIN_GAP = 0.1
MAX_UNDECIDED = 3
CLEAR_INPUT = 20e-3
CLEAR_STEP = 10e-12
STEPS_PER_DECISION = 40

# time step
# ngspice keeps one largest step for a whole transient, so the previous decision runs on the truncation
# error control alone up to PREVIOUS_STEP, and a grid of breakpoints from the measured edge on holds every
# step there below the time step. After each breakpoint ngspice starts again at a tenth of the gap and at
# most doubles the step, so a gap of GRID_SPACING time steps keeps the longest step within one time step.
# At the default tolerances the end state of the previous decision moved the extracted comparator's
# threshold by 0.12 mV at 0.1 V against a run at the time step throughout. TOLERANCES bring it within 0.02 mV,
# and it takes both of reltol and chgtol, since chgtol alone left 0.05 mV at 0 V. trtol stays at its default.
# Twice the default saves a seventh of the points but moved a threshold at 0 V by 0.047 mV.
PREVIOUS_STEP = 10e-9
GRID_SPACING = 2.5
TOLERANCES = "reltol=1e-4 chgtol=1e-16"

# settled supply
# A supply that a charge pump inside the cell makes from CLKC sits far below its working level at the
# operating point, and it takes microseconds of clocking to settle. With a settle node the run first clocks
# the cell for SETTLE_TIME as in a conversion, takes the mean of the node over SETTLE_AVERAGE at its end,
# and then starts every comparison from the operating point with the node held there by .ic. The
# operating point clamps the node at SETTLE_START before the settling run.
SETTLE_TIME = 3e-6
SETTLE_AVERAGE = 0.25e-6
SETTLE_STEP = 0.2e-9
SETTLE_START = 1.5
SETTLED_RANGE = (0.5, 1.8)
NODE = re.compile(r"[A-Za-z_][\w.]*")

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
    settle_node: str = None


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
    settled: float = None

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


def decision_lines(settings, test="$middle"):
    """One comparison of the input `test` in volts, after a decision on an input of the other sign."""
    stop = MEASURED_EDGE + settings.decide_within
    move = CLOCK_DELAY + INPUT_MOVE
    return [
        f"alter vtest dc = {test}",
        f"let before = -{PREVIOUS_INPUT:g} - ({test})",
        f"if {test} < 0",
        f"  let before = {PREVIOUS_INPUT:g} - ({test})",
        "end",
        f"alter @vprevious[pwl] = [ 0 $&before {move:g} $&before {move + 1e-9:g} 0 ]",
        f"tran $dt {stop:g} 0 {PREVIOUS_STEP:g}",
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


def widenings(span, reach):
    """Steps out from the estimate that reach beyond span."""
    return math.ceil(math.log2(span/reach + 1))


def bounded_lines(trial, beyond, bound, side, settings):
    """A step out to `trial`, which the known input `bound` on the `side` of the trip point replaces once passed."""
    compare = [
        f"set trial = \"$&trial\"",
        *decision_lines(settings, trial),
        "if $up",
        f"  set high = {trial}",
        *(["  set high_seen = 1"] if side == "high" else []),
        "else",
        f"  set low = {trial}",
        *(["  set low_seen = 1"] if side == "low" else []),
        "end",
    ]
    if bound is None:
        return compare
    return [
        f"if trial {beyond} {bound}",
        f"  set {side} = {bound}",
        f"  set {side}_seen = 1",
        "else",
        *("  " + line for line in compare),
        "end",
    ]


def search_lines(name, estimate, reach, span, settings, resolution=None, below=None, above=None, reach_from=None):
    """Threshold search at the present code and common mode, from the estimate; the result is stored as $t_NAME.

    The first step out is reach times the resolution. The last decisions below and above the trip point are
    $low and $high. A search that has stepped out beyond span on one side without a decision on it ends with
    that side unseen. An input `below` or `above` the trip point that is known already bounds the search
    without a comparison. With reach_from, the vector that holds the first step out in volts, reach is the
    least that it may be, and the steps out end once they have passed span.
    """
    resolution = resolution or settings.resolution
    reach = reach*resolution
    step_out = [
        "if $low_seen = 0",
        "  let trial = $high - reach",
        *("  " + line for line in bounded_lines("$trial", "<=", below, "low", settings)),
        "else",
        "  if $high_seen = 0",
        "    let trial = $low + reach",
        *("    " + line for line in bounded_lines("$trial", ">=", above, "high", settings)),
        "  end",
        "end",
    ]
    if reach_from:
        step_out = [f"if out < {span:g}", *("  " + line for line in step_out), "end", "let out = out + reach"]
    body = [f"let trial = {estimate}"]
    if below is not None:
        body += [f"if trial < {below} + {resolution/2:g}", f"  let trial = {below} + {resolution/2:g}", "end"]
    if above is not None:
        body += [f"if trial > {above} - {resolution/2:g}", f"  let trial = {above} - {resolution/2:g}", "end"]
    body += [
        "set trial = \"$&trial\"",
        *decision_lines(settings, "$trial"),
        "set low = $trial",
        "set high = $trial",
        "set low_seen = 0",
        "set high_seen = 0",
        "if $up",
        "  set high_seen = 1",
        "else",
        "  set low_seen = 1",
        "end",
        "",
        f"* {name}: out from the estimate",
        f"let reach = {reach_from or format(reach, 'g')}",
        *(["let out = 0"] if reach_from else []),
        f"repeat {widenings(span, reach)}",
        *("  " + line for line in step_out),
        "  let reach = 2*reach",
        "end",
        "",
        f"* {name}: bisection of the bracket",
        "let left = 0",
        "if $low_seen",
        "  if $high_seen",
        f"    let left = ceil(log(($high - $low)/{resolution:g})/log(2) - 1e-6)",
        "  end",
        "end",
        "while left > 0",
        "  let middle = ($low + $high)/2",
        "  set middle = \"$&middle\"",
        *("  " + line for line in decision_lines(settings)),
        "  if $up",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "  let left = left - 1",
        "end",
        f"let t_{name} = ($low + $high)/2",
        f"set t_{name} = \"$&t_{name}\"",
        f"echo \"trim_search {name} code $code cm $cm low $low high $high seen $low_seen $high_seen\"",
    ]
    return body


def flip_estimate_lines(code):
    """Threshold of a code about the flip, between code 16 and the end of the bank on its side."""
    below_middle = f"({MIDDLE - 1} - {code} + {FLIP_JUMP:g})/{MIDDLE - 1 + FLIP_JUMP:g}"
    return [
        f"let flip_estimate = $t_middle + ($t_last - $t_middle)*({code} - {MIDDLE})/{CODES - 1 - MIDDLE}",
        f"if {code} < {MIDDLE}",
        f"  let flip_estimate = $t_middle + ($t_first - $t_middle)*{below_middle}",
        "end",
    ]


def cm_label(cm):
    return f"{cm:g}".replace(".", "p")


def settle_lines(node):
    """A clocked run that settles `node`, whose mean at its end every later run starts from."""
    return [
        f"* {node} settled by clocking",
        f"save v({node})",
        "alter @vclk[pwl] = [ 0 0 1 0 ]",
        f"tran {SETTLE_STEP:g} {SETTLE_TIME:g}",
        f"meas tran settled avg v({node}) from={SETTLE_TIME - SETTLE_AVERAGE:g} to={SETTLE_TIME:g}",
        "set settled = \"$&settled\"",
        "echo \"trim_settled $settled\"",
        "alterparam settle_start = $settled",
        "alterparam settle_clock = 0",
        "reset",
        "destroy all",
        "",
    ]


def control(settings):
    lines = settle_lines(settings.settle_node) if settings.settle_node else []
    lines += [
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
        f"tran {CLEAR_STEP:g} {CLOCK_DELAY + CLOCK_HIGH:g}",
        "let last = length(time) - 1",
        "let clear_delay = time[last] - " + f"{CLOCK_DELAY:g}",
        "echo \"trim_clear_delay $&clear_delay\"",
        f"let dt = (time[last] - {CLOCK_DELAY:g})/{settings.steps_per_decision}",
        "set dt = \"$&dt\"",
        "echo \"trim_time_step $dt\"",
        f"let grid = {GRID_SPACING:g}*dt",
        "let grid_period = 4*grid",
        f"alter @vgrid[pulse] = [ 0 1m {MEASURED_EDGE:g} $&grid $&grid $&grid $&grid_period ]",
        "destroy all",
        "",
        "* the latch is judged on the measured decision only",
        "delete all",
        f"stop when xdut.lp > {LATCH_LEVEL:g} when time > {MEASURED_EDGE:g}",
        f"stop when xdut.lm > {LATCH_LEVEL:g} when time > {MEASURED_EDGE:g}",
        "",
        f"* untrimmed offset, code {MIDDLE} in the middle of the bank",
        *code_lines(MIDDLE),
        *search_lines("middle", 0, UNTRIMMED_REACH, UNTRIMMED_SPAN, settings),
        "",
        "* half range from the ends of the bank",
        *code_lines(0),
        *search_lines("first", f"$t_middle + {END_ESTIMATE:g}", END_REACH[0], END_SPAN, settings, resolution=END_RESOLUTION),
        *code_lines(CODES - 1),
        *search_lines("last", f"$t_middle - {LAST_RATIO:g}*($t_first - $t_middle)", END_REACH[1], END_SPAN, settings,
                      resolution=END_RESOLUTION),
        "",
        "* code by bisection at zero input; the threshold falls as the code rises",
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
        *("        " + line for line in decision_lines(settings, "0")),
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
        *("        " + line for line in flip_estimate_lines("$below")),
        *("        " + line for line in search_lines("below", "flip_estimate", FLIP_REACH, FLIP_SPAN, settings, below=0)),
        "      end",
        "    end",
        f"    if $above = {CODES - 1}",
        "      set t_above = $t_last",
        "    else",
        f"      if $above = {MIDDLE}",
        "        set t_above = $t_middle",
        "      else",
        *("        " + line for line in code_lines("$above")),
        *("        " + line for line in flip_estimate_lines("$above")),
        *("        " + line for line in search_lines("above", "flip_estimate", FLIP_REACH, FLIP_SPAN, settings, above=0)),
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
        "* residual at the kept code",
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
        *code_lines("$kept"),
        "set t_previous = $t_kept",
        f"set shift = {FIRST_SHIFT:g}",
    ]
    for cm in RESIDUAL_CMS:
        name = f"residual_{cm_label(cm)}"
        lines += [
            f"set cm = {cm:g}",
            f"alter vcm dc = {cm:g}",
            f"let estimate = $t_previous + {RESIDUAL_GROWTH[cm]:g}*($shift)",
            f"let first_reach = {RESIDUAL_REACH[cm]*settings.resolution:g}",
            f"if abs($shift) < {NEAR_SHIFT:g}",
            "  let estimate = $t_previous",
            f"  let first_reach = {NEAR_REACH*settings.resolution:g}",
            "end",
            *search_lines(name, "estimate", min(RESIDUAL_REACH[cm], NEAR_REACH), RESIDUAL_SPAN, settings, reach_from="first_reach"),
            f"let shift = $t_{name} - $t_previous",
            "set shift = \"$&shift\"",
            f"set t_previous = $t_{name}",
        ]
    lines += [
        "echo \"trim_gap $&smallest_gap\"",
        "echo \"trim_undecided $&undecided balance $&balance\"",
        f"echo \"{END_MARK}\"",
    ]
    return lines


def clock_corners():
    """The previous decision, CLOCK_HIGH high in a PERIOD, then the measured one, high to the end of the run."""
    fall = CLOCK_DELAY + CLOCK_EDGE + CLOCK_HIGH
    corners = [(0, "0"), (CLOCK_DELAY, "0"), (CLOCK_DELAY + CLOCK_EDGE, "{vdd}"), (fall, "{vdd}"), (fall + CLOCK_EDGE, "0"),
               (MEASURED_EDGE, "0"), (MEASURED_EDGE + CLOCK_EDGE, "{vdd}")]
    return " ".join(f"{time:g} {level}" for time, level in corners)


def settle_deck_lines(node):
    """The clock of the settling run, in series with vclk, which the run holds at zero meanwhile. The reset
    after the run restores vclk, and settle_clock set to zero stops the settling clock."""
    return [
        f".param settle_start={SETTLE_START:g} settle_clock={{vdd}}",
        f".ic v({node})={{settle_start}}",
        f"vsettling settling 0 pulse(0 {{settle_clock}} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK_HIGH:g} {PERIOD:g})",
    ]


def deck(header, netlist, settings=Settings()):
    clock_return = "settling" if settings.settle_node else "0"
    lines = [
        f"* comparator trim by bisection, generated by {GENERATOR}",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
        f".option noinit {TOLERANCES}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vcm cm 0 dc {TRIM_CM:g}",
        f"vprevious previous 0 pwl(0 0 {CLOCK_DELAY + INPUT_MOVE:g} 0 {CLOCK_DELAY + INPUT_MOVE + 1e-9:g} 0)",
        "vtest diff previous dc 0",
        "einp inp cm diff 0 0.5",
        "einn inn cm diff 0 -0.5",
        f"vclk clkc {clock_return} pwl({clock_corners()})",
        "vgrid grid 0 pulse(0 1m 1 1n 1n 1n 4n)",
    ]
    if settings.settle_node:
        lines += settle_deck_lines(settings.settle_node)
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

def run_ngspice(folder):
    return ngspice.run(folder, DECK_NAME, folder / LOG_NAME, folder / MESSAGES_NAME, TrimError)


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
                  parse_number(clear[0], TrimError), settled_value(log))


def settled_value(log):
    """The settled value of the settle node, or None for a run without one."""
    lines = re.findall(r"^trim_settled\b.*$", log, re.MULTILINE)
    if not lines:
        return None
    if len(lines) != 1:
        raise TrimError(f"the run log holds {len(lines)} settled values, not one")
    fields = lines[0].split()
    if len(fields) != 2:
        raise TrimError(f"unreadable settled value line '{lines[0].strip()}'")
    return parse_number(fields[1], TrimError, "settled value")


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


def cm_shift(residuals):
    """Largest |residual(cm) - residual(0.5 V)| over the other common modes, in volts."""
    missing = [cm for cm in (TRIM_CM, *RESIDUAL_CMS) if cm not in residuals]
    if missing:
        raise TrimError(f"no residual at {', '.join(f'{cm:g} V' for cm in missing)}")
    return max(abs(residuals[cm] - residuals[TRIM_CM]) for cm in RESIDUAL_CMS)


def search_resolution(name, settings=Settings()):
    return END_RESOLUTION if name in ("first", "last") else settings.resolution


def check_settled(record, settings):
    if not settings.settle_node:
        if record.settled is not None:
            raise TrimError("the run log holds a settled value, but the run had no settle node")
        return
    if record.settled is None:
        raise TrimError(f"the run log holds no settled value of {settings.settle_node}")
    low, high = SETTLED_RANGE
    if not low <= record.settled <= high:
        raise TrimError(f"{settings.settle_node} settled at {record.settled:g} V, outside {low:g} V to {high:g} V")


def figures(record, settings=Settings()):
    check_settled(record, settings)
    for search in record.searches:
        if not search.low_seen:
            raise TrimError(f"search {search.name} at code {search.code} and {search.cm:g} V never decided below its "
                            f"trip point, so the trip point lies below {1e3 * search.high:.3f} mV")
        if not search.high_seen:
            raise TrimError(f"search {search.name} at code {search.code} and {search.cm:g} V never decided above its "
                            f"trip point, so the trip point lies above {1e3 * search.low:.3f} mV")
        if not search.low < search.high:
            raise TrimError(f"search {search.name} ended with an empty interval")
        resolution = search_resolution(search.name, settings)
        if search.high - search.low > RESOLUTION_SLACK * resolution:
            raise TrimError(f"search {search.name} ended {1e3 * (search.high - search.low):.4f} mV wide, "
                            f"more than its resolution of {1e3 * resolution:g} mV")
    if not record.clear_delay < 0.999 * CLOCK_HIGH:
        raise TrimError(f"the clear decision at {1e3 * CLEAR_INPUT:g} mV was still undecided "
                        f"{1e9 * CLOCK_HIGH:g} ns after the clock edge")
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
    residuals = {TRIM_CM: thresholds[code]}
    for cm in RESIDUAL_CMS:
        search = record.search(f"residual_{cm_label(cm)}")
        if search.code != code or search.cm != cm:
            raise TrimError(f"the residual at {cm:g} V was measured at code {search.code} and {search.cm:g} V")
        residuals[cm] = search.threshold

    untrimmed = record.search("middle").threshold
    half_range = 0.5 * (thresholds[0] - thresholds[CODES - 1])
    values = {
        "vos_mv": 1e3 * max(abs(residuals[TRIM_CM]), abs(residuals[LOW_CM])),
        "cm_shift_mv": 1e3 * cm_shift(residuals),
        "vos_untrimmed_ratio": untrimmed / half_range,
        "code": code,
        "untrimmed_mv": 1e3 * untrimmed,
        "half_range_mv": 1e3 * half_range,
        "step_mv": 1e3 * (thresholds[0] - thresholds[CODES - 1]) / (CODES - 1),
        **{f"residual_{cm_label(cm)}_mv": 1e3 * residuals[cm] for cm in (TRIM_CM, *RESIDUAL_CMS)},
        "undecided": record.undecided,
    }
    if settings.settle_node:
        values["settled_v"] = record.settled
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
    return figures(parse(*run_ngspice(folder)), settings)


def format_value(name, value):
    return f"{name} = {value}" if name in ("code", "undecided") else f"{name} = {value:.5g}"


def main(argv=None):
    parser = Parser(prog="belcap trim", description=__doc__)
    parser.add_run_options(CELL)
    parser.add_argument("--steps", type=int, default=STEPS_PER_DECISION, help="time steps in the delay of a clear decision")
    parser.add_argument("--settle-node", default="", help=f"node that every comparison starts from settled, after {1e6 * SETTLE_TIME:g} us of "
                                                          "clocking (a supply that a charge pump makes from CLKC, such as xdut.boost); "
                                                          "empty for none")
    try:
        args = parser.parse_args(argv)
        header, netlist, folder = run_paths(args)
        if args.steps < 10:
            raise UsageError(f"--steps {args.steps} is fewer than 10 time steps for a decision")
        if args.settle_node and not NODE.fullmatch(args.settle_node):
            raise UsageError(f"--settle-node '{args.settle_node}' is not a node name")
        settings = Settings(steps_per_decision=args.steps, settle_node=args.settle_node or None)
        values = trim(header, netlist, folder, settings)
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
