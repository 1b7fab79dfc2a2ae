# Supply rejection and noise table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_noise_tables as tables  # noqa: E402
from copy_split import SplitError  # noqa: E402


def write_runs(runs, skip=None):
    """Logs of both benches at every corner, each figure numbered by its order."""
    for bench, names in (("supply", tables.psr_names()), ("noise", tables.noise_names())):
        for corner in tables.CORNERS:
            folder = runs / f"kimro.sim.{bench}/spec/{bench}" / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {index + 0.5}" for index, name in enumerate(names) if name != skip]
            (folder / "run.log").write_text(f"{bench}: progress line\n" + "\n".join(lines) + "\n")


def test_every_figure_has_a_cell(tmp_path):
    write_runs(tmp_path)
    block = tables.tables(tmp_path)
    rows = [line for line in block.splitlines() if line.startswith("| ") and "---" not in line]
    headers = [line for line in rows if "typ | slow_cold | fast_hot" in line]
    assert len(rows) - len(headers) == len(tables.psr_names()) + len(tables.noise_names())
    assert "| 10 nA | DC | 0.5 nA/V | 0.5 nA/V | 0.5 nA/V |" in block


def test_noise_density_is_shown_in_pa(tmp_path):
    write_runs(tmp_path)
    index = tables.noise_names().index("noise_1hz_10n_fa_rthz")
    block = tables.tables(tmp_path)
    assert f"| Input-referred noise at 1 Hz | {(index + 0.5) / 1000:.3g} pA/sqrt(Hz) |" in block


def test_missing_figure_is_an_error(tmp_path):
    write_runs(tmp_path, skip="psr_core_100k_1u_na_per_v")
    with pytest.raises(SplitError, match="psr_core_100k_1u_na_per_v"):
        tables.tables(tmp_path)


@pytest.mark.parametrize("value, text", [(0.000213, "0.000213"), (2555.03, "2560"),
                                         (-12.345, "-12.3"), (0, "0")])
def test_number(value, text):
    assert tables.number(value) == text


def test_tables_are_replaced_between_the_markers():
    text = f"head\n{tables.START}\nold\n{tables.END}\ntail\n"
    assert tables.replace_tables(text, "new") == f"head\n{tables.START}\nnew\n{tables.END}\ntail\n"


def test_missing_marker_is_an_error():
    with pytest.raises(SplitError):
        tables.replace_tables(f"head\n{tables.START}\nold\n", "new")
