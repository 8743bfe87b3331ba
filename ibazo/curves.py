"""The recorded sweep of `make curves`, outside CI: thresholds, latency, noise, one event and the refractory period."""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from typing import NamedTuple

import numpy as np

from ibazo import extract

CONFIG = "signoff/ibazo.toml"
LIMITS = "signoff/ibazo.limits.toml"
CURRENTS = [1e-12, 3e-12, 1e-11, 3e-11, 1e-10, 3e-10, 1e-9, 3e-9, 1e-8]


class RefractorySetting(NamedTuple):
    ib_refr: float
    ib_amp: float


# the refractory table of the README, smallest to largest; the two shortest holds need the faster amplifier
REFRACTORY_SETTINGS = (
    RefractorySetting(2e-11, 2e-9),
    RefractorySetting(5e-11, 2e-9),
    RefractorySetting(1e-10, 2e-9),
    RefractorySetting(2e-10, 2e-9),
    RefractorySetting(5e-10, 2e-9),
    RefractorySetting(1e-9, 2e-9),
    RefractorySetting(2e-9, 4e-9),
    RefractorySetting(4e-9, 4e-9),
)
DEFAULT_REFRACTORY_CURRENT = 2e-10
DEFAULT_AMPLIFIER_CURRENT = 2e-9
NOISE_PHOTOCURRENT = 1e-10
WAVEFORM_CORNER = "tt"
WAVEFORM_PHOTOCURRENT = 1e-10
WAVEFORM_BEFORE = 50e-6
WAVEFORM_AFTER = 100e-6

THRESHOLD_FIGURES = ("threshold_on", "threshold_off", "events_on", "events_off", "residue_mv")
LATENCY_FIGURES = ("latency_on_2x_us", "latency_off_2x_us", "latency_on_20_us", "latency_off_20_us", "wrong_events")
# a 20% step that the pixel missed has no latency; wrong_events counts the miss
MISSED_STEP_FIGURES = ("latency_on_20_us", "latency_off_20_us")
NOISE_FIGURES = ("vpr_rms_mv", "noise_circuit_mv", "noise_shot_mv", "noise_ktc_mv")
REFRACTORY_FIGURES = (
    "refractory_us",
    "refractory_min_us",
    "refractory_max_us",
    "refractory_events",
    "capture_us",
    "capture_min_us",
    "capture_max_us",
    "residue_mv",
)
# each falls with every step of ib_refr
FALLING_FIGURES = ("refractory_us", "capture_us")
RATE_FIGURES = ("interval_min_us", "max_rate_per_s")
REFRACTORY_COLUMNS = ("corner", "ib_refr_a", "ib_amp_a", *REFRACTORY_FIGURES, *RATE_FIGURES, "run")
WAVEFORM_COLUMNS = ("time_us", "contrast_points", "vdiff_v", "vref_v", "rst_v", "on_v")


class CurvesError(Exception):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return tomllib.load(handle)["corner"]


def number(value):
    return repr(float(value))


def listed(values, between=", "):
    return between.join(number(value) for value in values)


def run_folder(corner, **parameters):
    """The run folder name that signoff gives, parameters in alphabetical order."""
    return "_".join([corner] + [f"{name}_{number(parameters[name])}" for name in sorted(parameters)])


def amplifier_groups():
    """The table's ib_refr settings by ib_amp, one signoff sim run each, in the table's order."""
    groups = {}
    for setting in REFRACTORY_SETTINGS:
        groups.setdefault(setting.ib_amp, []).append(setting.ib_refr)
    return groups


def simulation(corner, suffix, kind, benches, at, jobs, out):
    name = f"{corner}_{suffix}"
    folder = os.path.join(out, "runs", name)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0"]
    for value in at:
        command += ["--at", value]
    command += ["-j", str(jobs), "--out", folder]
    return {"name": name, "corner": corner, "kind": kind, "folder": folder, "command": command}


def plan(corner_names, jobs, out):
    runs = []
    for corner in corner_names:
        # steps first, since its 1 pA run is the longest of the sweep
        runs.append(simulation(corner, "sweep", "sweep", ["steps", "ramps"], [f"iph={listed(CURRENTS, ',')}"], jobs, out))
        for amplifier, currents in amplifier_groups().items():
            at = [f"ib_amp={number(amplifier)}", f"ib_refr={listed(currents, ',')}"]
            run = simulation(corner, f"refractory_ib_amp_{number(amplifier)}", "refractory", ["refractory"], at, jobs, out)
            runs.append({**run, "ib_amp": amplifier})
        runs.append(simulation(corner, "noise", "noise", ["noise"], [f"iph={number(NOISE_PHOTOCURRENT)}"], jobs, out))
    return runs


