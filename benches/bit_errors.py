#!/usr/bin/env python3
"""Counts the bit errors of a macro run from its VCD against the expected read results.

usage: bit_errors.py EXPECTED [VCD]

Without VCD, the file NAME.vcd in $SIGNOFF_DIR is read, NAME being EXPECTED's name before "_expected".
"""

import os
import sys
from pathlib import Path

WIDTH = 16
UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class InputError(Exception):
    pass


def read_expected(path):
    """Rows of (time_ns, word or None, coll or None, ready)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise InputError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
        try:
            time_ns = float(fields[0])
            word = None if fields[1] == "-" else int(fields[1], 16)
            coll = None if fields[2] == "-" else int(fields[2])
            ready = int(fields[3])
        except ValueError as error:
            raise InputError(f"{path}:{number}: {error}") from None
        if word is not None and not 0 <= word < 1 << WIDTH or coll not in (None, 0, 1) or ready not in (0, 1):
            raise InputError(f"{path}:{number}: value out of range")
        rows.append((time_ns, word, coll, ready))
    if not rows:
        raise InputError(f"{path}: no expected results")
    return rows


def read_vcd(path):
    """Changes of each scalar signal by name, as sorted lists of (time_ns, '0' | '1' | 'x' | 'z')."""
    text = Path(path).read_text()
    tokens = text.split()
    names, changes = {}, {}
    scale = None
    position = 0

    # header
    while position < len(tokens):
        token = tokens[position]
        if token == "$timescale":
            end = tokens.index("$end", position)
            value = "".join(tokens[position + 1:end])
            digits = value.rstrip("munpfs")
            unit = value[len(digits):]
            if unit not in UNITS or not digits:
                raise InputError(f"{path}: timescale {value!r} not understood")
            scale = float(digits) * UNITS[unit]
            position = end + 1
        elif token == "$var":
            end = tokens.index("$end", position)
            fields = tokens[position + 1:end]
            if len(fields) < 4:
                raise InputError(f"{path}: bad $var {' '.join(fields)}")
            # ngspice writes node names in lower case
            width, code, name = int(fields[1]), fields[2], fields[3].upper()
            if width != 1:
                raise InputError(f"{path}: {name} is {width} bits wide, scalar signals expected")
            names.setdefault(code, []).append(name)
            changes[name] = []
            position = end + 1
        elif token == "$enddefinitions":
            position = tokens.index("$end", position) + 1
            break
        elif token.startswith("$"):
            position = tokens.index("$end", position) + 1
        else:
            raise InputError(f"{path}: unexpected {token!r} in the header")
    else:
        raise InputError(f"{path}: no $enddefinitions")
    if scale is None:
        raise InputError(f"{path}: no $timescale")

    # value changes; ngspice puts the initial values in $dumpvars before any time
    now = 0.0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            now = int(token[1:]) * scale
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token[0] in "01xXzZ":
            if token[1:] not in names:
                raise InputError(f"{path}: change {token!r} of no signal")
            for name in names[token[1:]]:
                changes[name].append((now, token[0].lower()))
        else:
            raise InputError(f"{path}: unexpected {token!r}")
    return changes


def level(changes, name, time_ns):
    value = None
    for when, state in changes.get(name, []):
        if when > time_ns:
            break
        value = state
    return value


def word_at(changes, time_ns):
    """The RD word at a time, or None if a bit is unknown or missing."""
    word = 0
    for bit in range(WIDTH):
        state = level(changes, f"RD{bit}", time_ns)
        if state not in ("0", "1"):
            return None
        word |= int(state) << bit
    return word


def count(expected, changes):
    errors = 0
    for time_ns, word, coll, ready in expected:
        if word is not None:
            seen = word_at(changes, time_ns)
            errors += WIDTH if seen is None else bin(seen ^ word).count("1")
        if coll is not None and level(changes, "COLL", time_ns) != str(coll):
            errors += 1
        if level(changes, "READY", time_ns) != str(ready):
            errors += 1
    return errors


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    expected_path = Path(argv[1])
    if len(argv) == 3:
        vcd_path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no VCD given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        vcd_path = Path(folder) / (expected_path.stem.removesuffix("_expected") + ".vcd")
    try:
        expected = read_expected(expected_path)
        changes = read_vcd(vcd_path)
    except (OSError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {count(expected, changes)}")
    print(f"checked_samples = {len(expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
