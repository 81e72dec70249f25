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
WATER = 144.8e-15
FINGER = 213.1e-15
CM_UNITS = 2

# name: (C1, C2, CP, RANGE); CP is (CP1, CP2) where the plates differ
BENCHES = {
    "convert": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "neg": (UNTOUCHED, POSITIVE, 100e-12, 0),
        "pos_10p": (POSITIVE, UNTOUCHED, 10e-12, 0),
        "held_pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "held_neg": (UNTOUCHED, POSITIVE, 100e-12, 0),
    },
    # The range-1 cells are the finger and the water drop on one plate. With
    # the untouched, water and finger cells on both plates they are also
    # the five cells of the touch status, all at RANGE = 1.
    "range1": {
        "high": (FINGER, UNTOUCHED, 100e-12, 1),
        "low": (WATER, UNTOUCHED, 100e-12, 1),
        "untouched": (UNTOUCHED, UNTOUCHED, 100e-12, 1),
        "water": (WATER, WATER, 100e-12, 1),
        "finger": (FINGER, FINGER, 100e-12, 1),
    },
    "unequal": {
        "pos_100_10": (POSITIVE, UNTOUCHED, (100e-12, 10e-12), 0),
        "pos_10_100": (POSITIVE, UNTOUCHED, (10e-12, 100e-12), 0),
        "held_pos_100_90": (POSITIVE, UNTOUCHED, (100e-12, 90e-12), 0),
        "held_neg_100_90": (UNTOUCHED, POSITIVE, (100e-12, 90e-12), 0),
        "held_pos_1": (POSITIVE, UNTOUCHED, 1e-12, 0),
        "held_neg_1": (UNTOUCHED, POSITIVE, 1e-12, 0),
    },
    "cm_off": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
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
HELD_RUNS = {
    "convert": ("held_pos", "held_neg"),
    "unequal": ("held_pos_100_90", "held_neg_100_90", "held_pos_1", "held_neg_1"),
}

# Cases whose rows read only the differential code and held output. The
# logic latches the last differential decision at the end of cycle 40, so
# with CM_EN high these runs stop there, before the common-mode pass, and
# are the same simulation as a whole conversion up to that point (design
# note 3.28). The power row reads the whole conversion of convert's pos.
# The model bench's reference conversion runs as model's transistor.
DIFFERENTIAL_RUNS = {
    "convert": ("neg", "pos_10p"),
    "unequal": ("pos_100_10", "pos_10_100"),
    "offset": ("zero",),
    "fullscale": ("range0_pos", "range1_neg"),
    "model": ("transistor",),
}

# Status of the reference paper's table for the five cells, as the logic
# codes it
STATUS = {"untouched": 0, "finger": 1, "water": 2, "high": 4, "low": 4}

# The common-mode channel runs in every conversion but that of the cm_off
# bench, which reads the channel with CM_EN low.
CM_LOW_BENCHES = ("cm_off",)


def cm_level(bench):
    return 0 if bench in CM_LOW_BENCHES else 1


def parasitics(cp):
    """(CP1, CP2) of a case's CP, one value for both plates or a pair."""
    return cp if isinstance(cp, tuple) else (cp, cp)

CONTROL = """
.control
set xtrtol=7
save v(vdd) v(done) v(xdut.sample) v(xdut.outp) v(xdut.outn) v(qvdd) i(vvr) i(vvrefp) i(vcdrep)
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
{cm_save}
tran 100n {stop}u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
meas tran tdone when v(done)=$&vhalf rise=1
* the sampling switches open at the end of cycle 32, {after_sample}u before DONE
let tlook = tdone - {look}u
meas tran tsample when v(xdut.sample)=$&vhalf fall=1 td=$&tlook
let theld = tsample - 20n
meas tran vop find v(xdut.outp) at=$&theld
meas tran von find v(xdut.outn) at=$&theld
let tread = tdone + 500n
let tstart = tdone - {cycles}u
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
{sar_window}
.endc
"""

SAR_WINDOW = "meas tran sar_sample_max max v(xdut.sample) from=$&tsar to=$&tdone"

# With CM_EN high the sampling switches close again in cycle 41, which
# begins 40 us after the differential sample falls, and take OUTCP and OUTCN
# until its end. The top plates must stay open in both SAR passes.
CM_SAVE = """save v(xdut.outcp) v(xdut.outcn) i(vccrep)
save v(cm_code7) v(cm_code6) v(cm_code5) v(cm_code4) v(cm_code3) v(cm_code2) v(cm_code1) v(cm_code0)
save v(status2) v(status1) v(status0)"""
CM_WINDOW = """let tsarend = tsample + 39.9u
meas tran diff_sample_max max v(xdut.sample) from=$&tsar to=$&tsarend
let tcmlook = tsample + 41u
meas tran tcmsample when v(xdut.sample)=$&vhalf fall=1 td=$&tcmlook
let tcmheld = tcmsample - 20n
meas tran vocp find v(xdut.outcp) at=$&tcmheld
meas tran vocn find v(xdut.outcn) at=$&tcmheld
let tcmsar = tcmsample + 2.5u
meas tran cm_sample_max max v(xdut.sample) from=$&tcmsar to=$&tdone
meas tran iccrep avg i(vccrep) from=4.2u to=4.8u
foreach bit 7 6 5 4 3 2 1 0
  meas tran cmbit$bit find v(cm_code$bit) at=$&tread
end
foreach bit 2 1 0
  meas tran statusbit$bit find v(status$bit) at=$&tread
end"""


