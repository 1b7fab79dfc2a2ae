#!/usr/bin/env python3
# Kimro counter bench and reset test in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kimro_counter.sv", ROOT / "model" / "kimro_model.sv"]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.args"

# Testbench top, file and the figure of its final line
RUNS = [
    ("counter_tb", ROOT / "benches" / "counter_tb.sv", "failures"),
    ("counter_reset_tb", ROOT / "benches" / "counter_reset_tb.sv", "unknown_outputs"),
]

PLUSARG = re.compile(r"^\+\w+=\S+$")


class BenchError(Exception):
    pass


def note(message):
    print(message, file=sys.stderr, flush=True)


def read_plusargs(path):
    """Return the plusargs of a file, one a line, with # comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})")
    plusargs = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not PLUSARG.match(text):
            raise BenchError(f"{path}:{number}: '{text}' is not a +name=value plusarg")
        plusargs.append(text)
    if not plusargs:
        raise BenchError(f"{path}: no plusargs")
    return plusargs


def final_figure(text, name):
    """Return N from the final line 'name = N' of a testbench's output."""
    lines = text.rstrip("\n").splitlines()
    if not lines or not lines[-1].startswith(f"{name} ="):
        raise BenchError(f"the final line '{name} = N' is missing")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the final line '{lines[-1]}' is garbled")
    return int(match.group(1))


def finish_run(returncode, text, name):
    """Return the figure of a finished run, refusing a failed one."""
    if returncode != 0:
        raise BenchError(f"vvp exited with status {returncode}")
    return final_figure(text, name)


def compile_bench(top, bench, folder):
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, SOURCES), str(bench)]
    note(f"counter: compiling {bench.name}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog cannot be run ({error.strerror})")
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{result.stdout}{result.stderr}")
    return output


def run_bench(command, log_path, name):
    """Run vvp, echo its lines to stderr and return its figure."""
    lines = []
    with open(log_path, "w") as log, open(f"{log_path}.stderr", "w") as errors:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=errors, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} cannot be run ({error.strerror})")
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            note(f"  {line.rstrip()}")
        returncode = process.wait()
    return finish_run(returncode, "".join(lines), name)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        note("counter: give a run folder, or set SIGNOFF_DIR")
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Each run prints its figure only once its final line is read
    status = 0
    for top, bench, name in RUNS:
        try:
            plusargs = read_plusargs(NOMINAL)
            vvp = compile_bench(top, bench, folder)
            note(f"counter: running {top}")
            figure = run_bench(["vvp", "-n", str(vvp), *plusargs], folder / f"{top}.log", name)
        except BenchError as error:
            note(f"counter: {top}: {error}")
            status = 1
            continue
        print(f"{name} = {figure}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
