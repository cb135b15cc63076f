"""Command bench: the model's read access time against the read bench on the same netlist."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, tolrow_model  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: {name} is not set; the model bench runs under signoff")
    return value


def read_deck(folder, header, netlist):
    """The read bench itself, on the corner's header and netlist."""
    lines = (ROOT / "benches" / "read.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    blocks.run_deck(folder, "read", text)
    return blocks.printed(folder, "read", ["t_access_ns"])["t_access_ns"] * 1e-9


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    try:
        parameters = blocks.measure(folder / "blocks", header, netlist, vdd, temp)
        simulated = read_deck(folder, header, netlist)
    except (blocks.BlockError, tolrow_model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    predicted = tolrow_model.read_access(parameters, vdd)
    error = 100 * abs(predicted - simulated) / simulated
    figures = tolrow_model.corner_figures(parameters)
    figures["read_access_sim_ns"] = 1e9 * simulated
    figures["read_error_pct"] = error
    figures["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    figures["supply"] = tolrow_model.supply_figures(parameters, parameters.values["supplies"])
    (folder / "model.json").write_text(json.dumps(figures, indent=1))

    print(f"t_model_ns = {1e9 * predicted:.5g}")
    print(f"t_sim_ns = {1e9 * simulated:.5g}")
    print(f"read_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
