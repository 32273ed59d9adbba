#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mixer_figures  # noqa: E402
import model_blocks  # noqa: E402
from model_blocks import FAILURES, InputError, PARAMETERS, ROOT  # noqa: E402

PROGRAM = "model_bench.py"
MODEL_SOURCES = ("model/sirmix_model.sv", "model/sirmix_run.sv")
MODEL_FIGURES = ("gain_db", "iip3_dbm", "ft_code64_dbc")
MODEL_FAILURE = re.compile(r"^\s*(vvp\s+)?(fatal|error)\b", re.IGNORECASE)


# MODEL RUN

def run_model(folder):
    folder = Path(folder)
    image = folder / "model.vvp"
    log = folder / "model.log"
    # Icarus looks for an include in its working folder before -I, so it runs in the run folder.
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                       *(str(ROOT / source) for source in MODEL_SOURCES)]
    run_command = ["vvp", "-n", str(image), f"+ft_csv={folder / 'ft_code.csv'}"]
    with open(log, "w") as handle:
        for command in (compile_command, run_command):
            handle.write("$ " + " ".join(command) + "\n")
            handle.flush()
            try:
                result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, check=False)
            except OSError as error:
                raise InputError(f"{command[0]}: {error.strerror}") from None
            handle.write(result.stdout)
            if result.returncode != 0:
                raise InputError(f"{log}: {command[0]} exited with {result.returncode}")
    return model_figures(log.read_text(errors="replace"), str(log))


def model_figures(text, source="model output"):
    for line in text.splitlines():
        if MODEL_FAILURE.match(line):
            raise InputError(f"{source}: {line.strip()}")
    return model_blocks.printed_values(text, MODEL_FIGURES, source)


# TRANSISTOR RUN

def inlined(path):
    """A deck fragment with its .include lines replaced by the files they name."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise InputError(f"{path}: .include line {line!r} does not name one file")
            lines.extend(inlined(Path(path).parent / fields[1].strip("'\"")))
        else:
            lines.append(line)
    return lines


def transistor_run(runner):
    runner.simulate("mixer_lo7")
    found = mixer_figures.amplitudes(runner.folder / "lo7.txt", gates=True)
    return {"gain_db": mixer_figures.decibels(found["wanted"], found["if"]),
            "ft_code64_dbc": mixer_figures.decibels(found["lo"], found["wanted"]),
            "k_upper": found["k_upper"], "k_lower": found["k_lower"], "gate_envelope": found["gate_envelope"]}


# FIGURES

def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def figures(values, model, transistor):
    found = {"iip3_dbm": model["iip3_dbm"],
             "gain_error_db": gain_error(model["gain_db"], transistor["gain_db"]),
             "model_gain_db": model["gain_db"],
             "transistor_gain_db": transistor["gain_db"],
             "model_ft_code64_dbc": model["ft_code64_dbc"],
             "transistor_ft_code64_dbc": transistor["ft_code64_dbc"]}
    found.update({name.lower(): values[name] for name in PARAMETERS})
    found.update({"transistor_k_upper": transistor["k_upper"], "transistor_k_lower": transistor["k_lower"],
                  "transistor_gate_envelope": transistor["gate_envelope"]})
    for name, value in found.items():
        if not math.isfinite(value):
            raise InputError(f"{name} is not finite")
    return found


def main():
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in settings.items() if not value]
        if missing:
            raise InputError(f"$SIGNOFF_{missing[0]} is not set; run this through signoff sim")
        runner = model_blocks.Runner(settings["DIR"], settings["HEADER"], settings["NETLIST"])
        values, _ = runner.run()
        model = run_model(runner.folder)
        transistor = transistor_run(runner)
        found = figures(values, model, transistor)
    except FAILURES as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{PROGRAM}: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in ngspice and Icarus", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