def execute(runs, out):
    os.makedirs(os.path.join(out, "logs"), exist_ok=True)
    for run in runs:
        log = os.path.join(out, "logs", f"{run['name']}.log")
        print(" ".join(run["command"]), flush=True)
        start = time.monotonic()
        with open(log, "w") as handle:
            result = subprocess.run(run["command"], stdout=handle, stderr=subprocess.STDOUT)
        run["seconds"] = time.monotonic() - start
        run["status"] = result.returncode
        run["log"] = log
        with open(os.path.join(out, "runs.json"), "w") as handle:
            json.dump(runs, handle, indent=1)


def read_figures(path):
    """Figures printed as "name = value" in one log."""
    if not os.path.exists(path):
        raise CurvesError(f"no log at {path}")
    with open(path) as handle:
        text = handle.read()
    return extract.printed(text)


def take(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurvesError(f"{where} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def bench_folder(run, bench, **parameters):
    return os.path.join(run["folder"], "spec", bench, run_folder(run["corner"], **parameters))


def thresholds_and_latency(runs, failures):
    thresholds, latency = [], []
    for run in runs:
        if run["kind"] != "sweep":
            continue
        for current in CURRENTS:
            for bench, names, rows in (("ramps", THRESHOLD_FIGURES, thresholds), ("steps", LATENCY_FIGURES, latency)):
                folder = bench_folder(run, bench, iph=current)
                row = {"corner": run["corner"], "iph_a": number(current)}
                try:
                    figures = read_figures(os.path.join(folder, "post.log"))
                    needed = names
                    if bench == "steps" and figures.get("wrong_events", 0) > 0:
                        needed = [name for name in names if name not in MISSED_STEP_FIGURES]
                    take(figures, needed, folder)
                    row.update({name: figures.get(name, "") for name in names})
                except CurvesError as error:
                    failures.append(str(error))
                    row.update({name: "" for name in names})
                row["run"] = folder
                rows.append(row)
    return thresholds, latency


def shortest_interval(record):
    """Shortest time between two judged events, in s."""
    found = [when for when, _ in extract.judged(record, extract.events(record))]
    if len(found) < 2:
        raise CurvesError("fewer than two events in the judged window")
    return float(np.min(np.diff(found)))


def refractory_periods(runs, failures):
    rows = []
    for run in runs:
        if run["kind"] != "refractory":
            continue
        settings = [setting for setting in REFRACTORY_SETTINGS if setting.ib_amp == run.get("ib_amp")]
        if not settings:
            failures.append(f"{run['name']}: no setting of the refractory table at ib_amp {run.get('ib_amp')}")
        for setting in settings:
            folder = bench_folder(run, "refractory", ib_amp=setting.ib_amp, ib_refr=setting.ib_refr)
            row = {"corner": run["corner"], "ib_refr_a": number(setting.ib_refr), "ib_amp_a": number(setting.ib_amp)}
            try:
                record = extract.load(os.path.join(folder, "refractory.raw"), "refractory")
                figures, _ = extract.figures("refractory", record)
                row.update(take(dict(figures), REFRACTORY_FIGURES, folder))
                interval = shortest_interval(record)
                row.update({"interval_min_us": 1e6 * interval, "max_rate_per_s": 1.0 / interval})
            except (CurvesError, extract.ExtractError) as error:
                failures.append(f"{folder}: {error}")
                row.update({name: "" for name in REFRACTORY_FIGURES + RATE_FIGURES})
            row["run"] = folder
            rows.append(row)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: float(row["ib_refr_a"]))
        for name in FALLING_FIGURES:
            times = [row[name] for row in chosen]
            if "" not in times and any(later >= earlier for earlier, later in zip(times, times[1:])):
                failures.append(f"{corner}: {name} does not fall with every step of ib_refr")
    return rows


def read_spectrum(path):
    if not os.path.exists(path):
        raise CurvesError(f"no spectrum at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise CurvesError(f"{path} holds no spectrum")
    # wrdata writes the scale and each value; the last column is the real spectrum
    return data[:, 0], data[:, -1]


def spectra(runs, failures):
    rows, totals = [], []
    for run in runs:
        if run["kind"] != "noise":
            continue
        folder = bench_folder(run, "noise", iph=NOISE_PHOTOCURRENT)
        try:
            frequency, density = read_spectrum(os.path.join(folder, "vpr_noise.txt"))
            figures = take(read_figures(os.path.join(folder, "run.log")), NOISE_FIGURES, folder)
        except (CurvesError, ValueError) as error:
            failures.append(str(error))
            continue
        spectrum_mv = 1e3 * np.sqrt(np.trapezoid(density, frequency))
        totals.append({"corner": run["corner"], "spectrum_mv": spectrum_mv, **figures})
        for point, value in zip(frequency, density):
            rows.append({"corner": run["corner"], "frequency_hz": point, "vpr_psd_v2_per_hz": value, "run": folder})
    return rows, totals


def waveforms(runs, failures):
    run = next((run for run in runs if run["kind"] == "sweep" and run["corner"] == WAVEFORM_CORNER), None)
    if run is None:
        failures.append(f"no sweep at {WAVEFORM_CORNER} for the event's waveforms")
        return [], None
    folder = bench_folder(run, "steps", iph=WAVEFORM_PHOTOCURRENT)
    try:
        record = extract.load(os.path.join(folder, "steps.raw"), "steps")
        rows, event = event_window(record)
    except (CurvesError, extract.ExtractError) as error:
        failures.append(f"{folder}: {error}")
        return [], None
    for row in rows:
        row["run"] = folder
    return rows, event


def event_window(record):
    """Samples around the first ON event after the first 2x step up, time from the step's middle."""
    step = next((step for step in extract.steps(record) if extract.size_name(step[3]) == "2x" and step[3] > 0), None)
    if step is None:
        raise CurvesError("no 2x step up in the judged window")
    _, middle, _, _ = step
    half = 0.5 * record.vdd
    ons = extract.crossings(record.time, record.on, half, rising=True)
    ons = ons[ons > middle]
    if not len(ons):
        raise CurvesError("no ON event after the 2x step up")
    falls = extract.crossings(record.time, record.rst, half, rising=False)
    falls = falls[falls > ons[0]]
    if not len(falls):
        raise CurvesError("the reset after the 2x step never ends")
    chosen = (record.time >= middle - WAVEFORM_BEFORE) & (record.time <= falls[0] + WAVEFORM_AFTER)
    rows = []
    for index in np.flatnonzero(chosen):
        rows.append(
            {
                "time_us": 1e6 * (record.time[index] - middle),
                "contrast_points": extract.POINTS * record.contrast[index],
                "vdiff_v": record.vdiff[index],
                "vref_v": record.vref[index],
                "rst_v": record.rst[index],
                "on_v": record.on[index],
            }
        )
    return rows, {"latency_us": 1e6 * (ons[0] - middle), "reset_end_us": 1e6 * (falls[0] - middle)}


def write_csv(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_cell(row.get(name, "")) for name in names})


def format_cell(value):
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}"
    return value


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout


