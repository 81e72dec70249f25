#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_transient.py   Held-output noise from seeded transient sources
# ----------------------------------------------------------------------------
"""Runs the front end at CP = 10 pF and 100 pF with seeded trrandom sources
sized from .noise, and prints the spread of the held output over the seeds.
"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import channel  # noqa: E402
import frontend  # noqa: E402
from channel import POSITIVE, UNTOUCHED, RunFailed, VR  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
WORKERS = 3

# The sources start after the supplies, the bias and the CMFB have settled
# and before the reset ends at 22.5 us, so that the early part of the run
# takes no forced time points.
NOISE_START = 20e-6

SOURCE_FIGURES = ["s1_gds_us", "ota_white_nv", "ota_1k_nv", "ota_100k_nv"]

CSV_FIELDS = ["cp_pf", "step_ns", "seeds", "osa_steps", "cd_ff", "mean_mv", "spread_mv",
              "spread_error_mv", "spread_ff", "spread_error_ff"]


# ============================================================================
# Statistics
# ============================================================================

def spread(values):
    """(mean, sample standard deviation, its standard error) of the held outputs of the seeds."""
    values = list(values)
    if len(values) < 3:
        raise RunFailed(f"{len(values)} held outputs, at least 3 are needed for a spread")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise RunFailed("a held output is not a finite number")
    count = len(values)
    mean = sum(values) / count
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, deviation, deviation / math.sqrt(2 * (count - 1))


def referred_ff(volts, cd):
    """Held-output volts referred to the input in fF, at VR / C_D volts a farad."""
    if not cd > 0:
        raise RunFailed(f"C_D of {cd} F can't refer the output to the input")
    return volts * cd / VR * 1e15


def noise_steps(cp):
    """OSA steps: 4 at 10 pF, where the held output has settled (s = 0.94 a step), and 32 at 100 pF as in a conversion."""
    return frontend.CONVERSION_STEPS if cp >= 100e-12 else frontend.osa_steps("mismatch", cp)


def summary(cp, step, results):
    """One CSV row of a parasitic from {seed: held_output}."""
    held = [result["held"] for result in results.values()]
    cds = [result["cd"] for result in results.values()]
    mean, deviation, error = spread(held)
    cd = sum(cds) / len(cds)
    return {"cp_pf": cp * 1e12, "step_ns": step * 1e9, "seeds": len(held),
            "osa_steps": noise_steps(cp), "cd_ff": cd * 1e15,
            "mean_mv": mean * 1e3, "spread_mv": deviation * 1e3, "spread_error_mv": error * 1e3,
            "spread_ff": referred_ff(deviation, cd), "spread_error_ff": referred_ff(error, cd)}


# ============================================================================
# Source sizes
# ============================================================================

def source_sizes(values, step, temperature=27.0, sources=("ota", "s1")):
    """Standard deviations of the held trrandom sources for the figures of noise_sources.sp;
    a source left out of sources is silent.

    A value held for a step T has a one-sided density of 2 sigma^2 T at low
    frequency, so a density e gives sigma = e / sqrt(2 T).
    """
    missing = [name for name in SOURCE_FIGURES if name not in values]
    if missing:
        raise RunFailed(f"source figures missing: {', '.join(missing)}")
    if not values["s1_gds_us"] > 0 or not values["ota_white_nv"] > 0:
        raise RunFailed("a source figure is not positive")
    density_ota = values["ota_white_nv"] * 1e-9 / math.sqrt(2)
    density_s1 = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * values["s1_gds_us"] * 1e-6)
    return {"ota_sigma": density_ota / math.sqrt(2 * step) if "ota" in sources else 0.0,
            "s1_sigma": density_s1 / math.sqrt(2 * step) if "s1" in sources else 0.0}


def sources_deck(header, netlist):
    """noise_sources.sp with the signoff includes first and its own made absolute."""
    lines = (ROOT / "benches/noise_sources.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include loads.inc", f'.include "{ROOT}/benches/loads.inc"')
    body = body.replace(".include ../build/core/osa_core.spice", f'.include "{channel.SCHEMATIC}"')
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', body, ""])


def run_sources(header, netlist, base):
    folder = base / "sources"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(sources_deck(header, netlist))
    return channel.read_values(channel.run_ngspice(folder, "noise sources"))


# ============================================================================
# Noisy core
# ============================================================================

OTA_LINE = re.compile(r"(?m)^(xota\s+vdd\s+vss\s+)bn\s+bp(\s+outp\s+outn\b.*)$")
NETWORK_END = re.compile(r"(?ms)^(\.subckt\s+osa_network\b.*?)^\.ends\b[^\n]*")


def noisy_core(schematic, step, sizes):
    """The schematic core with the bench's noise sources: one in series with each
    OTA input, and a current across each hold switch S1 while ph1 is high.

    The switch noise is the Norton form of 4kT/R_on: a current across the
    switch that stands in for the series voltage 4kT R_on while S1 conducts.
    It follows ph1 and stops when S1 opens, since a source left on would walk
    the charge of the open node. The kT/C that S1 leaves on BP comes out of
    the circuit itself, with the hold loop's bandwidth and C_OSA and C_H.
    """
    if len(OTA_LINE.findall(schematic)) != 1:
        raise RunFailed("the schematic core holds no single 'xota vdd vss bn bp outp outn' line")
    if len(NETWORK_END.findall(schematic)) != 1:
        raise RunFailed("the schematic core holds no single osa_network subcircuit")
    delay = f"{NOISE_START:g}"
    text = OTA_LINE.sub(r"\1bn_ota bp_ota\2\n"
                        f"vnoise_bp bp_ota bp trrandom(2 {step:g} {delay} {sizes['ota_sigma']:.6g} 0)\n"
                        f"vnoise_bn bn_ota bn trrandom(2 {step:g} {delay} {sizes['ota_sigma']:.6g} 0)",
                        schematic)
    switch = "\n".join([
        "* S1 thermal noise while ph1 is high",
        f"vnoise_s1p s1p_noise 0 trrandom(2 {step:g} {delay} {sizes['s1_sigma']:.6g} 0)",
        f"vnoise_s1n s1n_noise 0 trrandom(2 {step:g} {delay} {sizes['s1_sigma']:.6g} 0)",
        "bnoise_s1p hp bp i = v(s1p_noise) * max(0, min(1, (v(ph1) - v(ph1b) + {vdd}) / (2 * {vdd})))",
        "bnoise_s1n hn bn i = v(s1n_noise) * max(0, min(1, (v(ph1) - v(ph1b) + {vdd}) / (2 * {vdd})))",
        ".ends osa_network",
    ])
    return NETWORK_END.sub(lambda match: match[1] + switch, text)


# ============================================================================
# Runs
# ============================================================================

def deck(cp, seed, header, netlist, unit, core_path):
    steps = noise_steps(cp)
    control = frontend.control(steps).replace(".control\n", f".control\nsetseed {seed}\nset num_threads=1\n", 1)
    return "\n".join([
        f"* front-end transient noise, CP = {cp * 1e12:g} pF, seed {seed}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{core_path}"',
        f".param c1val={POSITIVE} c2val={UNTOUCHED} cpval={cp} rtval=0 osa_steps={steps}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/frontend.inc"',
        frontend.OPTIONS,
        control,
        ".end",
        "",
    ])


def run_seed(cp, seed, header, netlist, unit, core_path, base):
    folder = base / f"cp{cp * 1e12:g}p_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(cp, seed, header, netlist, unit, core_path))
    text = channel.run_ngspice(folder, f"CP = {cp * 1e12:g} pF, seed {seed}")
    try:
        return frontend.held_output(channel.read_values(text))
    except RunFailed as error:
        raise RunFailed(f"CP = {cp * 1e12:g} pF, seed {seed}: {error}, see {folder}/run.log") from None


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in CSV_FIELDS})


def figures(rows, sizes, sources):
    lines = [("ota_white_nv", sources["ota_white_nv"]), ("s1_gds_us", sources["s1_gds_us"]),
             ("ota_sigma_uv", sizes["ota_sigma"] * 1e6), ("s1_sigma_na", sizes["s1_sigma"] * 1e9)]
    for row in rows:
        suffix = f"_{row['cp_pf']:g}p"
        lines += [(f"spread{suffix}_mv", row["spread_mv"]), (f"spread{suffix}_ff", row["spread_ff"]),
                  (f"spread_error{suffix}_ff", row["spread_error_ff"]), (f"mean{suffix}_mv", row["mean_mv"])]
    return lines


def parse(argv):
    parser = argparse.ArgumentParser(prog="noise_transient.py")
    parser.add_argument("--step", type=float, default=10.0, help="sample step of the sources in ns")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--cp", default="10,100", help="parasitics in pF")
    parser.add_argument("--sources", default="ota,s1", help="noisy sources: ota, s1, both, or none for a reference")
    arguments = parser.parse_args(argv[1:])
    try:
        arguments.cps = [float(value) * 1e-12 for value in arguments.cp.split(",")]
    except ValueError:
        parser.error(f"--cp {arguments.cp}: not a list of numbers")
    arguments.source_list = [] if arguments.sources == "none" else arguments.sources.split(",")
    if not set(arguments.source_list) <= {"ota", "s1"}:
        parser.error(f"--sources {arguments.sources}: ota, s1, both or none")
    if arguments.seeds < 3 or arguments.step <= 0:
        parser.error("at least 3 seeds and a positive step")
    return arguments


def main(argv):
    arguments = parse(argv)
    step = arguments.step * 1e-9

    def figures_from_env(header, netlist, base):
        unit = channel.cd_unit(channel.SCHEMATIC.read_text())
        channel.core_include(pathlib.Path(netlist).read_text(), True)
        sources = run_sources(header, netlist, base)
        sizes = source_sizes(sources, step, sources=arguments.source_list)
        core_path = base / "osa_core_noisy.spice"
        core_path.write_text(noisy_core(channel.SCHEMATIC.read_text(), step, sizes))
        # longest runs first
        jobs = [(cp, seed) for cp in sorted(arguments.cps, reverse=True) for seed in range(1, arguments.seeds + 1)]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = {job: pool.submit(run_seed, *job, header, netlist, unit, core_path, base) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}
        rows = [summary(cp, step, {seed: results[(cp, seed)] for seed in range(1, arguments.seeds + 1)})
                for cp in arguments.cps]
        write_csv(base / "noise_transient.csv", rows)
        return figures(rows, sizes, sources)

    return channel.env_main("noise_transient.py", figures_from_env)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
