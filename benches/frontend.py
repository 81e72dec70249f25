#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frontend.py   Front-end conversions up to the held output
# ----------------------------------------------------------------------------
"""Runs the front end with the clock generator, the CDAC and the comparator
up to the held output, without the SAR logic, and prints its figures.
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import channel  # noqa: E402
from channel import LSB, POSITIVE, UNTOUCHED, RunFailed, VR  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# name: (C1, C2, CP, trace resistance)
BENCHES = {
    "frontend": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "neg": (UNTOUCHED, POSITIVE, 100e-12, 0),
        "pos_10p": (POSITIVE, UNTOUCHED, 10e-12, 0),
    },
    # The gain's mismatch, C_D against C_X, does not depend on CP, so the
    # mismatch bench reads it at 10 pF, where four OSA steps settle; only the
    # shift needs a 100 pF run.
    "mismatch": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 0),
        "pos_10p": (POSITIVE, UNTOUCHED, 10e-12, 0),
        "neg_10p": (UNTOUCHED, POSITIVE, 10e-12, 0),
    },
    "traces": {
        "pos": (POSITIVE, UNTOUCHED, 100e-12, 2000),
        "neg": (UNTOUCHED, POSITIVE, 100e-12, 2000),
    },
    "trace_sweep": {
        f"{case}_{ohms}": (c1, c2, 100e-12, ohms)
        for ohms in (0, 500, 1000, 2000)
        for case, c1, c2 in (("pos", POSITIVE, UNTOUCHED), ("neg", UNTOUCHED, POSITIVE))
    },
}

# The held output builds over 32 steps from charges of a few aC, so one
# wrong step ruins it. With KLU as the linear solver, runs at the default
# step control (Gear at the default reltol, or reltol = 1e-4 with trtol =
# 70) lost the sampling edge or ran away in about one run in ten; in the run
# traced, an enable latch of the clock generator flipped in one 0.3 ns step
# with both of its inputs idle. The same decks on ngspice's own sparse
# solver held every sample, so these runs use it, with Gear at the default
# tolerance, at about 0.6 of the CPU time of reltol = 1e-4 (design note 3.17).
OPTIONS = ".options method=gear"
WORKERS = 3

# Even on the sparse solver an enable latch of the clock generator lost its
# state once in about a hundred runs, and the sample that it let through in
# an OSA step ruined the held output (design notes 3.21 and 3.26), or the
# sample cycle's edge went missing so that the held output was never read
# (design note 3.31). A run whose sample rises between the second OSA step
# and the sample cycle, or whose sample never falls at the end of its last
# step, is run again at reltol = 1e-4; a fault that is still there is the
# circuit's, and the run fails.
RETRY_OPTIONS = ".options method=gear reltol=1e-4"
# The one ngspice error that a lost sampling edge leaves in the log
MISSED_SAMPLE = re.compile(r"(?m)^Error: measure\s+tsample\s+when\(WHEN\) : out of interval")
QUIET_FROM = 30.0

CONTROL = """
.control
set xtrtol=7
save v(vdd) v(sample) v(outp) v(outn) i(vcdrep)
tran 100n {stop}u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran icdrep avg i(vcdrep) from=4.2u to=4.8u
meas tran tsample when v(sample)=$&vhalf fall=1 td={look}u
meas tran sample_stray max v(sample) from={quiet_from}u to={quiet_to}u
let theld = tsample - 20n
meas tran vop find v(outp) at=$&theld
meas tran von find v(outn) at=$&theld
let supply = 2 * vhalf
print supply
.endc
"""

# OSA steps before the sample, 32 as in a conversion
CONVERSION_STEPS = 32
# The mismatch runs sample after four steps at 10 pF and 22 at 100 pF, where
# the held output lies within 0.01 LSB of the 32-step figure. From step 20
# on the 100 pF output only wanders within the default tolerance's scatter.
# A run whose latch state is lost in the OSA steps is run again, as in
# run_case (design notes 3.21 and 3.29).
MISMATCH_STEPS = {100e-12: 22, 10e-12: 4}
# At CP = 1 pF four steps gave a gain error of -0.206 % against -0.210 %
# after 32 (ss_cold, common-mode channel on), so those runs stop there too.
LOW_CP = 1e-12
LOW_CP_STEPS = 4


def osa_steps(bench, cp):
    """OSA steps of a run before its sample."""
    if bench == "mismatch":
        return MISMATCH_STEPS[cp]
    return LOW_CP_STEPS if cp <= LOW_CP else CONVERSION_STEPS


def control(steps):
    """Control block of a run of the given OSA steps: the sample falls at the end of the last."""
    end = 22.5 + 5 * steps
    return CONTROL.format(stop=f"{end + 1.5:g}", look=f"{end - 7.5:g}", quiet_from=f"{QUIET_FROM:g}", quiet_to=f"{end - 5:g}")


NEEDED = ["icdrep", "vop", "von", "supply", "sample_stray"]


# ============================================================================
# Figures
# ============================================================================

def held_output(values):
    """Held differential output, its common mode against VDD/2, and C_D of one unit."""
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    return {
        "held": values["vop"] - values["von"],
        "cm": (values["vop"] + values["von"] - values["supply"]) / 2,
        # The replica ramps by 1 V in 1 us, so its current in A times 1e-6 is its capacitance in F.
        "cd": -values["icdrep"] * 1e-6,
    }


def stray_sample(values):
    """True where sample rose above half the supply while the OSA steps ran."""
    missing = [name for name in ("sample_stray", "supply") if name not in values]
    if missing:
        raise RunFailed(f"measures missing: {', '.join(missing)}")
    return values["sample_stray"] > values["supply"] / 2


def missed_sample(log):
    """True where the run's log shows that sample never fell after its look-out time."""
    return log.is_file() and bool(MISSED_SAMPLE.search(log.read_text(errors="replace")))


