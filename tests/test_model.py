import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, report, tolrow_model  # noqa: E402

STEP = 0.025
SOURCE_STEP = 0.05
POINTS = 81
SOURCES = 31


def resistor_table(conductance):
    """Drain current of a device that is a plain conductance, whatever its gate."""
    source = np.arange(SOURCES)[:, None, None] * SOURCE_STEP
    drain = np.arange(POINTS)[None, None, :] * STEP
    return np.broadcast_to(conductance * (drain - source), (SOURCES, POINTS, POINTS)).copy()


def square_law_table(threshold, gain):
    """Saturated square-law NMOS, source at the table's source axis."""
    source = np.arange(SOURCES)[:, None, None] * SOURCE_STEP
    gate = np.arange(POINTS)[None, :, None] * STEP
    drain = np.arange(POINTS)[None, None, :] * STEP
    overdrive = np.clip(gate - source - threshold, 0, None)
    return gain * overdrive ** 2 * np.tanh(np.clip(drain - source, 0, None) / 0.05)


def pmos_table(threshold, gain):
    source_gate = np.arange(POINTS)[:, None] * STEP
    source_drain = np.arange(POINTS)[None, :] * STEP
    return gain * np.clip(source_gate - threshold, 0, None) ** 2 * np.tanh(source_drain / 0.05)


def parameters(capacitance=30e-15, conductance=1e-4, trip=0.9, sense=100e-12, rise=1e-15, **changes):
    supplies = [1.5, 1.6, 1.8, 1.95]
    trip = [trip] * 4 if trip is not None else [None] * 4
    voltage = np.linspace(0, 2.0, 201)
    values = {
        "vdd": 1.8, "temp": 27.0, "supplies": supplies, "grid_step": STEP, "source_step": SOURCE_STEP,
        "devices": {}, "node_b_f": 10e-15, "feet": [0.2] * 4, "trip": trip, "wordline_rise": [rise] * 4,
        "sense": [sense] * 4,
        "column": {"voltage": voltage.tolist(), "charge": (capacitance * (2.0 - voltage)).tolist()},
        "thresholds": {role: {"vt": 0.5, "sigma_vt": 0.01} for role in tolrow_model.REQUIRED_ROLES},
        "row": {"checker": {"standby": {"feet": 0.2, "current": 1e-10},
                            "grounded": {"feet": 0.0, "current": 4e-10}}},
    }
    values.update(changes)
    tables = {role: square_law_table(0.5, 1e-4) for role in ["M11", "M12", "M13"]}
    tables["M14"] = resistor_table(conductance)
    tables["M15"] = resistor_table(conductance)
    tables["P11"] = pmos_table(0.5, 2e-6)
    tables["P12"] = pmos_table(0.5, 2e-6)
    return tolrow_model.Parameters(values, tables)


def test_interpolation_is_exact_on_a_plane():
    table = np.fromfunction(lambda i, j: 3 * i * 0.1 - 2 * j * 0.1, (11, 11))
    value = tolrow_model.interpolate(table, (0.37, 0.52), (0.1, 0.1))
    assert value == pytest.approx(3 * 0.37 - 2 * 0.52, abs=1e-9)


def test_bitline_time_of_two_resistors_is_rc_log():
    # two equal conductances in series discharge C as an RC with R = 2 / G
    model = parameters(capacitance=30e-15, conductance=1e-4, trip=0.9, sense=0.0)
    expected = 30e-15 * 2 / 1e-4 * math.log(1.8 / 0.9)
    assert tolrow_model.read_access(model, 1.8) == pytest.approx(expected, rel=0.01)


def test_read_access_adds_the_sense_delay_and_scales_with_capacitance():
    base = tolrow_model.read_access(parameters(capacitance=30e-15, sense=0.0), 1.8)
    double = tolrow_model.read_access(parameters(capacitance=60e-15, sense=0.0), 1.8)
    assert double == pytest.approx(2 * base, rel=0.01)
    delayed = tolrow_model.read_access(parameters(capacitance=30e-15, sense=100e-12), 1.8)
    assert delayed - base == pytest.approx(100e-12, rel=0.01)


def test_wordline_ramp_counts_from_half_swing():
    # a gate-independent stack sees no ramp, so the access time loses half the ramp
    step = tolrow_model.read_access(parameters(sense=0.0, rise=1e-15), 1.8)
    ramp = tolrow_model.read_access(parameters(sense=0.0, rise=80e-12), 1.8)
    assert step - ramp == pytest.approx(50e-12, abs=2e-12)


def test_symmetric_device_current_changes_sign():
    model = parameters()
    forward = tolrow_model.nfet(model, "M14", 1.8, 0.6, 0.2)
    reverse = tolrow_model.nfet(model, "M14", 1.8, 0.2, 0.6)
    assert forward == pytest.approx(1e-4 * 0.4, rel=1e-3)
    assert reverse == pytest.approx(-forward, rel=1e-6)


