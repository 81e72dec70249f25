#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_bench.py   SAR logic bench around the channel model
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
RTL      = ROOT / "rtl" / "sar_logic.sv"
BENCH    = ROOT / "benches" / "sar_bench.sv"
MODEL    = ROOT / "model"
TOP      = "noocel_model"
ENABLES  = ("en_rst", "en_osa", "en_sample", "en_sar", "en_cm")
COUNTS   = ("checks", "failures", "unknown_outputs")
FINISHED = "sar_bench finished"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def parse_counts(text):
    """Counts printed by the bench, which must have run to its end."""
    lines = text.splitlines()
    if FINISHED not in (line.strip() for line in lines):
        raise BenchError("the bench did not finish")

    counts = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in COUNTS:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unparsed count: {line.strip()}")
        counts[name] = int(value)

    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError("missing counts: " + ", ".join(missing))
    if counts["checks"] == 0:
        raise BenchError("the bench ran no check")
    return counts


# ----------------------------------------------------------------------------
# Enable drivers
# ----------------------------------------------------------------------------
def decoded_enables(netlist, module="sar_logic", enables=ENABLES):
    """Enables of a Yosys JSON netlist that are not a flip-flop's Q."""
    try:
        design = netlist["modules"][module]
        ports  = design["ports"]
        cells  = design["cells"]
    except (KeyError, TypeError) as error:
        raise BenchError(f"no module {module} in the netlist") from error

    flop_bits = set()
    for cell in cells.values():
        if "dff" in cell.get("type", "") and "Q" in cell.get("connections", {}):
            flop_bits.update(cell["connections"]["Q"])

    decoded = []
    for name in enables:
        if name not in ports:
            raise BenchError(f"no port {name} in the netlist")
        bits = ports[name]["bits"]
        if not bits or not all(bit in flop_bits for bit in bits):
            decoded.append(name)
    return decoded


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def model_sources():
    top = MODEL / f"{TOP}.sv"
    if not top.is_file():
        raise BenchError(f"missing model {top.relative_to(ROOT)}")
    return [top]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_bench"))
    work.mkdir(parents=True, exist_ok=True)

    sources = model_sources() + [RTL, BENCH]
    run(["iverilog", "-g2012", "-s", "sar_bench", "-o", str(work / "sar_bench.vvp")]
        + [str(path) for path in sources], work / "compile.log", work)
    output = run(["vvp", "-n", str(work / "sar_bench.vvp")], work / "bench.log", work)
    counts = parse_counts(output)

    netlist = work / "sar_logic.json"
    run(["yosys", "-q", "-p", f"read_slang {RTL}; hierarchy -top sar_logic; proc; opt; "
         f"write_json {netlist}"], work / "yosys.log", work)
    decoded = decoded_enables(json.loads(netlist.read_text()))
    for name in decoded:
        print(f"FAIL: {name} is decoded, not a flip-flop output", file=sys.stderr)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    print(f"checks = {counts['checks'] + len(ENABLES)}")
    print(f"decoded_enables = {len(decoded)}")
    print(f"failures = {counts['failures'] + len(decoded)}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        sys.exit(1)
