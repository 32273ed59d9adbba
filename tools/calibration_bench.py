#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402
import tones  # noqa: E402
from model_blocks import FAILURES, InputError, ROOT  # noqa: E402

PROGRAM = "calibration_bench.py"
BENCH = ROOT / "bench"
CALIBRATION = BENCH / "calibration.sp"
CODE_DECK = BENCH / "calibrated_ft.sp"
TRANSIENT_FIGURES = ("code_found", "done_us", "oor", "residual_mv")
CODE_FIGURES = ("offset_32_mv", "offset_96_mv", "offset_calibrated_mv", "code_reference", "lsb_out_mv")
CODES = range(128)

# The two runs must hold one mismatch sample. Another sample moves the IF offset by millivolts, many LSB, while the
# same one differs only by what the transient leaves after its last code step, well under a tenth of an LSB.
SAMPLE_TOLERANCE_LSB = 0.1
TONES = ["--settle", "30e-9", "--tone", "wanted=v(rfp),v(rfn)@2.40e9", "--tone", "leak=v(rfp),v(rfn)@2.39e9",
         "--db", "ft_dbc=leak/wanted"]


# DECKS

def deck_text(path, header, netlist, params=None):
    """A bench deck on the sign-off's header and netlist: the top levels from circuit/, the bench's own includes
    inlined, its vdd from the header, and each parameter of params in place of the deck's own value."""
    params = dict(params or {})
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    body, circuit, replaced = [], False, set()
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if keyword == ".include" and len(fields) == 2 and fields[1] == "../circuit/sirmix.sp":
            body += [model_blocks.subcircuit_text(ROOT / "circuit" / "sirmix_fb.sp"),
                     model_blocks.subcircuit_text(ROOT / "circuit" / "sirmix.sp")]
            circuit = True
        elif keyword == ".include":
            if len(fields) != 2:
                raise InputError(f"{path}: .include line {line!r} does not name one file")
            body += model_bench.inlined(Path(path).parent / fields[1])
        elif match and match[1].lower() == "vdd":
            continue
        elif match and match[1].lower() in params:
            name = match[1].lower()
            body.append(f".param {name}={parameter_text(params[name])}")
            replaced.add(name)
        else:
            body.append(line)
    if not circuit:
        raise InputError(f"{path}: no .include of ../circuit/sirmix.sp")
    missing = sorted(set(params) - replaced)
    if missing:
        raise InputError(f"{path}: no .param {missing[0]} to set")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])
    return text.replace("$ROOT", str(ROOT))


def parameter_text(value):
    try:
        return f"{float(value):g}"
    except ValueError:
        raise InputError(f"parameter value {value!r} is not a number") from None


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text, encoding="ascii")
    model_blocks.run_ngspice(folder, deck, log)
    return model_blocks.check_settled_log(log)


# FIGURES

def found_code(values):
    code = values["code_found"]
    if code != int(code) or int(code) not in CODES:
        raise InputError(f"the calibration found code {code:g}, which is no trim code")
    return int(code)


def sample_offset_lsb(transient, operating_point):
    """The IF offset at the calibrated code in the two runs, apart, in LSB at the IF outputs."""
    if operating_point["lsb_out_mv"] <= 0:
        raise InputError("the operating points give no LSB at the IF outputs")
    return abs(transient["residual_mv"] - operating_point["offset_calibrated_mv"]) / operating_point["lsb_out_mv"]


def figures(transient, operating_point, offset):
    lsb = operating_point["lsb_out_mv"]
    return {"code_found": transient["code_found"], "code_reference": operating_point["code_reference"],
            "code_error_lsb": abs(transient["code_found"] - operating_point["code_reference"]),
            "done_us": transient["done_us"], "oor": transient["oor"], "lsb_out_mv": lsb,
            "residual_lsb": transient["residual_mv"] / lsb, "sample_offset_lsb": offset}


def run(folder, header, netlist, mixing, max_step_ps=None):
    folder = Path(folder)
    params = {} if max_step_ps is None else {"max_step_ps": max_step_ps}
    text = simulate(folder, "calibration", deck_text(CALIBRATION, header, netlist, params))
    transient = model_blocks.printed_values(text, TRANSIENT_FIGURES, "calibration.log")
    code = found_code(transient)

    params = {"code": code, "mixing": 1 if mixing else 0}
    text = simulate(folder, "code", deck_text(CODE_DECK, header, netlist, params))
    operating_point = model_blocks.printed_values(text, CODE_FIGURES, "code.log")
    offset = sample_offset_lsb(transient, operating_point)
    if offset > SAMPLE_TOLERANCE_LSB:
        raise InputError(f"the operating points hold another mismatch sample: the IF offset at code {code} differs "
                         f"from the calibration run's by {offset:.3g} LSB")
    found = figures(transient, operating_point, offset)
    if mixing:
        ft = dict(tones.measure(tones.build_parser().parse_args([str(folder / "feedthrough.txt"), *TONES])))
        found.update({"ft_dbc": ft["ft_dbc"], "wanted_v": ft["wanted"], "leak_v": ft["leak"]})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="The whole circuit calibrating itself, and the "
                                     "operating-point code and LO feedthrough at the code it finds.")
    parser.add_argument("bench", choices=("calibration", "calibrated_ft"))
    options = parser.parse_args(argv)
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in settings.items() if not value]
        if missing:
            raise InputError(f"$SIGNOFF_{missing[0]} is not set; run this through signoff sim")
        found = run(settings["DIR"], settings["HEADER"], settings["NETLIST"], options.bench == "calibrated_ft",
                    os.environ.get("SIGNOFF_MAX_STEP_PS", os.environ.get("SIGNOFF_max_step_ps")))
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
