# Model bench measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402


# Copy fit

@pytest.mark.parametrize("order", [1, -1])
def test_copy_fit_known_answer(order):
    print("copy fit: gain 0.998, offset -40 pA")
    currents = [10e-9, 100e-9, 1e-6, 2e-6][::order]
    points = [(current, 0.998 * current - 40e-12) for current in currents]
    gain, offset = model.fit_copy(points)
    assert gain == pytest.approx(0.998, rel=1e-9)
    assert offset == pytest.approx(-40e-12, rel=1e-6)


def test_copy_fit_weights_low_currents():
    # A 1 pA error at 10 nA is 0.01 %, the same as 200 pA at 2 uA, so the
    # relative weighting moves the offset by no more than about 1 pA.
    print("copy fit: one low point 1 pA high")
    points = [(10e-9, 10.001e-9), (100e-9, 100e-9), (1e-6, 1e-6), (2e-6, 2e-6)]
    gain, offset = model.fit_copy(points)
    assert 0 < offset < 1.1e-12
    assert gain == pytest.approx(1, abs=1e-5)


def test_copy_fit_needs_a_range():
    print("copy fit: one current only")
    with pytest.raises(BenchError):
        model.fit_copy([(1e-6, 1e-6), (1e-6, 1e-6)])


# Leakage fit

@pytest.mark.parametrize("order", [1, -1])
def test_leakage_fit_known_answer(order):
    print("leakage fit: 50 pA at VRST, -200 pA/V")
    levels = [0.65, 0.8, 0.95][::order]
    points = [(level, 50e-12 - 200e-12 * (0.95 - level)) for level in levels]
    leak_a, leak_a_per_v = model.fit_leakage(points, 0.95)
    assert leak_a == pytest.approx(50e-12, rel=1e-6)
    assert leak_a_per_v == pytest.approx(-200e-12, rel=1e-6)


# Conversion timing

def test_conversion_means_and_capacitance():
    print("conversion: three cycles")
    rows = [[2, 34e-9, 17e-9, 40e-6, 50e3, 0.95],
            [3, 36e-9, 19e-9, 50e-6, 50e3, 0.95],
            [4, 35e-9, 18e-9, 60e-6, 50e3, 0.95]]
    timing = model.conversion_parameters(rows)
    assert timing["dead_s"] == pytest.approx(35e-9)
    assert timing["pulse_s"] == pytest.approx(18e-9)
    assert timing["restart_v"] == pytest.approx(50e-6)
    assert timing["cint_f"] == pytest.approx(20e-12)
    assert timing["vrst"] == pytest.approx(0.95)


def test_conversion_refuses_negative_dead_time():
    print("conversion: dead time negative")
    with pytest.raises(BenchError):
        model.conversion_parameters([[2, -1e-9, 17e-9, 0, 50e3, 0.95]])


# Log lines

def test_tagged_rows_reads_numbers():
    print("log: two tagged lines among others")
    text = "noise\ncopy_point 1E-08 9.99941E-09\nx = 3\ncopy_point 2e-6 1.99996e-06\n"
    rows = model.tagged_rows(text, "copy_point", 2, 2, "test")
    assert rows == [[1e-8, 9.99941e-9], [2e-6, 1.99996e-6]]


@pytest.mark.parametrize("text", [
    "copy_point 1E-08\ncopy_point 2e-6 2e-6\n",         # short line
    "copy_point 1E-08 abc\ncopy_point 2e-6 2e-6\n",     # garbled number
    "copy_point 1E-08 nan\ncopy_point 2e-6 2e-6\n",     # not finite
    "copy_point 2e-6 2e-6\n",                           # one line missing
    ""])                                                # nothing
def test_tagged_rows_refuses_bad_logs(text):
    print("log: damaged")
    with pytest.raises(BenchError):
        model.tagged_rows(text, "copy_point", 2, 2, "test")


# Model output

def test_sweep_reading_known_answer():
    print("sweep: two points")
    text = ("point current_a=1.000000e-06 frequency_hz=1.645000000e+05\n"
            "point current_a=2.000000e-06 frequency_hz=3.280000000e+05\npoints = 2\n")
    assert model.read_sweep(text, [1e-6, 2e-6]) == [164.5e3, 328e3]


@pytest.mark.parametrize("text", [
    "point current_a=1.000000e-06 frequency_hz=1.645e+05\n",                  # no final line
    "point current_a=1.000000e-06 frequency_hz=1.645e+05\npoints = 2\n",      # count differs
    "point current_a=2.000000e-06 frequency_hz=1.645e+05\npoints = 1\n",      # wrong current
    "point current_a=1.000000e-06 frequency_hz=abc\npoints = 1\n",            # garbled
    "point current_a=1.000000e-06 frequency_hz=0\npoints = 1\n",              # no frequency
    "error: no pulse at current 1e-06\n"])
def test_sweep_reading_refuses_bad_output(text):
    print("sweep: damaged")
    with pytest.raises(BenchError):
        model.read_sweep(text, [1e-6])


# Linearity

def test_linearity_of_a_line_is_zero():
    print("linearity: straight line")
    currents = model.sweep_currents(10)
    assert model.linearity(currents, [1e3 + 1.6e11 * current for current in currents]) \
        == pytest.approx(0, abs=1e-9)


