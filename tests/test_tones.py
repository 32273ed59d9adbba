import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tones"
sys.path.insert(0, str(ROOT / "tools"))

import tones  # noqa: E402

RECORD_END = 200e-9
TONES = {
    "if": (10e6, 0.10, 0.3),
    "lsb": (2.38e9, 0.02, -1.1),
    "lo": (2.39e9, 0.035, 2.0),
    "usb": (2.40e9, 0.3, -0.7),
}
OFFSET = 0.45
SUPPLY = -2e-3
COMMON = 0.9
COMMON_TONE = (2.40e9, 0.05, 0.4)
DIFFERENTIAL = (2.40e9, 0.3, -0.7)
LEAK = (2.38e9, 0.02, -1.1)


def cosine(t, tone):
    freq, amplitude, phase = tone
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


def run(argv, capsys):
    try:
        code = tones.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    values = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and " " not in name
        values[name] = float(number)
    return values


def assert_refused(code, out, err, *words):
    assert code == 2
    assert out == ""
    assert err.strip()
    for word in words:
        assert word in err


# SIGNALS

@pytest.fixture(scope="module")
def record(tmp_path_factory):
    rng = np.random.default_rng(7)
    base = np.arange(0.0, RECORD_END, 4e-12)
    t = base + rng.uniform(-1.5e-12, 1.5e-12, base.size)
    t[0] = 0.0
    t = np.append(t, RECORD_END)

    mix = OFFSET + sum(cosine(t, tone) for tone in TONES.values())
    difference = cosine(t, DIFFERENTIAL) + cosine(t, LEAK)
    common = COMMON + cosine(t, COMMON_TONE)
    ripple = SUPPLY + cosine(t, (2.39e9, 1e-4, 0.0))
    burst = np.where(t < 100e-9, 0.1, 0.3) * np.cos(2 * np.pi * 10e6 * t + 0.5)

    columns = [t, mix, common + difference / 2, common - difference / 2, ripple, burst]
    path = tmp_path_factory.mktemp("tones") / "mixer.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e",
               header="time v(mix) v(rfp) v(rfn) i(vdd) v(burst)", comments="")
    return path


def tone_args(signal="v(mix)"):
    return [f"--tone={name}={signal}@{freq:g}" for name, (freq, _, _) in TONES.items()]


# AMPLITUDES

@pytest.mark.parametrize("settle", [0.0, 23.456e-9, 100e-9])
def test_four_tones(record, capsys, settle):
    code, out, err = run([record, "--settle", settle, *tone_args()], capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values) == list(TONES)
    for name, (_, amplitude, _) in TONES.items():
        assert values[name] == pytest.approx(amplitude, rel=5e-3)


def test_db_ratio(record, capsys):
    argv = [record, "--settle", 40e-9, *tone_args(), "--db", "lsb_rejection=lsb/usb",
            "--db", "if_to_lo=if/lo"]
    code, out, err = run(argv, capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values)[-2:] == ["lsb_rejection", "if_to_lo"]
    assert values["lsb_rejection"] == pytest.approx(20 * math.log10(0.02 / 0.3), abs=0.05)
    assert values["if_to_lo"] == pytest.approx(20 * math.log10(0.10 / 0.035), abs=0.05)


def test_phases_use_absolute_time(record):
    names, data = tones.read_record(record)
    for settle in (0.0, 37.21e-9):
        times, samples = tones.resample(data[:, 0], data[:, names.index("v(mix)")],
                                        settle, 100e-9, 10e-12)
        for freq, amplitude, phase in TONES.values():
            value = tones.phasor(samples, times, freq)
            assert abs(value) == pytest.approx(amplitude, rel=5e-3)
            assert np.angle(value * np.exp(-1j * phase)) == pytest.approx(0.0, abs=0.01)


# DIFFERENTIAL

