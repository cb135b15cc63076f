"""Block simulations that give the model its parameters at one corner."""

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.tolrow_model import REQUIRED_ROLES as ROLES, Parameters, sense_slope

ROOT = Path(__file__).resolve().parent.parent

# table grids, wide enough for every supply from 1.5 V to 1.95 V
GRID_STEP = 0.025
GRID_TOP = 2.0
SOURCE_STEP = 0.05
SOURCE_TOP = 1.5
SUPPLIES = [1.5, 1.6, 1.7, 1.8, 1.9, 1.95]

# mismatch copies of each device, and the constant current that defines its threshold
MISMATCH_COPIES = 40
THRESHOLD_CURRENT = 1e-7

# the read bench's bitline spine, 10 um of metal2 from the array to the sense; the drawn cells carry the rest
BITLINE_WIRE = 1.2e-15

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BlockError(RuntimeError):
    pass


def cell_text(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def bitcell_devices(netlist):
    """Width and length of each bitcell device, found by its connections."""
    text = cell_text(netlist, "tolrow_bitcell")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nets = [n.lower() for n in fields[1:5]]
        values = dict(f.lower().split("=", 1) for f in fields if "=" in f)
        try:
            width = float(values["w"])
            length = float(values["l"])
        except (KeyError, ValueError) as error:
            raise BlockError(f"no size on bitcell device line: {line}") from error
        drain, gate, source = nets[0], nets[1], nets[2]
        channel = {drain, source}
        if "pfet" in model:
            role = {"b": "P11", "a": "P12"}.get(gate)
        elif gate == "wwl":
            role = "M13"
        elif gate == "rwl":
            role = "M14"
        elif gate == "b" and "rs" in channel:
            role = "M15"
        elif gate == "b" and "a" in channel:
            role = "M11"
        elif gate == "a" and "b" in channel:
            role = "M12"
        else:
            role = None
        if role is None:
            raise BlockError(f"bitcell device of no known role: {line}")
        if role in devices:
            # fingers drawn as separate devices add their widths
            if abs(devices[role]["l"] - length) > 1e-9:
                raise BlockError(f"{role} has fingers of unequal length")
            devices[role]["w"] += width
        else:
            devices[role] = {"w": width, "l": length}
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise BlockError(f"bitcell devices not found: {', '.join(missing)}")
    return devices


def device_line(name, drain, gate, source, bulk, role, size):
    kind = "pfet" if role.startswith("P") else "nfet"
    width, length = size["w"], size["l"]
    diffusion = 0.29
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 W={width:.4g} L={length:.4g} "
            f"ad={width * diffusion:.4g} as={width * diffusion:.4g} pd={2 * (width + diffusion):.4g} "
            f"ps={2 * (width + diffusion):.4g}")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", result.stdout + result.stderr,
                                           re.M | re.I):
        raise BlockError(f"ngspice failed on {deck}, see {name}.log")


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 2 * count or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds {data.shape[1]} columns, {2 * count} expected")
    return data[:, 0], data[:, 1::2][:, :count]


def printed(folder, name, keys):
    text = (folder / f"{name}.log").read_text()
    values = {}
    for key in keys:
        match = re.search(rf"^{key}[ \t]*=[ \t]*(\S+)", text, re.M)
        try:
            values[key] = float(match.group(1))
        except (AttributeError, ValueError) as error:
            raise BlockError(f"{name}.log prints no number for {key}") from error
    return values


def printed_series(folder, name, prefix):
    """One printed figure for each supply, named prefix_0, prefix_1 and so on."""
    keys = [f"{prefix}_{index}" for index in range(len(SUPPLIES))]
    values = printed(folder, name, keys)
    return [values[key] for key in keys]


# device tables

