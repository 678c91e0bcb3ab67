# ------------------------------------------------------------------
# datasheet.py  Datasheet from the last sign-off run and sweep
# ------------------------------------------------------------------
import argparse
import csv
import dataclasses
import datetime
import fnmatch
import hashlib
import json
import math
import os
import pathlib
import re
import shlex
import sys
import textwrap
import tomllib

import numpy as np

from jialna import measure, sparam_post

PLOT_GHZ        = (0.5, 3.0)
PLOT_INCHES     = (8.0, 5.0)
PLOT_DPI        = 100
PARAGRAPH_WIDTH = 92
FIGURE_PREFIX   = "datasheet_"
LAYOUT_PICTURE  = "doc/figures/lna_core_layout.png"

# Benches whose figures are not transistor simulations
FIXED_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed layout"}

FEATURES = [
    ("Gain at 1.6 GHz after calibration", "function", "worst"),
    ("S21 over the band", "s21", "worst"),
    ("Noise figure over the band", "nf", "worst"),
    ("S11 over the band", "s11", "worst"),
    ("Re(Zin) at 1.6 GHz after calibration", "rin", "range"),
    ("Total power, test buffer included", "power", "worst"),
    ("Calibration time after enable", "cal_time", "worst"),
]

CORE_FIGURES = {"area_um2": ("Area", "um²"), "width_um": ("Width", "um"),
                "height_um": ("Height", "um"), "wiring_fF": ("Extracted wiring capacitance", "fF")}

WHERE_CORNER    = re.compile(r"^(?P<corner>\w+)$")
WHERE_SAMPLE    = re.compile(r"^(?P<corner>\w+) sample (?P<sample>\d+)$")
WHERE_STATISTIC = re.compile(r"^(?P<corner>\w+), (?P<statistic>\S+) of (?P<count>\d+) samples$")
WHERE_AT        = re.compile(r"^(?P<corner>\w+) (?P<at>\w+=\S+(?: \w+=\S+)*)$")
VALUES_HEADER   = ["row", "where", "value", "unit", "netlist"]
POWER_UP_ROW    = "power_up_code"
POWER_UP_WAIT   = re.compile(r"^(\d+(?:\.\d+)?)u$")


class InputError(Exception):
    pass


@dataclasses.dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    sample: int | None = None
    statistic: str | None = None
    count: int | None = None
    at: str | None = None


@dataclasses.dataclass
class Line:
    row: dict
    where: str
    value: float | None
    text: str
    margin: float | None
    status: str
    source: str


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def read_toml(path):
    if not path.is_file():
        raise InputError(f"{path}: no such configuration file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: unreadable TOML ({error})") from error


