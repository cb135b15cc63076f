"""Read access, margins, leakage and bit failures of the Tolrow array from its block parameters."""

import json
import math
from pathlib import Path

import numpy as np

# write assist: the VLW level of the foot in the assist window, and the window itself, which must
# start node B falling before VL1 returns to VSS
VLW_LEVEL = 0.5
ASSIST_WINDOW = 2.0e-9

# a 16 by 16 array
ROWS = 16
BITS = ROWS * 16

# threshold step for the margins' sensitivities
SHIFT = 0.01

# current scale of the interpolation, below which currents are read on a linear scale
CURRENT_FLOOR = 1e-15

REQUIRED = ["vdd", "temp", "supplies", "grid_step", "source_step", "devices", "thresholds", "column", "trip",
            "wordline_rise", "sense", "node_b_f", "row", "feet"]

REQUIRED_ROLES = ["M11", "M12", "M13", "M14", "M15", "P11", "P12"]


class ModelError(ValueError):
    pass


class Parameters:
    def __init__(self, values, tables):
        missing = [key for key in REQUIRED if key not in values]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        self.values = values
        self.tables = {role: np.arcsinh(np.asarray(table) / CURRENT_FLOOR) for role, table in tables.items()}
        self.step = float(values["grid_step"])
        self.source_step = float(values["source_step"])
        self.supplies = np.asarray(values["supplies"], dtype=float)
        for key in ["trip", "wordline_rise", "sense", "feet"]:
            try:
                series = np.asarray(values[key], dtype=float)
            except (TypeError, ValueError) as error:
                raise ModelError(f"{key} is not a list of numbers") from error
            if series.shape != self.supplies.shape or not np.all(np.isfinite(series)):
                raise ModelError(f"{key} does not hold one number for each of {len(self.supplies)} supplies")
        voltage = np.asarray(values["column"]["voltage"], dtype=float)
        charge = np.asarray(values["column"]["charge"], dtype=float)
        if len(voltage) < 10 or not np.all(np.isfinite(charge)):
            raise ModelError("the bitline charge table is too short or not finite")
        self.bitline_voltage = voltage
        self.bitline_charge = charge
        self.bitline_slope = -np.gradient(charge, voltage)
        for role in REQUIRED_ROLES:
            if role not in self.tables or role not in values["thresholds"]:
                raise ModelError(f"no table or threshold for {role}")

    @classmethod
    def load(cls, folder):
        folder = Path(folder)
        try:
            values = json.loads((folder / "parameters.json").read_text())
            with np.load(folder / "tables.npz") as data:
                tables = {role: data[role] for role in data.files}
        except (OSError, ValueError, KeyError) as error:
            raise ModelError(f"cannot read the parameters in {folder}: {error}") from error
        return cls(values, tables)

    def at_supply(self, key, supply):
        return float(np.interp(supply, self.supplies, np.asarray(self.values[key], dtype=float)))

    def sigma(self, role):
        return float(self.values["thresholds"][role]["sigma_vt"])


def interpolate(table, coordinates, steps):
    """Multilinear interpolation on a regular grid that starts at zero, clamped at its edges."""
    index = []
    weight = []
    for value, step, size in zip(coordinates, steps, table.shape):
        position = min(max(value / step, 0.0), size - 1.000001)
        low = int(position)
        index.append(low)
        weight.append(position - low)
    result = 0.0
    for corner in range(2 ** len(index)):
        term = 1.0
        point = []
        for axis in range(len(index)):
            upper = (corner >> axis) & 1
            term *= weight[axis] if upper else 1.0 - weight[axis]
            point.append(index[axis] + upper)
        if term:
            result += term * table[tuple(point)]
    return result


def nfet(parameters, role, gate, drain, source, shift=0.0):
    """Drain current of a bitcell NMOS, body at ground; a threshold shift moves the gate."""
    if drain < source:
        return -nfet(parameters, role, gate, source, drain, shift)
    steps = (parameters.source_step, parameters.step, parameters.step)
    value = interpolate(parameters.tables[role], (source, gate - shift, drain), steps)
    return CURRENT_FLOOR * math.sinh(value)