def test_bit_failure_at_four_sigma():
    cell, macro = tolrow_model.bit_failure(400, 10, 40, 10)
    assert cell == pytest.approx(3.167e-5, rel=0.01)
    assert macro == pytest.approx(1 - (1 - 3.167e-5) ** 256, rel=0.01)


def test_bit_failure_sign():
    below, _ = tolrow_model.bit_failure(400, 10, -20, 10)
    above, _ = tolrow_model.bit_failure(400, 10, 20, 10)
    assert below > 0.5 > above


def test_hold_margin_takes_the_smaller_side_in_both_orders():
    # a strong pull-down puts B's trip point near the feet, a weak one near the supply
    model = parameters()
    low = tolrow_model.hold_margin(model, 1.8)
    feet = 0.2
    trip = tolrow_model.trip_b(model, 1.8, feet)
    assert low == pytest.approx(min(trip - feet, 1.8 - trip))
    model.tables["P12"] = np.arcsinh(pmos_table(0.5, 1e-2) / tolrow_model.CURRENT_FLOOR)
    high_trip = tolrow_model.trip_b(model, 1.8, feet)
    assert high_trip > trip
    assert tolrow_model.hold_margin(model, 1.8) == pytest.approx(min(high_trip - feet, 1.8 - high_trip))


def test_missing_parameter_fails():
    with pytest.raises(tolrow_model.ModelError):
        parameters(trip=None)
    values = dict(parameters().values)
    del values["node_b_f"]
    with pytest.raises(tolrow_model.ModelError):
        tolrow_model.Parameters(values, {})


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(tolrow_model.ModelError):
        tolrow_model.Parameters.load(tmp_path)
    (tmp_path / "parameters.json").write_text("{ not json")
    np.savez(tmp_path / "tables.npz", M11=np.zeros(2))
    with pytest.raises(tolrow_model.ModelError):
        tolrow_model.Parameters.load(tmp_path)


def test_worst_agreement_in_both_orders():
    first = {"a": {"read_error_pct": 3.0}, "b": {"read_error_pct": 7.0}}
    second = {"b": {"read_error_pct": 7.0}, "a": {"read_error_pct": 3.0}}
    assert report.worst_agreement(first) == ("b", 7.0)
    assert report.worst_agreement(second) == ("b", 7.0)


def test_lowest_supply_for_the_write_floor():
    rows = [{"vdd": 1.6, "write_mean_mv": 140, "write_sigma_mv": 12},
            {"vdd": 1.7, "write_mean_mv": 160, "write_sigma_mv": 12},
            {"vdd": 1.8, "write_mean_mv": 250, "write_sigma_mv": 12}]
    assert report.lowest_supply(rows) == 1.7
    assert report.lowest_supply(list(reversed(rows))) == 1.7
    assert report.lowest_supply(rows[:1]) is None


def test_report_rejects_a_garbled_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps({"vdd": 1.8}))
    with pytest.raises(report.ReportError):
        report.collect(tmp_path, ["tt"])
    with pytest.raises(report.ReportError):
        report.collect(tmp_path, ["ss_cold"])


BITCELL = """.subckt tolrow_bitcell WBL WWL RBL RWL VL1 VL2 VDD VSS
X0 b a VL2 VSS sky130_fd_pr__nfet_01v8 ad=0.795 pd=6.53 as=0.795 ps=6.53 w=3 l=0.15
X1 VSS b rs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VDD b a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X3 a WWL WBL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X4 rs RWL RBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X6 VL1 b a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
Cw0 RBL RWL 4.7e-17
.ends
"""


def test_bitcell_roles_from_connections():
    devices = blocks.bitcell_devices(BITCELL)
    assert devices["M12"] == {"w": 3.0, "l": 0.15}
    assert devices["M11"] == {"w": 0.42, "l": 2.0}
    assert devices["P12"] == {"w": 0.42, "l": 1.0}
    assert devices["P11"] == {"w": 0.42, "l": 0.3}
    assert devices["M15"]["l"] == 0.15 and devices["M14"]["l"] == 0.15


def test_bitcell_fingers_add_and_a_missing_device_fails():
    doubled = BITCELL.replace(".ends", "X7 b a VL2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    assert blocks.bitcell_devices(doubled)["M12"]["w"] == pytest.approx(4.0)
    with pytest.raises(blocks.BlockError):
        blocks.bitcell_devices(BITCELL.replace("X3 a WWL WBL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.bitcell_devices("* no cell here\n")


def test_threshold_crossing_on_an_exponential():
    gate = np.linspace(0, 1.2, 601)
    current = 1e-7 * 10 ** ((gate - 0.45) / 0.08)
    assert blocks.crossing(gate, current, {"w": 1.0, "l": 1.0}) == pytest.approx(0.45, abs=1e-3)
    assert blocks.crossing(gate, current, {"w": 10.0, "l": 1.0}) == pytest.approx(0.53, abs=1e-3)
