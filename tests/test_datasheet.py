import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_answer(tmp_path):
    path = write(tmp_path, HEADER
                 + "read_access,tt,0.459303,ns,schematic\n"
                 + "read_access,ss_cold,0.803321,ns,schematic\n"
                 + 'hold_mean_ss_cold,"ss_cold vdd=1.6, mean of 50 samples",459.4806,mV,configured\n')
    records = datasheet.read_values(path)
    assert datasheet.figures_by_corner(records, "read_access", "max") == {"tt": 0.459303, "ss_cold": 0.803321}
    place = records[2]
    assert (place["corner"], place["at"], place["statistic"], place["samples"]) == ("ss_cold", {"vdd": 1.6}, "mean", 50)
    assert datasheet.number(2.97777) == "2.978"
    assert datasheet.number(-0.254427) == "-0.2544"


def test_sweep_in_supply_order(tmp_path):
    path = write(tmp_path, HEADER
                 + "read_access,tt vdd=1.8,0.46,ns,schematic\n"
                 + "read_access,tt vdd=1.5,0.69,ns,schematic\n"
                 + "read_access,tt vdd=1.95,0.40,ns,schematic\n")
    assert datasheet.sweep_series(datasheet.read_values(path), "read_access") == [(1.5, 0.69), (1.8, 0.46), (1.95, 0.40)]


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_in_both_orders(values):
    assert datasheet.worst(values, "max") == 2.0
    assert datasheet.worst(values, "min") == 1.0


@pytest.mark.parametrize("order", [("379.7", "410.7"), ("410.7", "379.7")])
def test_lowest_sample_in_both_orders(tmp_path, order):
    lines = "".join(f"hold_1v5,tt vdd=1.5 sample {n},{v},mV,configured\n" for n, v in enumerate(order, start=1))
    records = datasheet.read_values(write(tmp_path, HEADER + lines))
    assert datasheet.figures_by_corner(records, "hold_1v5", "min") == {"tt": 379.7}


