#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py   Datasheet tables, plots and README results from a run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONFIGS = ["signoff/noocel.toml", "signoff/osa_core.toml"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORE = "osa_core"
DEVICE = "xdut"
README_BEGIN = "<!-- results:begin -->"
README_END = "<!-- results:end -->"

# Benches whose view the cell list does not tell. The noise deck breaks the
# loop inside the drawn core and so includes the core's schematic blocks.
VIEWS = {
    "model": "model",
    "noise": "schematic blocks",
    "sar_bench": "RTL in Icarus",
    "sar_flow": "routed logic",
}

# Model sweeps, written by the model's make targets
MODEL_PLOTS = {
    "transfer": ("doc/model_linearity.png", "make linearity",
                 "Transfer and INL on both ranges at tt"),
    "cp_sweep": ("doc/model_cp_sweep.png", "make cp-sweep",
                 "Gain error and codes against CP1 = CP2 from 1 pF to 1 nF at tt, "
                 "with the transistor conversions of the same sweep as points"),
}
LINEARITY_TABLE = "doc/model_linearity.csv"

# Channel benches whose logs pair each code with its ideal
CODE_BENCHES = ["convert", "range1", "fullscale", "fastcold"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
QUALIFIER_SAMPLES = re.compile(r"^(\w+) of (\d+) samples$")
QUALIFIER_AT = re.compile(r"^(temp|vdd)=(\S+)$")


class DatasheetError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

class Row:
    def __init__(self, entry, source, group):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.corners = entry.get("corners")
        # Mismatch rows run at the typical corner unless they name others.
        if entry.get("samples") and self.corners is None:
            self.corners = ["tt"]
        self.stretch = entry.get("stretch", False)
        self.source = source
        self.group = group

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def size(self):
        """A size of a drawn cell, which no corner bears on."""
        return self.figure.endswith((".area_um2", ".width_um", ".height_um"))


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(root, relative):
    """Corners, benches, variables and rows of one configuration and its includes."""
    path = root / relative
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [(root / name, read_toml(root / name), "specification")
             for name in ([includes] if isinstance(includes, str) else includes)]
    own = "core" if top.get("kind") == "analog" else "own"
    parts.append((path, top, own))
    config = {"name": path.stem, "path": path, "corners": [], "benches": {}, "vars": {}, "rows": []}
    for part_path, part, group in parts:
        config["corners"] += part.get("corner", [])
        config["vars"].update(part.get("vars", {}))
        for bench in part.get("bench", []):
            config["benches"][bench["name"]] = bench
        config["rows"] += [Row(entry, part_path, group) for entry in part.get("spec", [])]
    if not config["corners"]:
        raise DatasheetError(f"{path}: no corners")
    return config


def instances(deck_text):
    """{instance: subcircuit} of the X lines of a deck."""
    lines = []
    for line in deck_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        if line[:1].lower() == "x":
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1:
                found[words[0].lower()] = words[-1].lower()
    return found


def view_of(config, bench_name, root):
    """What a bench simulates: model, extracted core, schematic or logic."""
    if bench_name in VIEWS:
        return VIEWS[bench_name]
    bench = config["benches"].get(bench_name)
    if bench is None:
        return "no bench yet"
    if "deck" in bench:
        try:
            placed = instances((root / bench["deck"]).read_text())
        except OSError as error:
            raise DatasheetError(f"{bench['deck']}: {error.strerror}") from None
        if CORE in placed.values() and placed.get(DEVICE, CORE) != CORE:
            return "schematic, extracted core as load"
        cells = set(placed.values())
    else:
        listed = bench.get("cell", [])
        cells = {listed} if isinstance(listed, str) else set(listed)
    return "extracted core" if CORE in cells else "schematic"


def row_view(config, row, root):
    if row.size:
        return "layout", ""
    return view_of(config, row.bench, root), row.bench


# ============================================================================
# Run results
# ============================================================================

def read_values(path, config):
    """{row: [(corner, qualifier, value)]} from a run's values.csv."""
    rows = {row.name: row for row in config["rows"]}
    corners = [corner["name"] for corner in config["corners"]]
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not table or table[0] != COLUMNS:
        raise DatasheetError(f"{path}: columns {','.join(COLUMNS)} expected")
    if len(table) == 1:
        raise DatasheetError(f"{path}: no values")
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields")
        name, where, text, unit, _ = line
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name} is not in {config['path'].name}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text}")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row's is {rows[name].unit!r}")
        corner, _, qualifier = where.partition(" ")
        corner = corner.rstrip(",")
        if rows[name].size:
            # A size is printed with the shape that it measures, in the first corner's column.
            corner, qualifier = corners[0], where
        elif corner not in corners:
            raise DatasheetError(f"{path}:{number}: corner {corner!r} is not in {config['path'].name}")
        values.setdefault(name, []).append((corner, qualifier.strip(" ,"), value))
    return values


