# Model and counter bench tests

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODEL = ROOT / "model" / "kimro_model.sv"
SWEEP = ROOT / "benches" / "model_sweep_tb.sv"
STEP = CASES / "model_step_tb.sv"
sys.path.insert(0, str(ROOT / "benches"))

import counter  # noqa: E402
from counter import BenchError  # noqa: E402

POINT = re.compile(r"^point current_a=(\S+) frequency_hz=(\S+)$")

# Ideal channel with a 0.3 V swing: trip at 0.65 V, restart at 0.95 V
IDEAL = {
    "gain": 1, "offset_a": 0, "leak_a": 0, "leak_a_per_v": 0, "vth": 0.65, "hyst_v": 0,
    "dead_s": 30e-9, "pulse_s": 20e-9, "cint_f": 20e-12, "vrst": 0.95, "restart_v": 0,
}

# Strong leakage slope, hysteresis and restart step, so every term counts
LEAKY = dict(IDEAL, gain=1.02, offset_a=3e-9, leak_a=2e-9, leak_a_per_v=1e-6,
             hyst_v=0.01, restart_v=0.002)


def period(parameters, current):
    """Period from the closed-form solution of the ramp."""
    p = parameters
    start = p["vrst"] - p["restart_v"]
    trip = p["vth"] - p["hyst_v"] / 2
    base = p["gain"] * current + p["offset_a"] + p["leak_a"]
    k = p["leak_a_per_v"]
    if k == 0:
        ramp = p["cint_f"] * (start - trip) / base
    else:
        u_start = base + k * (p["vrst"] - start)
        u_trip = base + k * (p["vrst"] - trip)
        ramp = p["cint_f"] / k * math.log(u_trip / u_start)
    return ramp + p["dead_s"]


def plusargs(parameters):
    return [f"+{name}={value if isinstance(value, str) else repr(value)}" for name, value in parameters.items()]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """Compile the sweep and step benches once."""
    folder = tmp_path_factory.mktemp("model")
    for name, bench in (("sweep", SWEEP), ("step", STEP)):
        print(f"compiling {bench.name}", flush=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), str(MODEL), str(bench)],
                       check=True)
    return folder


def sweep(build, parameters, currents, *extra):
    currents_file = build / "currents.txt"
    currents_file.write_text("# test currents\n\n" + "\n".join(f"{c!r}" for c in currents) + "\n")
    return subprocess.run(["vvp", "-n", str(build / "sweep.vvp"), *plusargs(parameters),
                           f"+currents={currents_file}", *extra],
                          capture_output=True, text=True, timeout=120)


def points(run):
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    found = [(float(m.group(1)), float(m.group(2))) for m in map(POINT.match, lines) if m]
    assert lines[-1] == f"points = {len(found)}"
    return found


# Known answers

def test_ideal_period_at_1u(build):
    (current, frequency), = points(sweep(build, IDEAL, [1e-6]))
    print(f"1 uA: {frequency:.9e} Hz")
    assert current == 1e-6
    assert 1 / frequency == pytest.approx(6.03e-6, rel=1e-9)


def test_ideal_sweep_scales_with_current(build):
    currents = [1e-8, 1e-7, 1e-6, 2e-6]
    found = points(sweep(build, IDEAL, currents, "+skip=0", "+periods=3"))
    assert [c for c, _ in found] == currents
    for current, frequency in found:
        assert 1 / frequency == pytest.approx(20e-12 * 0.3 / current + 30e-9, rel=1e-9)


def test_leakage_slope_follows_logarithm(build):
    currents = [1e-8, 1e-6]
    found = points(sweep(build, LEAKY, currents))
    for current, frequency in found:
        linear = period(dict(LEAKY, leak_a_per_v=0), current)
        print(f"{current:g} A: {1 / frequency:.6e} s, linear form {linear:.6e} s")
        assert 1 / frequency == pytest.approx(period(LEAKY, current), rel=1e-8)
        assert abs(1 / frequency - linear) > 1e-3 * linear


def test_leakage_sign_discharges_integrator(build):
    charging = dict(IDEAL, leak_a=-2e-9)
    discharging = dict(IDEAL, leak_a=2e-9)
    (_, slow), = points(sweep(build, charging, [1e-8]))
    (_, fast), = points(sweep(build, discharging, [1e-8]))
    assert 1 / slow == pytest.approx(period(charging, 1e-8), rel=1e-9)
    assert 1 / fast == pytest.approx(period(discharging, 1e-8), rel=1e-9)
    assert fast > slow


