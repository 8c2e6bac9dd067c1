import argparse
import importlib
import sys

from belcap import __version__

# each command is a module of the package with a main(argv) that returns the exit status
COMMANDS = {
    "post": ("belcap.post", "figures of a bench run, in its SIGNOFF_DIR"),
    "size": ("belcap.size", "unit capacitance from the linearity and kT/C bounds"),
    "energy": ("belcap.energy_command", "average switching energy of the DAC schemes"),
    "mismatch": ("belcap.mismatch", "behavioural Monte Carlo of RMS DNL and INL"),
    "noise": ("belcap.noise", "input-referred noise of the comparator from noisy transients"),
    "trim": ("belcap.trim", "comparator trim code by bisection and the residual offset"),
    "offsets": ("belcap.offsets", "offset distributions of the trim bench, as a table and a plot"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="belcap")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_module, about) in COMMANDS.items():
        commands.add_parser(name, help=about, add_help=False)
    args, rest = parser.parse_known_args(argv)
    module = importlib.import_module(COMMANDS[args.command][0])
    return module.main(rest)


if __name__ == "__main__":
    sys.exit(main())
