# Worst-seed selection and deck edit tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PREFIX = "typ_vout_0.8_sample_"
sys.path.insert(0, str(ROOT / "benches"))

import worst_seeds  # noqa: E402


def test_known_samples_pick_negative_then_positive():
    samples = worst_seeds.read_samples(CASES / "seeds_known", PREFIX, 5)
    assert samples == [(11, 0.2), (12, -0.9), (13, 0.5), (14, 0.7), (15, -0.1)]
    assert worst_seeds.pick_worst(samples, 2) == [(12, -0.9), (14, 0.7)]


@pytest.mark.parametrize("samples", [
    [(1, -0.3), (2, 1.1), (3, 0.2), (4, -0.8)],
    [(4, -0.8), (3, 0.2), (2, 1.1), (1, -0.3)],
])
def test_positive_largest_in_either_order(samples):
    assert worst_seeds.pick_worst(samples, 2) == [(2, 1.1), (4, -0.8)]


def test_tie_at_cut_fails():
    with pytest.raises(worst_seeds.SeedError, match="tie"):
        worst_seeds.pick_worst([(1, 0.9), (2, -0.5), (3, 0.5)], 2)


def test_too_few_samples_fail():
    with pytest.raises(worst_seeds.SeedError, match="needed"):
        worst_seeds.pick_worst([(1, 0.9)], 2)


@pytest.mark.parametrize("case, message", [
    ("seeds_missing", "sample folder is missing"),
    ("seeds_no_figure", "0 'ratio_dev =' lines"),
    ("seeds_garbled", "is not a number"),
])
def test_bad_samples_fail(case, message):
    with pytest.raises(worst_seeds.SeedError, match=message):
        worst_seeds.read_samples(CASES / case, PREFIX, 5)


def test_deck_gets_mismatch_sections_and_seed():
    deck = (CASES / "seeds_deck.sp").read_text()
    edited = worst_seeds.mismatch_deck(deck, CASES, 32).splitlines()
    original = deck.splitlines()
    assert edited[1] == ".lib seeds_models.lib mos_tt_mismatch"
    assert edited[2] == ".lib seeds_models.lib dio_tt"
    assert edited[3] == ".option seed=32"

    # Leave every other line alone
    assert len(edited) == len(original)
    assert [line for k, line in enumerate(edited) if k not in (1, 3)] == \
        [line for k, line in enumerate(original) if k not in (1, 3)]


def test_deck_files_and_supply():
    deck = (CASES / "seeds_deck.sp").read_text()
    assert worst_seeds.deck_files(deck) == ["cells.spice", "cosim1234"]
    assert worst_seeds.deck_supply(deck, "seeds_deck.sp") == "1.2"


def test_supply_repeated_or_conflicting():
    assert worst_seeds.deck_supply(".param vdd=1.08\nR1 a 0 1k\n.param vdd=1.08\n", "deck") == "1.08"
    with pytest.raises(worst_seeds.SeedError, match="give 2 values"):
        worst_seeds.deck_supply(".param vdd=1.08\n.param vdd=1.2\n", "deck")
    with pytest.raises(worst_seeds.SeedError, match="give 0 values"):
        worst_seeds.deck_supply("R1 a 0 1k\n", "deck")


@pytest.mark.parametrize("case, message", [
    ("seeds_deck_no_seed.sp", "'.option seed' lines"),
    ("seeds_deck_no_mismatch.sp", "no .lib section"),
])
def test_bad_decks_fail(case, message):
    with pytest.raises(worst_seeds.SeedError, match=message):
        worst_seeds.mismatch_deck((CASES / case).read_text(), CASES, 32)


def test_missing_library_fails():
    deck = (CASES / "seeds_deck.sp").read_text().replace("seeds_models.lib", "nokit.lib")
    with pytest.raises(worst_seeds.SeedError, match="cannot be read"):
        worst_seeds.mismatch_deck(deck, CASES, 32)


@pytest.mark.parametrize("text, value", [("360u", 360e-6), ("2n", 2e-9), ("1.5meg", 1.5e6),
                                         ("1e-3", 1e-3), ("20us", 20e-6)])
def test_spice_numbers(text, value):
    assert worst_seeds.spice_number(text) == pytest.approx(value)


def test_stop_time_of_deck():
    assert worst_seeds.stop_time("tran 2n 360u 0 50n\n", "deck") == pytest.approx(360e-6)
    with pytest.raises(worst_seeds.SeedError, match="0 tran lines"):
        worst_seeds.stop_time("op\n", "deck")


def test_finished_run_passes():
    worst_seeds.check_run(CASES / "seeds_run_good", 360e-6)


@pytest.mark.parametrize("case, message", [
    ("seeds_run_aborted", "Timestep too small"),
    ("seeds_run_short", "before the stop time"),
])
def test_failed_runs_fail(case, message):
    with pytest.raises(worst_seeds.SeedError, match=message):
        worst_seeds.check_run(CASES / case, 360e-6)
