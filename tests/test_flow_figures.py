import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow_figures"
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402

InputError = flow_figures.InputError


def text(name):
    return (CASES / name).read_text()


# TIMING
def test_worst_slack_over_the_corners():
    found = flow_figures.worst_slacks({"slow": text("timing_slow.log"), "fast": text("timing_fast.log")})
    assert found["setup_slack_ns"] == pytest.approx(5.06)
    assert found["hold_slack_ns"] == pytest.approx(-0.1823)
    assert found["hold_slack_ns_slow"] == pytest.approx(0.4392)


def test_worst_slack_whichever_corner_holds_it():
    found = flow_figures.worst_slacks({"slow": text("timing_fast.log"), "fast": text("timing_slow.log")})
    assert found["setup_slack_ns"] == pytest.approx(5.06)
    assert found["hold_slack_ns"] == pytest.approx(-0.1823)
    assert found["hold_slack_ns_fast"] == pytest.approx(0.4392)


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(InputError):
        flow_figures.worst_slacks({"slow": text("timing_slow.log"), "fast": text(name)})


def test_missing_corner_fails():
    with pytest.raises(InputError, match="fast"):
        flow_figures.worst_slacks({"slow": text("timing_slow.log")})


# ROUTING
def test_last_counts_of_router_and_antenna_check():
    found = flow_figures.route_violations(text("route.log"), text("route_drc.rpt"))
    assert found == {"drc_violations": 2, "antenna_violations": 1, "route_violations": 3}


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(InputError, match="lists 0"):
        flow_figures.route_violations(text("route.log"), "")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(InputError, match="antenna"):
        flow_figures.route_violations(text("route_no_antenna.log"), text("route_drc.rpt"))


# AREA
def test_core_from_the_rows():
    found = flow_figures.area(text("final.def"), text("stdcell.lef"), json.loads(text("report.json")))
    assert found["die_area_um2"] == pytest.approx(142 * 145)
    assert found["core_width_um"] == pytest.approx(212 * 0.48)
    assert found["core_height_um"] == pytest.approx(3 * 3.78)
    assert found["core_margin_um"] == pytest.approx(142 - 20.16 - 212 * 0.48)
    assert found["cell_area_um2"] == pytest.approx(4566.84)


def test_row_on_an_unknown_site_fails():
    with pytest.raises(InputError, match="site"):
        flow_figures.area(text("final.def").replace("CoreSite", "OtherSite"), text("stdcell.lef"),
                          json.loads(text("report.json")))


def test_def_without_die_fails():
    with pytest.raises(InputError):
        flow_figures.area("UNITS DISTANCE MICRONS 1000 ;\n", text("stdcell.lef"), json.loads(text("report.json")))


# POWER
def test_total_power():
    found = flow_figures.power(text("power.log"))
    assert found["power_uw"] == pytest.approx(93.245)
    assert found["leakage_uw"] == pytest.approx(0.056939)


@pytest.mark.parametrize("name", ["power_no_total.log", "power_not_adding.log"])
def test_bad_power_report_fails(name):
    with pytest.raises(InputError):
        flow_figures.power(text(name))


# WHOLE RUN
def flow_folder(tmp_path):
    base = ("ihp-sg13g2", "cal_sar", "base")
    logs = tmp_path.joinpath("logs", *base)
    reports = tmp_path.joinpath("reports", *base)
    results = tmp_path.joinpath("results", *base)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "timing_slow.log", tmp_path / "timing_slow.log")
    shutil.copy(CASES / "timing_fast.log", tmp_path / "timing_fast.log")
    shutil.copy(CASES / "power.log", tmp_path / "power.log")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "final.def", results / "6_final.def")
    return tmp_path


def test_figures_printed(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    assert flow_figures.main([str(folder), "--lef", str(CASES / "stdcell.lef")]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 3\n" in printed
    assert "setup_slack_ns = 5.06\n" in printed


def test_missing_report_fails(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    (folder / "power.log").unlink()
    assert flow_figures.main([str(folder), "--lef", str(CASES / "stdcell.lef")]) == 1
    assert "power.log" in capsys.readouterr().err