# The differential sample falls at the end of cycle 32, 170 us after
# START, and the last differential decision is latched 40 us later.
DIFFERENTIAL_CONTROL = """
.control
set xtrtol=7
save v(vdd) v(xdut.sample) v(xdut.outp) v(xdut.outn) i(vcdrep)
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 229u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
meas tran tsample when v(xdut.sample)=$&vhalf fall=1 td=180u
let theld = tsample - 20n
meas tran vop find v(xdut.outp) at=$&theld
meas tran von find v(xdut.outn) at=$&theld
let tread = tsample + 40.5u
foreach bit 7 6 5 4 3 2 1 0
  meas tran bit$bit find v(code$bit) at=$&tread
end
let supply = 2 * vhalf
print supply
* the top plates must stay open in the differential SAR cycles
let tsar = tsample + 2.5u
let tsarend = tsample + 39.9u
meas tran sar_sample_max max v(xdut.sample) from=$&tsar to=$&tsarend
.endc
"""


def control(level):
    """Control block of a conversion with CM_EN at the given level: 51 cycles high, 42 low."""
    cycles = 51 if level else 42
    look = 105 if level else 60
    return CONTROL.format(
        cm_save=CM_SAVE if level else "", stop=f"{17.5 + 5 * cycles + 1.5:g}", after_sample=look - 15,
        look=look, cycles=5 * cycles, sar_window=CM_WINDOW if level else SAR_WINDOW)


DIFFERENTIAL_NEEDED = ["icdrep", "vop", "von", "supply", "sar_sample_max"] + [f"bit{bit}" for bit in range(8)]
NEEDED = ["icdrep", "vop", "von", "tdone", "ivdd", "ivr", "ivrefp", "supply"] + [f"bit{bit}" for bit in range(8)]
CM_NEEDED = ["vocp", "vocn", "iccrep", "diff_sample_max", "cm_sample_max"] + [f"cmbit{bit}" for bit in range(8)] + [f"statusbit{bit}" for bit in range(3)]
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


def word(values, name, bits, supply):
    """Unsigned word of the bits name0 to name{bits - 1}, each judged at half the supply."""
    return sum(1 << bit for bit in range(bits) if values[f"{name}{bit}"] > supply / 2)


