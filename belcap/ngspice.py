"""Batch runs of ngspice, shared by the commands that write their own decks."""

import os
import shutil
import subprocess


def path(error):
    found = shutil.which("ngspice")
    if found is None:
        raise error("ngspice is not on PATH")
    return found


def run(folder, deck, log, messages, error):
    """Output and messages of a batch run of deck in folder, one thread; they go to two files, as the stop
    messages would split output lines. A run that exits non-zero raises error."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run([path(error), "-b", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=errors)
    text, notes = log.read_text(errors="replace"), messages.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice exited {result.returncode} in {folder}; see {log} and {messages}")
    return text, notes
