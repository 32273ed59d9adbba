#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402
from model_blocks import DRIVE, FAILURES, InputError, ROOT  # noqa: E402

PROGRAM = "logic_bench.py"
RTL = ROOT / "rtl" / "cal_sar.sv"
TESTBENCH = ROOT / "rtl" / "cal_sar_tb.sv"
RESET_TEST = ROOT / "rtl" / "cal_sar_reset_tb.sv"
CELL_VERILOG = ("verilog/sg13g2_stdcell.v", "verilog/sg13g2_udp.v")
TRIM_CODES = (32, 96)
TRIM_BITS = 7

# The flow simulates no analog corner, so the routed netlist runs against the typical law (G = -3.5, LSB = 0.32 mV,
# no offset), which the testbench checks for sign as it does the transistors' values.
TYPICAL_DIFF_V = {32: 35.84e-3, 96: -35.84e-3}

TESTBENCH_FIGURES = ("transistor_step_mv", "transistor_ideal_code", "cases_plain", "cases_offset", "cases_range",
                     "cases_transistor", "cases_sequence", "noise_runs_190uv", "noise_share_190uv_pct",
                     "noise_runs_370uv", "noise_share_370uv_pct", "done_ns_max", "failures")
RESET_FIGURES = ("reset_samples", "reset_unknowns")
COUNTS = ("cases_plain", "cases_offset", "cases_range", "cases_sequence", "noise_runs_190uv",
          "noise_runs_370uv", "reset_samples")
SIMULATOR_FAILURE = re.compile(r"^\s*(vvp\s+)?(fatal|error)\b|\$fatal|unable to open", re.IGNORECASE)


# WHOLE-CIRCUIT OPERATING POINT

def alter_code(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]
    return "\n".join(f"alter vt{bit} dc = {vdd * level:.6e}" for bit, level in zip(range(TRIM_BITS - 1, -1, -1), bits))


def operating_point_deck(header, netlist, vdd):
    difference = "v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)"
    drive = "\n".join(model_bench.inlined(DRIVE))
    ops = "\n".join(f"""
{alter_code(code, vdd)}
op
let diff_{code} = {difference}
print diff_{code}""" for code in TRIM_CODES)
    return f"""Sirmix logic bench: IF_OUTP - IF_OUTN at trim codes 32 and 96 through the pin word
.include {header}
.include {netlist}

{model_blocks.whole_circuit()}
.param code=64

* LO OFF AND IF AT REST
{drive}

.control
set num_threads=1
save v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)
{ops.strip()}
.endc
.end
"""


def operating_point(folder, header, netlist):
    folder = Path(folder)
    deck = folder / "trim_op.sp"
    log = folder / "trim_op.log"
    deck.write_text(operating_point_deck(header, netlist, model_blocks.header_vdd(header)), encoding="ascii")
    model_blocks.run_ngspice(folder, deck, log)
    return differences(log)


def differences(log):
    """IF_OUTP - IF_OUTN in volts at each trim code, from the operating-point log."""
    text = model_blocks.check_settled_log(log)
    found = model_blocks.printed_values(text, tuple(f"diff_{code}" for code in TRIM_CODES), str(log))
    return {code: found[f"diff_{code}"] for code in TRIM_CODES}


# ICARUS RUNS

def icarus(folder, name, sources, plusargs=()):
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    commands = (["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                ["vvp", "-n", str(image), *plusargs])
    with open(log, "w") as handle:
        for command in commands:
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
    return log.read_text(errors="replace")


def figures(text, names, source):
    for line in text.splitlines():
        if SIMULATOR_FAILURE.search(line):
            raise InputError(f"{source}: {line.strip()}")
    found = model_blocks.printed_values(text, names, source)
    bad = [name for name in names if name in COUNTS and not found[name] > 0]
    if bad:
        raise InputError(f"{source}: {bad[0]} = {found[bad[0]]:g}, so that part of the bench did not run")
    return found


def report_misses(text, limit=20):
    misses = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:limit]:
        print(line, file=sys.stderr)
    if len(misses) > limit:
        print(f"... and {len(misses) - limit} more", file=sys.stderr)


def testbench(folder, design, differences, prefix=""):
    plusargs = [f"+if_diff_code{code}={differences[code]:.9e}" for code in TRIM_CODES]
    text = icarus(folder, f"{prefix}testbench", [*design, TESTBENCH], plusargs)
    report_misses(text)
    found = figures(text, TESTBENCH_FIGURES, f"{prefix}testbench.log")
    text = icarus(folder, f"{prefix}reset", [*design, RESET_TEST])
    report_misses(text)
    found.update(figures(text, RESET_FIGURES, f"{prefix}reset.log"))
    return found


def cell_sources(kit=None):
    kit = Path(kit or Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    sources = [kit / name for name in CELL_VERILOG]
    for source in sources:
        if not source.is_file():
            raise InputError(f"{source}: no such file")
    return sources


# MAIN

def signoff_run():
    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    missing = [name for name, value in settings.items() if not value]
    if missing:
        raise InputError(f"$SIGNOFF_{missing[0]} is not set; run this through signoff sim")
    folder = Path(settings["DIR"])
    differences = operating_point(folder, settings["HEADER"], settings["NETLIST"])
    found = {f"if_diff_code{code}_mv": differences[code] * 1e3 for code in TRIM_CODES}
    found.update(testbench(folder, [RTL], differences))
    return found


def netlist_run(folder, netlist, kit=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = testbench(folder, [*cell_sources(kit), netlist], TYPICAL_DIFF_V, "netlist_")
    return {f"netlist_{name}": value for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Testbench and reset test of the calibration logic.")
    parser.add_argument("--netlist", help="a gate netlist of cal_sar, run with the kit's cell Verilog")
    parser.add_argument("--dir", help="work folder for --netlist")
    parser.add_argument("--kit", help="the standard-cell folder holding verilog/ (default under $PDK_ROOT)")
    options = parser.parse_args(argv)
    try:
        if options.netlist:
            if not options.dir:
                raise InputError("--netlist needs --dir")
            found = netlist_run(options.dir, options.netlist, options.kit)
        else:
            found = signoff_run()
    except FAILURES as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
