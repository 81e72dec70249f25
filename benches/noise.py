#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py   Noise estimate at CP = 10 pF and 100 pF
# ----------------------------------------------------------------------------
"""Runs benches/noise.sp at both parasitics with the C_D replica of the
osa_network schematic, and prints noise_ff (10 pF) and noise_100p_ff.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import channel  # noqa: E402
from channel import RunFailed  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# figure suffix: CP
CASES = {"": 10e-12, "_100p": 100e-12}
NEEDED = ["cd_ff", "vbp_noise_uv", "noise_ff"]


def deck(cp, header, netlist, unit):
    """The noise deck with its title first and the includes made absolute."""
    lines = (ROOT / "benches/noise.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include loads.inc", f'.include "{ROOT}/benches/loads.inc"')
    body = body.replace(".include ../build/core/osa_core.spice", f'.include "{channel.SCHEMATIC}"')
    return "\n".join([
        lines[0],
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param cpval={cp} cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        body,
        "",
    ])


def figures(results):
    """(name, value) pairs from {suffix: values of its run}."""
    lines = []
    for suffix, values in results.items():
        missing = [name for name in NEEDED if name not in values]
        if missing:
            raise RunFailed(f"measures missing at CP = {CASES[suffix] * 1e12:g} pF: {', '.join(missing)}")
        lines += [(f"noise{suffix}_ff", values["noise_ff"]), (f"vbp_noise{suffix}_uv", values["vbp_noise_uv"])]
    lines.append(("cd_ff", results[""]["cd_ff"]))
    return lines


def run_case(suffix, cp, header, netlist, unit, base):
    folder = base / f"cp{cp * 1e12:g}p"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(cp, header, netlist, unit))
    return channel.read_values(channel.run_ngspice(folder, f"CP = {cp * 1e12:g} pF"))


def main(argv):
    def figures_from_env(header, netlist, base):
        unit = channel.cd_unit(channel.SCHEMATIC.read_text())
        return figures(channel.run_all(CASES, lambda suffix, cp: run_case(suffix, cp, header, netlist, unit, base)))

    return channel.env_main("noise.py", figures_from_env)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
