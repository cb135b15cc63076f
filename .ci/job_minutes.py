#!/usr/bin/env python3
"""Job-minutes of a sign-off run: the sum, over its run folders, of the time from each folder's first file to its last.

usage: job_minutes.py SIGNOFF_DIR [SIGNOFF_DIR ...]

A run folder is a folder that holds a command line (*.cmd) of the run it logs. Files in its subfolders count
towards it.
"""

import sys
from pathlib import Path


def run_spans(top):
    """(folder, seconds) for each run folder under top."""
    top = Path(top)
    if not top.is_dir():
        raise FileNotFoundError(f"{top} is not a folder")
    spans = []
    for folder in sorted({command.parent for command in top.rglob("*.cmd")}):
        # lstat, because a link to a file built before the run (d_cosim's model) carries that file's time
        times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() or path.is_symlink()]
        spans.append((folder, max(times) - min(times)))
    if not spans:
        raise ValueError(f"{top} holds no run folder")
    return spans


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    total = 0.0
    try:
        for top in argv[1:]:
            seconds = sum(span for _, span in run_spans(top))
            print(f"{top}: {seconds / 60:.1f} job-minutes")
            total += seconds
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"job-minutes {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
