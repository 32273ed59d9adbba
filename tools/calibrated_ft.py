#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402
import tones  # noqa: E402
from model_blocks import FAILURES, InputError, ROOT  # noqa: E402

PROGRAM = "calibrated_ft.py"
BENCH = ROOT / "bench"
CALIBRATION = BENCH / "calibration.sp"
MIXING = BENCH / "calibrated_ft.sp"
CALIBRATION_FIGURES = ("code_found", "code_reference", "code_error_lsb", "done_us", "oor", "lsb_out_mv",
                       "reference_32_mv", "reference_96_mv")
SAMPLE_FIGURES = ("sample_32_mv", "sample_96_mv")
CODE_RANGE = range(128)

# The two runs must hold one mismatch sample. Another sample moves the IF offset by millivolts, while the same one
# differs only by what the calibration's averaging windows leave, well under a tenth of an LSB.
SAMPLE_TOLERANCE_LSB = 0.1
TONES = ["--settle", "30e-9", "--tone", "wanted=v(rfp),v(rfn)@2.40e9", "--tone", "leak=v(rfp),v(rfn)@2.39e9",
         "--db", "ft_dbc=leak/wanted"]


# DECKS

def deck_text(path, header, netlist, code=None):
    """A bench deck on the sign-off's header and netlist, with its own includes inlined and its vdd from the header."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    body, circuit = [], False
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include" and len(fields) == 2 and fields[1] == "../circuit/sirmix.sp":
            body += [model_blocks.subcircuit_text(ROOT / "circuit" / "sirmix_fb.sp"),
                     model_blocks.subcircuit_text(ROOT / "circuit" / "sirmix.sp")]
            circuit = True
        elif keyword == ".include":
            if len(fields) != 2:
                raise InputError(f"{path}: .include line {line!r} does not name one file")
            body += model_bench.inlined(Path(path).parent / fields[1])
        elif re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        elif code is not None and re.match(r"\.param\s+code\s*=", line, re.IGNORECASE):
            body.append(f".param code={code}")
        else:
            body.append(line)
    if not circuit:
        raise InputError(f"{path}: no .include of ../circuit/sirmix.sp")
    if code is not None and f".param code={code}" not in body:
        raise InputError(f"{path}: no .param code to set")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])
    return text.replace("$ROOT", str(ROOT))


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text, encoding="ascii")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise InputError(f"ngspice: {error.strerror}") from None
    if result.returncode != 0:
        raise InputError(f"{log}: ngspice exited with {result.returncode}")
    return model_blocks.check_log(log)


# FIGURES

def found_code(values):
    code = values["code_found"]
    if code != int(code) or int(code) not in CODE_RANGE:
        raise InputError(f"the calibration found code {code:g}, which is no trim code")
    return int(code)


def sample_offset_lsb(calibration, mixing):
    """Largest difference of the IF offsets at codes 32 and 96 between the two runs, in LSB at the IF outputs."""
    if calibration["lsb_out_mv"] <= 0:
        raise InputError("the calibration run gives no LSB at the IF outputs")
    return max(abs(calibration[f"reference_{code}_mv"] - mixing[f"sample_{code}_mv"]) for code in (32, 96)) \
        / calibration["lsb_out_mv"]


def run(folder, header, netlist):
    folder = Path(folder)
    text = simulate(folder, "calibration", deck_text(CALIBRATION, header, netlist))
    calibration = model_blocks.printed_values(text, CALIBRATION_FIGURES, "calibration.log")
    code = found_code(calibration)

    text = simulate(folder, "mixing", deck_text(MIXING, header, netlist, code))
    mixing = model_blocks.printed_values(text, SAMPLE_FIGURES, "mixing.log")
    offset = sample_offset_lsb(calibration, mixing)
    if offset > SAMPLE_TOLERANCE_LSB:
        raise InputError(f"the mixing run holds another mismatch sample: its IF offsets at codes 32 and 96 differ "
                         f"from the calibration run's by {offset:.3g} LSB")
    ft = dict(tones.measure(tones.build_parser().parse_args([str(folder / "feedthrough.txt"), *TONES])))

    found = {"ft_dbc": ft["ft_dbc"], "wanted_v": ft["wanted"], "leak_v": ft["leak"]}
    found.update({name: calibration[name] for name in ("code_found", "code_reference", "code_error_lsb",
                                                         "done_us", "oor")})
    found["sample_offset_lsb"] = offset
    return found


def main():
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in settings.items() if not value]
        if missing:
            raise InputError(f"$SIGNOFF_{missing[0]} is not set; run this through signoff sim")
        found = run(settings["DIR"], settings["HEADER"], settings["NETLIST"])
    except FAILURES as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{PROGRAM}: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
