#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cm_frontend.py   Front end with the common-mode channel on its pins
# ----------------------------------------------------------------------------
"""Runs the front end of frontend.py with the common-mode channel attached at
the pins, for 32 OSA steps, and prints the held outputs of both channels,
the pins' common mode at the end of ph2 and the channel's supply current.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import channel  # noqa: E402
import frontend  # noqa: E402
from channel import CM_UNITS, FINGER, LSB, POSITIVE, UNTOUCHED, RunFailed, VR, cm_unit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# name: (C1, C2, CP1, CP2)
CELLS = {
    "p100_10": (POSITIVE, UNTOUCHED, 100e-12, 10e-12),
    "p10_100": (POSITIVE, UNTOUCHED, 10e-12, 100e-12),
    "p100_100": (POSITIVE, UNTOUCHED, 100e-12, 100e-12),
    "p100_90": (POSITIVE, UNTOUCHED, 100e-12, 90e-12),
    "n100_90": (UNTOUCHED, POSITIVE, 100e-12, 90e-12),
    "p1_1": (POSITIVE, UNTOUCHED, 1e-12, 1e-12),
    "n1_1": (UNTOUCHED, POSITIVE, 1e-12, 1e-12),
}

# name: {case: (C1, C2, CP1, CP2, CM_EN level, CDAC on the common-mode outputs)}
# The bare bench runs the front end without the common-mode channel, as the
# reference of the off bench. In the load bench a second CDAC samples the
# common-mode outputs with the differential ones in cycle 32, as the second
# pair of sampling gates will in cycle 41; the finger cell on both plates
# takes OUTCP - OUTCN near 0.77 V.
BENCHES = {
    "on": {case: values + (1, False) for case, values in CELLS.items()},
    "off": {case: values + (0, False) for case, values in CELLS.items()},
    "bare": {case: values + (None, False) for case, values in CELLS.items()},
    "load": {"p100_100": CELLS["p100_100"] + (1, True), "finger": (FINGER, FINGER, 100e-12, 100e-12, 1, True)},
}

CM_DAC = """xcmdac vdd 0 outcp outcn topcp topcn sample sampleb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vrefp vrefn
+ cdac
"""

GAIN_PAIRS = {"100_90": ("p100_90", "n100_90"), "1_1": ("p1_1", "n1_1")}

CONTROL = """
.control
set xtrtol=7
save v(vdd) v(sample) v(ph2) v(outp) v(outn) v(ap) v(an) i(vcdrep)
{save}
tran 100n 184u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
meas tran tsample when v(sample)=$&vhalf fall=1 td=175u
let theld = tsample - 20n
meas tran vop find v(outp) at=$&theld
meas tran von find v(outn) at=$&theld
* pins 20 ns before ph2 falls in the last three OSA steps
let pins = (v(ap) + v(an)) / 2
foreach step 30 31 32
  meas tran tend$step when v(ph2)=$&vhalf fall=$step td=20u
  let tlook = tend$step - 20n
  meas tran pins$step find pins at=$&tlook
