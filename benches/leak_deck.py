#!/usr/bin/env python3
"""Types out benches/leak.sp, the standby leakage bench of the 16 by 16 array and the macro."""

from pathlib import Path

DECK = Path(__file__).resolve().parent / "leak.sp"
BITS = range(16)
ROWS = range(16)

# the patterns, run one after another on one array: name, node A where row + column is even, where it is odd
PATTERNS = [("ones", 1, 1), ("zeros", 0, 0), ("checker", 1, 0)]

# the one array and its periphery, with its instance name and its net suffix
NAME, TAG = "array", "A"

# cells whose data is checked at the end: both diagonals
CHECKED = sorted({(row, row) for row in ROWS} | {(row, 15 - row) for row in ROWS})

# the last write row, read row and written word before standby
LAST_WRITE_ROW = 5
LAST_READ_ROW = 10
LAST_WORD = 0xAAAA

# grounded until SWITCH, then standby until STOP (seconds); each run goes on to END, so that STOP is read
# between two regular steps: the last step, shortened to land on the end, turns the stored nodes'
# rounding into capacitor currents of a few per cent of the 0.1 nA that the array draws at -40 C
SWITCH = 20e-6
STOP = 100e-3
END = 105e-3


def bus(prefix, indices, tag):
    return " ".join(f"{prefix}{i}_{tag}" for i in indices)


def stored(pattern, row, bit):
    _, even, odd = pattern
    return even if (row + bit) % 2 == 0 else odd


def copy():
    name, tag = NAME, TAG
    lines = [f"vdda_{name} VDDA_{tag} 0 {{vdd}}"]

    lines += ["", "* array SBY through 1 kOhm, rising into standby"]
    lines += [f"vsby_{name} SBYS_{tag} 0 pwl(0 0 {SWITCH:g} 0 {SWITCH + 100e-12:g} {{vdd}})",
              f"rsby_{name} SBYS_{tag} SBY_{tag} 1k"]

    lines += ["", "* periphery in standby throughout, on supplies of its own: the pulse generator on VDDW,",
              "* everything else on VDDP; inputs through 1 kOhm, row and data inputs holding the last word"]
    lines += [f"vddp_{name} VDDP_{tag} 0 {{vdd}}", f"vddw_{name} VDDW_{tag} 0 {{vdd}}"]
    held = [("SBY", 1, "high"), ("PRE_B", 1, "high"), ("WPH", 0, "low"), ("RPH", 0, "low")]
    held += [(f"WROW{i}", (LAST_WRITE_ROW >> i) & 1, None) for i in range(4)]
    held += [(f"RROW{i}", (LAST_READ_ROW >> i) & 1, None) for i in range(4)]
    held += [(f"WDATA{bit}", (LAST_WORD >> bit) & 1, None) for bit in BITS]
    for net, value, state in held:
        pin, out = f"PIN_{net}_{tag}", f"{net}_I_{tag}"
        lines.append(f"rin_{net.lower()}_{name} {'HIGH' if value else '0'} {pin} 1k")
        if state:
            lines.append(f"xin_{net.lower()}_{name} {pin} {out} VDDP_{tag} 0 tolrow_inbuf_{state}")
        else:
            lines.append(f"xin_{net.lower()}_{name} {pin} SBY_I_{tag} {out} VDDP_{tag} 0 tolrow_inbuf")

    wrow = " ".join(f"WROW{i}_I_{tag}" for i in reversed(range(4)))
    rrow = " ".join(f"RROW{i}_I_{tag}" for i in reversed(range(4)))
    lines += [f"xwdec_{name} {wrow} WEN_{tag} SBY_I_{tag}",
              f"+ {bus('SEL', reversed(ROWS), tag)}",
              f"+ {bus('WWL', reversed(ROWS), tag)} VDDP_{tag} 0 tolrow_rowdec",
              f"xrdec_{name} {rrow} RPH_I_{tag} SBY_I_{tag}",
              f"+ {bus('RSEL', reversed(ROWS), tag)}",
              f"+ {bus('RWL', reversed(ROWS), tag)} VDDP_{tag} 0 tolrow_rowdec"]
    lines += [f"xwpulse_{name} WPH_I_{tag} SBY_I_{tag} WEN_{tag} AST_{tag} VLW_{tag} VDDW_{tag} 0 tolrow_wpulse"]
    lines += [f"xwdrv{bit}_{name} WDATA{bit}_I_{tag} AST_{tag} SBY_I_{tag} VLW_{tag} WBLD{bit}_{tag} VDDP_{tag} 0 tolrow_wdrv"
              for bit in BITS]
    lines += [f"xsense{bit}_{name} PRE_B_I_{tag} SBY_I_{tag} RBL{bit}_{tag} SO{bit}_{tag} VDDP_{tag} 0 tolrow_rsense"
              for bit in BITS]
    lines += [f"cso{bit}_{name} SO{bit}_{tag} 0 2f" for bit in BITS]
    lines += ["* spines as in the macro",
              f"cwen_{name} WEN_{tag} 0 10f", f"cast_{name} AST_{tag} 0 6f", f"cvlw_{name} VLW_{tag} 0 6f",
              f"cpre_{name} PRE_B_I_{tag} 0 6f", f"csby_{name} SBY_I_{tag} 0 22f"]

    lines += ["", "* write bitline currents into the array"]
    lines += [f"vwbl{bit}_{name} WBLD{bit}_{tag} WBL{bit}_{tag} 0" for bit in BITS]

    lines += ["", f"x{name} {bus('WBL', BITS, tag)}", f"+ {bus('RBL', BITS, tag)}",
              f"+ {bus('WWL', ROWS, tag)}", f"+ {bus('RWL', ROWS, tag)}", f"+ {bus('SEL', ROWS, tag)}",
              f"+ SBY_{tag} VLW_{tag} VDDA_{tag} 0 tolrow_array"]

    lines += ["", "* data, set by the parameters of the pattern in hand, feet at VSS"]
    cells = []
    for row in ROWS:
        for bit in BITS:
            level = "pattern_even" if (row + bit) % 2 == 0 else "pattern_odd"
            node = f"x{name}.xrow{row}.xbit{bit}"
            cells += [f"v({node}.a)={{vdd*{level}}}", f"v({node}.b)={{vdd*(1-{level})}}"]
        cells += [f"v(x{name}.xrow{row}.vl1)=0", f"v(x{name}.xrow{row}.vl2)=0"]
    lines += [".ic " + " ".join(cells[start:start + 4]) for start in range(0, len(cells), 4)]
    return lines


