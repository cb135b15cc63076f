import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import row_write_deck  # noqa: E402
from write_deck import WORDS  # noqa: E402

DECK = "\n".join(row_write_deck.deck()) + "\n"


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "row_write.sp").read_text() == DECK


def test_every_flip_is_timed():
    data = [[0] * 16] + [word for _, word in WORDS]
    flips = sum(new != old for before, after in zip(data, data[1:]) for old, new in zip(before, after))
    assert DECK.count("meas tran flip when") == flips


def test_saves_only_measured_nodes():
    saved = set(re.findall(r"v\([^)]*\)", DECK.split(".save", 1)[1].split(".options")[0]))
    assert saved == {"v(WWL)"} | {f"v(xrow.xbit{bit}.a)" for bit in range(16)}


def test_load_rows_hold_the_inverse_of_the_one_1_word():
    assert "v(xload15.xbit7.a)=0" in DECK
    assert "v(xload15.xbit8.a)={vdd}" in DECK
    assert DECK.count("tolrow_row") == 16