end
{measures}
let supply = 2 * vhalf
print supply
.endc
"""

CM_SAVE = "save v(outcp) v(outcn) i(vccrep) i(vcmdd)"
CM_MEASURES = """meas tran iccrep avg i(vccrep) from=4.2u to=4.8u
meas tran vocp find v(outcp) at=$&theld
meas tran vocn find v(outcn) at=$&theld
meas tran vocp0 find v(outcp) at=$&tlook
meas tran vocn0 find v(outcn) at=$&tlook
meas tran icm avg i(vcmdd) from=22.5u to=182.5u"""

NEEDED = ["icdrep", "vop", "von", "pins30", "pins31", "pins32", "supply"]
CM_NEEDED = ["iccrep", "vocp", "vocn", "vocp0", "vocn0", "icm"]


# ============================================================================
# Figures
# ============================================================================

def held_outputs(values, attached=True):
    """Held outputs of both channels, the pins' common mode and the channel's power, from one run.

    Without the common-mode channel attached, only the differential figures.
    """
    missing = [name for name in NEEDED + (CM_NEEDED if attached else []) if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    pins = [values[f"pins{step}"] for step in (30, 31, 32)]
    differential = {
        "held": values["vop"] - values["von"],
        "pins": max(pins, key=abs),
        # Each replica ramps by 1 V in 1 us, so its current in A times 1e-6 is its capacitance in F.
        "cd": -values["icdrep"] * 1e-6,
    }
    if not attached:
        return differential
    return differential | {
        "held_cm": values["vocp"] - values["vocn"],
        # OUTCP - OUTCN held when sample falls, less its value at the end of the last ph2
        "sample_step": (values["vocp"] - values["vocn"]) - (values["vocp0"] - values["vocn0"]),
        "ccm": -values["iccrep"] * 1e-6 * CM_UNITS,
        # The meter's current flows from the supply into the channel.
        "power": values["icm"] * values["supply"],
    }


def held_error_lsb(held, c1, c2, cd):
    """Held differential output against -VR dC / C_D, in LSB of the output."""
    return (held + VR * (c1 - c2) / cd) / LSB


def cm_error_lsb(held_cm, c1, c2, ccm):
    """OUTCP - OUTCN against VR (C1 + C2) / C_CM, in LSB of the output."""
    return (held_cm - VR * (c1 + c2) / ccm) / LSB


def figures(bench, results):
    """Figures of a bench as (name, value) pairs, from {case: held_outputs}."""
    cases = BENCHES[bench]
    lines = []
    for case, result in results.items():
        c1, c2 = cases[case][:2]
        lines += [
            (f"held_{case}_mv", result["held"] * 1e3),
            (f"held_error_{case}_lsb", held_error_lsb(result["held"], c1, c2, result["cd"])),
            (f"pins_{case}_uv", result["pins"] * 1e6),
        ]
        if "held_cm" in result:
            lines += [
                (f"cm_out_{case}_mv", result["held_cm"] * 1e3),
                (f"cm_error_{case}_lsb", cm_error_lsb(result["held_cm"], c1, c2, result["ccm"])),
                (f"cm_sample_step_{case}_mv", result["sample_step"] * 1e3),
                (f"power_{case}_uw", result["power"] * 1e6),
            ]
    for pair, (pos, neg) in GAIN_PAIRS.items():
        if pos in results and neg in results:
            delta_c = cases[pos][0] - cases[pos][1]
            lines.append((f"gain_error_{pair}_pct", channel.gain_error_pct(results[pos]["held"], results[neg]["held"], delta_c, results[pos]["cd"])))
    lines.append(("held_error_lsb", max((value for name, value in lines if name.startswith("held_error_")), key=abs)))
    lines.append(("pins_uv", max((value for name, value in lines if name.startswith("pins_")), key=abs)))
    first = next(iter(results.values()))
    lines.append(("cd_ff", first["cd"] * 1e15))
    if "held_cm" in first:
        lines.append(("power_uw", max(result["power"] for result in results.values()) * 1e6))
        lines.append(("ccm_ff", first["ccm"] * 1e15))
    return lines


# ============================================================================
# Runs
# ============================================================================

def deck(bench, case, values, header, netlist, unit, cm, core=""):
    c1, c2, cp1, cp2, level, load = values
    attached = level is not None
    base = min(cp1, cp2)
    # Without traces the pin is the cell plate, so the extra parasitic of one
    # plate goes on its pin; ngspice takes no zero capacitance, so 1 aF
    # stands for none.
    extra1, extra2 = (max(cp - base, 1e-18) for cp in (cp1, cp2))
    lines = [
        f"* front end with the common-mode channel, {bench} {case}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        core,
        f".param c1val={c1} c2val={c2} cpval={base} rtval=0 osa_steps={frontend.CONVERSION_STEPS}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/frontend.inc"',
        f"ccpx1 ap 0 {extra1}",
        f"ccpx2 an 0 {extra2}",
    ]
    if attached:
        lines += [
            f'.include "{ROOT}/spice/cm_channel.spice"',
            f".param cm_level={level} cm_unit_w={cm[0]} cm_unit_l={cm[1]}",
            f'.include "{ROOT}/benches/cm_attach.inc"',
            CM_DAC if load else "",
        ]
    control = CONTROL.replace("{save}", CM_SAVE if attached else "").replace("{measures}", CM_MEASURES if attached else "")
    return "\n".join(lines + [frontend.OPTIONS, control, ".end", ""])


def run_case(bench, case, values, header, netlist, unit, base, core=""):
    folder = base / bench / case
    folder.mkdir(parents=True, exist_ok=True)
    attached = values[4] is not None
    cm = cm_unit(pathlib.Path(netlist).read_text()) if attached else None
    (folder / "run.sp").write_text(deck(bench, case, values, header, netlist, unit, cm, core))
    text = channel.run_ngspice(folder, case)
    try:
        return held_outputs(channel.read_values(text), attached)
    except RunFailed as error:
        raise RunFailed(f"{case}: {error}, see {folder}/run.log") from None


def main(argv):
    return channel.bench_main("cm_frontend.py", argv, BENCHES, run_case, figures, frontend.WORKERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