def saved():
    name = NAME
    vectors = [f"i(vdda_{name})", f"i(vddp_{name})", f"i(vddw_{name})"] + [f"i(vwbl{bit}_{name})" for bit in BITS]
    vectors += [f"v(x{name}.xrow{row}.xbit{bit}.a)" for row, bit in CHECKED]
    vectors += [f"v(x{name}.xrow0.vl1)"]
    return [f"save {' '.join(vectors[start:start + 6])}" for start in range(0, len(vectors), 6)]


def measures(pattern):
    name, array = pattern[0], NAME
    terms = [f"-i(vdda_{array})"] + [f"i(vwbl{bit}_{array})" for bit in BITS]
    lines = [f"let current = {' + '.join(terms[:5])}"]
    lines += [f"let current = current + {' + '.join(terms[start:start + 6])}" for start in range(5, len(terms), 6)]

    wrong = []
    for row, bit in CHECKED:
        node = f"v(x{array}.xrow{row}.xbit{bit}.a)"
        wrong.append(f"({node} lt low)" if stored(pattern, row, bit) else f"({node} gt high)")
    lines += ["let wrong = 0"]
    lines += [f"let wrong = wrong + {' + '.join(wrong[start:start + 4])}" for start in range(0, len(wrong), 4)]

    lines += [f"let macro = -i(vdda_{array}) - i(vddp_{array}) - i(vddw_{array})", f"let pulse = -i(vddw_{array})"]
    lines += [f"let {figure} = -1" for figure in ("grounded", "grounded_early", "standby", "standby_early",
                                                  "feet", "lost", "whole", "whole_early", "pulse_end")]
    lines += ["meas tran grounded find current at=$&grounded_at",
              "meas tran grounded_early find current at=$&grounded_early_at",
              "meas tran standby find current at=$&standby_at",
              "meas tran standby_early find current at=$&standby_early_at",
              f"meas tran feet find v(x{array}.xrow0.vl1) at=$&standby_at",
              "meas tran lost find wrong at=$&standby_at",
              "meas tran whole find macro at=$&standby_at",
              "meas tran whole_early find macro at=$&standby_early_at",
              "meas tran pulse_end find pulse at=$&standby_at"]
    lines += [
        "let flat = abs(standby - standby_early) lt 0.02 * standby & abs(grounded - grounded_early) lt 0.02 * grounded",
        "let flat = flat & abs(whole - whole_early) lt 0.02 * whole",
        "let const.failed = const.failed + (lost ne 0) + (feet lt 0) + (grounded le 0) + (standby le 0) + (flat eq 0)",
        "let const.failed = const.failed + (whole le 0) + (pulse_end le 0)",
        f"let const.standby_macro_{name}_na = 1e9 * whole",
        f"let const.standby_macro_na = max(const.standby_macro_na, const.standby_macro_{name}_na)",
        "let const.standby_pulse_na = max(const.standby_pulse_na, 1e9 * pulse_end)",
        f"let const.standby_{name}_na = 1e9 * standby",
        f"let const.grounded_{name}_na = 1e9 * grounded",
        f"let const.ratio_{name} = standby / grounded",
        f"let const.feet_{name}_mv = 1000 * feet",
        f"let const.ratio = max(const.ratio, const.ratio_{name})",
        f"if const.standby_{name}_na gt const.standby_na",
        f"  let const.standby_na = const.standby_{name}_na",
        f"  let const.grounded_na = const.grounded_{name}_na",
        "end",
    ]
    return lines