def read_figures(path, names=None):
    """{name: [values]} printed as name = number in a bench log, all or the names given."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or names is not None and match[1] not in names:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            raise DatasheetError(f"{path}: garbled figure: {line.strip()}") from None
    return figures


def bench_figures(run, config_name, bench, corner, names=None):
    """Figures of one bench at one corner, or {} when the run did not make it.

    A command bench prints only figures. A deck's ngspice log holds much
    else, so only the names asked for are read from it.
    """
    folder = run / config_name / "spec" / bench / corner
    if (folder / "command.log").exists():
        return read_figures(folder / "command.log", names)
    if names is not None and (folder / "run.log").exists():
        return read_figures(folder / "run.log", names)
    return {}


def read_pending(path):
    """[(key, reason)] of the open items."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    items = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


# ============================================================================
# Judging and formatting
# ============================================================================

def within(value, minimum, maximum):
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def worst(values, minimum, maximum):
    """The value with the least margin to the limits, or the largest in size."""
    if not values:
        raise DatasheetError("no values to judge")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: (min(value - minimum, maximum - value), value))
    if maximum is not None:
        return max(values)
    if minimum is not None:
        return min(values)
    return max(values, key=lambda value: (abs(value), value))


def number(value):
    """Three significant digits in fixed point, integers whole."""
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value):,}"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:,.{decimals}f}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            text = f"+/-{row.maximum:g}{unit}"
        else:
            text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}{unit}"
    else:
        return "reported"
    return text + " (stretch)" * row.stretch


def qualifier_text(qualifier):
    words = []
    for part in filter(None, (piece.strip() for piece in qualifier.split(","))):
        samples = QUALIFIER_SAMPLES.match(part)
        at = QUALIFIER_AT.match(part)
        if samples:
            statistic = "mean +/- 3 sigma" if samples[1] == "3sigma" else samples[1]
            words.append(f"{statistic}, {samples[2]} samples")
        elif at:
            words.append(f"{number(float(at[2]))} {'C' if at[1] == 'temp' else 'V'}")
        else:
            words.append(part)
    return "; ".join(words)


def judge(row, values, corners):
    """Cell text for each corner and the row's status."""
    cells, missed = {}, []
    for corner in corners:
        found = [entry for entry in values if entry[0] == corner]
        applies = (row.corners is None or corner in row.corners) and not (row.size and corner != corners[0])
        if not found:
            cells[corner] = "not measured" if applies else "-"
            continue
        numbers = [entry[2] for entry in found]
        value = worst(numbers, row.minimum, row.maximum)
        text = number(value)
        qualifiers = sorted({qualifier_text(entry[1]) for entry in found} - {""})
        if qualifiers:
            if "samples" in qualifiers[0] and len(numbers) == 2:
                text = f"{number(min(numbers))} to {number(max(numbers))}"
            text += f" ({'; '.join(qualifiers)})"
        if not within(value, row.minimum, row.maximum):
            text += " (missed)"
            missed.append(corner)
        cells[corner] = text
    if not values:
        status = "not measured"
    elif missed:
        status = f"missed at {', '.join(missed)}"
    else:
        status = "met" if row.minimum is not None or row.maximum is not None else "reported"
    if row.stretch and values:
        status += ", stretch"
    return cells, status


def table_rows(configs, results, root):
    """One dict per row of every configuration, in configuration order."""
    lines = []
    for config in configs:
        corners = [corner["name"] for corner in config["corners"]]
        for row in config["rows"]:
            cells, status = judge(row, results[config["name"]].get(row.name, []), corners)
            view, bench = row_view(config, row, root)
            lines.append({"row": row, "cells": cells, "status": status, "view": view, "bench": bench,
                          "config": config["name"]})
    return lines


# ============================================================================
# Writers
# ============================================================================