def test_samples_without_a_limit_fail(tmp_path):
    lines = "x,tt sample 1,1,mV,s\nx,tt sample 2,2,mV,s\n"
    with pytest.raises(datasheet.InputError):
        datasheet.figures_by_corner(datasheet.read_values(write(tmp_path, HEADER + lines)), "x")


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(str(tmp_path / "values.csv"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_report(str(tmp_path / "report.json"))


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row;where;value\nread_access;tt;0.45\n",
    HEADER + "read_access,tt,,ns,schematic\n",
    HEADER + "read_access,tt,nan,ns,schematic\n",
    HEADER + "read_access,tt,0.4x5,ns,schematic\n",
    HEADER + 'hold_mean_tt,"tt vdd=1.6, median of 50 samples",422,mV,configured\n',
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(write(tmp_path, text))


def test_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_report(write(tmp_path, '{"verdict": "OPEN", "figures": {', "report.json"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_report(write(tmp_path, '{"verdict": "OPEN"}', "report.json"))


def test_model_case():
    model = datasheet.read_model(str(ROOT / "tests" / "cases" / "datasheet_model.json"))
    assert [record["vdd"] for record in model["supply"]] == [1.5, 1.95]
    assert model["corners"]["tt"]["read_error_pct"] == 2.2


def test_absent_model_is_none(tmp_path):
    assert datasheet.read_model(str(tmp_path / "model.json")) is None


def test_garbled_model_fails(tmp_path):
    model = json.loads((ROOT / "tests" / "cases" / "datasheet_model.json").read_text())
    del model["supply"][0]["p_cell_fail"]
    with pytest.raises(datasheet.InputError):
        datasheet.read_model(write(tmp_path, json.dumps(model), "model.json"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_model(write(tmp_path, "{", "model.json"))


def test_missing_run_stops_the_generator(tmp_path, capsys):
    status = datasheet.main(["--signoff-run", str(tmp_path / "none"), "--run-label", "none",
                             "--row-run", str(tmp_path / "none"), "--row-label", "none",
                             "--out", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots")])
    assert status == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_failed_supply_is_kept_as_a_failure(tmp_path):
    for vdd in datasheet.SUPPLIES:
        run = tmp_path / "spec" / "write" / f"ss_cold_vdd_{datasheet.number(vdd)}"
        run.mkdir(parents=True)
        if vdd == 1.5:
            text = "error: cycle 1 bit 0 holds 0.07 V\nerror: cycle 1 bit 1 holds 0.07 V\nwwl_gap_ns = 2.79\n"
        else:
            text = f"t_write_ns = {3 / vdd:.4f}\nwwl_gap_ns = 3.1\n"
        (run / "run.log").write_text(text)
    points = datasheet.supply_points({"folder": str(tmp_path)}, "write", "ss_cold", "t_write_ns")
    assert points[0] == (1.5, None, ["error: cycle 1 bit 0 holds 0.07 V", "error: cycle 1 bit 1 holds 0.07 V"])
    assert points[1] == (1.6, 1.875, [])


def test_failed_supply_without_figures_is_kept_as_a_failure(tmp_path):
    for vdd in datasheet.SUPPLIES:
        run = tmp_path / "spec" / "read" / f"tt_vdd_{datasheet.number(vdd)}"
        run.mkdir(parents=True)
        text = "error: no crossing\n" if vdd == 1.95 else f"t_access_ns = {1 / vdd:.4f}\n"
        (run / "run.log").write_text(text)
    points = datasheet.supply_points({"folder": str(tmp_path)}, "read", "tt", "t_access_ns")
    assert points[-1] == (1.95, None, ["error: no crossing"])
    assert points[0] == (1.5, 0.6667, [])


def test_margin_points_keep_the_sweep_corner(tmp_path):
    path = write(tmp_path, HEADER
                 + 'hold_mean_tt,"tt vdd=1.6, mean of 20 samples",419.7,mV,configured\n'
                 + 'hold_sigma_tt,"tt vdd=1.6, sigma of 20 samples",6.3,mV,configured\n'
                 + 'hold_mean_ss_cold,"tt vdd=1.6, mean of 20 samples",419.7,mV,configured\n')
    sweep = {"folder": str(tmp_path), "records": datasheet.read_values(path)}
    assert datasheet.margin_points(sweep, "hold", "tt") == [(1.6, 419.7, 6.3)]
    with pytest.raises(datasheet.InputError):
        datasheet.margin_points(sweep, "hold", "ss_cold")


def test_own_row_follows_the_locked_row_with_its_figure(tmp_path):
    configuration = {
        "corners": ["tt", "ss_cold"], "drawn": [], "whole": False,
        "specs": [{"name": "write_time", "figure": "write.t_write_ns", "max": 2.5, "unit": "ns"},
                  {"name": "read_access", "figure": "read.t_access_ns", "max": 2.5, "unit": "ns"}],
        "own": [{"name": "write_pulse_gap", "figure": "write.wwl_gap_ns", "min": 1, "unit": "ns"},
                {"name": "write_time_ss_hot", "figure": "write.t_write_ns", "max": 2.5, "unit": "ns",
                 "corners": ["ss_cold"], "at": {"temp": 85}}],
    }
    path = write(tmp_path, HEADER
                 + "write_time,tt,1.51,ns,schematic\n"
                 + "write_time,ss_cold,2.98,ns,schematic\n"
                 + "write_time_ss_hot,ss_cold temp=85.0,2.29,ns,schematic\n"
                 + "read_access,tt,0.36,ns,schematic\n"
                 + "read_access,ss_cold,0.62,ns,schematic\n")
    report = {"checks": {"spec": {"items": [{"name": "write_time", "status": "fail", "pending": True},
                                            {"name": "write_time_ss_hot", "status": "pass"},
                                            {"name": "read_access", "status": "pass"}]}}}
    rows = datasheet.spec_rows(configuration, datasheet.read_values(path), report, "run", "tolrow")
    assert [row[0] for row in rows] == ["`write_time`", "`write_time_ss_hot` (85 C)", "`read_access`"]
    assert rows[1][1:5] == ["at most 2.5 ns", "n/a", "2.29 ns", "schematic"]
    assert rows[1][-1] == "met"


def test_own_row_without_its_figure_fails(tmp_path):
    configuration = {
        "corners": ["tt", "ss_cold"], "drawn": [], "whole": False,
        "specs": [{"name": "write_time", "figure": "write.t_write_ns", "max": 2.5, "unit": "ns"}],
        "own": [{"name": "write_time_ss_hot", "figure": "write.t_write_ns", "max": 2.5, "unit": "ns",
                 "corners": ["tt", "ss_cold"], "at": {"temp": 85}}],
    }
    path = write(tmp_path, HEADER
                 + "write_time,tt,1.51,ns,schematic\n"
                 + "write_time,ss_cold,2.98,ns,schematic\n"
                 + "write_time_ss_hot,ss_cold temp=85.0,2.29,ns,schematic\n")
    with pytest.raises(datasheet.InputError):
        datasheet.spec_rows(configuration, datasheet.read_values(path), {"checks": {}}, "run", "tolrow")
