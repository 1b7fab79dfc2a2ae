#!/usr/bin/env python3
# Kimro copy error split for the datasheet

import argparse
import math
import re
import sys
from pathlib import Path

COPY_RUNS = Path("build/signoff/kimro.sim.copy/spec/copy")
MODEL_RUNS = Path("build/signoff/kimro.sim.model/spec/model")
SAMPLES = 40
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SplitError(Exception):
    pass


def note(message):
    print(f"copy_split: {message}", file=sys.stderr, flush=True)


def read_figures(path, wanted):
    """Return the wanted 'name = value' figures of a log, each exactly once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SplitError(f"{path}: cannot be read ({error.strerror})")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise SplitError(f"{path}: '{name}' is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SplitError(f"{path}: {name} '{match.group(2)}' is not a number")
        if not math.isfinite(value):
            raise SplitError(f"{path}: {name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SplitError(f"{path}: no {', '.join(missing)}")
    return found


def regression(xs, ys):
    """Slope of y on x, least squares."""
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if not spread > 0:
        raise SplitError("V(IN) - V(Y2) does not vary over the samples")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def split(samples, nominal_typ, nominal_hot, switch_leak_pa):
    """Return the rows of the split table.

    samples: per mismatch sample at typ, ratio_1u (%), in_y2_uv, offset_na, gain_error (%).
    nominal_typ, nominal_hot: err_10n (%), err_1u (%) and in_y2_uv without mismatch, worse of
    the two output levels. switch_leak_pa: the reset switch's leakage at fast_hot.
    """
    if len(samples) < 3:
        raise SplitError(f"{len(samples)} mismatch samples, at least 3 are needed")
    ratios = [sample["ratio_1u"] for sample in samples]
    drains = [sample["in_y2_uv"] for sample in samples]

    # Amplifier offset shows as a spread of the cascode drain difference; the
    # rest of the ratio's spread is the mirror's and the sources' own
    total = sigma(ratios)
    amplifier = abs(regression(drains, ratios)) * sigma(drains)
    device = math.sqrt(max(total ** 2 - amplifier ** 2, 0.0))

    # Hot leakage: the core's 10 nA error that appears between typ and fast_hot, in pA
    core_leak_pa = (nominal_hot["err_10n"] - nominal_typ["err_10n"]) / 100 * 10e-9 * 1e12

    return {
        "drain_1u_pct": nominal_typ["err_1u"],
        "drain_10n_pct": nominal_typ["err_10n"],
        "drain_uv": nominal_typ["in_y2_uv"],
        "drain_sigma_uv": sigma(drains),
        "amplifier_sigma_pct": amplifier,
        "device_sigma_pct": device,
        "total_sigma_pct": total,
        "core_leak_pa": core_leak_pa,
        "switch_leak_pa": switch_leak_pa,
        "offset_mean_na": sum(sample["offset_na"] for sample in samples) / len(samples),
        "offset_sigma_na": sigma([sample["offset_na"] for sample in samples]),
        "gain_mean_pct": sum(sample["gain_error"] for sample in samples) / len(samples),
        "gain_sigma_pct": sigma([sample["gain_error"] for sample in samples]),
    }


def worse(first, second):
    return {name: max(first[name], second[name], key=abs) for name in first}


def read_runs(copy_runs, model_runs, count):
    names = ["ratio_1u", "in_y2_uv", "offset_na", "gain_error"]
    samples = []
    for number in range(1, count + 1):
        samples.append(read_figures(copy_runs / f"typ_vout_0.8_sample_{number}" / "run.log", names))
    note(f"read {len(samples)} mismatch samples at typ")

    nominal = {}
    for corner in ("typ", "fast_hot"):
        runs = [read_figures(copy_runs / f"{corner}_vout_{vout}" / "run.log",
                             ["err_10n", "err_1u", "in_y2_uv"]) for vout in ("0.65", "0.95")]
        nominal[corner] = worse(*runs)
    # Take the integrator's leakage at the middle of the ramp, 0.15 V below VRST
    leak = read_figures(model_runs / "fast_hot" / "command.log", ["leak_pa", "leak_pa_per_v"])
    switch_leak_pa = leak["leak_pa"] + leak["leak_pa_per_v"] * 0.15
    return samples, nominal["typ"], nominal["fast_hot"], switch_leak_pa


def table(figures):
    return "\n".join([
        "| Source | Found from | Effect |",
        "|---|---|---|",
        f"| Cascode drain mismatch | copy bench at typ without mismatch, V(IN) - V(Y2) of "
        f"{figures['drain_uv']:.1f} uV | {figures['drain_1u_pct']:.4f} % at 1 uA, "
        f"{figures['drain_10n_pct']:.4f} % at 10 nA |",
        f"| Amplifier offset | spread of V(IN) - V(Y2) over the samples "
        f"({figures['drain_sigma_uv']:.1f} uV sigma) times the copy's slope against it | "
        f"{figures['amplifier_sigma_pct']:.4f} % sigma at 1 uA |",
        f"| Device mismatch | the rest of the copy-ratio spread over the samples | "
        f"{figures['device_sigma_pct']:.3f} % sigma at 1 uA |",
        f"| Hot leakage | 10 nA copy error at fast_hot less that at typ, and the current that the "
        f"integrator and the comparator draw from INT at 0.8 V at fast_hot | "
        f"{figures['core_leak_pa']:.1f} pA from the core, "
        f"{abs(figures['switch_leak_pa']):.1f} pA "
        f"{'drawn from' if figures['switch_leak_pa'] >= 0 else 'into'} INT |",
    ])


def main():
    parser = argparse.ArgumentParser(description="Split the copy error among its sources.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples to read")
    arguments = parser.parse_args()
    try:
        figures = split(*read_runs(COPY_RUNS, MODEL_RUNS, arguments.samples))
    except SplitError as error:
        note(f"error: {error}")
        return 1
    print(table(figures))
    print()
    print(f"Offset {figures['offset_mean_na']:.3f} nA mean, {figures['offset_sigma_na']:.3f} nA sigma; "
          f"gain error {figures['gain_mean_pct']:.4f} % mean, {figures['gain_sigma_pct']:.3f} % sigma; "
          f"copy ratio at 1 uA {figures['total_sigma_pct']:.3f} % sigma.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