def test_differential_sign(record):
    names, data = tones.read_record(record)
    columns = [names.index("v(rfp)"), names.index("v(rfn)")]
    times, samples = tones.resample(data[:, 0], data[:, columns], 50e-9, 100e-9, 10e-12)
    positive, negative = samples[:, 0], samples[:, 1]

    forward = tones.phasor(positive - negative, times, 2.40e9)
    backward = tones.phasor(negative - positive, times, 2.40e9)
    expected = 0.3 * np.exp(-0.7j)
    assert abs(forward - expected) < 5e-3 * 0.3
    assert abs(backward + expected) < 5e-3 * 0.3

    single = tones.phasor(positive, times, 2.40e9)
    expected_single = 0.15 * np.exp(-0.7j) + 0.05 * np.exp(0.4j)
    assert abs(single - expected_single) < 5e-3 * 0.15


def test_differential_cli(record, capsys):
    argv = [record, "--settle", 50e-9,
            "--tone", "rf=v(rfp),v(rfn)@2.40e9", "--tone", "rf_swapped=v(rfn),v(rfp)@2.40e9",
            "--tone", "lsb=v(rfp),v(rfn)@2.38e9", "--tone", "rfp=v(rfp)@2.40e9",
            "--tone", "cm=v(rfp)@0", "--tone", "dm=v(rfp),v(rfn)@0"]
    code, out, err = run(argv, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["rf"] == pytest.approx(0.3, rel=5e-3)
    assert values["rf_swapped"] == pytest.approx(values["rf"], rel=1e-12)
    assert values["lsb"] == pytest.approx(0.02, rel=5e-3)
    assert values["rfp"] == pytest.approx(abs(0.15 * np.exp(-0.7j) + 0.05 * np.exp(0.4j)), rel=5e-3)
    assert values["cm"] == pytest.approx(COMMON, abs=1e-5)
    assert abs(values["dm"]) < 1e-5


# DIRECT CURRENT

def test_mean_at_zero_frequency(record, capsys):
    argv = [record, "--settle", 12.5e-9, "--tone", "offset=v(mix)@0", "--tone", "supply=i(vdd)@0"]
    code, out, err = run(argv, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["offset"] == pytest.approx(OFFSET, abs=1e-5)
    assert values["supply"] == pytest.approx(SUPPLY, rel=1e-3)


def test_ramp_mean_hand_written(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rfp=v(rfp)@0",
            "--tone", "rf=v(rfp),v(rfn)@0", "--tone", "rf_swapped=v(rfn),v(rfp)@0"]
    code, out, err = run(argv, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["rfp"] == pytest.approx(0.9 + 1e-4 * 99.995, abs=1e-9)
    assert values["rf"] == pytest.approx(2e-4 * 99.995, abs=1e-9)
    assert values["rf_swapped"] == pytest.approx(-2e-4 * 99.995, abs=1e-9)


# WINDOW PLACEMENT

@pytest.mark.parametrize("settle, amplitude", [(0.0, 0.1), (50e-9, 0.2), (100e-9, 0.3)])
def test_window_position(record, capsys, settle, amplitude):
    code, out, err = run([record, "--settle", settle, "--tone", "burst=v(burst)@10e6"], capsys)
    assert code == 0, err
    assert figures(out)["burst"] == pytest.approx(amplitude, rel=5e-3)


def test_window_length(record, capsys):
    argv = [record, "--settle", 0, "--window", 200e-9, "--tone", "usb=v(mix)@2.40e9",
            "--tone", "burst=v(burst)@10e6", "--tone", "harmonic=v(burst)@20e6"]
    code, out, err = run(argv, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["usb"] == pytest.approx(0.3, rel=5e-3)
    assert values["burst"] == pytest.approx(0.2, rel=5e-3)
    assert values["harmonic"] < 1e-3

    argv = [record, "--settle", 0, "--window", 50e-9, "--tone", "lo=v(mix)@2.39e9"]
    assert_refused(*run(argv, capsys), "119.5 cycles")


# FAILURES

@pytest.mark.parametrize("name, words", [
    ("missing.txt", ["No such file"]),
    ("empty.txt", ["empty record"]),
    ("header_only.txt", ["0 data rows"]),
    ("garbled_number.txt", [":5:", "9.03O00000e-01"]),
    ("wrong_fields.txt", [":6:", "2 fields"]),
    ("no_header.txt", ["no header"]),
    ("non_increasing.txt", ["not increasing"]),
    ("repeated_time.txt", ["not increasing"]),
    ("short.txt", ["past the record end"]),
])
def test_bad_record(capsys, name, words):
    argv = [CASES / name, "--settle", 50e-9, "--tone", "rf=v(rfp),v(rfn)@2.40e9"]
    assert_refused(*run(argv, capsys), *words)


def test_window_past_end(record, capsys):
    argv = [record, "--settle", 100.01e-9, "--tone", "usb=v(mix)@2.40e9"]
    assert_refused(*run(argv, capsys), "past the record end")


def test_settle_before_start(capsys):
    argv = [CASES / "valid.txt", "--settle=-1e-9", "--tone", "rf=v(rfp)@2.40e9"]
    assert_refused(*run(argv, capsys), "before the record start")


def test_unknown_column_prints_nothing(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rf=v(rfp)@2.40e9",
            "--tone", "lo=v(lop),v(lon)@2.39e9"]
    assert_refused(*run(argv, capsys), "unknown column", "v(lop)")


@pytest.mark.parametrize("freq", ["2.385e9", "15e6", "1e3"])
def test_non_integer_cycles(capsys, freq):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", f"rf=v(rfp)@{freq}"]
    assert_refused(*run(argv, capsys), "whole number")


def test_above_half_sample_rate(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rf=v(rfp)@50e9"]
    assert_refused(*run(argv, capsys), "half")


def test_window_not_whole_steps(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--step", 3e-12, "--tone", "rf=v(rfp)@2.40e9"]
    assert_refused(*run(argv, capsys), "whole number")


@pytest.mark.parametrize("spec", [
    "rf", "rf=v(rfp)", "rf=v(rfp)@", "rf=v(rfp)@fast", "=v(rfp)@2.40e9", "rf=@2.40e9",
    "rf=v(rfp),@2.40e9", "rf=v(rfp),v(rfn),v(rfp)@2.40e9", "rf=v(rfp)@-2.40e9",
    "rf=v(rfp)@nan", "r f=v(rfp)@2.40e9",
])
def test_bad_tone_spec(capsys, spec):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", spec]
    assert_refused(*run(argv, capsys), "--tone")


@pytest.mark.parametrize("spec", ["gain", "gain=rf", "gain=rf/", "gain=rf/lo", "=rf/rfn", "gain=/rf"])
def test_bad_db_spec(capsys, spec):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rf=v(rfp)@2.40e9",
            "--tone", "rfn=v(rfn)@2.40e9", "--db", spec]
    assert_refused(*run(argv, capsys), "--db")


def test_repeated_name(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rf=v(rfp)@0",
            "--tone", "rf=v(rfn)@0"]
    assert_refused(*run(argv, capsys), "more than once")


def test_zero_denominator(capsys):
    argv = [CASES / "valid.txt", "--settle", 50e-9, "--tone", "rf=v(rfp)@0",
            "--tone", "null=v(rfp),v(rfp)@0", "--db", "gain=rf/null"]
    assert_refused(*run(argv, capsys), "zero")


@pytest.mark.parametrize("argv", [
    [],
    [CASES / "valid.txt", "--tone", "rf=v(rfp)@0"],
    [CASES / "valid.txt", "--settle", "late", "--tone", "rf=v(rfp)@0"],
    [CASES / "valid.txt", "--settle", "inf", "--tone", "rf=v(rfp)@0"],
    [CASES / "valid.txt", "--settle", 50e-9],
])
def test_usage_errors(capsys, argv):
    assert_refused(*run(argv, capsys))


# COMMAND

def test_script_entry_point():
    script = ROOT / "tools" / "tones.py"
    good = subprocess.run([sys.executable, script, CASES / "valid.txt", "--settle", "50e-9",
                           "--tone", "cm=v(rfp)@0"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout == f"cm = {0.9 + 1e-4 * 99.995:.9g}\n"

    bad = subprocess.run([sys.executable, script, CASES / "missing.txt", "--settle", "50e-9",
                          "--tone", "cm=v(rfp)@0"], capture_output=True, text=True)
    assert bad.returncode == 2
    assert bad.stdout == ""
    assert "tones.py: error:" in bad.stderr
