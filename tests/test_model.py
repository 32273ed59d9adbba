import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
RUNS = ROOT / "build" / "model" / "pytest"
MODEL = ROOT / "model" / "sirmix_model.sv"
RUN = ROOT / "model" / "sirmix_run.sv"
TESTBENCH = ROOT / "model" / "sirmix_model_tb.sv"
FIGURES_CHECK = CASES / "figures_check.sv"

IF_OPEN_V = 89.4e-3
SOURCE_OHM = 100.0


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not installed and the model cannot be checked"
    return found


def run_folder(name):
    # Each run compiles in its own folder, because Icarus looks for an include in the working directory first.
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def compile_model(folder, sources, *options):
    command = [tool("iverilog"), "-g2012", *options, "-o", str(folder / "model.vvp"), *map(str, sources)]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def simulate(folder, *plusargs):
    command = [tool("vvp"), "-n", str(folder / "model.vvp"), *plusargs]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def build_and_run(name, case, *plusargs):
    folder = run_folder(name)
    built = compile_model(folder, [MODEL, RUN], "-I", str(CASES / case))
    assert built.returncode == 0, built.stdout + built.stderr
    return folder, simulate(folder, *plusargs)


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def clean(result):
    # vvp can report an internal error and still exit with 0.
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "ERROR" not in text and "FATAL" not in text, text
    return text


def parameters(case):
    values = {}
    for line in (CASES / case / "sirmix_params.svh").read_text().splitlines():
        match = re.match(r"`define SIRMIX_(\w+) (\S+)", line)
        values[match.group(1)] = float(match.group(2))
    return values


# CLOSED FORM
def closed_form(p):
    k_mean = (p["K_USB"] + p["K_LSB"]) / 2
    spread = 4 / math.pi * k_mean

    def fundamental(pin, tank, k):
        # One tone through u = A1*x + A3*x^3, then E + (3/4)*C3*E^3 on E = p*cos + q*cos(3*)
        first = spread * (p["A1"] * pin + 0.75 * p["A3"] * pin**3)
        third = spread * 0.25 * p["A3"] * pin**3
        cube = 0.75 * first**3 + 0.75 * first**2 * third + 1.5 * first * third**2
        return 0.5 * tank * k / k_mean * (first + 0.75 * p["C3"] * cube)

    pin = IF_OPEN_V * p["ZIN"] / (p["ZIN"] + SOURCE_OHM)
    wanted = fundamental(pin, p["H_USB"], p["K_USB"])
    leak = []
    for code in range(128):
        offset_mv = p["VOS_MV"] + (code - 64) * p["LSB_MV"]
        inphase = p["H_LO"] * spread * p["A1"] * offset_mv * 1e-3
        leak.append(20 * math.log10(math.hypot(inphase, p["RESIDUAL_V"]) / wanted))
    trim = min(range(128), key=lambda code: leak[code])

    cubic = p["A3"] / p["A1"] + 0.75 * p["C3"] * (spread * p["A1"]) ** 2
    intercept_pin = math.sqrt(4 / (3 * abs(cubic)))
    intercept_open = intercept_pin * (p["ZIN"] + SOURCE_OHM) / p["ZIN"]
    return {
        "gain_db": 20 * math.log10(wanted / pin),
        "gain_lsb_db": 20 * math.log10(fundamental(pin, p["H_LSB"], p["K_LSB"]) / pin),
        "small_signal_db": 20 * math.log10(p["H_USB"] * 2 / math.pi * p["K_USB"] * p["A1"]),
        "iip3_dbm": 10 * math.log10(intercept_open**2 / (8 * SOURCE_OHM) / 1e-3),
        "ft": leak,
        "trim_code": trim,
    }


# TESTBENCH
def test_testbench_passes():
    folder = run_folder("testbench")
    built = compile_model(folder, [MODEL, TESTBENCH])
    assert built.returncode == 0, built.stdout + built.stderr
    text = clean(simulate(folder))
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith("FAIL")]
    assert len([line for line in lines if line.startswith("PASS")]) == 19
    assert "PASS sirmix_model_tb: every check" in lines


@pytest.mark.parametrize("value", ["0.0/0.0", "-4.0"])
def test_testbench_bad_a1_stops_model(value):
    folder = run_folder("testbench_stop_" + ("nan" if "/" in value else "negative"))
    built = compile_model(folder, [MODEL, TESTBENCH], f"-DSTOP_A1={value}")
    assert built.returncode == 0, built.stdout + built.stderr
    result = simulate(folder)
    text = result.stdout + result.stderr
    assert result.returncode != 0
    assert "sirmix_model: A1 = " in text
    assert "FAIL d stop" not in text


