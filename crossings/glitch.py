#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# glitch.py   Whole-channel conversions at the fast cold crossing
# ----------------------------------------------------------------------------
"""Conversions of channel.py at dC = +100 and -130 fF, CP = 100 pF.

Each run also prints the highest level of sample and of the en_sample latch
output during the SAR cycles, where both must stay low.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import channel  # noqa: E402

CASES = {
    "pos100": (channel.UNTOUCHED + 100e-15, channel.UNTOUCHED, 100e-12, 0),
    "neg130": (channel.UNTOUCHED, channel.UNTOUCHED + 130e-15, 100e-12, 0),
}

# sample falls at the end of the sampling cycle, 60 us before DONE; the SAR
# cycles follow 2.5 us later
CONTROL_END = "print supply\n.endc\n"
SAR_WATCH = """print supply
let tsar = tsample + 2.5u
meas tran sar_sample_max max v(xdut.sample) from=$&tsar to=$&tdone
meas tran sar_latch_max max v(xdut.xclock.sample_en) from=$&tsar to=$&tdone
print sar_sample_max sar_latch_max
.endc
"""

# Until the front end takes blank and blankb, the channel leaves them open.
CLOCK_PORTS = "+ cph1 cph1b cph2 cph2b\n+ clockgen"
CLOCK_PORTS_BLANK = "+ cph1 cph1b cph2 cph2b blank blankb\n+ clockgen"

LEVEL = re.compile(r"^\s*(sar_sample_max|sar_latch_max)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)

CHANNEL_DECK = channel.deck


def sar_levels(text):
    """{name: V} of the two SAR levels printed in a run log; both must be there."""
    levels = {name: float(value) for name, value in LEVEL.findall(text)}
    missing = {"sar_sample_max", "sar_latch_max"} - set(levels)
    if missing:
        raise ValueError(f"SAR levels missing: {', '.join(sorted(missing))}")
    return levels


def netlist_ports(text):
    """Ports of clockgen in a netlist, continuation lines joined."""
    match = re.search(r"(?im)^\.subckt\s+clockgen\s+(.*)$", text.replace("\n+", " "))
    if not match:
        raise ValueError("no clockgen subcircuit in the netlist")
    return match[1].split()


def deck(bench, case, values, header, netlist, folder):
    text = CHANNEL_DECK(bench, case, values, header, netlist, folder)
    top = (channel.ROOT / "spice/noocel.spice").read_text()
    if "blank" in netlist_ports(pathlib.Path(netlist).read_text()) and "blank" not in top:
        if CLOCK_PORTS not in top:
            raise ValueError("clockgen instance of noocel.spice not found")
        (folder / "noocel.spice").write_text(top.replace(CLOCK_PORTS, CLOCK_PORTS_BLANK))
        text = text.replace(f"{channel.ROOT}/spice/noocel.spice", f"{folder}/noocel.spice")
    return text


def main():
    if CONTROL_END not in channel.CONTROL:
        print("glitch.py: the end of channel.py's control block has changed", file=sys.stderr)
        return 1
    channel.BENCHES["glitch"] = CASES
    channel.deck = deck
    channel.CONTROL = channel.CONTROL.replace(CONTROL_END, SAR_WATCH)
    status = channel.main(["channel.py", "glitch"])
    if status:
        return status

    base = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for case in CASES:
        try:
            levels = sar_levels((base / case / "run.log").read_text(errors="replace"))
        except (OSError, ValueError) as error:
            print(f"glitch.py: {case}: {error}", file=sys.stderr)
            return 1
        print(f"sar_sample_max_mv = {levels['sar_sample_max'] * 1e3:.6g}")
        print(f"sar_latch_max_mv = {levels['sar_latch_max'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
