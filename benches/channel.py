#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel.py   Whole-channel conversions and their figures
# ----------------------------------------------------------------------------
"""Runs whole-channel conversions in ngspice and prints the bench figures.

The co-simulated SAR logic cannot be restarted inside one ngspice process, so
every conversion is a run of its own.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The drawn core is simulated flat, so the C_D unit is read from its schematic.
SCHEMATIC = ROOT / "build/core/osa_core.spice"

VR = 0.9
LSB = 2 * VR / 256
UNTOUCHED = 24.4e-15
CD_UNITS = {0: 1, 1: 5}

POSITIVE = UNTOUCHED + 40e-15

# name: (C1, C2, CP, RANGE)
BENCHES = {
    "convert": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "neg": (UNTOUCHED, POSITIVE, 100e-12, 0),
        "pos_10p": (POSITIVE, UNTOUCHED, 10e-12, 0),
        "held_pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "held_neg": (UNTOUCHED, POSITIVE, 100e-12, 0),
    },
    "range1": {
        "high": (213.1e-15, UNTOUCHED, 100e-12, 1),
        "low": (144.8e-15, UNTOUCHED, 100e-12, 1),
    },
    "offset": {
        "zero": (UNTOUCHED, UNTOUCHED, 10e-12, 0),
    },
    "one": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
    },
    "fastcold": {
        "pos100": (UNTOUCHED + 100e-15, UNTOUCHED, 100e-12, 0),
        "neg130": (UNTOUCHED, UNTOUCHED + 130e-15, 100e-12, 0),
    },
    "crossing": {
        "pos100": (UNTOUCHED + 100e-15, UNTOUCHED, 100e-12, 0),
        "neg100": (UNTOUCHED, UNTOUCHED + 100e-15, 100e-12, 0),
    },
    # Either sign drives one output up and the other down, so one sign a
    # range reaches both output rails, and the two ranges reach both code rails.
    "fullscale": {
        "range0_pos": (UNTOUCHED + 170e-15, UNTOUCHED, 100e-12, 0),
        "range1_neg": (UNTOUCHED, UNTOUCHED + 850e-15, 100e-12, 1),
    },
}

# The gain comes from the held output of the front end alone (frontend.py),
# whose runs on the sparse solver are good to about 0.05 % of gain at the
# default tolerance. A conversion's held output is not read for gain, as it
# scattered by up to 0.8 % between runs at that tolerance (design note 3.7).
# These cases are such runs, with no trace resistance in place of a range.
# The conversions run the damped trapezoidal rule of channel.inc at the
# default tolerance (design note 3.22).
HELD_RUNS = {"convert": ("held_pos", "held_neg")}

CONTROL = """
.control
set xtrtol=7
save v(vdd) v(done) v(xdut.sample) v(xdut.outp) v(xdut.outn) v(qvdd) i(vvr) i(vvrefp) i(vcdrep)
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 229u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
meas tran tdone when v(done)=$&vhalf rise=1
* the sampling switches open at the end of cycle 32, 40 us before DONE
let tlook = tdone - 60u
meas tran tsample when v(xdut.sample)=$&vhalf fall=1 td=$&tlook
let theld = tsample - 20n
meas tran vop find v(xdut.outp) at=$&theld
meas tran von find v(xdut.outn) at=$&theld
let tread = tdone + 500n
let tstart = tdone - 210u
foreach bit 7 6 5 4 3 2 1 0
  meas tran bit$bit find v(code$bit) at=$&tread
end
* supply charge on the 1 nF integrator of the bench
meas tran qvdd_start find v(qvdd) at=$&tstart
meas tran qvdd_end find v(qvdd) at=$&tdone
let ivdd = (qvdd_end - qvdd_start) * 1n / (tdone - tstart)
print ivdd
meas tran ivr avg i(vvr) from=$&tstart to=$&tdone
meas tran ivrefp avg i(vvrefp) from=$&tstart to=$&tdone
let supply = 2 * vhalf
print supply
* the top plates must stay open from the first SAR cycle to DONE
let tsar = tsample + 2.5u
meas tran sar_sample_max max v(xdut.sample) from=$&tsar to=$&tdone
.endc
"""

NEEDED = ["icdrep", "vop", "von", "tdone", "ivdd", "ivr", "ivrefp", "supply", "sar_sample_max"] + [f"bit{bit}" for bit in range(8)]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s|$)")
NUMBER_START = re.compile(r"^[-+]?\.?[0-9]")


class RunFailed(Exception):
    pass


# ============================================================================
# Figures
# ============================================================================

def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; the last one wins.

    A value that starts as a number but does not parse as one is a garbled
    line and fails the run.
    """
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            if NUMBER_START.match(match[2]):
                raise RunFailed(f"garbled value: {line.strip()}") from None
    return values


