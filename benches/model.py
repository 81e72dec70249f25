#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
"""Block runs give the parameters of the real-number model at one corner;
the model then converts in Icarus and is compared with one transistor
conversion of the same cell.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
import fit  # noqa: E402
import frontend  # noqa: E402
from channel import POSITIVE, RunFailed, UNTOUCHED  # noqa: E402
CP_MAIN = 100e-12
CP_LOW = 10e-12
STEPS = {CP_MAIN: 8, CP_LOW: 3}
LSB = 2 * fit.VREF / 256
# C_OSA and C_H enter the model only over A0, so their schematic values
# serve: 8 and 2 MIM units of 20.77 um.
C_OSA = 8 * 878.6e-15
C_H = 2 * 878.6e-15
SOURCES = ["model/noocel_model.sv", "model/model_run.sv", "rtl/sar_logic.sv"]
CONVERSION = re.compile(r"^conversion\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\d+)\s*$")


# ============================================================================
# Block decks
# ============================================================================
# The held output after each OSA step, front end with the clock generator,
# the CDAC and the comparator, as in the front-end bench but stopped after a
# few steps. Cycle k of the OSA steps ends at the CLK edge of 22.5 us + k x 5 us.
FRONTEND = """
.control
set xtrtol=7
tran 100n {stop}u
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
let held = v(outp) - v(outn)
meas tran held0 find held at=22.4u
{measures}
.endc
"""

# OTA in unity feedback through 1 GH, driven through 1 F, so that the
# operating point closes the loop and the AC run reads the open-loop gain.
# The output common mode is held by a servo on the sink gates.
OTA = """
vvdd  vdd   0  {{vdd}}
iib   vdd   ibias 5u
vvic  vic   0  {{vdd/2}}
xota  vdd 0 inp inn outp outn cmfb vbn ibias vic ota
lfp   outp  inn   1G
lfn   outn  inp   1G
cinp  inp   injp  1
cinn  inn   injn  1
vinjp injp  0     dc 0 ac 0.5
vinjn injn  0     dc 0 ac -0.5
cloadp outp 0     2p
cloadn outn 0     2p
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vdd)/2)
lsv   sv    cmfb  1G
.control
op
let offset = v(outp) - v(outn)
print offset
ac lin 1 10 10
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain
.endc
"""

# CDAC with the comparator on its top plates: both inputs sampled at VDD/2,
# then the MSB group of the positive side moves from VREFN to VREFP. The
# top plates also carry the open common-mode sampling switches of the
# channel, whose inputs sit at VDD/2 as the common-mode outputs do.
CDAC = """
vvdd   vdd   0  {{vdd}}
vin    vin_src 0  {{vdd/2}}
rinp   vin_src vinp 50
rinn   vin_src vinn 50
rcinp  vin_src vcinp 50
rcinn  vin_src vcinn 50
vvrefp vrefp_src 0 0.9
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 50
vsmp   smp_src 0 pwl(0 {{vdd}} 1u {{vdd}} 1.005u 0)
rsmp   smp_src sample 50
vsmpb  smpb_src 0 pwl(0 0 1u 0 1.005u {{vdd}})
rsmpb  smpb_src sampleb 50
vmsb   msb_src 0 pwl(0 0 2u 0 2.005u {{vdd}})
rmsb   msb_src swp6 50
vlo    lo 0 0
xselect vdd 0 sample sampleb lo vcinp vcinn topp topn sample_diff sample_diffb
+ sample_select
xdac vdd 0 vinp vinn topp topn sample_diff sample_diffb
+ swp6 lo lo lo lo lo lo lo lo lo lo lo lo lo
+ vrefp vrefn
+ cdac
xcomp vdd 0 topp topn clk_cmp comp compb comparator
vclk   clk_cmp 0 0
cwire_topp topp 0 5f
cwire_topn topn 0 5f
.control
tran 5n 3u
let top = v(topp) - v(topn)
let vref = v(vrefp) - v(vrefn)
meas tran before find top at=1.9u
meas tran after find top at=2.9u
meas tran vrefp_level find vref at=2.9u
.endc
"""

# Comparator with its logic load, clocked at 1 MHz, while its positive
# input rises through VDD/2 at 0.2 mV a clock period.
COMPARATOR_CYCLES = 40
COMPARATOR = """
vvdd  vdd  0  {{vdd}}
vclk  clk_src 0 pulse(0 {{vdd}} 1u 5n 5n 495n 1u)
rclk  clk_src clk 50
vinn  inn_src 0 {{vdd/2}}
rinn  inn_src inn 50
vinp  inp_src 0 pwl(0 {{vdd/2 - 4m}} 1u {{vdd/2 - 4m}} 41u {{vdd/2 + 4m}})
rinp  inp_src inp 50
xcomp vdd 0 inp inn clk comp compb comparator
xload1 vdd 0 comp logic_input
xload2 vdd 0 comp logic_input
cwire comp 0 5f
cwireb compb 0 20f
.control
tran 10n 42u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
print vhalf
{measures}
.endc
"""


def logic_input():
    text = (ROOT / "spice/sar_digital.spice").read_text()
    start = text.index(".subckt logic_input")
    end = text.index(".ends logic_input") + len(".ends logic_input")
    return text[start:end]


def frontend_deck(header, netlist, unit, cp, sign=1):
    steps = STEPS[cp]
    c1, c2 = (POSITIVE, UNTOUCHED) if sign > 0 else (UNTOUCHED, POSITIVE)
    measures = "\n".join(
        f"meas tran held{step} find held at={22.5 + 5 * step - 0.1}u" for step in range(1, steps + 1))
    return "\n".join([
        f"* model block run, front end at CP = {cp * 1e12:g} pF",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param c1val={c1} c2val={c2} cpval={cp} rtval=0 osa_steps={frontend.CONVERSION_STEPS}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/frontend.inc"',
        ".options method=gear",
        FRONTEND.format(stop=22.5 + 5 * steps + 0.5, measures=measures),
        ".end", ""])


def ota_deck(header, _netlist, _unit, _cp=None):
    return "\n".join([
        "* model block run, OTA gain and offset",
        f'.include "{header}"',
        f'.include "{channel.SCHEMATIC}"',
        OTA.format(), ".end", ""])


def cdac_deck(header, netlist, _unit, _cp=None):
    return "\n".join([
        "* model block run, CDAC top-plate step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        CDAC.format(), ".end", ""])


def comparator_deck(header, netlist, _unit, _cp=None):
    # Each decision is read 400 ns into the clock's high phase.
    measures = "\n".join(
        f"meas tran decision{cycle} find v(comp) at={1.4 + cycle}u" for cycle in range(COMPARATOR_CYCLES))
    return "\n".join([
        "* model block run, comparator offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        logic_input(),
        COMPARATOR.format(measures=measures), ".end", ""])


def comparator_offset(values):
    """Comparator offset from its decisions over the rising input, in V."""
    need(values, ["vhalf"] + [f"decision{cycle}" for cycle in range(COMPARATOR_CYCLES)], "comparator")
    # input difference at each clock's rising edge
    levels = [-4e-3 + 8e-3 * cycle / COMPARATOR_CYCLES for cycle in range(COMPARATOR_CYCLES)]
    decisions = [values[f"decision{cycle}"] > values["vhalf"] for cycle in range(COMPARATOR_CYCLES)]
    return fit.comparator_offset(levels, decisions)


# ============================================================================
# Runs
# ============================================================================

def run_deck(base, name, text):
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = channel.run_ngspice(folder, name)
    try:
        return channel.read_values(log)
    except RunFailed as error:
        raise RunFailed(f"{name}: {error}, see {folder}/run.log") from None


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RunFailed(f"{where}: measures missing: {', '.join(missing)}")


def block_parameters(results):
    """Model parameters and the block figures, from the block runs' measures."""
    ota, cdac, comparator = results["ota"], results["cdac"], results["comparator"]
    need(ota, ["offset", "gain"], "ota")
    need(cdac, ["before", "after", "vrefp_level"], "cdac")

    held = {}
    for name, cp in (("frontend_100p", CP_MAIN), ("frontend_100p_neg", CP_MAIN), ("frontend_10p", CP_LOW)):
        values = results[name]
        need(values, ["icdrep"] + [f"held{step}" for step in range(STEPS[cp] + 1)], name)
        held[name] = [values[f"held{step}"] for step in range(STEPS[cp] + 1)]

    # The +/-40 fF pair splits the held output into its gain, which sets
    # C_X, and its offset, which the model's hold adds in every step.
    c_d = -results["frontend_100p"]["icdrep"] * 1e-6
    a0 = ota["gain"]
    contraction, fixed_pos = fit.geometric(held["frontend_100p"])
    _, fixed_neg = fit.geometric(held["frontend_100p_neg"])
    c_x = c_d
    for _ in range(5):
        settled = fit.step_settling(contraction, a0, C_OSA / C_H, c_d, c_x)
        c_x = fit.c_x(0.5 * (fixed_pos - fixed_neg), POSITIVE, UNTOUCHED, CP_MAIN, c_d, a0, 0.0, settled)
    k_value = fit.k_settle(settled, fit.sigma(POSITIVE, UNTOUCHED, CP_MAIN, c_d, c_x), a0)
    v_os = settled * 0.5 * (fixed_pos + fixed_neg)

    c_tp, attenuation = fit.top_parasitic(cdac["after"] - cdac["before"], cdac["vrefp_level"])
    v_os_cmp = comparator_offset(comparator)

    parameters = {
        "C_OSA": C_OSA, "C_H": C_H, "C_D": c_d, "C_X": c_x, "A0": a0, "V_OS": v_os,
        "K_SETTLE": k_value, "K_CM": 1.0, "C_TP": c_tp, "V_OS_CMP": v_os_cmp,
    }
    figures = [
        ("cd_ff", c_d * 1e15), ("cx_ff", c_x * 1e15), ("a0_db", 20 * math.log10(a0)),
        ("ota_offset_mv", ota["offset"] * 1e3), ("vos_mv", v_os * 1e3),
        ("reset_offset_mv", held["frontend_100p"][0] * 1e3),
        ("step_contraction", contraction), ("k_settle", k_value),
        ("held_fixed_pos_mv", fixed_pos * 1e3), ("held_fixed_neg_mv", fixed_neg * 1e3),
        ("held_10p_mv", held["frontend_10p"][-1] * 1e3),
        ("top_attenuation_pct", 100 * (1 - attenuation)), ("ctp_ff", c_tp * 1e15),
        ("comparator_offset_mv", v_os_cmp * 1e3),
    ]
    return parameters, figures