def rst_cell(text):
    return str(text).replace("*", r"\*").replace("|", r"\|") or " "


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {rst_cell(row[0])}")
        lines += [f"     - {rst_cell(cell)}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def generated_header(name, description, command):
    rule = ".. " + "-" * 76
    return "\n".join([rule, f".. {name}   {description}", rule,
                      f".. Generated by doc/datasheet.py ({command}), not edited by hand.", "", ""])


def run_sentence(run_name, quote="``"):
    return (f"The figures come from {quote}signoff run{quote} {run_name['what']} at commit "
            f"{run_name['commit']} on {run_name['date']}.")


def corners_table(config):
    header = ["Corner", "Transistors", "VDD (V)", "Temperature (C)", "R and C"]
    rows = [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
             corner.get("res", "typical")] for corner in config["corners"]]
    return list_table(header, rows, [14, 14, 10, 16, 12])


# group: title, sentence that introduces its table
GROUPS = {
    "specification": ("Rows of the specification", "The rows of the specification are listed below."),
    "own": ("Rows of the project's own", "The rows that the project adds are listed below."),
    "core": ("Rows of the drawn core", "The rows of the drawn core, judged in its own configuration, "
             "are listed below."),
}


def results_rst(lines, corners, run_name, section="4"):
    text = [run_sentence(run_name) + " Each cell gives the worst figure at that corner, "
            "a dash marks a corner where the row is not set, and a row that no run measured "
            "reads not measured.", ""]
    count = 0
    for group, (title, sentence) in GROUPS.items():
        chosen = [line for line in lines if line["row"].group == group]
        if not chosen:
            continue
        count += 1
        heading = f"{section}.{count} {title}"
        text += [heading, "-" * len(heading), "", sentence, ""]
        header = ["Row", "Condition", "Limit", *corners, "Status", "View (bench)"]
        rows = [[line["row"].name, line["row"].about, limit_text(line["row"]),
                 *[line["cells"][corner] for corner in corners], line["status"],
                 f"{line['view']} ({line['bench']})" if line["bench"] else line["view"]]
                for line in chosen]
        text += [list_table(header, rows, [12, 30, 10, *[9] * len(corners), 9, 11]), ""]
    return "\n".join(text)


def readme_block(lines, corners, run_name):
    header = ["Row", "Limit", *corners, "Status", "View", "Bench"]
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        cells = [line["row"].name, limit_text(line["row"]), *[line["cells"][corner] for corner in corners],
                 line["status"], line["view"], line["bench"] or "-"]
        table.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    missed = [line["row"].name for line in lines if line["status"].startswith("missed") and not line["row"].stretch]
    unmeasured = [line["row"].name for line in lines if line["status"] == "not measured"]
    words = [run_sentence(run_name, "`") + " The conditions of each row are given in "
             "`doc/datasheet.rst`, and the open items with their reasons in `signoff/pending`.", ""]
    words += table + [""]
    if missed:
        words.append(f"Rows missed in this run: {', '.join(missed)}.")
    if unmeasured:
        words.append(f"Rows not measured in this run: {', '.join(unmeasured)}.")
    return "\n".join(words).rstrip() + "\n"


def replace_block(text, block):
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin or text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"README.md needs one {README_BEGIN} and one {README_END} line")
    return text[:begin + len(README_BEGIN)] + "\n" + block + text[end:]


def pending_rst(items, lines):
    by_row = {line["row"].name: line for line in lines}
    rows = []
    for key, reason in items:
        parts = key.split(":")
        figure = ""
        if len(parts) == 3 and parts[1] == "spec" and parts[2] in by_row:
            line = by_row[parts[2]]
            figure = "; ".join(f"{corner} {cell}" for corner, cell in line["cells"].items()
                               if cell not in ("-", "not measured")) or "not measured"
        rows.append([key, figure or "-", reason])
    if not rows:
        return "No item is open.\n"
    return ("The open items of ``signoff/pending`` are listed below with the figure of this run.\n\n"
            + list_table(["Item", "Figure in this run", "Reason"], rows, [20, 25, 55]))


def figure_of(lines, name, corner):
    for line in lines:
        if line["row"].name == name:
            return line["cells"].get(corner, "-")
    return "not in the configuration"