def load_config(path, root):
    """A configuration with its included files. Rows of a limits file are
    the specification's, the others the project's design rows."""
    path = pathlib.Path(path)
    data = read_toml(root / path)
    config = {"name": data.get("name", path.name.removesuffix(".toml")), "corners": [],
              "rows": [], "benches": [], "cells": [], "library": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(include, root)
        for key in ("corners", "rows", "benches", "cells"):
            config[key] += part[key]
        config["library"].update(part["library"])
    config["corners"] += data.get("corner", [])
    config["benches"] += data.get("bench", [])
    config["cells"] += data.get("cell", [])
    config["library"].update(data.get("library", {}))
    origin = "specification" if path.name.endswith(".limits.toml") else "design"
    for row in data.get("spec", []):
        if "name" not in row or "." not in row.get("figure", ""):
            raise InputError(f"{root / path}: a [[spec]] row lacks a name or a BENCH.NAME figure")
        config["rows"].append(dict(row, origin=origin))
    return config


def typical_corner(config):
    for corner in config["corners"]:
        if corner.get("process") == "tt":
            return corner["name"]
    if not config["corners"]:
        raise InputError(f"configuration {config['name']} has no [[corner]]")
    return config["corners"][0]["name"]


def own_schematics(cell, schematic):
    if schematic is None:
        return []
    if isinstance(schematic, str):
        return [schematic.replace("{cell}", cell)]
    named = [path for path in schematic if pathlib.PurePath(path).stem == cell]
    return named or list(schematic[:1])


def layout_cells(config):
    """Cells simulated from their layout, each with its own schematic file."""
    library = config["library"]
    cells = {}
    if library.get("layout"):
        for cell in library.get("cells", []):
            cells[cell] = own_schematics(cell, library.get("schematic"))
    for entry in config["cells"]:
        if entry.get("layout"):
            cells[entry["name"]] = own_schematics(entry["name"], entry.get("schematic", library.get("schematic")))
    return cells


def _normal(path):
    path = path.strip("\"'")
    for prefix in ("$ROOT/", "${ROOT}/"):
        path = path.removeprefix(prefix)
    return pathlib.PurePosixPath(path).as_posix().removeprefix("./")


def deck_cells(deck, cells):
    """Layout cells that a deck includes by their schematic file or
    instantiates by name."""
    if not deck.is_file():
        raise InputError(f"{deck}: no such deck")
    includes = set()
    instances = set()
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            includes.add(_normal(words[1]))
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                instances.add(names[-1].lower())
    return {cell for cell, files in cells.items()
            if cell.lower() in instances or includes & {_normal(file) for file in files}}


def source_of(figure, config, root):
    """model, schematic or extracted for one BENCH.NAME figure, from what
    its bench simulates."""
    bench_name = figure.split(".", 1)[0]
    if bench_name in FIXED_SOURCES:
        return FIXED_SOURCES[bench_name]
    cells = layout_cells(config)
    bench = next((entry for entry in config["benches"] if entry.get("name") == bench_name), None)
    if bench is None:
        if bench_name in cells:
            return "extracted"
        return f"no bench {bench_name}"
    if "deck" in bench:
        return "extracted" if deck_cells(root / bench["deck"], cells) else "schematic"
    listed = bench.get("cell", [])
    listed = [listed] if isinstance(listed, str) else listed
    return "extracted" if set(listed) & set(cells) else "schematic"


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def read_report(path, maker):
    if not path.is_file():
        raise InputError(f"{path}: no such sign-off report; `{maker}` writes it")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable JSON ({error})") from error
    if not isinstance(report, dict):
        raise InputError(f"{path}: not a JSON object")
    for key, kind in (("version", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise InputError(f"{path}: '{key}' is missing or not a {kind.__name__}")
    report["path"] = path
    report["written"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, tz=datetime.timezone.utc)
    return report


def changed_inputs(report, root):
    """Inputs of a run that the tree no longer holds as they were."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def provenance(report, root):
    changed = changed_inputs(report, root)
    if not report.get("inputs"):
        return "The report lists no inputs, so the run cannot be matched to the files in the tree."
    if not changed:
        return "Every input of the run is unchanged in the tree."
    return f"Inputs changed or gone since the run: {escape(', '.join(changed))}."


def row_verdicts(report):
    return {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}


def parse_where(where):
    match = WHERE_SAMPLE.match(where)
    if match:
        return {"corner": match["corner"], "sample": int(match["sample"])}
    match = WHERE_STATISTIC.match(where)
    if match:
        return {"corner": match["corner"], "statistic": match["statistic"], "count": int(match["count"])}
    match = WHERE_AT.match(where)
    if match:
        return {"corner": match["corner"], "at": match["at"]}
    match = WHERE_CORNER.match(where)
    if match:
        return {"corner": match["corner"]}
    return None


def read_values(path):
    """values.csv of a run, as lists of Value by row name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such values file")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable CSV ({error})") from error
    if not lines or [field.strip() for field in lines[0]] != VALUES_HEADER:
        raise InputError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{line_number}: value {text!r} is not finite")
        place = parse_where(where)
        if not row or place is None:
            raise InputError(f"{path}:{line_number}: unparsed row or place {row!r}, {where!r}")
        values.setdefault(row, []).append(Value(row, value=value, unit=unit, **place))
    if not values:
        raise InputError(f"{path}: no values")
    return values


def read_pending(path):
    """Keys and reasons of the pending list, reasons as written."""
    if not path.is_file():
        raise InputError(f"{path}: no such pending list")
    items = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.strip().split(None, 1)
        if len(parts) != 2:
            raise InputError(f"{path}:{line_number}: a key with no reason")
        items.append((parts[0], parts[1]))
    return items


def is_pending(config_name, row_name, pending):
    item = f"{config_name}:spec:{row_name}"
    return any(fnmatch.fnmatchcase(item, key) or fnmatch.fnmatchcase(f"{config_name}:spec", key)
               for key, _ in pending)


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def margin(value, low, high):
    """Value less the limit, positive when the limit is met; the nearer
    limit where there are two."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides) if sides else None


def status_text(row, row_margin, present, pending):
    if not present:
        words = "not in this run"
    elif row_margin is None:
        words = "no limit"
    else:
        words = "met" if row_margin >= 0 else "unmet"
    if row.get("stretch"):
        words = f"stretch, {words}"
    if pending:
        words += ", pending"
    return words


def corners_of(row, config):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [typical_corner(config)]
    return [corner["name"] for corner in config["corners"]]


def row_lines(row, values, config, pending, source):
    """The row at every corner that it applies to, and at any other that
    the run holds it at. Samples judged one by one give their worst."""
    low, high = row.get("min"), row.get("max")
    found = values.get(row["name"], [])
    corners = corners_of(row, config)
    corners += [value.corner for value in found if value.corner not in corners]
    corners = list(dict.fromkeys(corners))
    lines = []

    def add(where, value, text, row_margin, present=True):
        lines.append(Line(row, where, value, text, row_margin,
                          status_text(row, row_margin, present, pending), source))

    for corner in corners:
        here = [value for value in found if value.corner == corner]
        statistics = [value for value in here if value.statistic]
        samples = [value for value in here if value.sample is not None]
        plain = [value for value in here if value.sample is None and not value.statistic]
        if not here:
            if row.get("statistic"):
                where = f"{corner}, {row['statistic']} of {row.get('samples')} samples"
            elif row.get("samples"):
                where = f"{corner}, {row['samples']} samples"
            else:
                where = corner
            add(where, None, "", None, present=False)
        for value in plain:
            where = f"{corner}, {value.at}" if value.at else corner
            add(where, value.value, number(value.value), margin(value.value, low, high))
        for value in statistics:
            add(f"{corner}, {value.statistic} of {value.count} samples", value.value,
                number(value.value), margin(value.value, low, high))
        if samples:
            count = len(samples)
            if row.get("samples") and count != row["samples"]:
                count = f"{count} of {row['samples']}"
            if low is None and high is None:
                least = min(value.value for value in samples)
                greatest = max(value.value for value in samples)
                add(f"{corner}, {count} samples", least, f"{number(least)} to {number(greatest)}", None)
            else:
                worst = min(samples, key=lambda value: margin(value.value, low, high))
                add(f"{corner}, worst of {count} samples (sample {worst.sample})", worst.value,
                    number(worst.value), margin(worst.value, low, high))
    return lines


def characteristics(config, values, pending, root):
    lines = []
    for row in config["rows"]:
        source = source_of(row["figure"], config, root)
        lines += row_lines(row, values, config, is_pending(config["name"], row["name"], pending), source)
    return lines


def worst_line(lines):
    judged = [line for line in lines if line.margin is not None]
    return min(judged, key=lambda line: line.margin) if judged else None


# ------------------------------------------------------------------
# Model and yield
# ------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable JSON ({error})") from error


def _numbers(path, data, key, length=None):
    series = data.get(key)
    if (not isinstance(series, list) or not series
            or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in series)):
        raise InputError(f"{path}: '{key}' is not a list of numbers")
    if length is not None and len(series) != length:
        raise InputError(f"{path}: '{key}' has {len(series)} values, expected {length}")
    return series


def read_model(folder, corners):
    """model.json of each corner that the model bench ran at."""
    models = {}
    if not folder.is_dir():
        return models
    for corner in corners:
        path = folder / corner / "model.json"
        if not path.is_file():
            continue
        data = read_json(path)
        if not isinstance(data, dict):
            raise InputError(f"{path}: not a JSON object")
        codes = _numbers(path, data, "codes")
        _numbers(path, data, "rin_ohm", len(codes))
        if data.get("corner") != corner:
            raise InputError(f"{path}: corner {data.get('corner')!r}, expected {corner}")
        if data.get("code") not in codes:
            raise InputError(f"{path}: calibrated code {data.get('code')!r} is not among 'codes'")
        models[corner] = data
    return models


def read_yield(path):
    if not path.is_file():
        return None
    data = read_json(path)
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a JSON object")
    for key, kind in (("command", str), ("seeds", int), ("first_seed", int), ("corners", dict)):
        if not isinstance(data.get(key), kind):
            raise InputError(f"{path}: '{key}' is missing or not a {kind.__name__}")
    for corner, entry in data["corners"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("rows"), list):
            raise InputError(f"{path}: corner {corner} has no list of rows")
        for row in entry["rows"]:
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise InputError(f"{path}: a row of corner {corner} has no name")
            for key in ("yield", "worst", "worst_seed"):
                if not isinstance(row.get(key), (int, float)):
                    raise InputError(f"{path}: row {row['name']} at {corner} has no number '{key}'")
            if not 0 <= row["yield"] <= 1:
                raise InputError(f"{path}: row {row['name']} at {corner} has a yield outside 0 to 1")
        if "codes" in entry:
            _numbers(path, entry, "codes")
    return data


# ------------------------------------------------------------------
# S-parameter curves
# ------------------------------------------------------------------

def read_curves(folder):
    network = measure.read_touchstone(folder / "sparam.s2p")
    frequency, inoise = measure.read_noise(folder / "noise.dat")
    try:
        nf = measure.noise_figure_db(inoise, sparam_post.SOURCE_OHM, None)
    except measure.MeasurementError as error:
        raise InputError(f"{folder / 'noise.dat'}: {error}") from error
    log = folder / "command.log"
    if not log.is_file():
        raise InputError(f"{log}: no such log, so the calibrated code is unknown")
    try:
        code = measure.printed_value(log.read_text(errors="replace"), "code", str(log))
    except measure.MeasurementError as error:
        raise InputError(str(error)) from None
    return {"ghz": network.f / 1e9, "s21": measure.db(network.s[:, 1, 0]),
            "s11": measure.db(network.s[:, 0, 0]),
            "nf_ghz": frequency / 1e9, "nf": nf, "code": int(round(code))}


def _plot_start():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    return plot, figure, axes


def _plot_finish(plot, figure, axes, path):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI)
    plot.close(figure)


def plot_frequency(curves, key, label, limits, path):
    plot, figure, axes = _plot_start()
    axes.axvspan(measure.BAND_HZ[0] / 1e9, measure.BAND_HZ[1] / 1e9, color="0.9", label="band")
    for corner, curve in curves.items():
        ghz = curve["nf_ghz"] if key == "nf" else curve["ghz"]
        keep = (ghz >= PLOT_GHZ[0]) & (ghz <= PLOT_GHZ[1])
        axes.plot(ghz[keep], curve[key][keep], label=f"{corner}, code {curve['code']}")
    for value, text, style in limits:
        axes.axhline(value, color="black", linestyle=style, linewidth=1, label=text)
    axes.set_xlim(*PLOT_GHZ)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(label)
    _plot_finish(plot, figure, axes, path)


def plot_rin_code(models, limits, path):
    plot, figure, axes = _plot_start()
    for corner, model in models.items():
        line, = axes.plot(model["codes"], model["rin_ohm"], marker=".", label=f"{corner}, code {model['code']}")
        chosen = model["codes"].index(model["code"])
        axes.plot([model["code"]], [model["rin_ohm"][chosen]], marker="o", markersize=8,
                  fillstyle="none", color=line.get_color())
    for value, text, style in limits:
        axes.axhline(value, color="black", linestyle=style, linewidth=1, label=text)
    axes.set_xlabel("Bias code")
    axes.set_ylabel("Re(Zin) at 1.6 GHz (ohm)")
    _plot_finish(plot, figure, axes, path)


def limit_marks(row, unit):
    marks = []
    if row is None:
        return marks
    style = ":" if row.get("stretch") else "--"
    kind = "stretch" if row.get("stretch") else "limit"
    for key in ("min", "max"):
        if key in row:
            marks.append((row[key], f"{row['name']} {kind} {number(row[key])} {unit}".rstrip(), style))
    return marks


# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    text = f"{value:.0f}" if 1e4 <= abs(value) < 1e9 else f"{value:.4g}"
    return "0" if text == "-0" else text


def escape(text):
    text = str(text)
    for character in "\\`*|":
        text = text.replace(character, "\\" + character)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def heading(text, rule):
    return [text, rule * len(text), ""]


def table(header, rows):
    """A simple table. The last column may run past its rule, so long text
    goes there."""
    cells = [[escape(cell) for cell in header]] + [[escape(cell) for cell in row] for row in rows]
    for row in cells:
        if not row[0]:
            row[0] = "\\ "
        for column, cell in enumerate(row):
            if re.fullmatch(r"[^\w\s]+", cell):
                row[column] = "\\" + cell
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    widths[-1] = max(len(cells[0][-1]), min(widths[-1], 40))
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""]


def image(path, out_dir, caption):
    relative = _relative(path, out_dir)
    return [f".. figure:: {relative.as_posix()}", f"   :alt: {caption}", "", f"   {escape(caption)}", ""]


def _relative(path, start):
    return pathlib.Path(os.path.relpath(path, start))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts) or "no limit"


def characteristics_table(lines):
    rows = []
    for line in lines:
        unit = line.row.get("unit", "")
        rows.append([line.row["name"], line.where, number(line.row.get("min")), number(line.row.get("max")),
                     line.text, unit if line.value is not None else "",
                     number(line.margin), line.status, line.source])
    return table(["Row", "Where", "Min", "Max", "Value", "Unit", "Margin", "Status", "Source"], rows)


def paragraph(*sentences):
    text = " ".join(sentence for sentence in sentences if sentence)
    return textwrap.fill(text, PARAGRAPH_WIDTH, break_long_words=False, break_on_hyphens=False).split("\n") + [""]


def run_sentence(report, root, command):
    return (f"The figures are from ``{command}``, report {_relative(report['path'], root).as_posix()}, "
            f"signoff {report['version']}, verdict {report['verdict']}, "
            f"written {report['written'].strftime('%Y-%m-%d %H:%M')} UTC.")


# ------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------

def section_description(lines_by_row):
    text = heading("1. Description", "=")
    text += paragraph(
        "jialna is a wideband low-noise amplifier macro for the 0.8 to 2.4 GHz receive path of",
        "multi-standard radio chips, on SKY130 with 1.8 V core devices. The RF input is the source of",
        "a common-gate stage, whose transconductance an AC-coupled, cascoded common-source booster",
        "multiplies by (1+A), so a small bias current gives a 50 ohm match. A constant-gm reference",
        "on res_high_po biases the booster, so A holds over the corners. A three-transistor",
        "gyrator-C active inductor resonates out the input capacitance in place of a coil. A",
        "common-source gain stage with a res_high_po load follows, and a source-follower test",
        "buffer drives 50 ohm.")
    text += paragraph(
        "The input match is calibrated at start-up. A 5-bit current DAC biases the input stage and",
        "the active inductor together. A replica of the input stage on the same DAC is compared",
        "with an on-chip res_high_po reference resistor by an offset-storing comparator, and a",
        "successive-approximation search in SystemVerilog sets the code from a 20 MHz clock.")
    text += paragraph(
        "The main features are listed below. Each is the worst figure over the corners of the run",
        "in section 3, and Re(Zin) is given as its whole range.")
    band = f"{number(measure.BAND_HZ[0] / 1e9)} to {number(measure.BAND_HZ[1] / 1e9)}"
    rows = [["Band", band, "GHz", "", "", ""]]
    for label, name, mode in FEATURES:
        lines = [line for line in lines_by_row.get(name, []) if line.value is not None]
        if not lines:
            rows.append([label, "not in this run", "", "", "", ""])
            continue
        row = lines[0].row
        if mode == "range":
            least = min(lines, key=lambda line: line.value)
            greatest = max(lines, key=lambda line: line.value)
            rows.append([label, f"{number(least.value)} to {number(greatest.value)}", row.get("unit", ""),
                         f"{least.where}, {greatest.where}", limit_text(row), lines[0].source])
        else:
            worst = worst_line(lines)
            rows.append([label, number(worst.value), row.get("unit", ""), worst.where,
                         limit_text(row), worst.source])
    text += table(["Feature", "Value", "Unit", "Where", "Limit", "Source"], rows)
    return text + reference_tracking(lines_by_row)


def corner_span(lines):
    """Least and greatest value over the lines that name one corner."""
    found = [line for line in lines if line.value is not None and WHERE_CORNER.match(line.where)]
    if len(found) < 2:
        return None
    return min(line.value for line in found), max(line.value for line in found)


def reference_tracking(lines_by_row):
    """What the calibration removes and what it follows: Re(Zin) is
    trimmed to a quarter of R_ref, which is res_high_po on the die."""
    trimmed = corner_span(lines_by_row.get("rin", []))
    untrimmed = corner_span(lines_by_row.get("rin_untrimmed", []))
    if trimmed is None or untrimmed is None:
        return paragraph(
            "The spread of Re(Zin) over the corners before and after calibration is not given, as",
            "this run holds the rows rin and rin_untrimmed at fewer than two corners.")
    source = lines_by_row["rin"][0].source
    wider = (trimmed[1] - trimmed[0]) > (untrimmed[1] - untrimmed[0])
    return paragraph(
        "The calibration sets Re(Zin) to a quarter of the on-chip reference resistor R_ref, a",
        "res_high_po resistor, so the trimmed Re(Zin) follows the resistor corner. Over the",
        f"corners of section 3 it spans {number(trimmed[0])} to {number(trimmed[1])} ohm after",
        f"calibration against {number(untrimmed[0])} to {number(untrimmed[1])} ohm before it",
        f"({source}, rows rin and rin_untrimmed)"
        + (", a wider spread, as the value before calibration follows the sheet only in part."
           if wider else "."),
        "At the supply and temperature at which it runs, the calibration removes the spread of the",
        "transistors and of mismatch about the target that the corner's own R_ref sets (rows",
        "rin_centring and rin_sigma), not the spread of the sheet resistance, and it does not follow",
        "a later change of supply or temperature (section 2). A receiver that needs a tighter match",
        "across process needs a reference that does not follow the sheet, such as a resistor off",
        "the die.")


def section_conditions(config):
    corners = config["corners"]
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    text = heading("2. Operating conditions", "=")
    text += paragraph(
        f"The macro is specified from {number(min(vdd))} to {number(max(vdd))} V and from",
        f"{number(min(temp))} to {number(max(temp))} C. Every figure is simulated at the corners",
        "below, which pair slow transistors with high resistor and capacitor values and fast ones",
        "with low values.")
    rows = [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    text += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)
    text += paragraph(
        "The code found at start-up is held. The figures of section 3 hold at the supply and",
        "temperature at which the calibration ran. After the supply or the temperature moves, the",
        "calibration must be run again by taking en low and then high, because a code found at one",
        "end of the supply range fails the NF and Re(Zin) limits at the other.")
    return text + power_up_wait(config)


def power_up_wait(config):
    """The wait from power-up to en, as the row power_up_code runs it."""
    row = next((row for row in config["rows"] if row["name"] == POWER_UP_ROW), None)
    wait = (row or {}).get("at", {}).get("en_wait")
    match = POWER_UP_WAIT.match(wait) if isinstance(wait, str) else None
    if match is None:
        raise InputError(f"the row {POWER_UP_ROW} must set en_wait in microseconds, such as \"3u\", "
                         f"in its at table (found {wait!r})")
    return paragraph(
        f"After power-up, en must rise at least {match.group(1)} us after vdd and iref reach their final",
        "values. The bias DAC's reference node carries the gates of every DAC source, and only the",
        "icode copy pulls it. An earlier en lands on a wrong code at ss_cold, where the coded",
        "currents settled about 2 us after a 1 us supply ramp and the least wait that landed on the",
        "settled die's code was 1.2 us (startup_ramp bench on the extracted core, run named in the",
        f"calibration loop note, section 3). The row {POWER_UP_ROW} holds the search at this wait",
        "after the same ramp at ss_cold (section 3.2).")


def section_characteristics(config, lines, report, values, root, command):
    text = heading("3. Electrical characteristics", "=")
    text += paragraph(run_sentence(report, root, command), provenance(report, root))
    text += paragraph(
        "Margin is the value less the limit in the row's unit, signed so that a positive margin",
        "meets the limit, and the nearer limit counts where a row has two. Where holds the corner,",
        "or the samples and statistic of a mismatch row. A row judged sample by sample shows its",
        "worst sample. Source says what was simulated: extracted (the drawn core from its",
        "extraction, with every other block as a schematic), schematic, model, RTL or routed",
        "layout. Rows that stand in the open items of section 8 are marked pending.")
    parts = [("3.1 Specification rows", "specification",
              "The specification's rows are listed below, at every corner that each applies to."),
             ("3.2 Design rows", "design",
              "The design rows below hold the budgets of the specification's rows.")]
    for title, origin, sentence in parts:
        chosen = [line for line in lines if line.row["origin"] == origin]
        text += heading(title, "-") + paragraph(sentence) + characteristics_table(chosen)
    strays = sorted(set(values) - {row["name"] for row in config["rows"]})
    if strays:
        text += paragraph("The run also holds rows that the configuration no longer lists:",
                          escape(", ".join(strays)) + ".")
    return text


def section_core_rows(core_lines, core_report, root, command):
    text = heading("3.3 Drawn core", "-")
    text += paragraph("The drawn core has its own row, listed below.", run_sentence(core_report, root, command),
                      provenance(core_report, root))
    return text + characteristics_table(core_lines)


def section_definitions(judged):
    rows = []
    for config, report in judged:
        verdicts = row_verdicts(report)
        for row in config["rows"]:
            verdict = verdicts.get(row["name"], "printed (stretch)" if row.get("stretch") else "not judged")
            samples = f"{row['samples']}, {row.get('statistic', 'every sample')}" if row.get("samples") else ""
            rows.append([row["name"], row["figure"], samples, verdict, row.get("about", "")])
    text = heading("3.4 Row definitions", "-")
    text += paragraph("Each row is defined below with its figure, its mismatch samples and the verdict",
                      "that the run gave the row as a whole.")
    return text + table(["Row", "Figure", "Samples", "Verdict", "Description"], rows)


def section_curves(curves, sparam_source, models, rows, out_dir, figures_dir):
    text = heading("4. Typical curves", "=")
    codes = ", ".join(f"{corner} {curve['code']}" for corner, curve in curves.items())
    noise_low = min(curve["nf_ghz"][0] for curve in curves.values())
    noise_high = max(curve["nf_ghz"][-1] for curve in curves.values())
    text += paragraph(
        f"The curves below are from the sparam bench of the run in section 3, on the {sparam_source}",
        f"core after calibration, at the code that each corner's own calibration chose ({codes}).",
        "The band is shaded, limits are dashed and stretch limits dotted. The bench runs .noise",
        f"from {number(noise_low)} to {number(noise_high)} GHz, so the noise figure covers that span alone.")
    plots = [("s21", "S21 (dB)", "S21 after calibration", ["s21"]),
             ("s11", "S11 (dB)", "S11 after calibration", ["s11", "s11_stretch"]),
             ("nf", "Noise figure (dB)", "Noise figure after calibration, from .noise", ["nf"])]
    for key, label, caption, row_names in plots:
        marks = [mark for name in row_names for mark in limit_marks(rows.get(name), "dB")]
        path = figures_dir / f"{FIGURE_PREFIX}{key}.png"
        plot_frequency(curves, key, label, marks, path)
        text += image(path, out_dir, f"{caption}, {sparam_source} core, five corners.")
    path = figures_dir / f"{FIGURE_PREFIX}rin_code.png"
    if not models:
        if path.exists():
            path.unlink()
        return text + paragraph("Re(Zin) against the bias code is not available, as the model bench is",
                                "not in this run.")
    plot_rin_code(models, limit_marks(rows.get("rin"), "ohm"), path)
    missing = [corner for corner in curves if corner not in models]
    text += paragraph(
        "Re(Zin) at 1.6 GHz against the bias code is shown below from the model, not from the",
        "transistors, at each corner that the model bench ran at. The circle marks the code that",
        "the model's calibration chose.",
        f"The model is not in this run at {', '.join(missing)}." if missing else "")
    return text + image(path, out_dir, "Re(Zin) at 1.6 GHz against code, model.")


def section_yield(sweep, yield_path, root, out_dir):
    text = heading("5. Calibration yield", "=")
    shown = _relative(yield_path, root).as_posix()
    if sweep is None:
        return text + paragraph(f"No calibration yield sweep is recorded, as {shown} is not there.",
                                "``make model SEEDS=200`` writes it.")
    last = sweep["first_seed"] + sweep["seeds"] - 1
    text += paragraph(
        f"The yield below is from the model, swept by ``{sweep['command']}`` over seeds",
        f"{sweep['first_seed']} to {last} at each corner ({shown}). Yield is the share of the",
        f"{sweep['seeds']} seeds that meet the row after calibration. Worst is the least favourable",
        "value over the seeds, and the worst seed is the one that gave it.")
    for index, (corner, entry) in enumerate(sweep["corners"].items(), start=1):
        text += heading(f"5.{index} {corner}", "-")
        text += paragraph(f"The rows at {corner} are listed below.")
        rows = [[row["name"], number(row.get("min")), number(row.get("max")), row.get("unit", ""),
                 f"{row['yield'] * 100:.1f} %", number(row["worst"]), str(row["worst_seed"]),
                 row.get("about", "")] for row in entry["rows"]]
        text += table(["Row", "Min", "Max", "Unit", "Yield", "Worst", "Worst seed", "Description"], rows)
        codes = entry.get("codes")
        if codes:
            text += paragraph(f"The chosen codes at {corner} span {number(min(codes))} to",
                              f"{number(max(codes))}, median {number(float(np.median(codes)))}.")
    histogram = sweep.get("histogram")
    if not histogram:
        return text + paragraph("The sweep names no histogram.")
    path = root / histogram
    if not path.is_file():
        return text + paragraph(f"The histogram {escape(histogram)} that the sweep names is not there.")
    text += paragraph("The histogram that the sweep wrote is shown below.")
    return text + image(path, out_dir, "Calibration yield histogram, model.")


def section_layout(core_report, root, out_dir, command):
    text = heading("6. Layout", "=")
    text += paragraph(
        "The core (active inductor, input stage with its booster, and gain stage) is drawn with",
        "gdstk by ``make layout``. DRC, LVS and extraction are judged in the run below.",
        run_sentence(core_report, root, command))
    text += paragraph("The physical checks of the drawn core are listed below.")
    rows = []
    for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        entry = core_report["checks"].get(check)
        if entry is None:
            rows.append([label, "", "not in this run", ""])
            continue
        for item in entry.get("items", []):
            rows.append([label, item.get("name", ""), item.get("status", ""), item.get("text", "")])
        if not entry.get("items"):
            rows.append([label, "", entry.get("status", ""), ""])
        for note in entry.get("notes", []):
            rows.append([label, "", "note", note])
    text += table(["Check", "Cell", "Status", "Result"], rows)
    figures = [(name, value) for name, value in core_report["figures"].items() if not name.startswith("spec.")]
    if figures:
        text += paragraph("The figures of the drawn core are listed below.")
        rows = []
        for name, value in figures:
            cell, _, key = name.partition(".")
            label, unit = CORE_FIGURES.get(key, (key, ""))
            rows.append([label, cell, number(value), unit])
        text += table(["Figure", "Cell", "Value", "Unit"], rows)
    else:
        text += paragraph("The run reports no area or wiring figure of the drawn core.")
    picture = root / LAYOUT_PICTURE
    if not picture.is_file():
        raise InputError(f"{picture}: no layout picture (make layout writes it)")
    text += paragraph("The layout is shown below.")
    return text + image(picture, out_dir, "Drawn core, lna_core.")


def section_logic(lines):
    text = heading("7. Calibration logic", "=")
    text += paragraph(
        "The calibration logic is simulated as RTL in Icarus and Verilator and taken through the",
        "OpenROAD flow on sky130_fd_sc_hd, which times setup and hold at its slow and its fast",
        "corner. Its figures are listed below. The logic power has no limit in the specification",
        "and is printed as a stretch row.")
    chosen = [line for line in lines if line.source in ("RTL", "routed layout")]
    return text + characteristics_table(chosen)


def section_pending(pending, pending_path, root):
    text = heading("8. Open items", "=")
    shown = _relative(pending_path, root).as_posix()
    if not pending:
        return text + paragraph(f"Nothing stands in {shown}.")
    text += paragraph(f"Every item of {shown} is copied below as written. Each names a row that is",
                      "not met or a part that is not built yet, with the reason.")
    return text + table(["Key", "Reason"], [list(item) for item in pending])


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def generate(arguments, command):
    root = pathlib.Path(arguments.root).resolve()
    run = root / arguments.run
    core_run = root / arguments.core_run
    out = root / arguments.out
    figures_dir = root / arguments.figures

    config = load_config(arguments.config, root)
    core_config = load_config(arguments.core_config, root)
    report = read_report(run / "report.json", f"signoff run {arguments.config}")
    values = read_values(run / "spec" / "values.csv")
    core_report = read_report(core_run / "report.json", f"signoff run {arguments.core_config}")
    core_values = read_values(core_run / "spec" / "values.csv")
    pending_path = root / arguments.pending
    pending = read_pending(pending_path)

    corner_names = [corner["name"] for corner in config["corners"]]
    curves = {}
    for corner in corner_names:
        curves[corner] = read_curves(run / "spec" / "sparam" / corner)
    models = read_model(run / "spec" / "model", corner_names)
    yield_path = root / arguments.yield_file
    sweep = read_yield(yield_path)

    lines = characteristics(config, values, pending, root)
    core_lines = characteristics(core_config, core_values, pending, root)
    lines_by_row = {}
    for line in lines:
        lines_by_row.setdefault(line.row["name"], []).append(line)
    rows = {row["name"]: row for row in config["rows"]}
    sparam_source = source_of("sparam.s21_min_db", config, root)
    out_dir = out.parent

    text = [f".. Generated by jialna/datasheet.py, command: {command}",
            "   make datasheet regenerates it. Do not edit by hand.", ""]
    text += ["=" * 16, "jialna datasheet", "=" * 16, ""]
    text += section_description(lines_by_row)
    text += section_conditions(config)
    text += section_characteristics(config, lines, report, values, root, f"signoff run {arguments.config}")
    text += section_core_rows(core_lines, core_report, root, f"signoff run {arguments.core_config}")
    text += section_definitions([(config, report), (core_config, core_report)])
    text += section_curves(curves, sparam_source, models, rows, out_dir, figures_dir)
    text += section_yield(sweep, yield_path, root, out_dir)
    text += section_layout(core_report, root, out_dir, f"signoff run {arguments.core_config}")
    text += section_logic(lines)
    text += section_pending(pending, pending_path, root)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text).rstrip() + "\n")
    return out


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m jialna.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--config", default="signoff/jialna.toml")
    parser.add_argument("--core-config", default="signoff/lna_core.toml")
    parser.add_argument("--run", default="build/signoff/jialna")
    parser.add_argument("--core-run", default="build/signoff/lna_core")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--yield", dest="yield_file", default="doc/model/yield.json")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--figures", default="doc/figures")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv[1:])
    command = " ".join(["python3 -m jialna.datasheet"] + [shlex.quote(word) for word in argv[1:]])
    try:
        out = generate(arguments, command)
    except (InputError, measure.MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
