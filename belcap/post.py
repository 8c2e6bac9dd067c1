"""Figures of the comparator benches, computed from what each ngspice run wrote."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from belcap.parsing import parse_number


BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


def read_value(log, name):
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"expected one line '{name} = value' in the run log, found {len(matches)}")
    return parse_number(matches[0], BenchError, name)


def read_spectrum(path):
    if not path.is_file():
        raise BenchError(f"missing noise spectrum {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected frequency and density, got '{line.strip()}'")
        rows.append([parse_number(field, BenchError, f"{path}:{number}") for field in fields])
    spectrum = np.array(rows)
    if len(spectrum) < 20:
        raise BenchError(f"{path}: {len(spectrum)} points, too few for an integral")
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequencies are not positive and increasing")
    if np.any(density < 0):
        raise BenchError(f"{path}: negative noise density")
    return frequency, density


def integrated_noise(frequency, density, window):
    """Rms noise of an integrator over `window` seconds, from a density in V/sqrt(Hz).

    The integrator weighs the density with |sinc(f T)|^2, whose noise bandwidth is 1/(2 T).
    """
    if not window > 0:
        raise BenchError(f"integration window {window} s is not positive")
    weight = np.sinc(frequency * window) ** 2
    if frequency[-1] * window < 20:
        raise BenchError("the spectrum stops before the integration window's bandwidth has fallen off")
    return math.sqrt(np.trapezoid(density**2 * weight, frequency))


def density_at(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the spectrum")
    return float(np.interp(at, frequency, density))


def preamp_noise(folder):
    """Input-referred noise at the latch clock of the comparator with a preamplifier, and its parts.

    The preamplifier integrates from cleared outputs over the window from the release of the short
    to the latch clock, on top of the reset noise 2 kT/C that the clear and short switches leave
    on its outputs. The latch integrates over its own window. Reset and latch noise are divided by
    the gain that the preamplifier has built up at the latch clock.
    """
    log = (folder / "run.log").read_text(errors="replace")
    window = read_value(log, "t_int_s")
    latch_window = read_value(log, "t_latch_s")
    gain = read_value(log, "gain")
    capacitance = read_value(log, "c_out_f")
    temperature = read_value(log, "temperature_c") + 273.15
    if not gain > 1:
        raise BenchError(f"preamplifier gain {gain} at the latch clock is not above 1")
    if not 1e-15 < capacitance < 1e-12:
        raise BenchError(f"preamplifier output capacitance {capacitance} F lies outside 1 fF to 1 pF")
    if not 200 < temperature < 450:
        raise BenchError(f"temperature {temperature} K lies outside 200 K to 450 K")
    frequency, density = read_spectrum(folder / "preamp_density.txt")
    latch_frequency, latch_density = read_spectrum(folder / "latch_density.txt")
    preamp = integrated_noise(frequency, density, window)
    latch = integrated_noise(latch_frequency, latch_density, latch_window) / gain
    reset = math.sqrt(2 * BOLTZMANN * temperature / capacitance) / gain
    white = density_at(frequency, density, 10e6)
    return {
        "vn_mv": math.sqrt(preamp**2 + reset**2 + latch**2) * 1e3,
        "vn_preamp_mv": preamp * 1e3,
        "vn_reset_mv": reset * 1e3,
        "vn_latch_mv": latch * 1e3,
        "vn_preamp_white_mv": white / math.sqrt(2 * window) * 1e3,
        "preamp_density_nv": white * 1e9,
        "latch_density_nv": density_at(latch_frequency, latch_density, 1e9) * 1e9,
        "c_out_ff": capacitance * 1e15,
    }


def worst_decision(log):
    trip = read_value(log, "trip_v")
    bound = read_value(log, "trip_bound_v")
    if not abs(trip) < 0.9 * abs(bound):
        raise BenchError(f"trip point {trip} V lies at the edge of the search range of +-{abs(bound)} V")
    times = []
    for sign in ("1", "-1"):
        matches = re.findall(rf"^decision_{sign} = (.*)$", log, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"expected one line 'decision_{sign} = ...' in the run log, found {len(matches)}")
        fields = matches[0].split()
        if len(fields) != 2:
            raise BenchError(f"decision_{sign}: expected the OUTP and OUTN times, got '{matches[0]}'")
        for field in fields:
            value = parse_number(field, BenchError, f"decision_{sign}")
            if value <= 0:
                raise BenchError(f"decision_{sign}: time {value} is not positive")
            times.append(value)
    return max(times)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not (path / "run.log").is_file():
        raise BenchError(f"no run.log in {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="belcap post", description=__doc__)
    parser.add_argument("bench", choices=["preamp_noise", "decision"])
    args = parser.parse_args(argv)
    try:
        folder = run_folder()
        if args.bench == "preamp_noise":
            for name, value in preamp_noise(folder).items():
                print(f"{name} = {value:.4f}")
        else:
            log = (folder / "run.log").read_text(errors="replace")
            print(f"t_ns = {worst_decision(log) * 1e9:.3f}")
    except (BenchError, OSError) as error:
        print(f"belcap post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