def extras(run, configs, results, lines, run_name):
    """Noise, power and area tables, from the rows and the bench logs."""
    channel = configs[0]
    corners = [corner["name"] for corner in channel["corners"]]
    noise_100p = {}
    clock_power = {}
    for corner in corners:
        values = bench_figures(run, channel["name"], "noise", corner).get("noise_100p_ff")
        noise_100p[corner] = number(values[0]) if values else "not measured"
        values = bench_figures(run, channel["name"], "clockgen", corner, ["power_uw"]).get("power_uw")
        clock_power[corner] = number(values[0]) if values else "not measured"
    logic_power = None
    for corner in corners:
        values = bench_figures(run, channel["name"], "sar_flow", corner).get("power_uw")
        if values:
            logic_power = number(values[0])

    text = ["The input-referred noise below is an estimate from .noise of the hold loop, "
            "because ngspice has no periodic noise analysis. " + run_sentence(run_name), ""]
    text.append(list_table(
        ["CP1 = CP2", *corners, "View"],
        [["10 pF (fF rms)", *[figure_of(lines, "noise", corner) for corner in corners], "schematic blocks"],
         ["100 pF (fF rms)", *[noise_100p[corner] for corner in corners], "schematic blocks"]],
        [20, *[16] * len(corners), 18]))
    noise = "\n".join(text)

    # The power row is bound at the typical corner only, but the convert bench
    # prints the power at every corner.
    power_row = []
    for corner in corners:
        cell = figure_of(lines, "power", corner)
        values = bench_figures(run, channel["name"], "convert", corner).get("power_uw")
        if cell in ("-", "not measured") and values:
            cell = f"{number(values[0])} (not bound)"
        power_row.append(cell)
    text = ["The supply power of the transistor blocks is averaged over a whole conversion "
            "and includes VR and VREFP. " + run_sentence(run_name), ""]
    rows = [["Channel in transistors, extracted core (uW)", *power_row],
            ["Clock generator alone, schematic (uW)", *[clock_power[corner] for corner in corners]]]
    text.append(list_table(["Part", *corners], rows, [40, *[15] * len(corners)]))
    if logic_power is None:
        text.append("The SAR logic's power from the OpenROAD flow is not in this run yet.\n")
    else:
        text.append(f"The routed SAR logic draws {logic_power} uW at the typical corner by the flow's "
                    "power report, which is not part of the transistor figures above.\n")
    power = "\n".join(text)

    area = [line for line in lines if line["row"].figure.endswith(".area_um2")]
    if area and area[0]["status"] != "not measured":
        value = results[area[0]["config"]][area[0]["row"].name][0][2]
        area_text = (f"The drawn core covers {number(value)} um2, the area of its bounding box "
                     f"in the layout. {run_sentence(run_name)}\n")
    else:
        area_text = "The area of the drawn core is not in this run.\n"
    return noise, power, area_text


def model_rst(root, key):
    """A model plot if its make target has run, otherwise a plain sentence."""
    path, command, caption = MODEL_PLOTS[key]
    if (root / path).exists():
        text = [f".. figure:: {pathlib.PurePath(path).name}", "   :width: 90%", "",
                f"   {caption} (model, made by ``{command}``).", ""]
    else:
        text = [f"The plot of {caption[0].lower() + caption[1:]} (model) is not made yet. "
                f"It is made by ``{command}`` on the model.", ""]
    if key == "transfer":
        table = root / LINEARITY_TABLE
        if table.exists():
            text += [inl_rst(table), ""]
        else:
            text += ["The full-code INL table of the model on both ranges is not made yet.", ""]
    return "\n".join(text)


