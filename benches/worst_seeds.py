#!/usr/bin/env python3
# Kimro channel at the worst mismatch seeds

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MAX_SIMULATIONS = 2
NOTE_LOCK = threading.Lock()

LIB_CALL = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
LIB_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"^\s*\.options?\s+seed\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
LOCAL_FILE = re.compile(r"\"\./([^\"/]+)\"")
VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
RATIO_DEV = re.compile(r"^\s*ratio_dev\s*=(.*)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
RUN_FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class SeedError(Exception):
    pass


def note(message):
    with NOTE_LOCK:
        print(message, file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SeedError(f"{path}: cannot be read ({error.strerror})")


def read_sample(folder):
    """Return the seed and ratio_dev of one copy-bench sample folder."""
    folder = Path(folder)

    # Take the seed from the deck itself
    seeds = [match.group(1) for match in map(SEED_OPTION.match, read_text(folder / "run.sp").splitlines())
             if match]
    if len(seeds) != 1:
        raise SeedError(f"{folder / 'run.sp'}: {len(seeds)} '.option seed' lines, exactly one is needed")
    if not seeds[0].isdigit():
        raise SeedError(f"{folder / 'run.sp'}: seed '{seeds[0]}' is not a whole number")

    # Read the one ratio_dev line of the log
    values = [match.group(1).strip() for match in map(RATIO_DEV.match, read_text(folder / "run.log").splitlines())
              if match]
    if len(values) != 1:
        raise SeedError(f"{folder / 'run.log'}: {len(values)} 'ratio_dev =' lines, exactly one is needed")
    try:
        ratio_dev = float(values[0])
    except ValueError:
        raise SeedError(f"{folder / 'run.log'}: ratio_dev '{values[0]}' is not a number")
    if not math.isfinite(ratio_dev):
        raise SeedError(f"{folder / 'run.log'}: ratio_dev is {values[0]}")
    return int(seeds[0]), ratio_dev


def read_samples(folder, prefix, count):
    """Return (seed, ratio_dev) for samples 1 to count of a copy run."""
    samples = []
    for number in range(1, count + 1):
        sample = Path(folder) / f"{prefix}{number}"
        if not sample.is_dir():
            raise SeedError(f"{sample}: sample folder is missing")
        samples.append(read_sample(sample))
    seeds = [seed for seed, _ in samples]
    if len(set(seeds)) != len(seeds):
        raise SeedError(f"{folder}: the samples repeat a seed")
    return samples


def pick_worst(samples, count):
    """Return the count samples of largest |ratio_dev|, largest first."""
    if len(samples) < count:
        raise SeedError(f"{len(samples)} sample(s), {count} are needed")
    ranked = sorted(samples, key=lambda sample: abs(sample[1]), reverse=True)

    # Refuse a tie at the cut, because either seed could be chosen
    if len(ranked) > count and abs(ranked[count - 1][1]) == abs(ranked[count][1]):
        raise SeedError(f"seeds {ranked[count - 1][0]} and {ranked[count][0]} tie at "
                        f"|ratio_dev| = {abs(ranked[count][1]):g}")
    return ranked[:count]


def library_sections(path):
    return {match.group(1).lower() for match in map(LIB_SECTION.match, read_text(path).splitlines())
            if match}


def mismatch_deck(text, base, seed):
    """Return the deck with mismatch library sections and the given seed."""
    sections = {}
    switched = 0
    seeds = 0
    lines = []
    for line in text.splitlines():
        call = LIB_CALL.match(line)
        if call:
            library, section = call.groups()
            path = Path(base) / library
            if path not in sections:
                sections[path] = library_sections(path)
            if section.lower().endswith("_mismatch"):
                switched += 1
            elif f"{section}_mismatch".lower() in sections[path]:
                line = f".lib {library} {section}_mismatch"
                switched += 1
        elif SEED_OPTION.match(line):
            line = f".option seed={seed}"
            seeds += 1
        lines.append(line)

    if switched == 0:
        raise SeedError("no .lib section of the deck has a mismatch variant")
    if seeds != 1:
        raise SeedError(f"{seeds} '.option seed' lines in the deck, exactly one is needed")
    return "\n".join(lines) + "\n"


def deck_files(text):
    """Return the local files that a deck reads besides itself."""
    files = []
    for line in text.splitlines():
        include = INCLUDE.match(line)
        if include and not os.path.isabs(include.group(1)):
            files.append(include.group(1))
        files.extend(LOCAL_FILE.findall(line))
    return sorted(set(files))


def deck_supply(text, deck):
    values = {match.group(1) for match in map(VDD_PARAM.match, text.splitlines()) if match}
    if len(values) != 1:
        raise SeedError(f"{deck}: '.param vdd' lines give {len(values)} values, one is needed")
    return values.pop()


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise SeedError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def stop_time(text, deck):
    """Return the stop time of the deck's one transient."""
    stops = [match.group(2) for match in map(TRAN.match, text.splitlines()) if match]
    if len(stops) != 1:
        raise SeedError(f"{deck}: {len(stops)} tran lines, exactly one is needed")
    return spice_number(stops[0])


def check_run(folder, stop):
    """Fail a run whose log reports an error or whose waves end early."""
    for line in read_text(Path(folder) / "run.log").splitlines():
        if RUN_FAILURE.search(line):
            raise SeedError(f"{folder}: ngspice failed: {line.strip()}")

    # Compare the last time of chan.txt with the transient's stop time
    last = None
    for line in read_text(Path(folder) / "chan.txt").splitlines():
        fields = line.split()
        if fields:
            last = fields[0]
    try:
        end = float(last)
    except (TypeError, ValueError):
        raise SeedError(f"{folder}: chan.txt holds no data rows")
    if end < stop * (1 - 1e-6):
        raise SeedError(f"{folder}: chan.txt ends at {end:g} s, before the stop time {stop:g} s")


def post_command():
    """Return the channel bench's post command and the ratio row's limits."""
    config = tomllib.loads(read_text(ROOT / "signoff" / "kimro.toml"))
    limits = tomllib.loads(read_text(ROOT / config["include"]))
    posts = [bench["post"] for bench in config.get("bench", []) if bench.get("name") == "channel"]
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "channel.ratio"]
    if len(posts) != 1 or len(rows) != 1:
        raise SeedError("signoff/kimro.toml needs exactly one channel bench with a post "
                        "command and exactly one row on channel.ratio")
    return shlex.split(posts[0]), (rows[0]["min"], rows[0]["max"])


def measure(folder, supply, post, log):
    """Run the channel measurement on folder and return its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply)
    result = subprocess.run(post, cwd=ROOT, env=environment, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SeedError(f"{folder}: channel measurement exited with {result.returncode}, "
                        f"see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "ratio" not in figures:
        raise SeedError(f"{folder}: the channel measurement printed no ratio, see {log}")
    return figures


def run_seed(seed, corner, nominal, out, post):
    """Run the channel deck of a corner at one seed and return its figures."""
    folder = Path(out) / f"seed{seed}_{corner}"
    deck = read_text(nominal / "run.sp")
    supply = deck_supply(deck, nominal / "run.sp")

    # Start from an empty folder, so no old chan.txt is read
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Copy the deck and what it reads
    (folder / "run.sp").write_text(mismatch_deck(deck, nominal, seed))
    for name in deck_files(deck):
        if not (nominal / name).is_file():
            raise SeedError(f"{nominal}: {name}, read by run.sp, is missing")
        shutil.copy2(nominal / name, folder / name)

    # Load the kit's OSDI models through its own spiceinit
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not spiceinit.is_file():
        raise SeedError(f"{spiceinit}: the kit's spiceinit is missing (is PDK_ROOT set?)")
    shutil.copy2(spiceinit, folder / ".spiceinit")

    # Simulate
    note(f"worst_seeds: seed {seed} at {corner}, ngspice in {folder}")
    environment = dict(os.environ, PDK=KIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SeedError(f"{folder}: ngspice exited with {result.returncode}, see run.log")
    check_run(folder, stop_time(deck, nominal / "run.sp"))

    figures = measure(folder, supply, post, folder / "post.log")
    note(f"worst_seeds: seed {seed} at {corner} done, ratio {figures['ratio']:.4f}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the Kimro channel at the worst copy-ratio seeds.")
    parser.add_argument("--copy-runs", default="build/signoff/kimro.sim.copy/spec/copy",
                        help="copy bench run folder holding the mismatch samples")
    parser.add_argument("--sample-prefix", default="typ_vout_0.8_sample_",
                        help="sample folder name before its number")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples to read")
    parser.add_argument("--channel-runs", default="build/signoff/kimro.sim.channel/spec/channel",
                        help="channel bench run folder holding one nominal run per corner")
    parser.add_argument("--corners", default="typ,slow_cold", help="corners, with commas between them")
    parser.add_argument("--seeds", type=int, default=2, help="how many of the worst seeds to run")
    parser.add_argument("--out", default="build/worst_seeds", help="folder for the seed runs")
    arguments = parser.parse_args()

    corners = [corner for corner in arguments.corners.split(",") if corner]
    copy_runs = ROOT / arguments.copy_runs
    channel_runs = ROOT / arguments.channel_runs
    out = ROOT / arguments.out
    try:
        post, (low, high) = post_command()

        # Choose the seeds
        note(f"worst_seeds: reading {arguments.samples} samples in {copy_runs}")
        samples = read_samples(copy_runs, arguments.sample_prefix, arguments.samples)
        worst = pick_worst(samples, arguments.seeds)
        for seed, ratio_dev in worst:
            note(f"worst_seeds: seed {seed}, ratio_dev {ratio_dev:+.4f} %")
    except SeedError as error:
        note(f"error: {error}")
        return 1

    # Measure the nominal runs for the deviation of each seed
    # A failed nominal run is reported, and its corner's seeds still run.
    failed = False
    nominal = {}
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        folder = channel_runs / corner
        try:
            deck = read_text(folder / "run.sp")
            check_run(folder, stop_time(deck, folder / "run.sp"))
            figures = measure(folder, deck_supply(deck, folder / "run.sp"), post,
                              out / f"nominal_{corner}.log")
            nominal[corner] = figures["ratio"]
            note(f"worst_seeds: nominal ratio at {corner} {nominal[corner]:.4f}")
        except SeedError as error:
            note(f"error: nominal run at {corner}: {error}")
            nominal[corner] = None
            failed = True

    # Run every seed and corner, two simulations at a time
    cases = [(seed, ratio_dev, corner) for seed, ratio_dev in worst for corner in corners]
    with ThreadPoolExecutor(max_workers=MAX_SIMULATIONS) as pool:
        futures = [pool.submit(run_seed, seed, corner, channel_runs / corner, out, post)
                   for seed, _, corner in cases]
    lines = []
    for (seed, ratio_dev, corner), future in zip(cases, futures):
        head = f"seed {seed} {corner}: ratio_dev {ratio_dev:+.4f} %, "
        try:
            ratio = future.result()["ratio"]
        except SeedError as error:
            note(f"error: {error}")
            lines.append(head + "channel run failed")
            failed = True
            continue
        if nominal[corner] is None:
            reference = "nominal run failed"
        else:
            reference = f"nominal {nominal[corner]:.4f}, {100 * (ratio / nominal[corner] - 1):+.3f} %"
        verdict = "within" if low <= ratio <= high else "outside"
        lines.append(head + f"channel ratio {ratio:.4f} ({reference}), {verdict} {low:g} to {high:g}")

    # Print the figures
    for line in lines:
        print(line, flush=True)
    if failed:
        note("worst_seeds: at least one run failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
