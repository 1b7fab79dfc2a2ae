#!/usr/bin/env python3
# Supply rejection and noise tables for the datasheet

import argparse
import sys
from pathlib import Path

from copy_split import SplitError, read_figures

CORNERS = ["typ", "slow_cold", "fast_hot"]
RUNS = Path("build/signoff")
START = "<!-- supply and noise tables: make supply-noise -->"
END = "<!-- end of supply and noise tables -->"
CURRENTS = [("10n", "10 nA"), ("1u", "1 uA")]
FREQUENCIES = [("dc", "DC"), ("1k", "1 kHz"), ("100k", "100 kHz")]

# One table per supply figure, with its caption
PSR_TABLES = [
    ("psr_core", "Change of the copy error (I_OUT - I_IN) per volt of supply, photodiode on a quiet supply"),
    ("psr_error", "Change of the copy error per volt of supply, photodiode on VDD"),
    ("psr_copy", "Change of the copy (I_OUT) per volt of supply, photodiode on VDD"),
    ("psr_input", "Change of the current into IN per volt of supply, photodiode on VDD"),
]
# Noise rows: figure stem, words, unit shown, printed suffix and its scale to the unit shown
NOISE_ROWS = [
    ("noise_1hz", "Input-referred noise at 1 Hz", "pA/sqrt(Hz)", "fa_rthz", 1e-3),
    ("noise_10hz", "Input-referred noise at 10 Hz", "pA/sqrt(Hz)", "fa_rthz", 1e-3),
    ("noise_1khz", "Input-referred noise at 1 kHz", "pA/sqrt(Hz)", "fa_rthz", 1e-3),
    ("noise_core_1khz", "Input-referred noise at 1 kHz, shunt silent", "pA/sqrt(Hz)", "fa_rthz", 1e-3),
    ("noise_band", "Input-referred noise, 0.5 to 5 Hz, rms", "pA", "pa", 1),
    ("noise_core_band", "Input-referred noise, 0.5 to 5 Hz, rms, shunt silent", "pA", "pa", 1),
    ("shot", "Shot noise of the photocurrent", "pA/sqrt(Hz)", "fa_rthz", 1e-3),
    ("shot_band", "Shot noise of the photocurrent, 0.5 to 5 Hz, rms", "pA", "pa", 1),
]


def note(message):
    print(f"supply_noise_tables: {message}", file=sys.stderr, flush=True)


def number(value):
    """Three significant digits, whole numbers from 1000 up."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return str(int(float(f"{value:.3g}")))
    return f"{value:.3g}"


def read_corners(runs, bench, names):
    figures = {}
    for corner in CORNERS:
        log = runs / f"kimro.sim.{bench}/spec/{bench}" / corner / "run.log"
        note(f"reading {log}")
        figures[corner] = read_figures(log, names)
    return figures


def psr_table(figures, stem):
    lines = ["| Current | Frequency | typ | slow_cold | fast_hot |",
             "|---|---|---|---|---|"]
    for current, current_words in CURRENTS:
        for frequency, frequency_words in FREQUENCIES:
            name = f"{stem}_{frequency}_{current}_na_per_v"
            values = " | ".join(f"{number(figures[corner][name])} nA/V" for corner in CORNERS)
            lines.append(f"| {current_words} | {frequency_words} | {values} |")
    return lines


def noise_table(figures, current):
    lines = ["| Figure | typ | slow_cold | fast_hot |",
             "|---|---|---|---|"]
    for stem, words, unit, suffix, scale in NOISE_ROWS:
        name = f"{stem}_{current}_{suffix}"
        values = " | ".join(f"{number(figures[corner][name] * scale)} {unit}" for corner in CORNERS)
        lines.append(f"| {words} | {values} |")
    return lines


def psr_names():
    return [f"{stem}_{frequency}_{current}_na_per_v"
            for stem, _ in PSR_TABLES
            for current, _ in CURRENTS for frequency, _ in FREQUENCIES]


def noise_names():
    return [f"{stem}_{current}_{suffix}"
            for stem, _, _, suffix, _ in NOISE_ROWS for current, _ in CURRENTS]


def tables(runs):
    supply = read_corners(runs, "supply", psr_names())
    noise = read_corners(runs, "noise", noise_names())
    lines = []
    for stem, caption in PSR_TABLES:
        lines += [f"{caption}:", ""] + psr_table(supply, stem) + [""]
    for current, current_words in CURRENTS:
        lines += [f"Noise of the copy referred to IN, {current_words} into IN:", ""]
        lines += noise_table(noise, current) + [""]
    return "\n".join(lines).rstrip("\n")


def replace_tables(text, block):
    """Put the block between the markers, which must each be there once."""
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise SplitError(f"the datasheet needs exactly one '{START}' ahead of one '{END}'")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{block}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description="Write the supply rejection and noise tables.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff sim output folder")
    parser.add_argument("--datasheet", type=Path, help="rewrite the tables in this datasheet")
    arguments = parser.parse_args()
    try:
        block = tables(arguments.runs)
        if arguments.datasheet:
            text = replace_tables(arguments.datasheet.read_text(), block)
            arguments.datasheet.write_text(text)
            note(f"wrote the tables into {arguments.datasheet}")
        else:
            print(block)
    except (SplitError, OSError) as error:
        note(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