def device_tables(folder, header, devices):
    """Drain current of each bitcell device over its terminal voltages."""
    nfets = [role for role in ROLES if role.startswith("M")]
    lines = [f"* bitcell devices alone", f".include {header}", "vg G 0 0", "vd D 0 0", "vs S 0 0",
             f"vsp SP 0 {GRID_TOP}", "vgp GP 0 0", "vdp DP 0 0"]
    for role in nfets:
        lines.append(f"v{role} D D{role} 0")
        lines.append(device_line(role, f"D{role}", "G", "S", "0", role, devices[role]))
    for role in ["P11", "P12"]:
        lines.append(f"v{role} DP D{role} 0")
        lines.append(device_line(role, f"D{role}", "GP", "SP", "SP", role, devices[role]))
    steps = int(round(SOURCE_TOP / SOURCE_STEP))
    currents = " ".join(f"i(v{role})" for role in nfets)
    lines += [".control",
              "let index = 0",
              f"while index le {steps}",
              f"let vsource = index * {SOURCE_STEP}",
              "alter vs dc = vsource",
              f"dc vd 0 {GRID_TOP} {GRID_STEP} vg 0 {GRID_TOP} {GRID_STEP}",
              f"wrdata nfet_$&index {currents}",
              "let index = index + 1",
              "end",
              f"dc vdp 0 {GRID_TOP} {GRID_STEP} vgp 0 {GRID_TOP} {GRID_STEP}",
              "wrdata pfet i(vP11) i(vP12)",
              ".endc", ".end", ""]
    run_deck(folder, "devices", "\n".join(lines))

    points = int(round(GRID_TOP / GRID_STEP)) + 1
    tables = {role: np.zeros((steps + 1, points, points)) for role in nfets}
    for index in range(steps + 1):
        _, data = read_columns(folder / f"nfet_{index}", len(nfets))
        if data.shape[0] != points * points:
            raise BlockError(f"nfet_{index} holds {data.shape[0]} points, {points * points} expected")
        for column, role in enumerate(nfets):
            # current into the drain, rows ordered gate outer and drain inner
            tables[role][index] = data[:, column].reshape(points, points)
    _, data = read_columns(folder / "pfet", 2)
    for column, role in enumerate(["P11", "P12"]):
        # the sweep sets gate and drain from ground, so index by source-gate and source-drain voltage
        table = -data[:, column].reshape(points, points)
        tables[role] = table[::-1, ::-1].copy()
    return tables


def thresholds(folder, header, devices):
    """Threshold of each device, nominal and over mismatch copies, at a constant current."""
    mismatch_header = folder / "header_mismatch.spice"
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0", text, re.M):
        raise BlockError("the header has no MC_MM_SWITCH=0 line to turn mismatch on")
    mismatch_header.write_text(re.sub(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.M))

    results = {}
    for label, include, copies in [("nominal", header, 1), ("mismatch", mismatch_header.name, MISMATCH_COPIES)]:
        lines = [f"* bitcell device thresholds, {label}", f".include {include}", "vg G 0 0", "vd D 0 0.1",
                 f"vsp SP 0 {GRID_TOP}", "vgp GP 0 0", f"vdp DP 0 {GRID_TOP - 0.1}"]
        probes = []
        for role in ROLES:
            for copy in range(copies):
                name = f"{role}_{copy}"
                if role.startswith("P"):
                    lines.append(f"v{name} DP D{name} 0")
                    lines.append(device_line(name, f"D{name}", "GP", "SP", "SP", role, devices[role]))
                else:
                    lines.append(f"v{name} D D{name} 0")
                    lines.append(device_line(name, f"D{name}", "G", "0", "0", role, devices[role]))
                probes.append(name)
        lines += [".control", "dc vg 0 1.2 0.002",
                  f"wrdata n_{label} " + " ".join(f"i(v{p})" for p in probes if p.startswith("M")),
                  f"dc vgp {GRID_TOP - 1.2} {GRID_TOP} 0.002",
                  f"wrdata p_{label} " + " ".join(f"i(v{p})" for p in probes if p.startswith("P")),
                  ".endc", ".end", ""]
        run_deck(folder, f"thresholds_{label}", "\n".join(lines))

        nprobes = [p for p in probes if p.startswith("M")]
        pprobes = [p for p in probes if p.startswith("P")]
        gate, ncurrent = read_columns(folder / f"n_{label}", len(nprobes))
        pgate, pcurrent = read_columns(folder / f"p_{label}", len(pprobes))
        found = {}
        for probe, current in zip(nprobes, ncurrent.T):
            found[probe] = crossing(gate, current, devices[probe.split("_")[0]])
        for probe, current in zip(pprobes, (-pcurrent).T):
            found[probe] = crossing(GRID_TOP - pgate[::-1], current[::-1], devices[probe.split("_")[0]])
        for role in ROLES:
            values = np.array([found[f"{role}_{copy}"] for copy in range(copies)])
            results.setdefault(role, {})[label] = values
    return {role: {"vt": float(values["nominal"][0]), "sigma_vt": float(np.std(values["mismatch"], ddof=1))}
            for role, values in results.items()}