def commit():
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changed.strip() else head


def record(out, runs, corner_table, failures, totals, event, seconds):
    lines = [
        "# make curves",
        "",
        f"Written by `make curves` (ibazo/curves.py) at commit {commit()}. Every run is `signoff sim` of {CONFIG}",
        "with --samples 0, so the pixel benches simulate the extracted core with the schematic photoreceptor, follower",
        "and reset, and the noise bench the schematic photoreceptor and follower. The refractory runs set ib_refr and",
        "ib_amp; the other runs take those of the bench fixture (benches/fixture.spice).",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corner_table:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    lines += [
        "",
        f"Photocurrents of the sweep: {listed(CURRENTS)} A.",
        "Refractory period: the refractory bench (1 nA) with "
        + "; ".join(f"ib_refr {listed(currents)} A at ib_amp {number(amplifier)} A" for amplifier, currents in amplifier_groups().items())
        + ".",
        f"Noise: {number(NOISE_PHOTOCURRENT)} A.",
        f"Event waveforms: steps at {WAVEFORM_CORNER} and {number(WAVEFORM_PHOTOCURRENT)} A.",
        "",
        "| Run | Command | Exit | Time (s) |",
        "|---|---|---|---|",
    ]
    for run in runs:
        command = " ".join(run["command"])
        lines.append(f"| {run['name']} | `{command}` | {run.get('status', 'not run')} | {run.get('seconds', 0):.0f} |")
    lines += ["", f"The whole sweep took {seconds / 60:.1f} minutes.", ""]
    if totals:
        lines += [
            "The spectrum written by the noise bench integrates from 1 Hz to 1 MHz as below, beside the bench's own",
            "figures (vpr_rms_mv adds the reset kT/C).",
            "",
            "| Corner | Spectrum (mV rms) | noise_circuit_mv | noise_shot_mv | noise_ktc_mv | vpr_rms_mv |",
            "|---|---|---|---|---|---|",
        ]
        for total in totals:
            cells = [total[name] for name in ("spectrum_mv", *NOISE_FIGURES[1:], "vpr_rms_mv")]
            lines.append(f"| {total['corner']} | " + " | ".join(f"{cell:.3f}" for cell in cells) + " |")
        lines.append("")
    if event:
        lines += [
            f"The event in waveforms.csv fired {event['latency_us']:.1f} us after the step, and its reset ended at"
            f" {event['reset_end_us']:.1f} us.",
            "",
        ]
    missed = missed_rows(runs)
    if missed:
        lines += ["Rows that signoff did not report met, outside their own photocurrents (for information):", ""]
        lines += [f"- {line}" for line in missed]
        lines.append("")
    if failures:
        lines += ["Failed:", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Nothing failed.", ""]
    with open(os.path.join(out, "record.md"), "w") as handle:
        handle.write("\n".join(lines))


def missed_rows(runs):
    missed = []
    for run in runs:
        path = os.path.join(run["folder"], "spec", "table.md")
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle.readlines()[2:]:
                cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
                if len(cells) == 8 and not cells[7].startswith("met"):
                    missed.append(f"{run['name']}: {cells[0]}: {cells[2]} {cells[3]} at {cells[4]}, {cells[7]}")
    return missed


def collect(out, runs, corner_table, seconds):
    failures = []
    thresholds, latency = thresholds_and_latency(runs, failures)
    refractory = refractory_periods(runs, failures)
    noise, totals = spectra(runs, failures)
    event, timing = waveforms(runs, failures)
    write_csv(os.path.join(out, "thresholds.csv"), thresholds, ["corner", "iph_a", *THRESHOLD_FIGURES, "run"])
    write_csv(os.path.join(out, "latency.csv"), latency, ["corner", "iph_a", *LATENCY_FIGURES, "run"])
    write_csv(os.path.join(out, "refractory.csv"), refractory, REFRACTORY_COLUMNS)
    write_csv(os.path.join(out, "noise.csv"), noise, ["corner", "frequency_hz", "vpr_psd_v2_per_hz", "run"])
    write_csv(os.path.join(out, "waveforms.csv"), event, [*WAVEFORM_COLUMNS, "run"])
    record(out, runs, corner_table, failures, totals, timing, seconds)
    return failures


def load(folder, name, numbers, corner_names=None):
    """Rows of one curve's CSV, with the named columns as numbers; every corner must be there."""
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise CurvesError(f"no curve at {path} (run make curves)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurvesError(f"{path} holds no row")
    for index, row in enumerate(rows, start=2):
        for column in numbers:
            if column not in row:
                raise CurvesError(f"{path} has no column {column}")
            try:
                row[column] = float(row[column])
                if not math.isfinite(row[column]):
                    raise ValueError
            except ValueError:
                where = f"{row['corner']} " if "corner" in row else ""
                raise CurvesError(f"{path} line {index}: no {column} at {where}(see record.md)") from None
    if corner_names:
        have = {row.get("corner") for row in rows}
        missing = [corner for corner in corner_names if corner not in have]
        if missing:
            raise CurvesError(f"{path} has no corner {', '.join(missing)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazo.curves")
    parser.add_argument("--out", default="build/curves")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append", help="one corner only, while developing (repeatable)")
    parser.add_argument("--collect", action="store_true", help="read the runs of the last sweep again, without running")
    arguments = parser.parse_args(argv)
    corner_table = corners()
    known = [corner["name"] for corner in corner_table]
    if arguments.corner:
        unknown = [name for name in arguments.corner if name not in known]
        if unknown:
            print(f"curves: error: unknown corner {', '.join(unknown)}; known: {' '.join(known)}", file=sys.stderr)
            return 2
        corner_table = [corner for corner in corner_table if corner["name"] in arguments.corner]
    if arguments.collect:
        try:
            with open(os.path.join(arguments.out, "runs.json")) as handle:
                runs = json.load(handle)
        except OSError as error:
            print(f"curves: error: no runs to read again: {error.strerror}: {error.filename}", file=sys.stderr)
            return 1
        corner_table = [corner for corner in corner_table if any(run["corner"] == corner["name"] for run in runs)]
    else:
        os.makedirs(arguments.out, exist_ok=True)
        runs = plan([corner["name"] for corner in corner_table], arguments.jobs, arguments.out)
        execute(runs, arguments.out)
    failures = collect(arguments.out, runs, corner_table, sum(run.get("seconds", 0) for run in runs))
    for failure in failures:
        print(f"curves: failed: {failure}", file=sys.stderr)
    print(f"curves: wrote {arguments.out}/record.md" + (f", {len(failures)} failures" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
