"""Readers of a sign-off run's folder and of the configuration it ran, shared by the datasheet and the card."""

import csv
import json
import math
import os
import tomllib

from ibazo import extract

LIMITS = "signoff/ibazo.limits.toml"
CONFIG = "signoff/ibazo.toml"
CORE_LIMITS = "signoff/core.limits.toml"

# simulated netlists
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"

MODEL_CURRENTS = (("10pA", "10 pA"), ("100pA", "100 pA"), ("1nA", "1 nA"))
KINDS = ("model", "transistor", "difference")
POLARITIES = ("on", "off")
MODEL_FIGURES = [
    "error_on_points",
    "error_off_points",
    "sigma_on_points",
    "sigma_off_points",
    "share_missing_20_percent",
    "share_firing_5_percent",
    "noise_vdiff_mv",
    "noise_event_rate_per_s",
    "mv_per_point",
] + [f"{kind}_{polarity}_{current}_points" for kind in KINDS for polarity in POLARITIES for current, _ in MODEL_CURRENTS]
# the photocurrents of the shared bias generator's threshold rows: name, label, the rows' parameter
GENERATOR_CURRENTS = (("10pA", "10 pA", "iph=1e-11"), ("1nA", "1 nA", "iph=1e-09"))
# the model with the generator's vref and windows
MODEL_FIGURES += [f"model_generator_{polarity}_{current}_points" for polarity in POLARITIES for current, _, _ in GENERATOR_CURRENTS]


class RunError(Exception):
    pass


def need(path, what="file"):
    if not os.path.exists(path):
        raise RunError(f"no {what} at {path}")
    return path


def read_json(path):
    with open(need(path)) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise RunError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None


def read_toml(path):
    with open(need(path), "rb") as handle:
        return tomllib.load(handle)


def signoff_run(folder, name):
    """The report of a sign-off run; `signoff sim` leaves no report.json."""
    need(folder, "sign-off folder")
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        raise RunError(f"{folder} has no report.json, so it is no sign-off run (signoff sim leaves none)")
    report = read_json(path)
    if report.get("name") != name:
        raise RunError(f"{path} is the report of {report.get('name')!r}, not of {name}")
    if "spec" not in report.get("checks", {}):
        raise RunError(f"{path} has no spec check")
    return report


def read_values(path):
    """Values of values.csv as {row: [(corner, parameters, value)]}."""
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} has no row, where and value columns")
        values = {}
        for line, entry in enumerate(reader, start=2):
            where = entry["where"].split(",")[0].split()
            if not where:
                raise RunError(f"{path} line {line}: no corner in '{entry['where']}'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise RunError(f"{path} line {line}: {entry['row']} has no number ('{entry['value']}')") from None
            values.setdefault(entry["row"], []).append((where[0], set(where[1:]), value))
    return values


def read_table(path):
    """Rows of a signoff table.md as {about: {limit, unit, status}}."""
    with open(need(path)) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit |"):
        raise RunError(f"{path} is not a signoff table")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{path}: a row without eight cells: {line[:60]}")
        rows[cells[0]] = {"limit": cells[1], "unit": cells[3], "status": cells[7]}
    return rows


def read_figures(path):
    with open(need(path)) as handle:
        text = handle.read()
    return extract.printed(text)


def spec_rows(*paths):
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            rows[row["name"]] = row
    return rows


def item_status(report, name):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            if item["status"] == "pass":
                return "met"
            return "pending" if item.get("pending") else "missed"
    raise RunError(f"the sign-off report has no row {name}")


def corner_values(values, name, corner_names, pick, source):
    found = values.get(name)
    if not found:
        raise RunError(f"{source} has no row {name}")
    result = {}
    for corner in corner_names:
        chosen = [value for where, given, value in found if where == corner and (pick is None or pick in given)]
        if not chosen:
            raise RunError(f"{source} has no {name} at {corner}" + (f" {pick}" if pick else ""))
        result[corner] = max(chosen)
    return result


def model_runs(folder, corner_names):
    runs = {}
    for corner in corner_names:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        if not os.path.exists(path):
            raise RunError(f"no model run at {path} (the sign-off run has no model bench at {corner})")
        figures = read_figures(path)
        missing = [name for name in MODEL_FIGURES if name not in figures or not math.isfinite(figures[name])]
        if missing:
            more = f" and {len(missing) - 1} more model figures" if len(missing) > 1 else ""
            raise RunError(f"{path} has no finite {missing[0]}{more}")
        runs[corner] = figures
    return runs


def format_current(amperes):
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA")):
        if amperes >= scale:
            return f"{amperes / scale:g} {unit}"
    return f"{amperes:g} A"


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows] + [""]