# RUN AGAINST THE CLOSED FORM
@pytest.mark.parametrize("case", ["nominal", "if_cubic", "out_cubic"])
def test_run_matches_closed_form(case):
    folder, result = build_and_run("run_" + case, case, "+ft_csv=ft.csv")
    found = figures(clean(result))
    expected = closed_form(parameters(case))
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-5)
    assert found["gain_lsb_db"] == pytest.approx(expected["gain_lsb_db"], abs=1e-5)
    assert found["iip3_dbm"] == pytest.approx(expected["iip3_dbm"], abs=0.01)
    assert found["im3_slope_8mhz"] == pytest.approx(3.0, abs=0.02)
    assert found["im3_slope_14mhz"] == pytest.approx(3.0, abs=0.02)
    assert found["ft_code64_dbc"] == pytest.approx(expected["ft"][64], abs=1e-5)
    assert found["trim_code"] == expected["trim_code"]
    assert found["ft_trimmed_dbc"] == pytest.approx(expected["ft"][expected["trim_code"]], abs=1e-5)

    rows = (folder / "ft.csv").read_text().splitlines()
    assert rows[0] == "code,ft_dbc"
    assert len(rows) == 129
    for row in rows[1:]:
        code, value = row.split(",")
        assert float(value) == pytest.approx(expected["ft"][int(code)], abs=1e-5)


def test_nominal_gain_near_small_signal():
    _, result = build_and_run("run_nominal_small_signal", "nominal")
    found = figures(clean(result))
    expected = closed_form(parameters("nominal"))
    assert expected["small_signal_db"] == pytest.approx(12.0974, abs=1e-4)
    assert expected["small_signal_db"] - 0.5 < found["gain_db"] < expected["small_signal_db"]


def test_trim_code_on_both_sides_of_64():
    codes = {}
    for case in ("nominal", "if_cubic", "out_cubic"):
        _, result = build_and_run("trim_" + case, case)
        codes[case] = figures(clean(result))["trim_code"]
    assert codes == {"nominal": 63, "if_cubic": 65, "out_cubic": 62}


# FIGURE FUNCTIONS ON KNOWN SIGNALS
def figures_run(name, *plusargs):
    folder = run_folder(name)
    built = compile_model(folder, [MODEL, RUN, FIGURES_CHECK], "-I", str(CASES / "nominal"), "-s", "figures_check")
    assert built.returncode == 0, built.stdout + built.stderr
    return simulate(folder, *plusargs)


def test_figure_functions_known_answers():
    found = figures(clean(figures_run("figures_known")))
    assert found["line_10mhz"] == pytest.approx(0.3, abs=1e-12)
    assert found["line_14mhz"] == pytest.approx(0.1, abs=1e-12)
    assert found["line_12mhz"] == pytest.approx(0.0, abs=1e-12)
    worse = -50 + 10 * math.log10(0.5 / 2e-4)
    assert found["iip3_fund_low_weak"] == pytest.approx(worse, abs=1e-9)
    assert found["iip3_fund_high_weak"] == pytest.approx(worse, abs=1e-9)
    assert found["quietest_late"] == 90
    assert found["quietest_early"] == 20
    assert found["open_v_minus20"] == pytest.approx(math.sqrt(8 * 100 * 1e-5), abs=1e-9)
    assert found["source_dbm_back"] == pytest.approx(-37.5, abs=1e-9)
    assert found["db_half"] == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("partial_window", "not a whole number"),
    ("above_nyquist", "no line at"),
    ("zero_ratio", "has no decibel value"),
    ("nan_leak", "feedthrough at code 5 is nan"),
])
def test_figure_functions_refuse(case, message):
    result = figures_run("figures_" + case, f"+case={case}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# BAD PARAMETER FILES
@pytest.mark.parametrize("case", ["missing_define", "missing_zin", "garbled_value"])
def test_parameter_file_stops_compile(case):
    folder = run_folder("compile_" + case)
    built = compile_model(folder, [MODEL, RUN], "-I", str(CASES / case))
    assert built.returncode != 0
    assert not (folder / "model.vvp").exists()


def test_missing_parameter_file_stops_compile():
    folder = run_folder("compile_no_file")
    built = compile_model(folder, [MODEL, RUN], "-I", str(folder))
    assert built.returncode != 0
    assert "sirmix_params.svh" in built.stdout + built.stderr


@pytest.mark.parametrize("case, message", [
    ("negative_a1", "sirmix_model: A1 = -4"),
    ("infinite_zin", "sirmix_run: ZIN = inf"),
    ("linear", "no third-order line above rounding"),
    ("cubic_law_broken", "third-order lines moved"),
    ("compressed", "fundamentals moved"),
])
def test_run_refuses(case, message):
    _, result = build_and_run("refuse_" + case, case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "gain_db" not in result.stdout


def test_unwritable_csv_fails():
    _, result = build_and_run("refuse_csv", "nominal", "+ft_csv=/nonexistent/ft.csv")
    assert result.returncode != 0
    assert "cannot write" in result.stdout + result.stderr