def inl_rst(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    needed = ["range", "cp_pf", "inl_lsb"]
    if not rows or any(column not in rows[0] for column in needed):
        raise DatasheetError(f"{path}: columns {', '.join(needed)} expected")
    largest = {}
    for row in rows:
        try:
            key = (row["range"], float(row["cp_pf"]))
            largest[key] = max(largest.get(key, 0.0), abs(float(row["inl_lsb"])))
        except ValueError:
            raise DatasheetError(f"{path}: garbled row {row}") from None
    header = ["RANGE", "CP1 = CP2 (pF)", "Largest INL (LSB)"]
    lines = [[key[0], number(key[1]), number(value)] for key, value in sorted(largest.items())]
    return ("The largest INL of the model over the full code range is listed below "
            f"(model at tt, ``{path.name}`` from ``make linearity``).\n\n"
            + list_table(header, lines, [20, 30, 30]))


def plot_codes(run, config, run_name, output):
    """Codes of the transistor conversions against their ideal, at each corner."""
    points = {}
    corners = [corner["name"] for corner in config["corners"]]
    for corner in corners:
        for bench in CODE_BENCHES:
            figures = bench_figures(run, config["name"], bench, corner)
            for name, values in figures.items():
                if name.startswith("code_") and name != "code_error_lsb":
                    ideal = figures.get("ideal_" + name[5:])
                    if ideal is None:
                        raise DatasheetError(f"{bench} at {corner}: {name} has no ideal")
                    points.setdefault(corner, []).append((ideal[0], values[0]))
    if not points:
        return False
    figure, axis = plt.subplots(figsize=(5.5, 4.2))
    axis.plot([0, 255], [0, 255], color="0.7", linewidth=1, label="ideal")
    for corner, marker in zip([name for name in corners if name in points], "osd^v"):
        axis.plot([point[0] for point in points[corner]], [point[1] for point in points[corner]],
                  marker, fillstyle="none", label=corner)
    axis.set_xlabel("ideal code, referred to C_D at the corner")
    axis.set_ylabel("code")
    axis.set_xlim(-10, 300)
    axis.set_ylim(-10, 265)
    axis.legend(fontsize="small")
    axis.set_title(f"Transistor conversions, extracted core, commit {run_name['commit']}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": None})
    plt.close(figure)
    return True


# ============================================================================
# Main
# ============================================================================

def git_run_name(root):
    try:
        done = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h %cs"],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"commit and date not given and not read from git: {error}") from None
    commit, date = done.stdout.split()
    return commit, date


def generate(root, run, run_name, command, configs=CONFIGS, readme=True):
    configs = [load_config(root, name) for name in configs]
    results = {config["name"]: read_values(run / config["name"] / "spec" / "values.csv", config)
               for config in configs}
    lines = table_rows(configs, results, root)
    corners = [corner["name"] for corner in configs[0]["corners"]]
    pending = read_pending(root / "signoff" / "pending")
    noise, power, area = extras(run, configs, results, lines, run_name)

    out = root / "doc" / "generated"
    out.mkdir(parents=True, exist_ok=True)
    files = {
        "corners.rst": ("CI corners of the channel", corners_table(configs[0])),
        "results.rst": ("Results by corner", results_rst(lines, corners, run_name)),
        "open_items.rst": ("Open items with their figures", pending_rst(pending, lines)),
        "noise.rst": ("Noise estimate at both parasitics", noise),
        "power.rst": ("Power by part", power),
        "area.rst": ("Area of the drawn core", area),
        "model_transfer.rst": ("Model transfer and INL", model_rst(root, "transfer")),
        "model_cp_sweep.rst": ("Model gain against the parasitic", model_rst(root, "cp_sweep")),
    }
    codes_png = root / "doc" / "channel_codes.png"
    if plot_codes(run, configs[0], run_name, codes_png):
        codes = [".. figure:: channel_codes.png", "   :width: 70%", "",
                 "   Codes of the transistor conversions against their ideal (extracted core). "
                 + run_sentence(run_name), ""]
    else:
        codes = ["The transistor conversions are not in this run, so their plot is not made.", ""]
    files["codes.rst"] = ("Transistor conversions against their ideal", "\n".join(codes))
    for name, (description, body) in files.items():
        (out / name).write_text(generated_header(name, description, command) + body.rstrip() + "\n")

    if readme:
        path = root / "README.md"
        try:
            text = path.read_text()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        block = (f"<!-- Generated by doc/datasheet.py ({command}), not edited by hand. -->\n\n"
                 + readme_block(lines, corners, run_name))
        path.write_text(replace_block(text, block))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", help="the run folder, build/signoff by default")
    parser.add_argument("--commit", help="commit of the run, read from git when not given")
    parser.add_argument("--date", help="date of the run, read from git when not given")
    parser.add_argument("--what", default="on both configurations", help="how signoff run was called")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--config", action="append", help="a configuration, both of the channel's by default")
    arguments = parser.parse_args(argv[1:])
    root = pathlib.Path(arguments.root).resolve()
    run = pathlib.Path(arguments.run)
    run = run if run.is_absolute() else root / run
    try:
        commit, date = arguments.commit, arguments.date
        if not commit or not date:
            git_commit, git_date = git_run_name(root)
            commit, date = commit or git_commit, date or git_date
        command = f"make datasheet RUN={arguments.run} COMMIT={commit} DATE={date}"
        generate(root, run, {"commit": commit, "date": date, "what": arguments.what}, command,
                 arguments.config or CONFIGS)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
