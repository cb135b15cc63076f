import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("job_minutes", ROOT / ".ci" / "job_minutes.py")
job_minutes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(job_minutes)


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (seconds, seconds))


def test_each_run_counts_from_its_first_file_to_its_last(tmp_path):
    touch(tmp_path / "spec/macro/tt/run.sp", 1000)
    touch(tmp_path / "spec/macro/tt/run.log.cmd", 1001)
    touch(tmp_path / "spec/macro/tt/run.log", 1600)
    touch(tmp_path / "spec/model/tt/command.log.cmd", 2000)
    touch(tmp_path / "spec/model/tt/blocks/wordline.log", 2030)
    touch(tmp_path / "spec/model/tt/command.log", 2090)
    touch(tmp_path / "table.md", 5000)
    spans = dict((folder.relative_to(tmp_path).as_posix(), span) for folder, span in job_minutes.run_spans(tmp_path))
    assert spans == {"spec/macro/tt": 600, "spec/model/tt": 90}


def test_a_link_counts_by_its_own_time(tmp_path):
    touch(tmp_path / "built.vvp", 10)
    touch(tmp_path / "spec/macro/tt/run.log.cmd", 1000)
    touch(tmp_path / "spec/macro/tt/run.log", 1300)
    link = tmp_path / "spec/macro/tt/cosim1"
    link.symlink_to(tmp_path / "built.vvp")
    os.utime(link, (1000, 1000), follow_symlinks=False)
    spans = [span for folder, span in job_minutes.run_spans(tmp_path / "spec")]
    assert spans == [300]


def test_total_is_printed_in_minutes(tmp_path, capsys):
    touch(tmp_path / "a/run.log.cmd", 0)
    touch(tmp_path / "a/run.log", 120)
    touch(tmp_path / "b/run.log.cmd", 0)
    touch(tmp_path / "b/run.log", 60)
    assert job_minutes.main(["job_minutes.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().endswith("job-minutes 3.0")


def test_missing_or_empty_folder_fails(tmp_path):
    assert job_minutes.main(["job_minutes.py", str(tmp_path / "absent")]) == 1
    assert job_minutes.main(["job_minutes.py", str(tmp_path)]) == 1
    with pytest.raises(ValueError):
        job_minutes.run_spans(tmp_path)
