# Reset switch leakage measurement tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "leak_post.py"

VDD = 1.08
US = 1e-6
RELEASE = 10 * US
TRIP = 630 * US
END = 660 * US
SLOPE = 0.5e-3 / US


def ramp_level(moment):
    if moment < RELEASE:
        return 0.95
    return max(0.95 - SLOPE * (moment - RELEASE), 0.64)


def write_run(path, level, feed, trip=TRIP, end=END, columns=None, garble=None):
    names = columns or ["time", "v(int)", "v(rst_n)", "v(pulse)", "feed"]
    lines = [" ".join(names)]
    steps = 4000
    for k in range(steps + 1):
        moment = end * k / steps
        reset = VDD if moment >= RELEASE else 0.0
        pulse = VDD if trip is not None and moment >= trip else 0.0
        values = {"time": moment, "v(int)": level(moment), "v(rst_n)": reset,
                  "v(pulse)": pulse, "feed": feed(level(moment), moment)}
        lines.append(" ".join(f"{values[name]:.9e}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, held, low=0.65, high=0.95):
    lines = ["v-sweep v(hold) held"]
    points = 31
    for k in range(points):
        level = low + (high - low) * k / (points - 1)
        lines.append(f"{level:.6e} {level:.6e} {held(level):.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, feed_10n, feed_0n, held=lambda level: 0.4e-9, **options):
    write_run(folder / "leak_10n.txt", ramp_level, feed_10n, **options)
    write_run(folder / "leak_0n.txt", lambda moment: 0.951,
              feed_0n, trip=None, end=210 * US)
    write_sweep(folder / "leak_dc.txt", held)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def test_known_leakage(tmp_path):
    print("leak_post: constant 0.3 nA at 10 nA and 0.25 nA at 0 nA")
    write_pair(tmp_path, lambda level, moment: 0.3e-9, lambda level, moment: 0.25e-9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_10n_na"] - 0.3) < 1e-3
    assert abs(figures["leak_10n_65_na"] - 0.3) < 1e-3
    assert abs(figures["leak_0n_na"] - 0.25) < 1e-3
    assert abs(figures["int_0n_v"] - 0.951) < 1e-6
    assert abs(figures["leak_int_na"] - 0.4) < 1e-6


def test_worst_band_low_end(tmp_path):
    print("leak_post: 0.4 nA below 0.70 V, 0.1 nA above")
    write_pair(tmp_path, lambda level, moment: 0.4e-9 if level < 0.70 else 0.1e-9,
               lambda level, moment: 0.0)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_10n_na"] - 0.4) < 1e-3
    assert abs(figures["leak_10n_90_na"] - 0.1) < 1e-3


def test_worst_band_high_end_negative(tmp_path):
    print("leak_post: -0.6 nA above 0.90 V, 0.2 nA below")
    write_pair(tmp_path, lambda level, moment: -0.6e-9 if level >= 0.90 else 0.2e-9,
               lambda level, moment: 0.0)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_10n_na"] + 0.6) < 1e-3
    assert abs(figures["leak_10n_65_na"] - 0.2) < 1e-3


def test_recovery_left_out(tmp_path):
    print("leak_post: a large feed current just after the release is left out")
    write_pair(tmp_path,
               lambda level, moment: 50e-9 if moment < RELEASE + 1 * US else 0.2e-9,
               lambda level, moment: 0.2e-9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_10n_na"] - 0.2) < 1e-3


def test_ramp_short_of_threshold_fails(tmp_path):
    print("leak_post: a ramp that stops above 0.70 V fails")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9,
               trip=400 * US, end=400 * US)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "band" in result.stderr


def test_missing_file_fails(tmp_path):
    print("leak_post: a missing run fails")
    write_run(tmp_path / "leak_10n.txt", ramp_level, lambda level, moment: 0.1e-9)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "leak_0n.txt" in result.stderr


def test_garbled_line_fails(tmp_path):
    print("leak_post: a garbled line fails")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9,
               garble=1234)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_missing_column_fails(tmp_path):
    print("leak_post: a run without the feed column fails")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9,
               columns=["time", "v(int)", "v(rst_n)", "v(pulse)"])
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "feed" in result.stderr


def test_missing_environment_fails(tmp_path):
    print("leak_post: a run without SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_held_integrator_worst_in_both_orders(tmp_path):
    print("leak_post: held integrator, 0.45 nA in at 0.65 V, then -0.5 nA out at 0.95 V")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9,
               held=lambda level: 0.45e-9 * (0.95 - level) / 0.3)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_int_na"] - 0.45) < 1e-6
    write_sweep(tmp_path / "leak_dc.txt", lambda level: -0.5e-9 * (level - 0.65) / 0.3)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["leak_int_na"] + 0.5) < 1e-6


def test_short_sweep_fails(tmp_path):
    print("leak_post: a sweep that stops at 0.85 V fails")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9)
    write_sweep(tmp_path / "leak_dc.txt", lambda level: 0.1e-9, high=0.85)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "sweep covers" in result.stderr


def test_missing_sweep_fails(tmp_path):
    print("leak_post: a missing sweep fails")
    write_pair(tmp_path, lambda level, moment: 0.1e-9, lambda level, moment: 0.1e-9)
    (tmp_path / "leak_dc.txt").unlink()
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "leak_dc.txt" in result.stderr
