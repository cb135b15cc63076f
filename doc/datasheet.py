#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from sign-off runs, sweeps and the model."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_cold", "fs_cold", "sf_hot"]
CELL_WORDS = {"tolrow_bitcell": "bitcell", "tolrow_foot": "foot controller", "tolrow_row": "row"}
SUPPLIES = [1.5, 1.6, 1.7, 1.8, 1.95]
PLOT_SIZE = (6.4, 4.2)
PLOT_DPI = 100
PLOTS = ["timing.png", "access_supply.png", "margin_supply.png", "leak_temperature.png", "failure_supply.png"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


# reading

def read_values(path):
    """Records of a signoff values.csv: row, where, value, unit, netlist."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise InputError(f"{path}: not a values.csv (header {reader.fieldnames})")
        records = []
        for line, entry in enumerate(reader, start=2):
            if not entry["row"] or not entry["where"]:
                raise InputError(f"{path}:{line}: row or place missing")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}:{line}: value {entry['value']!r} is not a number")
            if not math.isfinite(value):
                raise InputError(f"{path}:{line}: value {entry['value']!r} is not finite")
            place = parse_where(entry["where"])
            records.append({"row": entry["row"], "where": entry["where"], "value": value,
                            "unit": entry["unit"] or "", **place})
    if not records:
        raise InputError(f"{path}: no figures")
    return records


def parse_where(text):
    """'ss_cold vdd=1.5, mean of 20 samples' into corner, conditions, statistic and sample."""
    head, _, tail = text.partition(",")
    words = head.split()
    if not words:
        raise InputError(f"place {text!r} names no corner")
    place = {"corner": words[0], "at": {}, "statistic": None, "sample": None}
    for word in words[1:]:
        if word == "sample":
            continue
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                place["at"][key] = float(value)
            except ValueError:
                raise InputError(f"place {text!r}: condition {word!r} is not a number")
        elif word.isdigit():
            place["sample"] = int(word)
        else:
            raise InputError(f"place {text!r}: unknown word {word!r}")
    tail = tail.strip()
    if tail:
        match = re.fullmatch(r"(mean|sigma) of (\d+) samples", tail)
        if not match:
            raise InputError(f"place {text!r}: unknown statistic {tail!r}")
        place["statistic"] = match.group(1)
        place["samples"] = int(match.group(2))
    return place


def read_report(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise InputError(f"{path}: no '{key}'")
    return report


def read_printed(path):
    """Figures that a deck prints as 'name = number', the last of each name."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(rf"([a-z][a-z0-9_]*) = ({NUMBER})\s*", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise InputError(f"{path}: no printed figures")
    return figures


def read_toml(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}")


def read_configuration(path):
    """The configuration, its locked limits and the cells simulated from their layout."""
    config = read_toml(path)
    if "include" not in config:
        raise InputError(f"{path}: includes no limits file")
    limits = read_toml(config["include"])
    library = config.get("library", {})
    if "layout" in library:
        drawn = list(library.get("cells", []))
    else:
        drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return {"path": path, "limits_path": config["include"], "specs": limits.get("spec", []),
            "own": config.get("spec", []), "goals": limits.get("goal", []),
            "corners": [c["name"] for c in limits.get("corner", [])], "drawn": drawn, "whole": "layout" in library}


def read_pending(path):
    pending = {}
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, text = line.rstrip("\n").partition(" ")
                pending[key] = text.strip()
    return pending


def read_model(path):
    """The model's figures, or None where the model has not been run."""
    if not os.path.exists(path):
        return None
    try:
        with open(path) as handle:
            model = json.load(handle)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})")
    supply_keys = {"corner", "vdd", "read_access_ns", "hold_mean_mv", "hold_sigma_mv", "write_mean_mv",
                   "write_sigma_mv", "p_cell_fail", "p_macro_fail"}
    corner_keys = {"vdd", "temp", "read_access_ns", "read_access_sim_ns", "read_error_pct", "hold_mean_mv",
                   "hold_sigma_mv", "write_mean_mv", "write_sigma_mv", "standby_na", "grounded_na"}
    if not isinstance(model.get("supply"), list) or not model["supply"]:
        raise InputError(f"{path}: no 'supply' records")
    if not isinstance(model.get("corners"), dict) or not model["corners"]:
        raise InputError(f"{path}: no 'corners' map")
    for index, record in enumerate(model["supply"]):
        missing = supply_keys - set(record)
        if missing:
            raise InputError(f"{path}: supply record {index} lacks {sorted(missing)}")
        for key in supply_keys - {"corner"}:
            if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
                raise InputError(f"{path}: supply record {index}: {key} is not a number")
    for corner, record in model["corners"].items():
        missing = corner_keys - set(record)
        if missing:
            raise InputError(f"{path}: corner {corner} lacks {sorted(missing)}")
        for key in corner_keys:
            if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
                raise InputError(f"{path}: corner {corner}: {key} is not a number")
    return model


def shown(path):
    """A run folder as the project names it, from build/ on where it lies in a checkout."""
    parts = os.path.normpath(path).split(os.sep)
    return "/".join(parts[parts.index("build"):]) if "build" in parts else path


def run_date(path):
    stamp = os.path.getmtime(path)
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


# picking

