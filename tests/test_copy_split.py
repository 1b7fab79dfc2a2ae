# Copy error split tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import copy_split  # noqa: E402
from copy_split import SplitError  # noqa: E402


def write_log(path, figures, extra=""):
    path.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (path / "run.log").write_text("noise line\n" + "\n".join(lines) + "\n" + extra)


def make_runs(tmp_path, count=4, slope=0.002):
    """Samples whose ratio follows V(IN) - V(Y2) by slope (%/uV) plus a
    device part of +/-0.1 %."""
    copy_runs = tmp_path / "copy"
    model_runs = tmp_path / "model"
    for number in range(1, count + 1):
        drain = 10.0 * (-1) ** number * number
        device = 0.1 if number % 4 in (0, 1) else -0.1
        write_log(copy_runs / f"typ_vout_0.8_sample_{number}",
                  {"ratio_1u": 100 + slope * drain + device, "in_y2_uv": drain,
                   "offset_na": 0.1 * number, "gain_error": -0.01 * number})
    for corner, err_10n in (("typ", -0.01), ("fast_hot", 0.18)):
        write_log(copy_runs / f"{corner}_vout_0.65", {"err_10n": err_10n, "err_1u": -0.002,
                                                      "in_y2_uv": 3.0})
        write_log(copy_runs / f"{corner}_vout_0.95", {"err_10n": err_10n / 2, "err_1u": -0.003,
                                                      "in_y2_uv": -5.0})
    (model_runs / "fast_hot").mkdir(parents=True)
    (model_runs / "fast_hot" / "command.log").write_text(
        "model: leak_a = 1e-10\nleak_pa = 250\nleak_pa_per_v = -1000\n")
    return copy_runs, model_runs


def test_split_known_answer(tmp_path):
    print("split: four samples with a known slope")
    copy_runs, model_runs = make_runs(tmp_path)
    figures = copy_split.split(*copy_split.read_runs(copy_runs, model_runs, 4))

    # Worse of the two output levels, sign kept
    assert figures["drain_1u_pct"] == pytest.approx(-0.003)
    assert figures["drain_uv"] == pytest.approx(-5.0)

    # Drains -10, 20, -30, 40 uV: the slope is recovered exactly only if the
    # device part is uncorrelated with them, which it is not here, so the
    # answer is computed from the same numbers by hand
    drains = [-10.0, 20.0, -30.0, 40.0]
    ratios = [100 + 0.002 * d + e for d, e in zip(drains, [0.1, -0.1, -0.1, 0.1])]
    mean_d = sum(drains) / 4
    mean_r = sum(ratios) / 4
    slope = sum((d - mean_d) * (r - mean_r) for d, r in zip(drains, ratios)) / sum(
        (d - mean_d) ** 2 for d in drains)
    assert figures["amplifier_sigma_pct"] == pytest.approx(
        abs(slope) * copy_split.sigma(drains), rel=1e-9)
    assert figures["total_sigma_pct"] ** 2 == pytest.approx(
        figures["amplifier_sigma_pct"] ** 2 + figures["device_sigma_pct"] ** 2, rel=1e-9)

    # 0.19 % of 10 nA between typ and fast_hot is 19 pA
    assert figures["core_leak_pa"] == pytest.approx(19.0)
    assert figures["switch_leak_pa"] == pytest.approx(250 - 150)
    assert figures["offset_mean_na"] == pytest.approx(0.25)
    assert figures["gain_mean_pct"] == pytest.approx(-0.025)


def test_split_without_device_part(tmp_path):
    print("split: ratio follows the drains alone")
    samples = [{"ratio_1u": 100 + 0.003 * d, "in_y2_uv": d, "offset_na": 0, "gain_error": 0}
               for d in (-20.0, 5.0, 30.0, -12.0)]
    nominal = {"err_10n": 0.0, "err_1u": 0.0, "in_y2_uv": 0.0}
    figures = copy_split.split(samples, nominal, nominal, 0.0)
    assert figures["amplifier_sigma_pct"] == pytest.approx(figures["total_sigma_pct"], rel=1e-9)
    assert figures["device_sigma_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing_sample", "garbled", "twice", "no_leak"])
def test_damaged_runs_fail(tmp_path, damage):
    print(f"split: {damage}")
    copy_runs, model_runs = make_runs(tmp_path)
    sample = copy_runs / "typ_vout_0.8_sample_3" / "run.log"
    if damage == "missing_sample":
        sample.unlink()
    elif damage == "garbled":
        sample.write_text(sample.read_text().replace("in_y2_uv = -30.0", "in_y2_uv = -3O.0"))
    elif damage == "twice":
        sample.write_text(sample.read_text() + "ratio_1u = 100\n")
    else:
        (model_runs / "fast_hot" / "command.log").write_text("leak_pa = 250\n")
    with pytest.raises(SplitError):
        copy_split.read_runs(copy_runs, model_runs, 4)


def test_too_few_samples_fail():
    print("split: two samples")
    nominal = {"err_10n": 0.0, "err_1u": 0.0, "in_y2_uv": 0.0}
    samples = [{"ratio_1u": 100, "in_y2_uv": 1, "offset_na": 0, "gain_error": 0}] * 2
    with pytest.raises(SplitError):
        copy_split.split(samples, nominal, nominal, 0.0)


@pytest.mark.parametrize("leak, words", [(-164.8, "164.8 pA into INT"), (81.2, "81.2 pA drawn from INT")])
def test_table_names_the_leakage_direction(leak, words):
    print(f"split: table with {leak} pA at INT")
    nominal = {"err_10n": 0.0, "err_1u": 0.0, "in_y2_uv": 0.0}
    samples = [{"ratio_1u": 100 + 0.003 * d, "in_y2_uv": d, "offset_na": 0, "gain_error": 0}
               for d in (-20.0, 5.0, 30.0, -12.0)]
    assert words in copy_split.table(copy_split.split(samples, nominal, nominal, leak))