def control():
    # results live in the constants plot, where they must exist before the first analysis
    results = ["failed", "ratio", "standby_na", "grounded_na", "standby_macro_na", "standby_pulse_na"]
    for name, _, _ in PATTERNS:
        results += [f"standby_{name}_na", f"grounded_{name}_na", f"ratio_{name}", f"feet_{name}_mv",
                    f"standby_macro_{name}_na"]
    lines = [".control"]
    lines += [f"let {result} = {-1 if result == 'ratio' else 0}" for result in results]
    lines += ["let high = 0.75 * supply", "let low = 0.25 * supply",
              f"let grounded_at = {SWITCH - 1e-9:g}", f"let grounded_early_at = {SWITCH / 2:g}",
              f"let standby_at = {STOP:g}", f"let standby_early_at = {(SWITCH + STOP) / 2:g}", ""]
    lines += saved()
    for number, pattern in enumerate(PATTERNS):
        name, even, odd = pattern
        lines += ["", f"* {name}"]
        if number:
            # alterparam and reset read the netlist again, with the initial conditions of this pattern
            lines += [f"alterparam pattern_even={even}", f"alterparam pattern_odd={odd}", "reset"]
        lines += [f"tran 1n {END:g} 0 {STOP / 200:g} uic"]
        lines += measures(pattern)
    lines += ["", "if const.failed eq 0"]
    for name, _, _ in PATTERNS:
        for figure in (f"standby_{name}_na", f"grounded_{name}_na", f"ratio_{name}", f"feet_{name}_mv",
                       f"standby_macro_{name}_na"):
            lines.append(f'  echo "{figure} = $&const.{figure}"')
    lines += ['  echo "standby_na = $&const.standby_na"', '  echo "grounded_na = $&const.grounded_na"',
              '  echo "ratio = $&const.ratio"', '  echo "standby_macro_na = $&const.standby_macro_na"',
              '  echo "standby_pulse_na = $&const.standby_pulse_na"', "else",
              '  echo "error: data lost, a current not positive or not settled"', "end", ".endc"]
    return lines


def deck():
    lines = [
        "* tolrow standby leakage of the 16 by 16 array against grounded feet, and of the whole macro",
        "* generated by benches/leak_deck.py",
        ".include $ROOT/spice/tolrow_row.spice",
        ".include $ROOT/spice/tolrow_array.spice",
        ".include $ROOT/spice/tolrow_macro.spice",
        "",
        "* The array figures count the current that the array (cells and foot controllers) draws at",
        "* VDD potential, its VDD pin plus the 16 write bitlines parked at VDD. The macro figure adds",
        "* the periphery supplies, which also feed those bitlines, so it is the sum of the three supplies.",
        "* The array holds each pattern in turn, in a run of its own: it starts with grounded feet, then",
        "* its SBY rises and the feet charge from VSS on the row leakage. The periphery stays in standby",
        "* throughout. Every current is read at the end of its interval, and each must have moved less",
        "* than 2 % over the second half of it.",
        "vhigh HIGH 0 {vdd}",
        "",
    ]
    first = PATTERNS[0]
    lines += [f"* one array, which holds each pattern in turn; the first is {first[0]}",
              f".param pattern_even={first[1]} pattern_odd={first[2]}"]
    lines += copy() + [""]
    lines += ["* leakage currents are far below the default gmin, and the trapezoidal rule rings on them;",
              "* at -40 C the array draws about 0.1 nA, so the default abstol of 1 pA leaves a few per cent",
              "* of noise on each supply current",
              ".option gmin=1e-15 method=gear abstol=1e-15",
              ".csparam supply={vdd}", ""]
    lines += control()
    lines += [".end"]
    return lines


if __name__ == "__main__":
    DECK.write_text("\n".join(deck()) + "\n")