def worst(values, sense):
    """The worst of the values against a lower ('min') or upper ('max') limit."""
    if not values:
        raise InputError("no values to pick from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"unknown sense {sense!r}")


def sense_of(spec):
    if "max" in spec and "min" not in spec:
        return "max"
    if "min" in spec:
        return "min"
    return None


def figures_by_corner(records, row, sense=None):
    """One figure for each corner of a row; samples go to their worst."""
    grouped = {}
    for record in records:
        if record["row"] == row:
            grouped.setdefault(record["corner"], []).append(record["value"])
    picked = {}
    for corner, values in grouped.items():
        if len(values) > 1 and sense is None:
            raise InputError(f"row {row} has {len(values)} figures at {corner} and no limit to pick by")
        picked[corner] = worst(values, sense) if len(values) > 1 else values[0]
    return picked


def sweep_series(records, row, key="vdd"):
    """(condition, value) pairs of one row across a sweep, in order of the condition."""
    points = []
    for record in records:
        if record["row"] == row:
            if key not in record["at"]:
                raise InputError(f"row {row} at {record['where']!r} has no {key}")
            points.append((record["at"][key], record["value"]))
    if not points:
        raise InputError(f"no figures of row {row}")
    return sorted(points)


# formatting

def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa} x 10^{int(exponent)}"
    return text


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}{unit}")
    if not parts:
        return "none (recorded)"
    return " and ".join(parts)


def condition_text(spec):
    words = []
    at = spec.get("at", {})
    if "vdd" in at:
        words.append(f"{number(at['vdd'])} V")
    if "temp" in at:
        words.append(f"{number(at['temp'])} C")
    if spec.get("statistic"):
        words.append(f"{spec['statistic']} of {spec['samples']} samples")
    elif spec.get("samples"):
        words.append(f"lowest of {spec['samples']} samples")
    return ", ".join(words)


def source_text(spec, configuration):
    figure = spec["figure"]
    if figure.startswith("model."):
        return "model"
    if figure.split(".")[0] in ("seq", "seq_reset", "flow"):
        return "logic"
    if configuration["whole"]:
        return "extracted " + " and ".join(CELL_WORDS.get(c, c) for c in configuration["drawn"])
    if configuration["drawn"]:
        return "schematic, extracted " + " and ".join(CELL_WORDS.get(c, c) for c in configuration["drawn"])
    return "schematic"