def pfet(parameters, role, source_gate, source_drain, shift=0.0):
    """Source current of a bitcell PMOS, body at its source."""
    if source_drain < 0:
        return -pfet(parameters, role, source_gate - source_drain, -source_drain, shift)
    steps = (parameters.step, parameters.step)
    value = interpolate(parameters.tables[role], (source_gate - shift, source_drain), steps)
    return CURRENT_FLOOR * math.sinh(value)


def bisect(function, low, high, count=50):
    """Root of an increasing function between low and high, or the nearer end where there is none."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# read

def stack_current(parameters, supply, bitline, wordline=None, shifts=None):
    """Current of the read stack, M14 on RWL over M15 on node B, which stands at the supply."""
    shifts = shifts or {}
    wordline = supply if wordline is None else wordline
    if bitline <= 0:
        return 0.0

    def excess(middle):
        return (nfet(parameters, "M15", supply, middle, 0.0, shifts.get("M15", 0.0))
                - nfet(parameters, "M14", wordline, bitline, middle, shifts.get("M14", 0.0)))

    middle = bisect(excess, 0.0, bitline)
    return nfet(parameters, "M15", supply, middle, 0.0, shifts.get("M15", 0.0))


def bitline_capacitance(parameters, voltage):
    """C(v) = -dQ/dv, with Q the charge drawn out of the bitline as it falls."""
    low, high = parameters.bitline_voltage[0], parameters.bitline_voltage[-1]
    return float(np.interp(min(max(voltage, low), high), parameters.bitline_voltage, parameters.bitline_slope))


def bitline_time(parameters, supply, shifts=None, step=1e-12):
    """Time from RWL at half swing to the read bitline at the sense trip point.

    C(v) dv/dt = -I(RWL(t), v), with RWL a ramp from 0 to the supply whose 10 % to 90 % time is the
    decoder's, and the bitline starting at the supply.
    """
    trip = parameters.at_supply("trip", supply)
    ramp = parameters.at_supply("wordline_rise", supply) / 0.8
    time, bitline = 0.0, supply
    while bitline > trip:
        wordline = supply * min(1.0, time / ramp)
        current = stack_current(parameters, supply, bitline, wordline, shifts)
        bitline -= current * step / bitline_capacitance(parameters, bitline)
        time += step
        if time > 1e-7:
            raise ModelError(f"the read bitline does not reach the trip point at {supply} V")
    return time - ramp / 2


def read_access(parameters, supply, shifts=None):
    """Read access: bitline discharge to the trip point, then the sense inverter and output buffer."""
    return bitline_time(parameters, supply, shifts) + parameters.at_supply("sense", supply)


def sense_slope(parameters, supply):
    """Bitline slope at the trip point, for the block run that times the sense stage."""
    trip = parameters.at_supply("trip", supply)
    return stack_current(parameters, supply, trip) / bitline_capacitance(parameters, trip)


# hold

def trip_b(parameters, supply, feet, shifts=None):
    """Level of node A at which node B stands halfway between its rails, both feet at the standby level."""
    shifts = shifts or {}
    middle = 0.5 * (supply + feet)

    def pull(node_a):
        down = nfet(parameters, "M12", node_a, middle, feet, shifts.get("M12", 0.0))
        up = pfet(parameters, "P12", supply - node_a, supply - middle, shifts.get("P12", 0.0))
        return down - up

    return bisect(pull, feet, supply)


def hold_margin(parameters, supply, shifts=None):
    """Hold margin of a standby cell: node A pushed from its rail up to, or down to, node B's trip point."""
    feet = parameters.at_supply("feet", supply)
    trip = trip_b(parameters, supply, feet, shifts)
    return min(trip - feet, supply - trip)


# write

def node_a_ceiling(parameters, supply, wordline, shifts=None):
    """Node A of a cell written a 1 before B moves: M13 from the bitline against M11 on the raised VL1."""
    shifts = shifts or {}

    def excess(node_a):
        down = nfet(parameters, "M11", supply, node_a, VLW_LEVEL, shifts.get("M11", 0.0))
        up = (nfet(parameters, "M13", wordline, supply, node_a, shifts.get("M13", 0.0))
              + pfet(parameters, "P11", 0.0, supply - node_a, shifts.get("P11", 0.0)))
        return down - up

    return bisect(excess, 0.0, supply)


