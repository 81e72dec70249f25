# ----------------------------------------------------------------------------
# core_netlist.py   Hierarchical schematic netlist of the OSA core
# ----------------------------------------------------------------------------
"""Joins the xschem leaf netlists of the core as real subcircuits, followed by
the hand-written osa_core level, into the netlist that LVS compares."""

import argparse
import re
import sys

# Plain capacitors in the leaves are wire estimates; the drawn core's
# extraction carries the real wiring, so they are left out here.
WIRE_ESTIMATE = re.compile(r"^C\w*\s+\S+\s+\S+\s+[0-9.]+[fp]\b", re.IGNORECASE)


class FormatError(Exception):
    pass


def leaf_subckt(text, path):
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.startswith("**.subckt ")]
    ends = [i for i, line in enumerate(lines) if line.strip() == "**.ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise FormatError(f"{path}: expected one '**.subckt' and one '**.ends'")

    out = [lines[heads[0]][2:]]
    body = heads[0] + 1
    # a long port list goes on in commented continuation lines
    while body < ends[0] and lines[body].startswith("*+"):
        out.append(lines[body][1:])
        body += 1
    kept = True
    for line in lines[body:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not kept:
                raise FormatError(f"{path}: continuation of a wire estimate")
            out.append(line)
            continue
        kept = line[0] in "Xx"
        if kept:
            out.append(line)
        elif not WIRE_ESTIMATE.match(line):
            raise FormatError(f"{path}: unexpected element: {line.split()[0]}")
    out.append(".ends")
    return "\n".join(out)


def build(leaves, core):
    parts = []
    for path in leaves:
        with open(path) as handle:
            parts.append(leaf_subckt(handle.read(), path))
    with open(core) as handle:
        core_text = handle.read()
    if ".subckt osa_core" not in core_text:
        raise FormatError(f"{core}: no '.subckt osa_core'")
    parts.append(core_text.strip())
    return "* osa_core with its leaves\n\n" + "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("leaves", nargs="+", help="xschem leaf netlists, then the core level")
    args = parser.parse_args(argv)
    if len(args.leaves) < 2:
        parser.error("need at least one leaf and the core level")
    try:
        text = build(args.leaves[:-1], args.leaves[-1])
    except (OSError, FormatError) as error:
        print(f"core_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