def test_photocurrent_step_reschedules_trip(build):
    step = subprocess.run(["vvp", "-n", str(build / "step.vvp"), *plusargs(LEAKY),
                           "+before_a=1e-6", "+after_a=2e-6", "+step_ns=3000"],
                          capture_output=True, text=True, timeout=60)
    assert step.returncode == 0, step.stdout + step.stderr
    values = dict(re.findall(r"(\w+)=(\S+)", step.stdout))

    # Ramp 3 us at 1 uA, then the rest at 2 uA
    p = LEAKY
    k, c = p["leak_a_per_v"], p["cint_f"]
    start = p["vrst"] - p["restart_v"]
    trip = p["vth"] - p["hyst_v"] / 2
    u_start = p["gain"] * 1e-6 + p["offset_a"] + p["leak_a"] + k * (p["vrst"] - start)
    at_step = start - u_start * (math.exp(k * 3e-6 / c) - 1) / k
    base = p["gain"] * 2e-6 + p["offset_a"] + p["leak_a"]
    rest = c / k * math.log((base + k * (p["vrst"] - trip)) / (base + k * (p["vrst"] - at_step)))
    rise = 1e-6 + 3e-6 + rest + p["dead_s"] - p["pulse_s"]
    print(f"INT at the step {float(values['v_int_v']):.9f} V, PULSE at {float(values['time_ns']):.3f} ns")
    assert float(values["v_int_v"]) == pytest.approx(at_step, abs=1e-9)
    assert float(values["time_ns"]) * 1e-9 == pytest.approx(rise, abs=1e-14)


# Refusals

@pytest.mark.parametrize("name", sorted(IDEAL))
def test_missing_parameter_fails(build, name):
    parameters = {key: value for key, value in IDEAL.items() if key != name}
    run = sweep(build, parameters, [1e-6])
    assert run.returncode != 0
    assert f"+{name}=" in run.stdout + run.stderr
    assert "points =" not in run.stdout


def test_garbled_parameter_fails(build):
    run = sweep(build, dict(IDEAL, cint_f="20p"), [1e-6])
    assert run.returncode != 0
    assert "+cint_f=" in run.stdout + run.stderr


def test_no_trip_fails(build):
    run = sweep(build, dict(IDEAL, leak_a=-2e-8), [1e-6, 1e-8])
    assert run.returncode != 0
    assert "error: no pulse at current 1.000000e-08" in run.stdout
    assert "points =" not in run.stdout


def test_restart_below_release_fails(build):
    run = sweep(build, dict(IDEAL, hyst_v=0.02, vth=0.94), [1e-6])
    assert run.returncode != 0
    assert "release level" in run.stdout + run.stderr


def test_garbled_current_fails(build):
    currents_file = build / "garbled.txt"
    currents_file.write_text("1e-6\n2 uA\n")
    run = subprocess.run(["vvp", "-n", str(build / "sweep.vvp"), *plusargs(IDEAL), f"+currents={currents_file}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "points =" not in run.stdout


# Command bench: reading the testbench output


def log(name):
    return (CASES / name).read_text()


def test_known_failures_read():
    assert counter.finish_run(0, log("counter_known.log"), "failures") == 3


def test_known_unknown_outputs_read():
    assert counter.finish_run(0, log("counter_reset_known.log"), "unknown_outputs") == 2


def test_missing_final_line_fails():
    with pytest.raises(BenchError, match="missing"):
        counter.finish_run(0, log("counter_missing.log"), "failures")


def test_garbled_final_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        counter.finish_run(0, log("counter_garbled.log"), "failures")


def test_other_figure_is_not_read():
    with pytest.raises(BenchError, match="missing"):
        counter.finish_run(0, log("counter_known.log"), "unknown_outputs")


def test_nonzero_exit_fails_whatever_it_printed():
    with pytest.raises(BenchError, match="status 1"):
        counter.finish_run(1, log("counter_known.log"), "failures")


def test_run_reads_final_line_of_process(tmp_path):
    script = f"import sys; sys.stdout.write(open({str(CASES / 'counter_known.log')!r}).read())"
    assert counter.run_bench([sys.executable, "-c", script], tmp_path / "run.log", "failures") == 3
    assert (tmp_path / "run.log").read_text() == log("counter_known.log")


def test_run_that_exits_nonzero_fails(tmp_path):
    script = "print('failures = 0'); raise SystemExit(1)"
    with pytest.raises(BenchError, match="status 1"):
        counter.run_bench([sys.executable, "-c", script], tmp_path / "run.log", "failures")


def test_nominal_plusargs_name_every_parameter():
    plusargs = counter.read_plusargs(CASES / "model_nominal.args")
    assert sorted(arg[1:].split("=")[0] for arg in plusargs) == sorted(IDEAL)


def test_garbled_plusargs_fail():
    with pytest.raises(BenchError, match=":3: 'offset_a=0'"):
        counter.read_plusargs(CASES / "counter_garbled.args")


def test_fatal_testbench_prints_no_figure(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "fatal_tb.sv"
    bench.write_text("module fatal_tb;\n    initial begin\n        $display(\"failures = 0\");\n"
                     "        $fatal(1, \"stopped\");\n    end\nendmodule\n")
    monkeypatch.setattr(counter, "SOURCES", [])
    monkeypatch.setattr(counter, "RUNS", [("fatal_tb", bench, "failures")])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert counter.main(["counter.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(counter, "SOURCES", [tmp_path / "missing.sv"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert counter.main(["counter.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