def differential_pass(values, units):
    """Code, held output and C_D of a run stopped after the differential SAR pass."""
    missing = [name for name in DIFFERENTIAL_NEEDED if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    supply = values["supply"]
    return {"code": word(values, "bit", 8, supply), "held": values["vop"] - values["von"],
            "cd": -values["icdrep"] * 1e-6 * units, "sar_sample": values["sar_sample_max"]}


def conversion(values, units, cm=False):
    """Codes, held outputs, C_D, C_CM and power of one run, from its raw measures.

    With cm, the run had CM_EN high and also reports CM_CODE, STATUS and the
    held common-mode outputs.
    """
    needed = NEEDED + (CM_NEEDED if cm else ["sar_sample_max"])
    missing = [name for name in needed if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    supply = values["supply"]
    # Each replica ramps by 1 V in 1 us, so its current in A times 1e-6 is its capacitance in F.
    cd = -values["icdrep"] * 1e-6 * units
    power = -(supply * values["ivdd"] + VR * values["ivr"] + VR * values["ivrefp"])
    result = {"code": word(values, "bit", 8, supply), "held": values["vop"] - values["von"], "cd": cd, "power": power}
    if not cm:
        return result | {"sar_sample": values["sar_sample_max"]}
    return result | {
        "sar_sample": max(values["diff_sample_max"], values["cm_sample_max"]),
        "cm_code": word(values, "cmbit", 8, supply),
        "status": word(values, "statusbit", 3, supply),
        "held_cm": values["vocp"] - values["vocn"],
        "ccm": -values["iccrep"] * 1e-6 * CM_UNITS,
    }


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


def ideal_cm_code(c1, c2, ccm):
    """Common-mode code on the transition-referred ideal line, 127.5 + VR (C1 + C2) / (C_CM LSB)."""
    return 127.5 + VR * (c1 + c2) / (ccm * LSB)


def figures(bench, results):
    """Figures of a bench as (name, value) pairs, from {case: conversion}."""
    cases = BENCHES[bench]
    lines = []
    held = {case: results[case] for case in HELD_RUNS.get(bench, ())}
    results = {case: result for case, result in results.items() if case not in held}
    for case, result in results.items():
        c1, c2, _, _ = cases[case]
        lines += [(f"code_{case}", result["code"]), (f"ideal_{case}", ideal_code(c1, c2, result["cd"]))]
        if "cm_code" in result:
            lines += [(f"cm_code_{case}", result["cm_code"]), (f"cm_ideal_{case}", ideal_cm_code(c1, c2, result["ccm"])),
                      (f"status_{case}", result["status"])]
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
    elif bench == "range1":
        for case in ("high", "low"):
            c1, c2, _, _ = cases[case]
            lines.append(("code_error_lsb", results[case]["code"] - ideal_code(c1, c2, results[case]["cd"])))
        for case in ("untouched", "water", "finger"):
            c1, c2, _, _ = cases[case]
            lines.append(("cm_code_error_lsb", results[case]["cm_code"] - ideal_cm_code(c1, c2, results[case]["ccm"])))
        lines.append(("ccm_ff", results["finger"]["ccm"] * 1e15))
        lines.append(("status_wrong", sum(results[case]["status"] != status for case, status in STATUS.items())))
    elif bench == "unequal":
        for case in ("pos_100_10", "pos_10_100"):
            c1, c2, _, _ = cases[case]
            lines.append(("code_error_lsb", results[case]["code"] - ideal_code(c1, c2, results[case]["cd"])))
        for pair in ("100_90", "1"):
            pos, neg = held[f"held_pos_{pair}"], held[f"held_neg_{pair}"]
            delta_c = cases[f"held_pos_{pair}"][0] - cases[f"held_pos_{pair}"][1]
            lines.append((f"gain_error_{pair}_pct", gain_error_pct(pos["held"], neg["held"], delta_c, pos["cd"])))
    elif bench == "cm_off":
        pos = results["pos"]
        c1, c2, _, _ = cases["pos"]
        lines += [("code_error_lsb", pos["code"] - ideal_code(c1, c2, pos["cd"])), ("power_uw", pos["power"] * 1e6)]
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

def cm_unit(netlist):
    """(W, L) in um of the return unit of cm_network: the MIM capacitor from sp to rp."""
    return mim_unit(netlist, "cm_network", ("sp", "rp"), "return unit")


def deck(bench, case, values, header, netlist, unit, folder, core=""):
    c1, c2, cp, range_level = values
    cp1, cp2 = parasitics(cp)
    base = min(cp1, cp2)
    level = cm_level(bench)
    cm = cm_unit(pathlib.Path(netlist).read_text())
    logic = (ROOT / "spice/sar_digital.spice").read_text()
    # ngspice lowers the case of sim_args, so the compiled logic is linked beside the deck.
    logic = logic.replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp")
    (folder / "sar_digital.spice").write_text(logic)
    lines = [
        f"* channel conversion {case}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        core,
        f'.include "{folder}/sar_digital.spice"',
        f'.include "{ROOT}/spice/cm_channel.spice"',
        f'.include "{ROOT}/spice/noocel.spice"',
        f".param c1val={c1} c2val={c2} cpval={base} range_level={range_level} cm_level={level}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]} cm_unit_w={cm[0]} cm_unit_l={cm[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/channel.inc"',
    ]
    # The extra parasitic of one plate goes on its pin.
    lines += [f"cpx{pin} {node} 0 {cp - base}" for pin, node, cp in ((1, "ap", cp1), (2, "an", cp2)) if cp > base]
    block = DIFFERENTIAL_CONTROL if case in DIFFERENTIAL_RUNS.get(bench, ()) else control(level)
    return "\n".join(lines + [block, ".end", ""])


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
        if case in DIFFERENTIAL_RUNS.get(bench, ()):
            return differential_pass(read_values(text), CD_UNITS[values[3]])
        return conversion(read_values(text), CD_UNITS[values[3]], cm_level(bench) == 1)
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


def worker_count(cases, workers=None):
    """Cases run side by side: workers or every case, and at most NOOCEL_WORKERS where it is set."""
    count = workers or len(cases)
    cap = os.environ.get("NOOCEL_WORKERS")
    if cap is None:
        return count
    if not cap.isdigit() or int(cap) < 1:
        raise Usage(f"NOOCEL_WORKERS is not a positive whole number: {cap!r}")
    return min(count, int(cap))


def run_all(cases, run_one, workers=None):
    """{case: run_one(case, values)} with the cases run side by side."""
    with concurrent.futures.ThreadPoolExecutor(worker_count(cases, workers)) as pool:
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
    except (OSError, RunFailed, Usage, subprocess.TimeoutExpired) as error:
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