def mim_unit(netlist, subckt, nodes, name):
    """(W, L) in um of the MIM capacitor between the two nodes inside a subcircuit."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1" and {words[1], words[2]} == set(nodes):
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise RunFailed(f"{name} without a size: {line.strip()}") from None
    raise RunFailed(f"no {name} (MIM capacitor from {nodes[0]} to {nodes[1]}) in {subckt}")


def cd_unit(netlist):
    """(W, L) in um of the C_D unit of osa_network: the MIM capacitor from aip to outp."""
    return mim_unit(netlist, "osa_network", ("aip", "outp"), "C_D unit")


def conversion(values, units):
    """Code, held output, C_D and power of one run, from its raw measures."""
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    supply = values["supply"]
    code = sum(1 << bit for bit in range(8) if values[f"bit{bit}"] > supply / 2)
    # The replica ramps by 1 V in 1 us, so its current in A times 1e-6 is its capacitance in F.
    cd = -values["icdrep"] * 1e-6 * units
    power = -(supply * values["ivdd"] + VR * values["ivr"] + VR * values["ivrefp"])
    return {"code": code, "held": values["vop"] - values["von"], "cd": cd, "power": power, "sar_sample": values["sar_sample_max"]}


def ideal_code(c1, c2, cd):
    """Code on the transition-referred ideal line, 127.5 + VR dC / (C_D LSB)."""
    return 127.5 + VR * (c1 - c2) / (cd * LSB)


def expected_code(c1, c2, cd):
    """The ideal code limited to the code range: a full-scale input reads 0 or 255."""
    return min(max(ideal_code(c1, c2, cd), 0.0), 255.0)


def gain_error_pct(held_pos, held_neg, delta_c, cd):
    """Held differential output against -VR dC / C_D, from +dC and -dC runs."""
    ideal = -VR * delta_c / cd
    return 100 * ((held_pos - held_neg) / (2 * ideal) - 1)


def figures(bench, results):
    """Figures of a bench as (name, value) pairs, from {case: conversion}."""
    cases = BENCHES[bench]
    lines = []
    held = {case: results[case] for case in HELD_RUNS.get(bench, ())}
    results = {case: result for case, result in results.items() if case not in held}
    for case, result in results.items():
        c1, c2, _, _ = cases[case]
        lines += [(f"code_{case}", result["code"]), (f"ideal_{case}", ideal_code(c1, c2, result["cd"]))]
    if bench == "convert":
        pos, held_pos, held_neg = results["pos"], held["held_pos"], held["held_neg"]
        delta_c = cases["held_pos"][0] - cases["held_pos"][1]
        lines += [("cd_ff", pos["cd"] * 1e15), ("held_pos_mv", held_pos["held"] * 1e3), ("held_neg_mv", held_neg["held"] * 1e3)]
        lines.append(("gain_error_pct", gain_error_pct(held_pos["held"], held_neg["held"], delta_c, held_pos["cd"])))
        for case in ("pos", "neg"):
            c1, c2, _, _ = cases[case]
            lines.append(("code_error_lsb", results[case]["code"] - ideal_code(c1, c2, results[case]["cd"])))
        lines.append(("shift_lsb", results["pos"]["code"] - results["pos_10p"]["code"]))
        lines.append(("power_uw", pos["power"] * 1e6))
    elif bench == "offset":
        zero = results["zero"]
        lines += [("held_offset_mv", -zero["held"] * 1e3), ("offset_lsb", zero["code"] - 127.5)]
    elif bench == "fullscale":
        # C_D moves with the MIM corner while the cell does not, so near full
        # scale the ideal may pass a rail; the code must then sit on it.
        for case, result in results.items():
            c1, c2, _, _ = cases[case]
            lines.append(("code_error_lsb", result["code"] - expected_code(c1, c2, result["cd"])))
    elif bench != "one":
        for case, result in results.items():
            c1, c2, _, _ = cases[case]
            lines.append(("code_error_lsb", result["code"] - ideal_code(c1, c2, result["cd"])))
    if bench == "fastcold":
        lines.append(("sar_sample_max_mv", max(result["sar_sample"] for result in results.values()) * 1e3))
    return lines


# ============================================================================
# Runs
# ============================================================================

def deck(bench, case, values, header, netlist, unit, folder, core=""):
    c1, c2, cp, range_level = values
    logic = (ROOT / "spice/sar_digital.spice").read_text()
    # ngspice lowers the case of sim_args, so the compiled logic is linked beside the deck.
    logic = logic.replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp")
    (folder / "sar_digital.spice").write_text(logic)
    return "\n".join([
        f"* channel conversion {case}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        core,
        f'.include "{folder}/sar_digital.spice"',
        f'.include "{ROOT}/spice/noocel.spice"',
        f".param c1val={c1} c2val={c2} cpval={cp} range_level={range_level}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/channel.inc"',
        CONTROL,
        ".end",
        "",
    ])


def run_ngspice(folder, case):
    """Runs folder/run.sp and returns its log; a failed run raises RunFailed."""
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunFailed(f"{case}: ngspice exit {done.returncode}, see {folder}/run.log")
    failed = re.findall(r"(?m)^Error.*$|^.*failed!$|Timestep too small.*$", text)
    if failed:
        raise RunFailed(f"{case}: {failed[0].strip()}, see {folder}/run.log")
    return text


def run_case(bench, case, values, header, netlist, unit, base, core=""):
    if case in HELD_RUNS.get(bench, ()):
        import frontend
        return frontend.run_case(bench, case, values, header, netlist, unit, base, core)
    folder = base / case
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sar_cosim.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/rtl/sar_cosim.vvp")
    (folder / "run.sp").write_text(deck(bench, case, values, header, netlist, unit, folder, core))
    text = run_ngspice(folder, case)
    try:
        return conversion(read_values(text), CD_UNITS[values[3]])
    except RunFailed as error:
        raise RunFailed(f"{case}: {error}, see {folder}/run.log") from None


# ============================================================================
# Command line
# ============================================================================

class Usage(Exception):
    pass


def signoff_env():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header, netlist, base = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise Usage(f"{error.args[0]} is not set") from None
    return header, netlist, pathlib.Path(base)


def core_include(netlist_text, schematic_core):
    """The line that adds the schematic core to a deck, or none where the netlist holds the drawn one."""
    holds = re.search(r"(?im)^\.subckt\s+osa_core\s", netlist_text) is not None
    if schematic_core and holds:
        raise RunFailed("the netlist already holds osa_core, so the schematic core can't be added")
    if not schematic_core and not holds:
        raise RunFailed("the netlist holds no osa_core; list it in the bench's cells or ask for the schematic core")
    return f'.include "{SCHEMATIC}"' if schematic_core else ""


def run_all(cases, run_one, workers=None):
    """{case: run_one(case, values)} with the cases run side by side."""
    with concurrent.futures.ThreadPoolExecutor(workers or len(cases)) as pool:
        futures = {case: pool.submit(run_one, case, values) for case, values in cases.items()}
        return {case: future.result() for case, future in futures.items()}


def bench_main(tool, argv, benches, run_case, figures_of, workers=None):
    """Command bench 'tool BENCH [--schematic-core]': runs every case and prints its figures.

    Exits 2 on a wrong command line or a missing signoff variable, and 1
    when a run or its reading fails.
    """
    words = argv[1:]
    schematic_core = "--schematic-core" in words
    words = [word for word in words if word != "--schematic-core"]
    if len(words) != 1 or words[0] not in benches:
        print(f"{tool}: usage: {tool} {{{'|'.join(benches)}}} [--schematic-core]", file=sys.stderr)
        return 2
    bench = words[0]

    def figures_from_env(header, netlist, base):
        unit = cd_unit(SCHEMATIC.read_text())
        core = core_include(pathlib.Path(netlist).read_text(), schematic_core)
        results = run_all(benches[bench], lambda case, values: run_case(bench, case, values, header, netlist, unit, base, core), workers)
        return figures_of(bench, results)

    return env_main(tool, figures_from_env)


def env_main(tool, figures_from_env):
    """Runs figures_from_env(header, netlist, base) and prints its figures; 2 without signoff's variables."""
    try:
        header, netlist, base = signoff_env()
    except Usage as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 2
    return report(tool, lambda: figures_from_env(header, netlist, base))


def report(tool, figures_of_runs):
    """Prints the figures as 'name = value'; 1 when a run or its reading fails."""
    try:
        lines = figures_of_runs()
    except (OSError, RunFailed, subprocess.TimeoutExpired) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return bench_main("channel.py", argv, BENCHES, run_case, figures)


if __name__ == "__main__":
    # Run as the imported module, so that frontend.py shares its RunFailed.
    import channel
    sys.exit(channel.main(sys.argv))
