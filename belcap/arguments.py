import argparse
import os
from pathlib import Path


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """An argument parser that raises UsageError, so that a command reports a bad option its own way."""

    def error(self, message):
        raise UsageError(message)

    def add_run_options(self, cell):
        """The three paths that a signoff bench command is given, each defaulting to its SIGNOFF_ variable."""
        self.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner (default $SIGNOFF_HEADER)")
        self.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help=f"netlist holding {cell} (default $SIGNOFF_NETLIST)")
        self.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")


def run_paths(args):
    """Header, netlist and run folder of a bench command."""
    for value, option in ((args.header, "--header"), (args.netlist, "--netlist"), (args.dir, "--dir")):
        if not value:
            raise UsageError(f"{option} is not given and its SIGNOFF_ variable is not set")
    return Path(args.header), Path(args.netlist), Path(args.dir)
