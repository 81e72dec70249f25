#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py   Plots of the model sweeps
# ----------------------------------------------------------------------------

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotFailed(Exception):
    pass


def read_rows(path, columns):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    if not rows or any(column not in rows[0] for column in columns):
        raise PlotFailed(f"{path}: columns {', '.join(columns)} expected")
    return rows


def plot_cp_sweep(rows, title, output):
    figure, (gain_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.5))
    for view, style in (("model", "-"), ("transistors", "o")):
        chosen = [row for row in rows if row["view"] == view]
        cp = [float(row["cp_pf"]) for row in chosen]
        gain_axis.semilogx(cp, [float(row["gain_error_pct"]) for row in chosen], style, color="C0", label=view)
        code_axis.semilogx(cp, [int(row["code_pos40"]) for row in chosen], style, color="C0", label=f"{view}, +40 fF")
        code_axis.semilogx(cp, [int(row["code_neg40"]) for row in chosen], style, color="C1", label=f"{view}, -40 fF")
    gain_axis.set_ylabel("gain error (%)")
    gain_axis.axhspan(-1, 1, color="0.9")
    gain_axis.legend()
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("CP1 = CP2 (pF)")
    code_axis.legend(fontsize="small")
    gain_axis.set_title(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_linearity(rows, title, output):
    figure, (transfer_axis, inl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.5))
    for range_level in ("0", "1"):
        for cp in sorted({row["cp_pf"] for row in rows}, key=float):
            chosen = [row for row in rows if row["range"] == range_level and row["cp_pf"] == cp]
            codes = [int(row["code"]) for row in chosen]
            label = f"range {range_level}, CP = {float(cp):g} pF"
            transfer_axis.plot(codes, [float(row["transition_ff"]) for row in chosen], label=label)
            inl_axis.plot(codes, [float(row["inl_lsb"]) for row in chosen], label=label)
    transfer_axis.set_ylabel("transition dC (fF)")
    transfer_axis.legend(fontsize="small")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.axhspan(-1, 1, color="0.9")
    transfer_axis.set_title(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


PLOTS = {
    "cp-sweep": (["view", "cp_pf", "gain_error_pct", "code_pos40", "code_neg40"], plot_cp_sweep),
    "linearity": (["range", "cp_pf", "code", "transition_ff", "inl_lsb"], plot_linearity),
}


def main(argv):
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("what", choices=sorted(PLOTS))
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv[1:])
    columns, plot = PLOTS[arguments.what]
    try:
        plot(read_rows(arguments.table, columns), arguments.title, arguments.output)
    except (OSError, PlotFailed, ValueError) as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