def crossing(gate, current, size):
    target = THRESHOLD_CURRENT * size["w"] / size["l"]
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise BlockError("a device never crosses its threshold current")
    k = above[0]
    fraction = (np.log(target) - np.log(current[k - 1])) / (np.log(current[k]) - np.log(current[k - 1]))
    return float(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))


# cells from the netlist under test

def column_charge(folder, header, netlist, vdd):
    """Charge drawn from the read bitline of a 16-row column as it falls from the supply."""
    lines = [f"* read bitline charge", f".include {header}", f".include {netlist}",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vpre PRE_B 0 {vdd}", "vsby SBY 0 0",
             f"vbl BLS 0 pwl(0 {vdd} 0.1n {vdd} 2.1n 0)", "vmeter BLS RBL 0",
             f"cwire RBL VSS {BITLINE_WIRE}",
             "xsense PRE_B SBY RBL SO VDD VSS tolrow_rsense", "cso SO VSS 4f"]
    for row in range(16):
        lines.append(f"xcell{row} WBL{row} VSS RBL VSS VSS VSS VDD VSS tolrow_bitcell")
        lines.append(f"rwbl{row} WBL{row} VDD 1")
    lines.append(".ic " + " ".join(f"v(xcell{row}.a)={vdd if row else 0} v(xcell{row}.b)={0 if row else vdd}"
                                   for row in range(16)))
    lines += [".tran 5p 2.2n", ".control", "run", "let q = integ(-i(vmeter))",
              "wrdata charge v(RBL) q", ".endc", ".end", ""]
    run_deck(folder, "column", "\n".join(lines))
    time, data = read_columns(folder / "charge", 2)
    voltage, charge = data[:, 0], data[:, 1]
    keep = time >= 0.1e-9
    voltage, charge = voltage[keep], charge[keep] - charge[keep][0]
    voltage, first = np.unique(voltage, return_index=True)
    return {"voltage": voltage.tolist(), "charge": charge[first].tolist()}


def sense_trip(folder, header, netlist):
    """Input level of the sense inverter at half its swing, at each supply."""
    lines = [f"* sense trip point", f".include {header}", f".include {netlist}",
             "vdd VDD 0 1.8", "vss VSS 0 0", "vpre PRE_B VDD 0", "vsby SBY 0 0", "vbl RBL 0 0",
             "xsense PRE_B SBY RBL SO VDD VSS tolrow_rsense", ".control"]
    for index, supply in enumerate(SUPPLIES):
        lines += [f"alter vdd dc = {supply}", f"dc vbl 0 {supply} 0.002",
                  f"meas dc trip_{index} find v(RBL) when v(xsense.sn)={supply / 2} cross=1",
                  f"echo \"trip_{index} = $&trip_{index}\""]
    lines += [".endc", ".end", ""]
    run_deck(folder, "trip", "\n".join(lines))
    return printed_series(folder, "trip", "trip")


