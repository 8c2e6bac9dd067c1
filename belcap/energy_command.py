import argparse
import json
import math
import sys
from pathlib import Path

from belcap import energy, engine, spice_energy
from belcap.arguments import Parser, UsageError
from belcap import scheme as schemes

# 10 aF lies far below any drawable unit capacitor, and a 1 pF unit already makes the conventional array 1 nF a side
UNIT_FLOOR_FF = 0.01
UNIT_CEILING_FF = 1000.0


class EnergyError(Exception):
    pass


def fraction(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number of zero or more")
    if value >= 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a fraction below 1")
    return value


def unit_range(value):
    """Why a unit capacitance in fF is refused, or None."""
    if not math.isfinite(value) or value <= 0:
        return "is not a positive capacitance in fF"
    if not UNIT_FLOOR_FF <= value <= UNIT_CEILING_FF:
        return f"fF lies outside {UNIT_FLOOR_FF:g} fF to {UNIT_CEILING_FF:g} fF"
    return None


def capacitance_ff(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    trouble = unit_range(value)
    if trouble:
        raise argparse.ArgumentTypeError(f"'{text}' {trouble}")
    return value


def unit_file(text):
    if Path(text).is_dir():
        raise argparse.ArgumentTypeError(f"'{text}' is a folder, not a file")
    return text


def read_unit(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"unit file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise EnergyError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or "unit_ff" not in data:
        raise EnergyError(f"{path}: no key 'unit_ff'")
    value = data["unit_ff"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EnergyError(f"{path}: unit_ff {value!r} is not a positive capacitance in fF")
    trouble = unit_range(value)
    if trouble:
        raise EnergyError(f"{path}: unit_ff {value!r} {trouble}")
    return float(value)


def main(argv=None):
    parser = Parser(prog="belcap energy", description="average switching energy of the DAC schemes")
    unit = parser.add_mutually_exclusive_group()
    unit.add_argument("--unit-ff", type=capacitance_ff, help="unit capacitance in fF")
    unit.add_argument("--unit-json", type=unit_file, help="JSON written by belcap size --json, key unit_ff")
    parser.add_argument("--cpt", type=fraction, help="top-plate parasitic as a fraction of Ctot")
    parser.add_argument("--cpb", type=fraction, help="bottom-plate parasitic as a fraction of C")
    parser.add_argument("--scheme", action="append", help="scheme to study, repeatable (default all)")
    parser.add_argument("--benchmark", action="store_true", help="also time the engine on 1024 codes of each scheme")
    parser.add_argument("--spice", action="store_true", help="count the same sequences in ngspice and compare with the model")
    try:
        args = parser.parse_args(argv)
        names = args.scheme or list(schemes.SCHEMES)
        for name in names:
            schemes.get(name)
        unit_ff = args.unit_ff
        if args.unit_json is not None:
            unit_ff = read_unit(args.unit_json)
        rows = energy.cases(args.cpt, args.cpb)
        if args.spice:
            return spice_energy.main(names, rows, unit_ff)
        lines = []
        if unit_ff is None:
            lines.append("unit = none  (no --unit-ff or --unit-json, so energies are in C Vref^2 only)")
        elif args.unit_json is not None:
            lines.append(f"unit = {unit_ff:g} fF  (unit_ff from {args.unit_json})")
        else:
            lines.append(f"unit = {unit_ff:g} fF  (--unit-ff)")
        energy.report(names, rows, unit_ff, lines.append)
        if args.benchmark:
            seconds = energy.benchmark(names)
            lines.append(f"benchmark.engine = {1e3 * seconds:.1f} ms  (1024 mid-code conversions of each of {len(names)} schemes, "
                         f"best of {energy.BENCHMARK_REPEATS})")
    except UsageError as error:
        print(f"belcap energy: {error}", file=sys.stderr)
        return 2
    except (EnergyError, engine.EngineError, schemes.SchemeError) as error:
        print(f"belcap energy: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