# ============================================================================
# Model in Icarus
# ============================================================================

def compile_model(folder, parameters):
    """Compiles the model runner with the parameters; returns the vvp file."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-Pmodel_run.{name}={value!r}" for name, value in parameters.items()]
    command += [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RunFailed(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return output


def run_model(folder, parameters, cells):
    """Codes and held outputs of the model for [(RANGE, C1, C2, CP1, CP2)]."""
    vvp = compile_model(folder, parameters)
    (folder / "cells.txt").write_text("".join(f"{r} {c1:.6e} {c2:.6e} {p1:.6e} {p2:.6e}\n" for r, c1, c2, p1, p2 in cells))
    done = subprocess.run(["vvp", "-n", str(vvp), "+cells=cells.txt"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "error" in done.stdout:
        raise RunFailed(f"model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    results = []
    for line in done.stdout.splitlines():
        if line.startswith("conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise RunFailed(f"garbled model line: {line}")
            results.append({"code": int(match[6]), "held": float(match[7]), "steps": int(match[8])})
    if len(results) != len(cells):
        raise RunFailed(f"model gave {len(results)} conversions for {len(cells)} cells")
    return results


# ============================================================================
# Linearity
# ============================================================================

def cell_of(range_level, delta_c, cp):
    """(RANGE, C1, C2, CP1, CP2) of the bench cell for dC, the untouched plate at 24.4 fF."""
    if delta_c >= 0:
        return (range_level, UNTOUCHED + delta_c, UNTOUCHED, cp, cp)
    return (range_level, UNTOUCHED, UNTOUCHED - delta_c, cp, cp)


def ramp_inputs(range_level, c_d, points_per_lsb=16):
    """dC values that cover the full code range with margin, in F."""
    lsb_in_farad = LSB * c_d * (5 if range_level else 1) / fit.VR
    count = 264 * points_per_lsb
    return [(index - count // 2) * lsb_in_farad / points_per_lsb for index in range(count + 1)]


def inl_profile(inputs, codes):
    """{code: (transition, INL in LSB)} from a ramp, endpoint fit through the transitions.

    The inputs must rise, every code from 0 to 255 must appear, and the codes
    must not fall along the ramp.
    """
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise RunFailed("ramp inputs and codes do not pair up")
    if any(after <= before for before, after in zip(inputs, inputs[1:])):
        raise RunFailed("ramp inputs do not rise")
    if any(after < before for before, after in zip(codes, codes[1:])):
        raise RunFailed("codes fall along a rising ramp")
    if codes[0] != 0 or codes[-1] != 255:
        raise RunFailed(f"ramp covers codes {codes[0]} to {codes[-1]}, not 0 to 255")
    transitions = {}
    for index in range(1, len(codes)):
        for code in range(codes[index - 1] + 1, codes[index] + 1):
            transitions[code] = 0.5 * (inputs[index - 1] + inputs[index])
    first, last = transitions[1], transitions[255]
    step = (last - first) / 254
    return {code: (transitions[code], (transitions[code] - first) / step - (code - 1)) for code in range(1, 256)}


def inl_lsb(inputs, codes):
    """Largest |INL| in LSB over the full code range."""
    return max(abs(inl) for _, inl in inl_profile(inputs, codes).values())


def worst(profile):
    return max(abs(inl) for _, inl in profile.values())


def linearity(folder, parameters, cp):
    """{range: (inputs, codes, inl)} of the model at parasitic cp."""
    results = {}
    for range_level in (0, 1):
        inputs = ramp_inputs(range_level, parameters["C_D"])
        conversions = run_model(folder / f"range{range_level}", parameters, [cell_of(range_level, delta_c, cp) for delta_c in inputs])
        codes = [conversion["code"] for conversion in conversions]
        results[range_level] = (inputs, codes, inl_profile(inputs, codes))
    return results


# ============================================================================
# Bench
# ============================================================================

BLOCK_DECKS = {
    "frontend_100p": lambda header, netlist, unit: frontend_deck(header, netlist, unit, CP_MAIN),
    "frontend_100p_neg": lambda header, netlist, unit: frontend_deck(header, netlist, unit, CP_MAIN, -1),
    "frontend_10p": lambda header, netlist, unit: frontend_deck(header, netlist, unit, CP_LOW),
    "ota": ota_deck,
    "cdac": cdac_deck,
    "comparator": comparator_deck,
}


def block_runs(header, netlist, base, extra=None, workers=2):
    """Measures of every block run, and of the extra runs {name: function() -> result}."""
    unit = channel.cd_unit(channel.SCHEMATIC.read_text())
    jobs = dict(extra or {})
    for name, make in BLOCK_DECKS.items():
        jobs[name] = (lambda name=name, make=make: run_deck(base, name, make(header, netlist, unit)))
    return channel.run_all(jobs, lambda _name, job: job(), workers)


def transistor_conversion(header, netlist, base):
    unit = channel.cd_unit(channel.SCHEMATIC.read_text())
    return channel.run_case("model", "transistor", (POSITIVE, UNTOUCHED, CP_MAIN, 0), header, netlist, unit, base)


def bench_figures(header, netlist, base):
    results = block_runs(header, netlist, base, {"transistor": lambda: transistor_conversion(header, netlist, base)})
    parameters, lines = block_parameters(results)
    transistor = results["transistor"]
    model_runs = run_model(base / "model", parameters, [cell_of(0, 40e-15, CP_MAIN), cell_of(0, 40e-15, CP_LOW)])
    model, model_10p = model_runs
    ideal = channel.ideal_code(POSITIVE, UNTOUCHED, parameters["C_D"])
    ramps = linearity(base / "linearity", parameters, CP_MAIN)
    lines += [
        ("transistor_code", transistor["code"]), ("model_code", model["code"]), ("ideal_code", ideal),
        ("transistor_held_mv", transistor["held"] * 1e3), ("model_held_mv", model["held"] * 1e3),
        ("model_held_10p_mv", model_10p["held"] * 1e3),
        ("model_minus_frontend_10p_mv", (model_10p["held"] - results["frontend_10p"][f"held{STEPS[CP_LOW]}"]) * 1e3),
        ("inl_range0_lsb", worst(ramps[0][2])), ("inl_range1_lsb", worst(ramps[1][2])),
        ("agreement_lsb", model["code"] - transistor["code"]),
        ("inl_lsb", max(worst(ramps[0][2]), worst(ramps[1][2]))),
    ]
    return lines


def cdac_figures(header, netlist, base):
    """Top-plate attenuation and comparator offset, the CDAC side of the model alone."""
    step = run_deck(base, "cdac", cdac_deck(header, netlist, None))
    comparator = run_deck(base, "comparator", comparator_deck(header, netlist, None))
    need(step, ["before", "after", "vrefp_level"], "cdac")
    c_tp, attenuation = fit.top_parasitic(step["after"] - step["before"], step["vrefp_level"])
    return [("ctp_ff", c_tp * 1e15), ("top_attenuation_pct", 100 * (1 - attenuation)),
            ("comparator_offset_mv", comparator_offset(comparator) * 1e3)]


# ============================================================================
# Sweeps outside CI
# ============================================================================
# The model at CP from 1 pF to 1 nF, and transistor conversions at four of
# these points, at +/-40 fF. The transistor runs keep the default tolerance
# of the channel bench.
SWEEP_POINTS = [10 ** (exponent / 8) * 1e-12 for exponent in range(0, 25)]
TRANSISTOR_POINTS = [1e-12, 10e-12, 100e-12, 1e-9]


def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(",".join(header) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def cp_sweep_figures(header, netlist, base):
    unit = channel.cd_unit(channel.SCHEMATIC.read_text())
    extra = {}
    for cp in TRANSISTOR_POINTS:
        for sign in (1, -1):
            name = f"transistor_{cp * 1e12:g}p_{'pos' if sign > 0 else 'neg'}"
            cell = cell_of(0, sign * 40e-15, cp)
            extra[name] = (lambda name=name, cell=cell: channel.run_case(
                "one", "pos", (cell[1], cell[2], cell[3], 0), header, netlist, unit, base / name))
    results = block_runs(header, netlist, base, extra)
    parameters, lines = block_parameters(results)
    c_d = parameters["C_D"]

    cells = [cell_of(0, sign * 40e-15, cp) for cp in SWEEP_POINTS for sign in (1, -1)]
    conversions = run_model(base / "model", parameters, cells)
    rows = []
    for index, cp in enumerate(SWEEP_POINTS):
        pos, neg = conversions[2 * index], conversions[2 * index + 1]
        rows.append(["model", cp * 1e12, channel.gain_error_pct(pos["held"], neg["held"], 40e-15, c_d), pos["code"], neg["code"]])
    for cp in TRANSISTOR_POINTS:
        pos, neg = results[f"transistor_{cp * 1e12:g}p_pos"], results[f"transistor_{cp * 1e12:g}p_neg"]
        gain = channel.gain_error_pct(pos["held"], neg["held"], 40e-15, pos["cd"])
        rows.append(["transistors", cp * 1e12, gain, pos["code"], neg["code"]])
        lines += [(f"transistor_gain_error_{cp * 1e12:g}p_pct", gain), (f"transistor_code_{cp * 1e12:g}p", pos["code"])]
        model_row = next(row for row in rows if row[0] == "model" and abs(row[1] - cp * 1e12) < 1e-6 * cp * 1e12)
        lines += [(f"model_gain_error_{cp * 1e12:g}p_pct", model_row[2]), (f"model_code_{cp * 1e12:g}p", model_row[3])]
    write_table(base / "cp_sweep.csv", ["view", "cp_pf", "gain_error_pct", "code_pos40", "code_neg40"], rows)
    return lines


def linearity_figures(header, netlist, base):
    results = block_runs(header, netlist, base)
    parameters, lines = block_parameters(results)
    rows = []
    for cp in (CP_LOW, CP_MAIN):
        ramps = linearity(base / f"linearity_{cp * 1e12:g}p", parameters, cp)
        for range_level, (_, _, profile) in ramps.items():
            lines.append((f"inl_range{range_level}_{cp * 1e12:g}p_lsb", worst(profile)))
            rows += [[range_level, cp * 1e12, code, level * 1e15, inl] for code, (level, inl) in profile.items()]
    write_table(base / "linearity.csv", ["range", "cp_pf", "code", "transition_ff", "inl_lsb"], rows)
    return lines


FIGURES = {"bench": bench_figures, "cdac": cdac_figures, "cp-sweep": cp_sweep_figures, "linearity": linearity_figures}


def main(argv):
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("what", choices=sorted(FIGURES))
    arguments = parser.parse_args(argv[1:])

    def figures_from_env(header, netlist, base):
        try:
            return FIGURES[arguments.what](header, netlist, base)
        except fit.FitFailed as error:
            raise RunFailed(f"fit: {error}") from None

    return channel.env_main("model.py", figures_from_env)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