def sense_delay(folder, header, netlist, slopes, trips):
    """Sense inverter and output buffer delay, from the bitline passing the trip point to SO at half swing."""
    lines = [f"* sense delay", f".include {header}", f".include {netlist}",
             f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
             "sky130_fd_sc_hd.spice",
             "vdd VDD 0 1.8", "vss VSS 0 0", "vpre PRE_B VDD 0", "vsby SBY 0 0",
             "vbl RBL 0 pwl(0 1.8 0.2n 1.8 2.2n 0)", "xsense PRE_B SBY RBL SO VDD VSS tolrow_rsense",
             "cso SO VSS 2f", "xbuffer SO VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_2", "crd RD VSS 5f",
             ".control"]
    for index, (supply, slope, trip) in enumerate(zip(SUPPLIES, slopes, trips)):
        fall = supply / slope
        lines += [f"alter vdd dc = {supply}",
                  f"alter @vbl[pwl] = [ 0 {supply} 0.2n {supply} {0.2e-9 + fall:.4e} 0 ]",
                  f"tran 2p {5e-9 + fall:.4e}",
                  f"meas tran sense_{index} trig v(RBL) val={trip} fall=1 targ v(SO) val={supply / 2} fall=1",
                  f"echo \"sense_{index} = $&sense_{index}\""]
    lines += [".endc", ".end", ""]
    run_deck(folder, "sense", "\n".join(lines))
    return printed_series(folder, "sense", "sense")