def test_linearity_known_answer():
    # x - 0.06 x^2 at ten equal steps of [0, 1]. The least-squares line
    # (numpy.polyfit, degree 1) leaves 0.008889 at the ends, 0.9456 % of 0.94.
    print("linearity: parabola")
    xs = [index / 9 for index in range(10)]
    ys = [x - 0.06 * x * x for x in xs]
    assert model.linearity(xs, ys) == pytest.approx(0.945626, rel=1e-5)
    assert model.linearity(xs[::-1], ys[::-1]) == pytest.approx(0.945626, rel=1e-5)


def test_linearity_of_a_dead_time():
    # f = I / (C dV + I td): 34 ns at 20 pF and 0.3 V bends the line by
    # about 0.17 % of full scale, and 200 ns by about 0.96 %.
    print("linearity: dead time")
    currents = model.sweep_currents(10)
    bend = [model.linearity(currents, [current / (6e-12 + current * dead) for current in currents])
            for dead in (34e-9, 200e-9)]
    assert bend[0] == pytest.approx(0.166, abs=0.005)
    assert bend[1] == pytest.approx(0.960, abs=0.01)


def test_sweep_currents_span():
    print("sweep: ten currents")
    currents = model.sweep_currents(10)
    assert len(currents) == 10
    assert currents[0] == pytest.approx(10e-9)
    assert currents[-1] == pytest.approx(2e-6)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    print("parameters: write and read")
    parameters = {name: (index + 1) * 1.5e-3 for index, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "model_parameters.args"
    model.write_parameters(parameters, path)
    assert model.read_parameters(path) == pytest.approx(parameters, rel=1e-11)


@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_parameter_file_refuses_damage(tmp_path, damage):
    print(f"parameters: {damage}")
    parameters = {name: 1.0 for name in model.PARAMETERS}
    path = tmp_path / "model_parameters.args"
    model.write_parameters(parameters, path)
    lines = path.read_text().splitlines()
    lines = lines[1:] if damage == "drop" else lines[:-1] + ["+restart_v=abc"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model.read_parameters(path)


def test_bench_needs_signoff_environment(monkeypatch):
    print("environment: missing")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        model.run()


# Whole runs with the simulations stood in for

BLOCK_PARAMETERS = {"gain": 0.998, "offset_a": -40e-12, "leak_a": 50e-12,
                    "leak_a_per_v": -200e-12, "vth": 0.655, "hyst_v": 0.01,
                    "dead_s": 200e-9, "pulse_s": 18e-9, "cint_f": 20e-12,
                    "vrst": 0.95, "restart_v": 50e-6}


def dead_time_model(parameters, currents, directory, name="sweep"):
    # f = I / (C dV + I td), the bend of test_linearity_of_a_dead_time
    return [current / (6e-12 + current * parameters["dead_s"]) for current in currents]


@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"), ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(model, "run_model", dead_time_model)
    return monkeypatch


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def test_blocks_run_skips_the_channel(bench_run, capsys):
    print("blocks run: 200 ns dead time, no channel")
    bench_run.setattr(model, "extract", lambda directory: (dict(BLOCK_PARAMETERS), 150e-15))

    def no_channel(directory, vdd):
        raise AssertionError("the channel was simulated")

    bench_run.setattr(model, "channel_frequency", no_channel)
    model.run(["--blocks"])
    figures = printed_figures(capsys.readouterr().out)
    assert "agree_pct" not in figures
    assert figures["linearity_pct_fs"] == pytest.approx(0.960, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(200)
    assert figures["trip_mv"] == pytest.approx(650)
    assert figures["copy_gain_error_pct"] == pytest.approx(-0.2)
    assert figures["core_load_ff"] == pytest.approx(150)


def test_full_run_compares_with_the_channel(bench_run, capsys):
    print("full run: model 2 % above the channel at 1 uA")
    bench_run.setattr(model, "extract", lambda directory: (dict(BLOCK_PARAMETERS), 150e-15))
    f_model = dead_time_model(BLOCK_PARAMETERS, [1e-6], None)[0]
    bench_run.setattr(model, "channel_frequency", lambda directory, vdd: (f_model / 1.02, 1e-6))
    model.run([])
    figures = printed_figures(capsys.readouterr().out)
    assert figures["agree_pct"] == pytest.approx(2, rel=1e-5)
    assert figures["linearity_pct_fs"] == pytest.approx(0.960, abs=0.01)
    assert figures["f_channel_1u_khz"] == pytest.approx(f_model / 1.02 / 1e3, rel=1e-5)


def test_blocks_run_refuses_missing_parameter(bench_run):
    print("blocks run: dead time missing")
    parameters = {name: value for name, value in BLOCK_PARAMETERS.items() if name != "dead_s"}
    bench_run.setattr(model, "extract", lambda directory: (parameters, 150e-15))
    with pytest.raises(BenchError):
        model.run(["--blocks"])


def test_bench_refuses_unknown_option(bench_run):
    print("options: misspelt")

    def no_blocks(directory):
        raise AssertionError("the blocks were simulated")

    bench_run.setattr(model, "extract", no_blocks)
    with pytest.raises(SystemExit) as stop:
        model.run(["--block"])
    assert stop.value.code != 0
