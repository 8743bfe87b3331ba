"""python -m ibazo.card --corner NAME: the pixel's figures as flags of the v2e and ESIM emulators."""

import argparse
import math
import os
import sys

from ibazo import blocks, curves, extract
from ibazo.signoff_run import (
    EXTRACTED,
    LIMITS,
    MODEL,
    SCHEMATIC,
    RunError,
    corner_values,
    format_current,
    need,
    read_figures,
    read_toml,
    read_values,
    signoff_run,
    spec_rows,
    table_lines,
)

POINTS = 100.0
LEAK_CURRENT = 1e-11

# significant digits: a 30-sample sigma is known to about 13%
THRESHOLD_DIGITS = 3
SIGMA_DIGITS = 2
CUTOFF_DIGITS = 3
RATE_DIGITS = 2
REFRACTORY_DIGITS = 3


class CardError(Exception):
    pass


def significant(value, digits):
    """value rounded to digits significant digits, in plain notation where that stays short."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    if not -4 <= exponent < 6:
        return f"{value:.{digits - 1}e}"
    decimals = digits - 1 - exponent
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


def known_corners(limits=LIMITS):
    return [corner["name"] for corner in read_toml(limits)["corner"]]


def current_name(current):
    for known, name in blocks.CURRENT_NAMES.items():
        if math.isclose(current, known, rel_tol=1e-6):
            return known, name
    currents = ", ".join(format_current(known) for known in blocks.CURRENTS)
    raise CardError(f"the model bench ran its ramps at {currents}, not at {current:g} A")


def log_figures(path, names, what):
    """Finite figures printed as "name = value" in one log."""
    figures = read_figures(need(path, what))
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise CardError(f"{path} has no finite {', '.join(missing)}")
    return [figures[name] for name in names]


V2E = (
    "--pos_thres",
    "--neg_thres",
    "--sigma_thres",
    "--cutoff_hz",
    "--leak_rate_hz",
    "--shot_noise_rate_hz",
    "--refractory_period",
)
ESIM = ("--contrast_threshold_pos", "--contrast_threshold_neg", "--refractory_period_ns")


class Card:
    def __init__(self, folder, corner, current):
        self.folder = folder
        self.corner = corner
        self.current, self.name = current_name(current)
        self.report = signoff_run(folder, "ibazo")
        need(os.path.join(folder, "netlists", "core.spice"), "extracted core netlist")
        self.flags = {}
        self.rows = []

    def add(self, flags, source, netlist):
        values = dict.fromkeys(self.flags[flag] for flag in flags)
        self.rows.append((", ".join(flags), ", ".join(values), source, netlist))

    def where(self, path):
        return os.path.relpath(path, self.folder)

    def model(self):
        path = os.path.join(self.folder, "spec", "model", self.corner, "command.log")
        names = [f"transistor_on_{self.name}_points", f"transistor_off_{self.name}_points", f"cutoff_{self.name}_hz"]
        names.append("noise_event_rate_per_s")
        on, off, cutoff, noise = log_figures(path, names, "model bench log")
        where = self.where(path)
        ramps = f"the model bench's whole-pixel ramps at {format_current(self.current)} ({where})"
        self.flags["--pos_thres"] = self.flags["--contrast_threshold_pos"] = significant(on / POINTS, THRESHOLD_DIGITS)
        self.flags["--neg_thres"] = self.flags["--contrast_threshold_neg"] = significant(off / POINTS, THRESHOLD_DIGITS)
        self.add(("--pos_thres", "--contrast_threshold_pos"), f"{names[0]} = {on:.4g} points, {ramps}", EXTRACTED)
        self.add(("--neg_thres", "--contrast_threshold_neg"), f"{names[1]} = {off:.4g} points, {ramps}", EXTRACTED)
        self.flags["--cutoff_hz"] = significant(cutoff, CUTOFF_DIGITS)
        self.add(("--cutoff_hz",), f"{names[2]}, .ac of the photoreceptor and follower at vpr ({where})", SCHEMATIC)
        self.flags["--shot_noise_rate_hz"] = significant(noise, RATE_DIGITS)
        source = f"{names[3]}, ON and OFF, from .noise at vpr at {format_current(blocks.SAMPLE_CURRENT)}"
        self.add(("--shot_noise_rate_hz",), f"{source} ({where})", MODEL)

    def sigma(self):
        path = os.path.join(self.folder, "spec", "values.csv")
        values = read_values(path)
        rows = spec_rows(LIMITS)
        found = {}
        for polarity in ("ON", "OFF"):
            row = rows[f"threshold_sigma_{polarity.lower()}"]
            pick = f"iph={row['at']['iph']!r}"
            found[polarity] = corner_values(values, row["name"], [self.corner], pick, path)[self.corner]
            if not math.isfinite(found[polarity]):
                raise CardError(f"{path}: {row['name']} at {self.corner} is {found[polarity]}")
        larger = max(found, key=found.get)
        other = "OFF" if larger == "ON" else "ON"
        self.flags["--sigma_thres"] = significant(found[larger] / POINTS, SIGMA_DIGITS)
        source = f"threshold_sigma_{larger.lower()} = {found[larger]:.3g} points, the larger of ON and OFF ({other}"
        source += f" {found[other]:.3g}), {row['samples']} samples at {pick} ({self.where(path)})"
        self.add(("--sigma_thres",), source, EXTRACTED)

    def leak(self):
        path = os.path.join(self.folder, "spec", "idle", curves.run_folder(self.corner, iph=LEAK_CURRENT), "post.log")
        names = ["leak_rate_per_s", "leak_polarity", "vdiff_drift_mv_per_s"]
        rate, polarity, drift = log_figures(path, names, "idle run log")
        towards = "von, ON events" if polarity > 0 else "voff, OFF events, where v2e's leak events are ON events"
        self.flags["--leak_rate_hz"] = significant(rate, RATE_DIGITS)
        source = f"leak_rate_per_s of the idle row at iph={LEAK_CURRENT!r}, 20 ms: vdiff drifts {drift:+.3g} mV/s"
        self.add(("--leak_rate_hz",), f"{source} towards {towards} ({self.where(path)})", EXTRACTED)

    def refractory(self):
        path = os.path.join(self.folder, "spec", "refractory", curves.run_folder(self.corner), "post.log")
        names = ["capture_us", "refractory_us", "refractory_retriggered"]
        capture, period, retriggered = log_figures(path, names, "refractory run log")
        if retriggered:
            raise CardError(f"{path}: {retriggered:g} events fired again before the switch reopened")
        # the pixel takes its new reference level when the switch stops conducting, part way down the
        # slow release, and an emulator when its dead time ends
        seconds = float(significant(1e-6 * capture, REFRACTORY_DIGITS))
        self.flags["--refractory_period"] = significant(seconds, REFRACTORY_DIGITS)
        self.flags["--refractory_period_ns"] = str(round(1e9 * seconds))
        source = f"capture_us = {capture:.4g}, from each event until the switch stops conducting (vdiff leaving va,"
        source += f" taken back from its 1 and 2 mV departures), beside refractory_us = {period:.4g} to rst below"
        source += f" {extract.REOPENED_VOLTS:g} V; the refractory bench at the default ib_refr, row capture_default"
        source += f" ({self.where(path)})"
        self.add(("--refractory_period", "--refractory_period_ns"), source, EXTRACTED)

    def build(self):
        """Every figure, or one error that names each missing one."""
        errors = []
        for step in (self.model, self.sigma, self.leak, self.refractory):
            try:
                step()
            except (CardError, RunError) as error:
                errors.append(str(error))
        if errors:
            raise CardError("; ".join(errors))
        self.rows.sort(key=lambda row: V2E.index(row[0].split(",")[0]))
        return self

    def lines(self):
        report = self.report
        out = [
            "v2e:  " + " ".join(f"{flag} {self.flags[flag]}" for flag in V2E),
            "ESIM: " + " ".join(f"{flag}={self.flags[flag]}" for flag in ESIM),
            "",
            f"Corner {self.corner}, photocurrent {format_current(self.current)}, sign-off run {self.folder}"
            f" (verdict {report.get('verdict')}, signoff {report.get('version')}).",
            "",
        ]
        rows = [[flags, value, source, self.corner, netlist] for flags, value, source, netlist in self.rows]
        return out + table_lines(["Flag", "Value", "Source", "Corner", "Netlist"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazo.card")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--iph", type=float, default=1e-10, help="photocurrent of the thresholds and cutoff, A")
    parser.add_argument("--run", default="build/signoff/ibazo", help="folder of the sign-off run of signoff/ibazo.toml")
    arguments = parser.parse_args(argv)
    try:
        corners = known_corners()
    except (RunError, KeyError) as error:
        print(f"card: error: {error}", file=sys.stderr)
        return 1
    if arguments.corner not in corners:
        print(f"card: error: unknown corner {arguments.corner}; known: {', '.join(corners)}", file=sys.stderr)
        return 2
    try:
        card = Card(arguments.run, arguments.corner, arguments.iph).build()
    except (CardError, RunError) as error:
        print(f"card: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(card.lines()).rstrip("\n"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