def writes(parameters, supply, wordline, shifts=None):
    """The cell writes a 1 if M12, from the ceiling of node A, pulls B halfway down within the window."""
    shifts = shifts or {}
    node_a = node_a_ceiling(parameters, supply, wordline, shifts)
    down = nfet(parameters, "M12", node_a, supply / 2, 0.0, shifts.get("M12", 0.0))
    up = pfet(parameters, "P12", supply - node_a, supply / 2, shifts.get("P12", 0.0))
    needed = parameters.values["node_b_f"] * (supply / 2) / ASSIST_WINDOW
    return down - up - needed


def write_margin(parameters, supply, shifts=None):
    """Write margin: how far the wordline can fall below the supply while a 1 is still written."""
    top = parameters.step * (parameters.tables["M13"].shape[1] - 1)
    wordline = bisect(lambda level: writes(parameters, supply, level, shifts), 0.0, top)
    return supply - wordline


# mismatch

def margin_sigma(parameters, margin, supply, roles):
    """Sigma of a margin from each device's threshold sigma and the margin's sensitivity to it."""
    nominal = margin(parameters, supply)
    total = 0.0
    for role in roles:
        moved = margin(parameters, supply, {role: SHIFT})
        total += ((moved - nominal) / SHIFT * parameters.sigma(role)) ** 2
    return nominal, math.sqrt(total)


def hold_statistics(parameters, supply):
    return margin_sigma(parameters, hold_margin, supply, ["M12", "P12"])


def write_statistics(parameters, supply):
    return margin_sigma(parameters, write_margin, supply, ["M11", "M12", "M13", "P11", "P12"])


def below_zero(mean, sigma):
    """Probability that a normal margin of this mean and sigma is negative."""
    if sigma <= 0:
        return 0.0 if mean > 0 else 1.0
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def bit_failure(hold_mean, hold_sigma, write_mean, write_sigma, bits=BITS):
    """Chance that a cell fails to hold or to write, and that a macro of this many bits holds such a cell."""
    cell = min(1.0, below_zero(hold_mean, hold_sigma) + below_zero(write_mean, write_sigma))
    macro = -math.expm1(bits * math.log1p(-cell)) if cell < 1 else 1.0
    return cell, macro


# leakage

def array_leakage(parameters):
    """Array leakage in standby and with grounded feet: sixteen rows, each with its foot controller."""
    result = {}
    for pattern, modes in parameters.values["row"].items():
        standby = ROWS * modes["standby"]["current"]
        grounded = ROWS * modes["grounded"]["current"]
        result[pattern] = {"standby_a": standby, "grounded_a": grounded, "ratio": standby / grounded}
    return result


# tables

def corner_figures(parameters):
    supply = parameters.values["vdd"]
    hold_mean, hold_sigma = hold_statistics(parameters, 1.6)
    write_mean, write_sigma = write_statistics(parameters, 1.6)
    leakage = array_leakage(parameters)
    return {
        "vdd": supply,
        "temp": parameters.values["temp"],
        "read_access_ns": 1e9 * read_access(parameters, supply),
        "hold_mean_mv": 1e3 * hold_mean,
        "hold_sigma_mv": 1e3 * hold_sigma,
        "write_mean_mv": 1e3 * write_mean,
        "write_sigma_mv": 1e3 * write_sigma,
        "standby_na": 1e9 * leakage["checker"]["standby_a"],
        "grounded_na": 1e9 * leakage["checker"]["grounded_a"],
        "leakage": {pattern: {key: (1e9 * value if key.endswith("_a") else value) for key, value in item.items()}
                    for pattern, item in leakage.items()},
    }


def supply_figures(parameters, supplies):
    rows = []
    for supply in supplies:
        hold_mean, hold_sigma = hold_statistics(parameters, supply)
        write_mean, write_sigma = write_statistics(parameters, supply)
        cell, macro = bit_failure(hold_mean, hold_sigma, write_mean, write_sigma)
        rows.append({
            "vdd": supply,
            "read_access_ns": 1e9 * read_access(parameters, supply),
            "hold_mean_mv": 1e3 * hold_mean,
            "hold_sigma_mv": 1e3 * hold_sigma,
            "write_mean_mv": 1e3 * write_mean,
            "write_sigma_mv": 1e3 * write_sigma,
            "p_cell_fail": cell,
            "p_macro_fail": macro,
        })
    return rows