def shift_lsb(held_100p, held_10p):
    """Code shift from CP = 10 pF to 100 pF: the CDAC reads OUTN - OUTP, so a code rises as the held output falls."""
    return (held_10p - held_100p) / LSB


def figures(bench, results):
    """Figures of a bench as (name, value) pairs, from {case: held_output}."""
    cases = BENCHES[bench]
    lines = []
    if bench == "trace_sweep":
        for ohms in sorted({values[3] for values in cases.values()}):
            pos, neg = results[f"pos_{ohms}"], results[f"neg_{ohms}"]
            lines.append((f"gain_error_pct_{ohms}", channel.gain_error_pct(pos["held"], neg["held"], 40e-15, pos["cd"])))
        return lines
    pos = results["pos"]
    lines.append(("cd_ff", pos["cd"] * 1e15))
    for case, result in results.items():
        lines.append((f"held_{case}_mv", result["held"] * 1e3))
    lines.append(("cm_mv", pos["cm"] * 1e3))
    gain_pos, gain_neg = (results["pos_10p"], results["neg_10p"]) if bench == "mismatch" else (pos, results["neg"])
    lines.append(("gain_error_pct", channel.gain_error_pct(gain_pos["held"], gain_neg["held"], 40e-15, gain_pos["cd"])))
    if "pos_10p" in results:
        lines.append(("shift_lsb", shift_lsb(pos["held"], results["pos_10p"]["held"])))
    return lines


# ============================================================================
# Runs
# ============================================================================

def deck(bench, case, values, header, netlist, unit, core="", options=OPTIONS):
    c1, c2, cp, ohms = values
    cp1, cp2 = channel.parasitics(cp)
    base = min(cp1, cp2)
    steps = osa_steps(bench, base)
    cm = channel.cm_unit(pathlib.Path(netlist).read_text())
    lines = [
        f"* front-end conversion {bench} {case}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        core,
        f'.include "{ROOT}/spice/cm_channel.spice"',
        f".param c1val={c1} c2val={c2} cpval={base} rtval={ohms} osa_steps={steps}",
        f".param cd_unit_w={unit[0]} cd_unit_l={unit[1]}",
        f".param cm_level=1 cm_unit_w={cm[0]} cm_unit_l={cm[1]}",
        f'.include "{ROOT}/benches/loads.inc"',
        f'.include "{ROOT}/benches/frontend.inc"',
        f'.include "{ROOT}/benches/cm_attach.inc"',
    ]
    # The extra parasitic of one plate goes on its pin.
    lines += [f"cpx{pin} {node} 0 {cp - base}" for pin, node, cp in ((1, "ap", cp1), (2, "an", cp2)) if cp > base]
    return "\n".join(lines + [options, control(steps), ".end", ""])


def run_case(bench, case, values, header, netlist, unit, base, core=""):
    folder = base / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(bench, case, values, header, netlist, unit, core))
    try:
        try:
            values_read = channel.read_values(channel.run_ngspice(folder, case))
            fault = "sample rose during the OSA steps" if stray_sample(values_read) else ""
        except RunFailed:
            if not missed_sample(folder / "run.log"):
                raise
            fault = "sample did not fall at the end of the OSA steps"
        if fault:
            retry = folder / "retry"
            retry.mkdir(exist_ok=True)
            (retry / "run.sp").write_text(deck(bench, case, values, header, netlist, unit, core, RETRY_OPTIONS))
            folder = retry
            values_read = channel.read_values(channel.run_ngspice(retry, case))
            if stray_sample(values_read):
                raise RunFailed(f"{fault}; run again at reltol = 1e-4, sample rose during the OSA steps")
        return held_output(values_read)
    except RunFailed as error:
        if str(error).startswith(f"{case}: "):
            raise  # the run's own failure, which names its case and log
        raise RunFailed(f"{case}: {error}, see {folder}/run.log") from None


def main(argv):
    return channel.bench_main("frontend.py", argv, BENCHES, run_case, figures, WORKERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
