import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from write_deck import BOTTOM_MV, HALVINGS, TOP_MV, margin_search  # noqa: E402

SUPPLY = 1.6
STEP_MV = (TOP_MV - BOTTOM_MV) / 2 ** HALVINGS


def run_search(tmp_path, one_mv, zero_mv, wordline_falls=True):
    """The search on stand-in cells that write exactly while the wordline drop is below their margin."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the write-margin search"
    fall = f" 5n {SUPPLY} 5.1n 0" if wordline_falls else ""
    deck = [
        "* write-margin search on stand-in cells",
        f"vwwl VWWL 0 {SUPPLY}",
        f"vwl WL 0 pwl(0 0 1n 0 1.1n {SUPPLY}{fall})",
        f"bone ONE 0 v = v(VWWL) > {SUPPLY - one_mv / 1000} ? {SUPPLY} : 0",
        f"bzero ZERO 0 v = v(VWWL) > {SUPPLY - zero_mv / 1000} ? 0 : {SUPPLY}",
        "rone ONE 0 1k",
        "rzero ZERO 0 1k",
        f".csparam vsup={SUPPLY}",
        ".save v(ONE) v(ZERO) v(WL)",
        *margin_search("v(ONE)", "v(ZERO)", "WL", 8),
    ]
    (tmp_path / "search.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(margin_mv|wmargin_bounded) = (\S+)$", result.stdout, re.M))
    return result, figures


@pytest.mark.parametrize("one_mv, zero_mv", [(53.0, 140.0), (140.0, 53.0), (-101.0, 300.0), (300.0, 211.0)])
def test_margin_is_the_smaller_cell_within_one_step(tmp_path, one_mv, zero_mv):
    result, figures = run_search(tmp_path, one_mv, zero_mv)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = min(one_mv, zero_mv)
    assert expected - STEP_MV <= float(figures["margin_mv"]) <= expected
    assert float(figures["wmargin_bounded"]) == 0


@pytest.mark.parametrize("one_mv, zero_mv", [(TOP_MV + 50.0, TOP_MV + 90.0), (BOTTOM_MV - 50.0, 300.0),
                                             (300.0, BOTTOM_MV - 50.0)])
def test_margin_outside_the_bracket_prints_no_figure(tmp_path, one_mv, zero_mv):
    result, figures = run_search(tmp_path, one_mv, zero_mv)
    assert "margin_mv" not in figures
    assert float(figures["wmargin_bounded"]) == 1
    assert "error: the write margin lies outside the bracket" in result.stdout


def test_wordline_that_never_falls_fails_the_run(tmp_path):
    result, figures = run_search(tmp_path, 53.0, 140.0, wordline_falls=False)
    assert result.returncode != 0
    assert not figures
    assert "error: the wordline did not fall" in result.stdout
