# Shared steps of the command benches

import os
import re
import subprocess
import sys
from pathlib import Path

TROUBLE = re.compile(r"\berror\b|transient op|no convergence|timestep too small", re.I)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set, so run the bench through signoff")
    return value


def run_ngspice(deck_path):
    """Run a deck in its own folder and return its log, or stop on any trouble."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"can't run ngspice: {error}")
    text = log_path.read_text(errors="replace")
    trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        for line in (trouble or text.splitlines())[-10:]:
            print(f"  {line}", file=sys.stderr)
        raise BenchError(f"ngspice failed on {deck_path} (exit {result.returncode}), see {log_path}")
    return text
