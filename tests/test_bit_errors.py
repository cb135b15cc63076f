import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bit_errors.py"
sys.path.insert(0, str(SCRIPT.parent))
import bit_errors  # noqa: E402


def vcd(changes, timescale="1ps"):
    """A VCD in the form eprvcd writes (lower-case names, initial values in $dumpvars), from {time: {name: level}}."""
    names = [f"RD{bit}" for bit in range(15, -1, -1)] + ["COLL", "READY"]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = [f"$timescale {timescale} $end", "$scope module top $end"]
    lines += [f"$var wire 1 {codes[name]} {name.lower()} $end" for name in names]
    lines += ["$upscope $end", "$enddefinitions $end"]
    for time in sorted(changes):
        lines.append(f"#{time}" if time else "$dumpvars")
        lines += [f"{value}{codes[name]}" for name, value in changes[time].items()]
        if not time:
            lines.append("$end")
    return "\n".join(lines) + "\n"


def word(value):
    return {f"RD{bit}": str((value >> bit) & 1) for bit in range(16)}


def run(tmp_path, expected, waves):
    (tmp_path / "macro_expected.txt").write_text(expected)
    (tmp_path / "macro.vcd").write_text(waves)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "macro_expected.txt"),
                           str(tmp_path / "macro.vcd")], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    return int(result.stdout.split("bit_errors = ")[1].split()[0])


# RD holds 0x5555 from 10 ns and 0x00ff from 30 ns; COLL rises at 30 ns
WAVES = vcd({
    0: {**word(0), "COLL": "0", "READY": "0"},
    10000: {**word(0x5555), "READY": "1"},
    30000: {**word(0x00FF), "COLL": "1"},
})


def test_correct_reads_count_nothing(tmp_path):
    assert figure(run(tmp_path, "15 5555 0 1\n35 00ff 1 1\n", WAVES)) == 0


def test_each_wrong_bit_counts_once(tmp_path):
    # 0x5554 differs in one bit, 0x0f0f in eight
    assert figure(run(tmp_path, "15 5554 0 1\n35 0f0f 1 1\n", WAVES)) == 9


def test_sample_is_taken_before_the_change(tmp_path):
    # at 25 ns the word is still 0x5555, not the 0x00ff that comes at 30 ns
    assert figure(run(tmp_path, "25 5555 0 1\n", WAVES)) == 0
    assert figure(run(tmp_path, "25 00ff 1 1\n", WAVES)) == 9


def test_unknown_word_counts_sixteen(tmp_path):
    waves = vcd({0: {**word(0x5555), "COLL": "0", "READY": "1"}, 20000: {"RD3": "x"}})
    assert figure(run(tmp_path, "10 5555 0 1\n25 5555 0 1\n", waves)) == 16


def test_missing_word_counts_sixteen(tmp_path):
    waves = vcd({0: {"COLL": "0", "READY": "1"}})
    assert figure(run(tmp_path, "10 5555 0 1\n", waves)) == 16


def test_unflagged_collision_counts_one(tmp_path):
    assert figure(run(tmp_path, "15 - 1 1\n", WAVES)) == 1
    assert figure(run(tmp_path, "35 - 0 1\n", WAVES)) == 1


def test_ready_is_checked(tmp_path):
    assert figure(run(tmp_path, "5 - - 1\n", WAVES)) == 1
    assert figure(run(tmp_path, "5 - - 0\n15 - - 1\n", WAVES)) == 0


def test_timescale_is_applied(tmp_path):
    waves = vcd({0: {**word(0), "COLL": "0", "READY": "1"}, 10: {**word(0x5555)}}, timescale="1ns")
    assert figure(run(tmp_path, "15 5555 0 1\n", waves)) == 0
    assert figure(run(tmp_path, "5 0000 0 1\n", waves)) == 0


def test_missing_vcd_fails(tmp_path):
    (tmp_path / "macro_expected.txt").write_text("15 5555 0 1\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "macro_expected.txt"),
                             str(tmp_path / "none.vcd")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


@pytest.mark.parametrize("expected", ["15 55g5 0 1\n", "15 5555 0\n", "15 5555 2 1\n", "# nothing\n"])
def test_garbled_expected_fails(tmp_path, expected):
    result = run(tmp_path, expected, WAVES)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


@pytest.mark.parametrize("cut", ["$enddefinitions", "$timescale", "#10000"])
def test_garbled_vcd_fails(tmp_path, cut):
    if cut == "#10000":
        waves = WAVES.replace("#10000", "10000")
    else:
        waves = "\n".join(line for line in WAVES.splitlines() if not line.startswith(cut)) + "\n"
    result = run(tmp_path, "15 5555 0 1\n", waves)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_vcd_found_in_the_run_folder(tmp_path):
    (tmp_path / "wake_expected.txt").write_text("15 5555 0 1\n")
    (tmp_path / "wake.vcd").write_text(WAVES)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "wake_expected.txt")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert figure(result) == 0


def test_expected_rows_are_read_in_order():
    rows = bit_errors.read_expected(ROOT / "tests" / "cases" / "macro_expected.txt")
    times = [row[0] for row in rows]
    assert times == sorted(times)
    assert any(row[2] == 1 for row in rows)
