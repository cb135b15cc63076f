"""Tables of the model at every corner, from the model bench's runs (make model)."""

import argparse
import csv
import json
import sys
from pathlib import Path

CORNER_KEYS = ["vdd", "temp", "read_access_ns", "read_access_sim_ns", "read_error_pct", "hold_mean_mv",
               "hold_sigma_mv", "write_mean_mv", "write_sigma_mv", "standby_na", "grounded_na"]
SUPPLY_KEYS = ["vdd", "read_access_ns", "hold_mean_mv", "hold_sigma_mv", "write_mean_mv", "write_sigma_mv",
               "p_cell_fail", "p_macro_fail"]


class ReportError(ValueError):
    pass


def load_run(path):
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    missing = [key for key in CORNER_KEYS + ["supply"] if key not in figures]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    for row in figures["supply"]:
        if any(key not in row for key in SUPPLY_KEYS):
            raise ReportError(f"{path} has a supply row without every figure")
    return figures


def worst_agreement(corners):
    """Corner with the largest read error."""
    if not corners:
        raise ReportError("no corner to compare")
    name = max(corners, key=lambda corner: corners[corner]["read_error_pct"])
    return name, corners[name]["read_error_pct"]


def lowest_supply(rows, sigmas=4, floor_mv=100.0):
    """Lowest supply of the table at which the write margin less this many sigmas reaches the floor."""
    passing = [row["vdd"] for row in rows if row["write_mean_mv"] - sigmas * row["write_sigma_mv"] >= floor_mv]
    return min(passing) if passing else None


def collect(folder, corners):
    """One model run per corner, named as signoff names its run folders."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "model.json"
        found[corner] = load_run(path)
    return found


def table(corner, figures):
    lines = [f"{corner} ({figures['vdd']} V, {figures['temp']:g} C), model figures",
             f"  read access {figures['read_access_ns']:.3f} ns, read bench {figures['read_access_sim_ns']:.3f} ns, "
             f"error {figures['read_error_pct']:.1f} %",
             f"  at 1.6 V: hold margin {figures['hold_mean_mv']:.1f} mV, sigma {figures['hold_sigma_mv']:.2f} mV; "
             f"write margin {figures['write_mean_mv']:.1f} mV, sigma {figures['write_sigma_mv']:.2f} mV",
             f"  array leakage, checkerboard: {figures['standby_na']:.2f} nA standing by, "
             f"{figures['grounded_na']:.2f} nA with grounded feet",
             "  supply V  read ns  hold mV (sigma)  write mV (sigma)  cell fails   macro fails"]
    for row in figures["supply"]:
        lines.append(f"  {row['vdd']:8.2f}  {row['read_access_ns']:7.3f}  {row['hold_mean_mv']:7.1f} "
                     f"({row['hold_sigma_mv']:4.1f})  {row['write_mean_mv']:8.1f} ({row['write_sigma_mv']:4.1f})  "
                     f"{row['p_cell_fail']:10.3g}  {row['p_macro_fail']:10.3g}")
    supply = lowest_supply(figures["supply"])
    lines.append("  lowest supply for a 100 mV write margin at 4 sigma: "
                 + (f"{supply:.2f} V" if supply is not None else "none up to 1.95 V"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the model bench's run folder, spec/model under signoff sim's --out")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--temperature", help="the model bench's run folder of the temperature runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        corners = collect(arguments.runs, arguments.corners)
        names = sorted(path.parent.name for path in Path(arguments.temperature).glob("*/model.json")) \
            if arguments.temperature else []
        if arguments.temperature and not names:
            raise ReportError(f"no model runs in {arguments.temperature}")
        temperature = collect(arguments.temperature, names) if names else {}
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(table(corner, figures))
        print()
    name, error = worst_agreement(corners)
    print(f"largest read error {error:.1f} % at {name}")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    document = {
        "source": "model (model/tolrow_model.py), parameters from block simulations at each corner",
        "corners": {corner: {key: figures[key] for key in CORNER_KEYS} for corner, figures in corners.items()},
        "supply": [dict(corner=corner, **row) for corner, figures in corners.items() for row in figures["supply"]],
        "temperature": sorted(({"run": run, "vdd": figures["vdd"], "temp": figures["temp"],
                                "standby_na": figures["standby_na"], "grounded_na": figures["grounded_na"]}
                               for run, figures in temperature.items()), key=lambda row: row["temp"]),
    }
    (out / "model.json").write_text(json.dumps(document, indent=1))
    with open(out / "bitfail.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "p_cell_fail", "p_macro_fail"])
        for row in document["supply"]:
            writer.writerow([row["corner"], row["vdd"], f"{row['p_cell_fail']:.4g}", f"{row['p_macro_fail']:.4g}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