def status_text(item, has_figures):
    if item is None:
        return "stretch, recorded"
    status = item["status"]
    if status == "pass":
        text = "met"
    elif status == "fail":
        text = "missed" if has_figures else "not built"
    elif status == "error":
        text = "not judged (signoff error)"
    else:
        text = status
    if item.get("pending"):
        text += ", pending"
    return text


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [str(cell) for cell in row]
        if any(cell == "" for cell in cells):
            raise InputError(f"blank cell in table row {cells}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# the specification table

def with_own_rows(configuration):
    """The locked rows, each followed by the project's own rows that read its figure at a further condition."""
    specs = []
    for spec in configuration["specs"]:
        specs.append(spec)
        specs += [own for own in configuration["own"] if own["figure"] == spec["figure"]]
    return specs


def spec_rows(configuration, records, report, run_name, tag):
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    rows = []
    for spec in with_own_rows(configuration):
        sense = sense_of(spec)
        picked = figures_by_corner(records, spec["name"], sense)
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        corners = spec.get("corners", configuration["corners"])
        cells = []
        for corner in configuration["corners"]:
            if corner in picked:
                cells.append(number(picked[corner]) + unit)
            elif corner in corners and picked:
                raise InputError(f"{run_name}: row {spec['name']} has no figure at {corner}")
            elif corner in corners:
                cells.append("no figure")
            else:
                cells.append("n/a")
        condition = condition_text(spec)
        name = f"`{spec['name']}`" + (f" ({condition})" if condition else "")
        if spec.get("stretch"):
            name += ", stretch"
        source = source_text(spec, configuration) if picked else "not run"
        rows.append([name, limit_text(spec), *cells, source, tag,
                     status_text(items.get(spec["name"]) if not spec.get("stretch") else None, bool(picked))])
    return rows


def goal_rows(configuration, report):
    items = {item["name"]: item for item in report["checks"].get("goals", {}).get("items", [])}
    rows = []
    for goal in configuration["goals"]:
        name = goal["figure"]
        if name not in report["figures"]:
            raise InputError(f"report has no figure for goal {name}")
        value = report["figures"][name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"goal {name}: figure {value!r} is not a number")
        rows.append([f"`{name}`", goal["value"].replace("spec.", ""), limit_text(goal) + " mV",
                     number(value) + " mV", status_text(items.get(name), True)])
    return rows


# sweeps

def sweep_folder(root, name):
    """The values of one sweep run, None where the sweep was not run."""
    folder = os.path.join(root, name)
    if not os.path.isdir(folder):
        return None
    path = os.path.join(folder, "spec", "values.csv")
    return {"name": name, "folder": folder, "records": read_values(path), "date": run_date(path)}


def supply_points(sweep, bench, corner, key):
    """(supply, figure or None, error lines) of each supply of a sweep, from the runs' own logs."""
    points = []
    for vdd in SUPPLIES:
        path = os.path.join(sweep["folder"], "spec", bench, f"{corner}_vdd_{number(vdd)}", "run.log")
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such file")
        with open(path, errors="replace") as handle:
            errors = [line.strip() for line in handle if line.startswith("error:")]
        if errors:
            points.append((vdd, None, errors))
            continue
        figures = read_printed(path)
        if key not in figures:
            raise InputError(f"{path}: no {key} and no error")
        points.append((vdd, figures[key], []))
    return points


def margin_points(sweep, bench, corner):
    records = [record for record in sweep["records"] if record["corner"] == corner]
    means = dict(sweep_series(records, f"{bench}_mean_{corner}"))
    sigmas = dict(sweep_series(records, f"{bench}_sigma_{corner}"))
    if set(means) != set(sigmas):
        raise InputError(f"{sweep['folder']}: means at {sorted(means)} but sigmas at {sorted(sigmas)}")
    return [(vdd, means[vdd], sigmas[vdd]) for vdd in sorted(means)]


def leak_run(root, temp):
    folder = os.path.join(root, f"leak-ff_cold-{temp}")
    if not os.path.isdir(folder):
        return None
    leak = os.path.join(folder, "spec", "leak")
    runs = sorted(os.listdir(leak)) if os.path.isdir(leak) else []
    if len(runs) != 1:
        raise InputError(f"{folder}: expected one leak run, found {runs}")
    path = os.path.join(folder, "spec", "leak", runs[0], "run.log")
    figures = read_printed(path)
    needed = ["standby_na", "grounded_na", "ratio", "standby_macro_na"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise InputError(f"{path}: no {missing}")
    return {"temp": temp, "folder": folder, "figures": figures, "date": run_date(path)}


def supply_runs(root, corner):
    """Write margin at each supply of make wmargin-supply, or None where it was not run."""
    points = []
    for vdd in ("1.7", "1.8", "1.95"):
        folder = os.path.join(root, f"{corner}-{vdd}")
        if not os.path.isdir(folder):
            return None
        records = read_values(os.path.join(folder, "spec", "values.csv"))
        mean = sweep_series(records, f"wmargin_mean_{corner}")
        sigma = sweep_series(records, f"wmargin_sigma_{corner}")
        points.append((mean[0][0], mean[0][1], sigma[0][1]))
    return points


# plots

def plot_timing(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 5.0), dpi=PLOT_DPI)
    start, end = -3.0, 31.0
    level = 0.7

    def wave(row, edges, first=0):
        times, values, state = [start], [first], first
        for time in edges:
            times += [time, time]
            values += [state, 1 - state]
            state = 1 - state
        times.append(end)
        values.append(state)
        axes.plot(times, [row + level * v for v in values], color="black", linewidth=1)

    def bus(row, spans):
        for left, right, label in spans:
            slant = 0.25
            xs = [left, left + slant, right - slant, right, right - slant, left + slant, left]
            ys = [row + level / 2, row + level, row + level, row + level / 2, row, row, row + level / 2]
            axes.plot(xs, ys, color="black", linewidth=1)
            axes.text((left + right) / 2, row + level / 2, label, ha="center", va="center", fontsize=7)

    signals = ["CLK", "WE, WA", "RE, RA", "WPH", "WEN", "AST", "WWL", "PRE_B", "RPH", "RWL", "SO", "RD", "COLL"]
    rows = {name: len(signals) - index for index, name in enumerate(signals)}

    # two commands, then idle: a write and a read of other rows, then a collision
    wave(rows["CLK"], [0, 5, 10, 15, 20, 25, 30])
    bus(rows["WE, WA"], [(-2, 8, "write 3"), (8, 18, "write 5"), (18, end, "idle")])
    bus(rows["RE, RA"], [(-2, 8, "read 5"), (8, 18, "read 5"), (18, end, "idle")])
    wave(rows["WPH"], [0, 5, 10, 15])
    wave(rows["WEN"], [1.3, 5.0, 11.3, 15.0])
    wave(rows["AST"], [1.3, 3.0, 11.3, 13.0])
    wave(rows["WWL"], [1.5, 5.2, 11.5, 15.2])
    wave(rows["PRE_B"], [0, 5, 10, 15, 20, 25, 30], first=1)
    wave(rows["RPH"], [5, 10])
    wave(rows["RWL"], [5.2, 10.0])
    wave(rows["SO"], [5.7, 10.6], first=1)
    bus(rows["RD"], [(start, 10.2, "last word"), (10.2, 20.2, "row 5"), (20.2, end, "row 5, kept")])
    wave(rows["COLL"], [20.2, 30.2])

    for edge in (0, 10, 20, 30):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    axes.annotate("", xy=(5.2, rows["WWL"] - 0.15), xytext=(10, rows["WWL"] - 0.15),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
    axes.text(7.6, rows["WWL"] - 0.45, "1 ns or more", ha="center", fontsize=6)
    axes.text(15, rows["RWL"] + 0.2, "no RWL: collision", ha="center", fontsize=6)
    axes.set_yticks([rows[name] + level / 2 for name in signals], signals, fontsize=7)
    axes.set_xticks([0, 5, 10, 15, 20, 25, 30])
    axes.tick_params(axis="x", labelsize=7)
    axes.set_xlim(start, end)
    axes.set_xlabel("time from the first rising edge (ns)", fontsize=8)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_lines(path, panels):
    """panels: list of (title, x label, y label, [(label, xs, ys, style)], log)"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes_list = plt.subplots(1, len(panels), figsize=PLOT_SIZE, dpi=PLOT_DPI, squeeze=False)
    for axes, (title, xlabel, ylabel, series, log) in zip(axes_list[0], panels):
        for label, xs, ys, style in series:
            axes.plot(xs, ys, style, label=label, markersize=4, linewidth=1)
        if log:
            axes.set_yscale("log")
        elif all(y >= 0 for _, _, ys, _ in series for y in ys):
            axes.set_ylim(bottom=0)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel(xlabel, fontsize=8)
        axes.set_ylabel(ylabel, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# the document

PINS = [
    ("CLK", "in", "1", "clock, 100 MHz; commands are registered at the rising edge"),
    ("RST_N", "in", "1", "asynchronous reset, low active; the macro resets into standby"),
    ("STBY", "in", "1", "standby request"),
    ("WE", "in", "1", "write command"),
    ("WA", "in", "4", "write row"),
    ("WD", "in", "16", "write word"),
    ("RE", "in", "1", "read command"),
    ("RA", "in", "4", "read row"),
    ("RD", "out", "16", "read data, registered at the edge that ends the read"),
    ("COLL", "out", "1", "the read of the previous cycle addressed the row being written and was not served"),
    ("READY", "out", "1", "commands are served; low during reset and standby"),
    ("VDD", "supply", "1", "1.6 V to 1.95 V"),
    ("VSS", "supply", "1", "ground"),
]

INNER = [
    ("WROW, WDATA", "4, 16", "registered write row and word, into the write decoder and drivers"),
    ("WPH", "1", "phase A of a write cycle, glitch free (CLK with an enable latched while CLK is low)"),
    ("WEN, AST", "1, 1", "self-timed write wordline enable and assist window, from tolrow_wpulse"),
    ("VLW", "1", "assist rail: the written row's VL1 and the 0 bitlines during AST"),
    ("SEL, WWL", "16, 16", "write row select (sets VL1) and write wordlines"),
    ("RROW, RPH", "4, 1", "registered read row and phase B of a served read"),
    ("RWL", "16", "read wordlines"),
    ("PRE_B", "1", "read bitline precharge, low active, low in phase A and in standby"),
    ("SBY", "1", "standby: feet joined on their diode, WBL parked at VDD, RBL at VSS"),
    ("SO", "16", "sense outputs, captured into RD"),
]


def write_datasheet(args):
    signoff = read_configuration("signoff/tolrow.toml")
    row = read_configuration("signoff/tolrow_row.toml")
    pending = read_pending("signoff/pending")
    report = read_report(os.path.join(args.signoff_run, "report.json"))
    records = read_values(os.path.join(args.signoff_run, "spec", "values.csv"))
    row_report = read_report(os.path.join(args.row_run, "report.json"))
    row_records = read_values(os.path.join(args.row_run, "spec", "values.csv"))
    model = read_model(args.model)
    os.makedirs(args.plots, exist_ok=True)
    for name in PLOTS:
        if os.path.exists(os.path.join(args.plots, name)):
            os.remove(os.path.join(args.plots, name))
    run = f"{args.run_label} ({shown(args.signoff_run)})"
    row_run = f"{args.row_label} ({shown(args.row_run)})"
    if not os.path.isfile(os.path.join(os.path.dirname(args.out), "tolrow_row.png")):
        raise InputError("no doc/tolrow_row.png; make picture draws it")
    extracted = source_text({"figure": "read.t_access_ns"}, signoff)
    plots = os.path.relpath(args.plots, os.path.dirname(args.out))

    def figure(name):
        values = report["figures"]
        key = f"spec.{name}"
        if key not in values:
            raise InputError(f"{args.signoff_run}/report.json: no figure {key}")
        if not isinstance(values[key], (int, float)) or not math.isfinite(values[key]):
            raise InputError(f"{args.signoff_run}/report.json: figure {key} is {values[key]!r}")
        return values[key]

    text = []
    add = text.append
    add("<!-- generated by doc/datasheet.py (make datasheet); edit the generator, not this file -->")
    add("# Tolrow datasheet\n")
    add("Tolrow is a 16-word by 16-bit dual-port SRAM macro for SKY130 with one write port and one read port, "
        "both served in every 100 MHz cycle on different rows, for supplies of 1.6 V to 1.95 V and "
        "temperatures of -40 C to 85 C. A word is one row of sixteen 7T cells, the cell of the report "
        "\"Dual-Port Static Random Access Memory\" (section 1.2). Each row has its own feet: VL1 under node A "
        "rises onto the VLW rail at the start of a write so that a 1 can be written through the single write "
        "access device, and in standby VL1 and VL2 are joined on a diode-connected NMOS to cut the array "
        "leakage. A SystemVerilog sequencer (tolrow_seq) turns the port commands into the precharge, "
        "wordline and foot phases.\n")
    add("The published cell also boosts its read, with the read foot below ground and the B-side load above "
        "the supply. SKY130 cannot carry either rail (the first forward-biases a junction and the second "
        "overstresses 1.8 V oxide), so Tolrow drops both. The read time this costs is given under Read boost.\n")

    add("## Pins\n")
    add(markdown_table(["Pin", "Direction", "Width", "Function"], PINS))
    add("\nThe sequencer drives the transistor macro (tolrow_macro) through the following signals, each "
        "entering through a buffer of the macro on VDD.\n")
    add(markdown_table(["Signal", "Width", "Function"], INNER))
    add("\nRD is node A, so a discharged read bitline (B high) reads as 0.\n")

    add("## Timing\n")
    plot_timing(os.path.join(args.plots, "timing.png"))
    add(f"![Timing of a write and a read in one cycle, then a collision]({plots}/timing.png)\n")
    add("Commands are registered at the rising edge of CLK. Phase A is the high half of the cycle and "
        "phase B the low half, 5 ns each. In phase A the read bitlines are precharged (PRE_B low) and the "
        "write drivers put the new word on the write bitlines, and in a write cycle WPH is high. "
        "tolrow_wpulse raises WEN and the assist window AST once a replica of the slowest predecode path "
        "and a dummy write column have settled. WWL of the written row follows WEN, and it must be below "
        "10 % at least 1 ns before the next rising edge. In phase B of a cycle that serves a read, RPH raises "
        "RWL of the read row until the next rising edge, which captures SO into RD. The diagram is "
        "drawn from these rules and is not to scale within a phase. The measured delays are in the table of "
        "the specification below.\n")
    add("A read of the row written in the same cycle is not served. Its RWL stays low, RD keeps its last "
        "value and COLL is high with that result, as in the second cycle of the diagram.\n")

    add("## Operating modes\n")
    add(markdown_table(["Mode", "VL1", "VL2", "Bitlines"], [
        ["Hold and read", "VSS", "VSS", "WBL hold the last word, RBL precharged in phase A"],
        ["Write, assist window (AST)", "VLW rail", "VSS", "a 1 at VDD, a 0 at VLW"],
        ["Write, rest of the pulse", "VSS (through VLW)", "VSS", "a 1 at VDD, a 0 at VSS"],
        ["Standby", "joined to VL2, diode to VSS", "joined to VL1", "WBL at VDD, RBL at VSS"],
    ]))
    add("\nIn a write the row select SEL switches VL1 onto VLW one stage ahead of the wordline, break before "
        "make. After the assist window VLW returns to VSS and takes VL1 and the 0 bitlines with it while WWL "
        "is still high, so a written 0 reaches 10 % of the supply.\n")
    add("When STBY is first seen high, the command registered at that edge is still served and READY falls. "
        "SBY rises one edge later, when no wordline can be high, and the feet rise on the row leakage to the "
        "level of the diode. When STBY is seen low, SBY falls and READY rises at that same edge, so the "
        "command registered at the next edge is served. The ground switches close at once and the read "
        "bitlines are precharged in the next phase A. Commands registered while READY is low are ignored, "
        "and reset leaves the macro in standby.\n")

    add("## Specification\n")
    add(f"Every row of the locked limits of signoff/tolrow.toml and signoff/tolrow_row.toml is given with its "
        f"figure at each corner, and below it each row of the project's own that holds the same figure at a "
        f"further point of the specification's ranges. The figures of the rows marked tolrow come from {run}, "
        f"and those marked tolrow_row from {row_run}. "
        f"The benches of signoff/tolrow.toml simulate the bitcell and the foot controller from their "
        f"extracted layout and every other block from its schematic (\"{extracted}\"). "
        f"A row is taken at the supply and temperature of each corner unless its name gives others. "
        f"Where a row takes samples, the figure is the lowest sample at that corner. n/a marks a corner at "
        f"which the specification states no row.\n")
    header = ["Row", "Limit", *signoff["corners"], "Source", "Run", "Status"]
    body = spec_rows(signoff, records, report, args.signoff_run, "tolrow")
    body += spec_rows(row, row_records, row_report, args.row_run, "tolrow_row")
    add(markdown_table(header, body))
    add("\nThe margins are judged at mean minus 4 sigma through the goals below, from the mean and sigma rows "
        f"of the same run ({extracted}).\n")
    add(markdown_table(["Goal", "Value", "Limit", "Figure", "Status"], goal_rows(signoff, report)))
    for check in ("drc", "lvs", "pex"):
        for item in row_report["checks"].get(check, {}).get("items", []):
            if item["status"] != "pass":
                raise InputError(f"{args.row_run}: {check} {item['name']} is {item['status']}")
    drc = row_report["checks"]["drc"]["items"][0]["text"]
    lvs = row_report["checks"]["lvs"]["items"][0]["text"]
    add(f"\nThe drawn row passes DRC ({drc}) and LVS ({lvs}) in {row_run}.\n")
    open_rows = [(key, text_) for key, text_ in pending.items() if key.startswith(("tolrow:", "tolrow_row:"))]
    add("Rows that are not met are listed in signoff/pending with their causes:\n")
    for key, reason in open_rows:
        add(f"- `{key.split(':')[-1]}`: {reason}")
    add("")

    write_supply(args, add, figure, run)

    sections = write_sweeps(args, add, plots)
    sections += write_standby(args, add, figure, run, plots)
    sections += write_boost(args, add)
    write_model(args, add, model, plots)

    add("## Layout\n")
    add("![tolrow_row, bit 0 on the left, the foot controller on the right](tolrow_row.png)\n")
    add("The drawn row is sixteen bitcells and their foot controller, 78.2 um by 5.5 um, drawn in Magic under "
        "the kit's ordinary logic rules. The picture is rendered from the GDS by `make picture`.\n")

    add("## Runs\n")
    add(f"- Sign-off figures: {run}, report of {run_date(os.path.join(args.signoff_run, 'report.json'))}, "
        f"verdict {report['verdict']}.")
    add(f"- Drawn row: {row_run}, report of {run_date(os.path.join(args.row_run, 'report.json'))}, "
        f"verdict {row_report['verdict']}.")
    for line in sections:
        add(f"- {line}")
    add("")

    with open(args.out, "w") as handle:
        handle.write("\n".join(text))


# make wmargin-supply at 50 samples, as recorded in doc/notes/write-inequality.md: supply, mean, sigma,
# mean - 4 sigma, in V and mV
SUPPLY_NOTE = {
    "ss_cold": [(1.7, 147.5, 11.7, 100.6), (1.8, 235.0, 11.5, 188.9), (1.95, 360.8, 11.3, 315.6)],
    "fs_cold": [(1.7, 127.4, 11.8, 80.1), (1.8, 214.2, 11.7, 167.5), (1.95, 341.5, 11.5, 295.7)],
}


def write_supply(args, add, figure, run):
    add("## Write margin against supply\n")
    add("The write margin rows miss at ss_cold and fs_cold at 1.6 V, because a 1 reaches node A only through "
        "M13 and the cell flips in a race with the wordline pulse. The margin recovers with the supply.\n")
    table = []
    lowest = {}
    for corner in ("ss_cold", "fs_cold"):
        mean, sigma = figure(f"wmargin_mean_{corner}"), figure(f"wmargin_sigma_{corner}")
        points = [(1.6, mean, sigma, mean - 4 * sigma, run)]
        measured = supply_runs(args.supply_runs, corner)
        if measured is None:
            points += [(*entry, "`make wmargin-supply`, doc/notes/write-inequality.md")
                       for entry in SUPPLY_NOTE[corner]]
        else:
            points += [(vdd, m, s, m - 4 * s, f"`make wmargin-supply`, {args.supply_runs}/{corner}-{number(vdd)}")
                       for vdd, m, s in measured]
        for vdd, m, s, low, source in points:
            table.append([corner, f"{number(vdd)} V", f"{m:.1f} mV", f"{s:.1f} mV", f"{low:.1f} mV", source])
        passing = [vdd for vdd, _, _, low, _ in points if low >= 100]
        lowest[corner] = f"{number(min(passing))} V" if passing else "above 1.95 V"
    add(markdown_table(["Corner", "Supply", "Mean", "Sigma", "Mean - 4 sigma", "Run"], table))
    add(f"\nThe lowest supply of those run at which the write margin reaches 100 mV at mean minus 4 sigma is "
        f"{lowest['ss_cold']} at ss_cold and {lowest['fs_cold']} at fs_cold, with 50 samples a point "
        "(schematic, extracted bitcell and foot controller).\n")


def write_sweeps(args, add, plots):
    lines = []
    add("## Access and write time against supply\n")
    access = {name: sweep_folder(args.sweeps, name)
              for name in ("read-tt", "read-ss_cold", "write-tt", "write-ss_cold")}
    done = {name: sweep for name, sweep in access.items() if sweep}
    if done:
        results = {}
        for name, sweep in done.items():
            bench, corner = name.split("-", 1)
            key = "t_access_ns" if bench == "read" else "t_write_ns"
            results[name] = supply_points(sweep, bench, corner, key)
        panels = []
        for bench, title in (("read", "read access, RWL to SO"), ("write", "write, WWL to 90 % or 10 %")):
            series = []
            for corner, style in (("tt", "o-"), ("ss_cold", "s--")):
                points = [(vdd, value) for vdd, value, _ in results.get(f"{bench}-{corner}", []) if value is not None]
                if points:
                    series.append((corner, [p[0] for p in points], [p[1] for p in points], style))
            series.append(("limit", [SUPPLIES[0], SUPPLIES[-1]], [2.5, 2.5], "k:"))
            panels.append((title, "supply (V)", "time (ns)", series, False))
        plot_lines(os.path.join(args.plots, "access_supply.png"), panels)
        add(f"![Read access and write time against supply]({plots}/access_supply.png)\n")
        rows = []
        failures = []
        for name, points in results.items():
            bench, corner = name.split("-", 1)
            cells = []
            for vdd, value, errors in points:
                if value is None:
                    cells.append("failed")
                    first = errors[0].removeprefix("error:").strip()
                    failures.append(f"The {bench} bench failed at {corner}, {number(vdd)} V. Its log reports "
                                    f"{len(errors)} errors, the first being \"{first}\".")
                else:
                    cells.append(number(value) + " ns")
            rows.append([corner, bench, *cells])
            lines.append(f"{name}: `make sweep-access`, {shown(done[name]['folder'])}, run of {done[name]['date']}")
        add(markdown_table(["Corner", "Bench", *(f"{number(v)} V" for v in SUPPLIES)], rows))
        if failures:
            add("\n" + " ".join(failures) + " The specification's supply range starts at 1.6 V.")
        reach = []
        for name, points in results.items():
            within = [vdd for vdd, value, _ in points if value is not None and value <= 2.5]
            lowest = next((v for v in within if all(value is not None and value <= 2.5
                                                      for vdd, value, _ in points if vdd >= v)), None)
            reach.append(f"{name.replace('-', ' at ')} from {number(lowest)} V" if lowest
                         else f"{name.replace('-', ' at ')} at none of the supplies")
        add("\nThe time stays within 2.5 ns for " + ", ".join(reach) + ".")
    missing = [name for name, sweep in access.items() if sweep is None]
    if missing:
        add(f"\n`make sweep-access` has not been run for {', '.join(missing)}.")
    add("\nEach point is one run of the read or write bench at that supply and the corner's process and "
        "temperature (schematic, extracted bitcell and foot controller). ss_cold is the slowest corner of both "
        "benches.\n")

    add("## Hold and write margin against supply\n")
    margins = {name: sweep_folder(args.sweeps, name)
               for name in ("hold-tt", "hold-ss_cold", "wmargin-tt", "wmargin-ss_cold")}
    done = {name: sweep for name, sweep in margins.items() if sweep}
    if done:
        panels = []
        table = []
        for bench, title in (("hold", "hold margin"), ("wmargin", "write margin")):
            series = []
            for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:red")):
                sweep = done.get(f"{bench}-{corner}")
                if not sweep:
                    continue
                points = margin_points(sweep, bench, corner)
                xs = [p[0] for p in points]
                series.append((f"{corner} mean", xs, [p[1] for p in points], "o-"))
                series.append((f"{corner} mean - 4 sigma", xs, [p[1] - 4 * p[2] for p in points], "s--"))
                found = {vdd: (mean, sigma) for vdd, mean, sigma in points}
                if sorted(found) != SUPPLIES:
                    raise InputError(f"{sweep['folder']}: supplies {sorted(found)}, expected {SUPPLIES}")
                table.append([f"{bench}, {corner}", *(f"{found[v][0]:.1f} / {found[v][1]:.1f} / "
                                                      f"{found[v][0] - 4 * found[v][1]:.1f}" for v in SUPPLIES)])
                lines.append(f"{bench}-{corner}: `make sweep-margins`, {shown(sweep['folder'])}, run of {sweep['date']}")
            limit = 60 if bench == "hold" else 100
            series.append(("limit at 1.6 V", [1.5, 1.95], [limit, limit], "k:"))
            panels.append((title, "supply (V)", "margin (mV)", series, False))
        plot_lines(os.path.join(args.plots, "margin_supply.png"), panels)
        add(f"![Hold and write margin against supply]({plots}/margin_supply.png)\n")
        add(markdown_table(["Bench, corner", *(f"{number(v)} V" for v in SUPPLIES)], table))
        samples = {r.get("samples") for s in done.values() for r in s["records"] if r.get("samples")}
        add(f"\nEach cell gives the mean, the sigma and the mean minus 4 sigma in mV, from "
            f"{', '.join(str(s) for s in sorted(samples))} mismatch samples with fixed seeds (schematic, extracted "
            "bitcell and foot controller), fewer than the 50 of the sign-off rows.\n")
    missing = [name for name, sweep in margins.items() if sweep is None]
    if missing:
        add(f"`make sweep-margins` has not been run for {', '.join(missing)}.\n")
    return lines


def write_standby(args, add, figure, run, plots):
    add("## Standby current\n")
    add(markdown_table(["Figure", "Value", "Limit", "Condition"], [
        ["Array in standby (`standby_leakage_30na`, stretch)", number(figure("standby_leakage_30na")) + " nA",
         "at most 30 nA", "ff_cold, 85 C, 1.8 V"],
        ["Whole macro in standby (`standby_macro`)", number(figure("standby_macro")) + " nA", "at most 200 nA",
         "ff_cold, 85 C, 1.95 V"],
        ["Array standby over grounded feet (`standby_leakage_ratio`)", number(figure("standby_leakage_ratio")),
         "at most 0.5", "ff_cold, 85 C, 1.95 V, worst pattern"],
    ]))
    add(f"\nThese come from {run} with the extracted bitcell and foot controller. The whole macro counts the "
        "array, the foot controllers, the column periphery, the pulse generator, the row decoders and the "
        "input buffers.\n")
    folder = os.path.join(args.signoff_run, "spec", "leak")
    runs = sorted(d for d in os.listdir(folder) if "vdd" not in d) if os.path.isdir(folder) else []
    if len(runs) != 1:
        raise InputError(f"{folder}: expected one leak run at 1.95 V, found {runs}")
    printed = read_printed(os.path.join(folder, runs[0], "run.log"))
    patterns = []
    for pattern, words in (("ones", "all ones"), ("zeros", "all zeros"), ("checker", "checkerboard")):
        keys = [f"standby_{pattern}_na", f"grounded_{pattern}_na", f"ratio_{pattern}", f"feet_{pattern}_mv",
                f"standby_macro_{pattern}_na"]
        missing = [key for key in keys if key not in printed]
        if missing:
            raise InputError(f"{folder}/{runs[0]}/run.log: no {missing}")
        patterns.append([words, *(number(printed[keys[0]]) + " nA", number(printed[keys[1]]) + " nA",
                                  number(printed[keys[2]]), number(printed[keys[3]]) + " mV",
                                  number(printed[keys[4]]) + " nA")])
    add(markdown_table(["Pattern", "Array, standby", "Array, grounded feet", "Ratio", "Feet", "Whole macro"],
                       patterns))
    add("\nThe patterns are those of the leak bench at ff_cold, 85 C and 1.95 V in the same run. With every "
        f"cell holding a 1 the feet rise only to {number(printed['feet_ones_mv'])} mV and the ratio is "
        f"{number(printed['ratio_ones'])}. doc/notes/all-ones-leakage.md gives what is known of the cause.\n")
    temps = [leak_run(args.sweeps, temp) for temp in (-40, 27, 85)]
    done = [entry for entry in temps if entry]
    lines = [f"leak at {e['temp']} C: `make sweep-leak`, {shown(e['folder'])}, run of {e['date']}" for e in done]
    if done:
        xs = [entry["temp"] for entry in done]
        plot_lines(os.path.join(args.plots, "leak_temperature.png"), [(
            "standby current, ff, 1.95 V", "temperature (C)", "current (nA)", [
                ("array, feet raised", xs, [e["figures"]["standby_na"] for e in done], "o-"),
                ("array, feet grounded", xs, [e["figures"]["grounded_na"] for e in done], "s--"),
                ("whole macro", xs, [e["figures"]["standby_macro_na"] for e in done], "^-"),
            ], True)])
        add(f"![Standby current against temperature]({plots}/leak_temperature.png)\n")
        add(markdown_table(["Temperature", "Array, standby", "Array, grounded feet", "Ratio", "Whole macro", "Run"], [
            [f"{entry['temp']} C", number(entry["figures"]["standby_na"]) + " nA",
             number(entry["figures"]["grounded_na"]) + " nA", number(entry["figures"]["ratio"]),
             number(entry["figures"]["standby_macro_na"]) + " nA",
             f"`make sweep-leak`, {shown(entry['folder'])}, {entry['date']}"] for entry in done]))
        add("\nAt each temperature the array currents are those of the pattern with the highest standby "
            "current, and the ratio and the whole macro are the highest of the three patterns (ff, 1.95 V, "
            "schematic, extracted bitcell and foot controller).\n")
    missing = [str(t) for t, entry in zip((-40, 27, 85), temps) if entry is None]
    if missing:
        add(f"`make sweep-leak` has not been run at {', '.join(missing)} C.\n")
    return lines


def write_boost(args, add):
    add("## Read boost\n")
    rows = []
    lines = []
    for corner in ("tt", "ss_cold"):
        sweep = sweep_folder(args.sweeps, f"boost-{corner}")
        if sweep is None:
            continue
        series = dict(sweep_series(sweep["records"], "boost_read_access", key="boost"))
        if set(series) != {0.0, 1.0}:
            raise InputError(f"{sweep['folder']}: boost runs {sorted(series)}, expected 0 and 1")
        without, boosted = series[0.0], series[1.0]
        folder = os.path.join(sweep["folder"], "spec", "read_boost")
        runs = [d for d in os.listdir(folder) if d.endswith("boost_1.0")] if os.path.isdir(folder) else []
        if len(runs) != 1:
            raise InputError(f"{folder}: expected one run with the boost, found {runs}")
        printed = read_printed(os.path.join(folder, runs[0], "run.log"))
        if "rbl_one_min_pct" not in printed:
            raise InputError(f"{folder}/{runs[0]}/run.log: no rbl_one_min_pct")
        rows.append([corner, number(without) + " ns", number(boosted) + " ns", number(without - boosted) + " ns",
                     f"{100 * (without - boosted) / without:.0f} %", f"{printed['rbl_one_min_pct']:.0f} %",
                     f"`make read-boost`, {shown(sweep['folder'])}, {sweep['date']}"])
        lines.append(f"boost-{corner}: `make read-boost`, {shown(sweep['folder'])}, run of {sweep['date']}")
    add("benches/read_boost.sp is the read bench with the published boost on the two cells that are read. "
        "Their read stack returns to its own foot, which follows the read wordline down to -0.6 V, and the "
        "load of node B (P12) sits on a rail 0.3 V above the supply once the row is selected. These are the "
        "levels of the read deck of the report \"Dual-Port Static Random Access Memory\" (section 1.3, "
        "-0.6 V and 2.1 V at 1.8 V). The two rails are ideal sources, and the two cells use the schematic "
        "sizes of the bitcell, while the other cells and the foot controller are extracted as in the read bench. The deck is a measurement only, because SKY130 can carry neither rail, and "
        "it runs from benches/boost.toml, which no sign-off run reads. Each corner runs the same deck "
        "without the boost (boost = 0) beside it, so the difference is the read time that dropping the "
        "boost costs.\n")
    add("M12 stays on the row's VL2. A first form of the deck put M12 on the boosted foot as well, as the "
        "published cell does, and at tt the cell that reads a 0 flipped (node B at -0.58 V), because its "
        "wide M12 turns on from the lowered source and outruns the weak P12. With the read foot alone at -0.6 V, M15 of the cell that reads a 1 also conducts (its gate "
        "is at VSS), so its bitline sags during the read, to the share of the supply given below. Its sense "
        "output holds.\n")
    if rows:
        add(markdown_table(["Corner", "Without boost", "With boost", "Cost", "Cost, share",
                            "Read-1 bitline, lowest with boost", "Run"], rows))
        add("")
    else:
        add("`make read-boost` has not been run.\n")
    return lines


def write_model(args, add, model, plots):
    add("## Bit failures against supply\n")
    if model is None:
        add(f"The Python model has not been run ({args.model} is absent), so no bit-failure estimate is "
            "given here.\n")
        return
    corners = sorted({record["corner"] for record in model["supply"]})
    series = []
    for corner in corners:
        points = sorted((r["vdd"], r["p_cell_fail"], r["p_macro_fail"]) for r in model["supply"]
                        if r["corner"] == corner)
        series.append((f"{corner}, cell", [p[0] for p in points], [max(p[1], 1e-30) for p in points], "o-"))
        series.append((f"{corner}, macro", [p[0] for p in points], [max(p[2], 1e-30) for p in points], "s--"))
    plot_lines(os.path.join(args.plots, "failure_supply.png"),
               [("bit-failure estimate, model", "supply (V)", "probability", series, True)])
    add(f"![Bit-failure estimate against supply, from the model]({plots}/failure_supply.png)\n")
    add(f"These figures come from the model ({args.model}, run of {run_date(args.model)}), not from a "
        "simulation. They are the model's estimates of the probability that one cell fails and that the "
        "macro of 256 cells holds a failing cell.\n")
    rows = []
    for name, record in sorted(model["corners"].items()):
        rows.append([name, f"{number(record['vdd'])} V, {number(record['temp'])} C",
                     number(record["read_access_ns"]) + " ns", number(record["read_access_sim_ns"]) + " ns",
                     f"{record['read_error_pct']:.1f} %",
                     f"{record['hold_mean_mv']:.0f} mV ({record['hold_sigma_mv']:.1f} mV)",
                     f"{record['write_mean_mv']:.0f} mV ({record['write_sigma_mv']:.1f} mV)",
                     number(record["standby_na"]) + " nA"])
    add(markdown_table(["Corner", "Condition", "Read access, model", "Read access, read bench", "Error",
                        "Hold margin at 1.6 V, mean (sigma)", "Write margin at 1.6 V, mean (sigma)",
                        "Array standby, checkerboard"], rows))
    add("")
    lowest = []
    for corner in corners:
        passing = [r["vdd"] for r in model["supply"] if r["corner"] == corner
                   and r["write_mean_mv"] - 4 * r["write_sigma_mv"] >= 100]
        lowest.append(f"{corner} {number(min(passing))} V" if passing else f"{corner} none up to 1.95 V")
    add("On the model's supply grid (1.5, 1.6, 1.7, 1.8, 1.9 and 1.95 V) the write margin reaches 100 mV at "
        "mean minus 4 sigma from: " + ", ".join(lowest) + ". doc/model.md describes the model and compares "
        "it with the benches.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", required=True)
    parser.add_argument("--run-label", required=True)
    parser.add_argument("--row-run", required=True)
    parser.add_argument("--row-label", required=True)
    parser.add_argument("--sweeps", default="build/sweep")
    parser.add_argument("--supply-runs", default="build/supply")
    parser.add_argument("--model", default="build/model/model.json")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        write_datasheet(args)
    except (InputError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