def wordline_rise(folder, header, netlist):
    """10 % to 90 % rise of a read wordline, from the decoder into a row of 16 cells, at each supply."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    selects = " ".join(f"SEL{row}" for row in range(15, -1, -1))
    wordlines = " ".join(f"RWL{row}" for row in range(15, -1, -1))
    lines = ["* read wordline rise", f".include {header}", f".include {netlist}",
             f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".include {ROOT}/spice/tolrow_row.spice",
             "vdd VDD 0 1.8", "vss VSS 0 0", "vsby SBY 0 0", "vadr ADR 0 0",
             "vph PH_IN 0 pwl(0 0 1n 0 1.1n 1.8)",
             "xbph PH_IN VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_2",
             f"xdec ADR ADR ADR ADR PH SBY {selects} {wordlines} VDD VSS tolrow_rowdec",
             "xrow " + " ".join(["VDD"] * 32) + " VSS RWL0 VSS SBY VSS VDD VSS tolrow_row",
             ".control"]
    # steps of at most 10 ps hold each rise within 1 % of 2 ps steps, in a fifth of the time
    for index, supply in enumerate(SUPPLIES):
        lines += [f"alter vdd dc = {supply}",
                  f"alter @vph[pwl] = [ 0 0 1n 0 1.1n {supply} ]",
                  "tran 2p 12n 0 10p",
                  f"meas tran rise_{index} trig v(RWL0) val={0.1 * supply} rise=1 "
                  f"targ v(RWL0) val={0.9 * supply} rise=1",
                  f"echo \"rise_{index} = $&rise_{index}\"", "destroy all"]
    lines += [".endc", ".end", ""]
    run_deck(folder, "wordline", "\n".join(lines))
    return printed_series(folder, "wordline", "rise")


def node_b_capacitance(folder, header, netlist, vdd):
    """Capacitance of node B over the first half of its fall, less the current of its own inverter."""
    ramps = {"fast": 0.2e-9, "slow": 20e-9}
    charges = {}
    for label, ramp in ramps.items():
        deck = [f"* node B capacitance, {label} ramp", f".include {header}", f".include {netlist}",
                f"vdd VDD 0 {vdd}", "vss VSS 0 0", "va xcell.a 0 0",
                f"vb xcell.b 0 pwl(0 {vdd} 0.1n {vdd} {0.1e-9 + ramp:.4e} {vdd / 2})",
                "xcell VDD VSS RBL VSS VSS VSS VDD VSS tolrow_bitcell", "vrbl RBL 0 0",
                f".tran {ramp / 400:.3e} {0.1e-9 + ramp:.4e}", ".control", "run",
                f"meas tran q_{label} integ i(vb) from=0.1n to={0.1e-9 + ramp:.4e}",
                f"echo \"q_{label} = $&q_{label}\"", ".endc", ".end", ""]
        run_deck(folder, f"nodeb_{label}", "\n".join(deck))
        charges[label] = printed(folder, f"nodeb_{label}", [f"q_{label}"])[f"q_{label}"]
    # both runs carry the inverter's current for a time in proportion to the ramp, so two ramps
    # separate the charge of the capacitance from that of the current
    static = (charges["slow"] - charges["fast"]) / (ramps["slow"] - ramps["fast"])
    capacitance = (charges["fast"] - static * ramps["fast"]) / (vdd / 2)
    return abs(capacitance)


def row_deck(header, netlist, supply, sby, bits):
    lines = [f"* row, standby {sby}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/spice/tolrow_row.spice",
             f"vdd VDD 0 {supply}", f"vsby SBY 0 {sby}", "vsel SEL 0 0", "vlw VLW 0 0", "vwwl WWL 0 0",
             "vrwl RWL 0 0"]
    wbl = " ".join(f"WBL{bit}" for bit in range(16))
    rbl = " ".join(f"RBL{bit}" for bit in range(16))
    lines.append(f"xrow {wbl} {rbl} WWL RWL SEL SBY VLW VDD 0 tolrow_row")
    for bit in range(16):
        # standby parking: write bitlines at the supply, read bitlines at ground
        lines.append(f"vwbl{bit} WBL{bit} VDD 0")
        lines.append(f"vrbl{bit} RBL{bit} 0 0")
    lines.append(".nodeset " + " ".join(
        f"v(xrow.xbit{bit}.a)={supply if value else 0} v(xrow.xbit{bit}.b)={0 if value else supply}"
        for bit, value in enumerate(bits)))
    lines += [".op", ".control", "run", "let feet = v(xrow.vl1)", "let supply = -i(vdd)",
              "echo \"feet = $&feet\"", "echo \"supply = $&supply\"", ".endc", ".end", ""]
    return "\n".join(lines)


PATTERNS = {"ones": [1] * 16, "zeros": [0] * 16, "checker": [bit % 2 for bit in range(16)]}


def row_leakage(folder, header, netlist, vdd):
    """Leakage of a row with its foot controller, standing by and with its feet grounded."""
    results = {}
    for pattern, bits in PATTERNS.items():
        for mode, sby in [("standby", vdd), ("grounded", 0)]:
            name = f"row_{pattern}_{mode}"
            run_deck(folder, name, row_deck(header, netlist, vdd, sby, bits))
            values = printed(folder, name, ["feet", "supply"])
            results.setdefault(pattern, {})[mode] = {"feet": values["feet"], "current": values["supply"]}
    return results


def row_feet(folder, header, netlist):
    """Standby level of the feet of a checkerboard row at each supply."""
    levels = []
    for index, supply in enumerate(SUPPLIES):
        name = f"feet_{index}"
        run_deck(folder, name, row_deck(header, netlist, supply, supply, PATTERNS["checker"]))
        levels.append(printed(folder, name, ["feet"])["feet"])
    return levels


def measure(folder, header, netlist, vdd, temp):
    """Every block simulation of the model, as one parameter set, also written to the folder for the record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = bitcell_devices(Path(netlist).read_text())
    tables = device_tables(folder, header, devices)
    np.savez_compressed(folder / "tables.npz", **tables)
    values = {
        "vdd": vdd,
        "temp": temp,
        "supplies": SUPPLIES,
        "grid_step": GRID_STEP,
        "source_step": SOURCE_STEP,
        "devices": devices,
        "thresholds": thresholds(folder, header, devices),
        "column": column_charge(folder, header, netlist, vdd),
        "trip": sense_trip(folder, header, netlist),
        "wordline_rise": wordline_rise(folder, header, netlist),
        "node_b_f": node_b_capacitance(folder, header, netlist, vdd),
        "row": row_leakage(folder, header, netlist, vdd),
        "feet": row_feet(folder, header, netlist),
    }

    # the sense stage is timed with the bitline slope that the model gives at its trip point
    values["sense"] = [0.0] * len(SUPPLIES)
    draft = Parameters(values, tables)
    slopes = [sense_slope(draft, supply) for supply in SUPPLIES]
    values["slopes"] = slopes
    values["sense"] = sense_delay(folder, header, netlist, slopes, values["trip"])
    (folder / "parameters.json").write_text(json.dumps(values, indent=1))
    return Parameters(values, tables)
