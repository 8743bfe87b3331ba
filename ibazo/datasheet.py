"""doc/datasheet.md from the sign-off runs' own folders and the curves of `make curves`."""

import argparse
import math
import os
import re
import sys
import textwrap

from ibazo import card, curves
from ibazo.signoff_run import (
    CONFIG,
    CORE_LIMITS,
    EXTRACTED,
    GENERATOR_CURRENTS,
    KINDS,
    LIMITS,
    MODEL,
    MODEL_CURRENTS,
    POLARITIES,
    SCHEMATIC,
    RunError,
    corner_values,
    format_current,
    item_status,
    model_runs,
    need,
    read_figures,
    read_table,
    read_toml,
    read_values,
    signoff_run,
    spec_rows,
    table_lines,
)

PLOTS = ("thresholds.png", "latency.png", "event.png", "noise.png", "refractory.png", "core_layout.png")
WIDTH = 116

# name, label, simulated netlist, parameter that picks the value (else the worst), digits
RESULTS = [
    ("threshold_sigma_on", "ON threshold sigma, 100 pA, 30 samples", EXTRACTED, None, 2),
    ("threshold_sigma_off", "OFF threshold sigma, 100 pA, 30 samples", EXTRACTED, None, 2),
    ("threshold_on", "ON threshold, 10 pA", EXTRACTED, "iph=1e-11", 1),
    ("threshold_on", "ON threshold, 1 nA", EXTRACTED, "iph=1e-09", 1),
    ("threshold_off", "OFF threshold, 10 pA", EXTRACTED, "iph=1e-11", 1),
    ("threshold_off", "OFF threshold, 1 nA", EXTRACTED, "iph=1e-09", 1),
    ("latency_on_2x", "ON latency, 2x step at 1 nA", EXTRACTED, None, 1),
    ("latency_off_2x", "OFF latency, 2x step at 1 nA", EXTRACTED, None, 1),
    ("idle_events", "events in 20 ms at 10 pA", EXTRACTED, None, 0),
    ("static_power", "static power, 100 pA", EXTRACTED, None, 1),
    ("function", "wrong responses to the step set, worst of 10 pA, 100 pA, 1 nA", EXTRACTED, None, 0),
    ("startup", "wrong behaviours after power-up, worst of both latch states", EXTRACTED, None, 0),
    ("amplifier_stability", "amplifier overshoot in its reset loop", EXTRACTED, None, 1),
    ("noise_vpr", "noise at vpr, 1 Hz to 1 MHz, 100 pA", SCHEMATIC, None, 2),
    ("photoreceptor_stability", "photoreceptor overshoot, worst of 10 pA, 100 pA, 1 nA", SCHEMATIC, None, 1),
    ("model_error_on", "model ON threshold against the transistors, worst of 10 pA, 100 pA, 1 nA", MODEL, None, 2),
    ("model_error_off", "model OFF threshold against the transistors, worst of 10 pA, 100 pA, 1 nA", MODEL, None, 2),
]

# rows of the refractory mode, beyond the specification, at the ends of the ib_refr table
MODE_RESULTS = [
    ("refractory_short", "refractory period, largest ib_refr, 1 nA", EXTRACTED, None, 1),
    ("refractory_long", "refractory period, smallest ib_refr, 1 nA", EXTRACTED, None, 0),
    ("capture_default", "capture time, default ib_refr, 1 nA", EXTRACTED, None, 0),
    ("function_short_refractory", "wrong responses to the step set, largest ib_refr", EXTRACTED, None, 0),
    ("threshold_on_short", "ON threshold, 10 pA, largest ib_refr", EXTRACTED, "iph=1e-11", 1),
    ("threshold_on_short", "ON threshold, 1 nA, largest ib_refr", EXTRACTED, "iph=1e-09", 1),
    ("threshold_off_short", "OFF threshold, 10 pA, largest ib_refr", EXTRACTED, "iph=1e-11", 1),
    ("threshold_off_short", "OFF threshold, 1 nA, largest ib_refr", EXTRACTED, "iph=1e-09", 1),
]

# rows of the shared bias generator, beyond the specification
GENERATOR_RESULTS = [
    ("threshold_on_generator", "ON threshold on the generator, 10 pA", EXTRACTED, "iph=1e-11", 1),
    ("threshold_on_generator", "ON threshold on the generator, 1 nA", EXTRACTED, "iph=1e-09", 1),
    ("threshold_off_generator", "OFF threshold on the generator, 10 pA", EXTRACTED, "iph=1e-11", 1),
    ("threshold_off_generator", "OFF threshold on the generator, 1 nA", EXTRACTED, "iph=1e-09", 1),
    ("biasgen_startup", "lines off by more than 10% 1 ms after the supply reaches 1.62 V, ramps of 1 us and 10 ms", SCHEMATIC, None, 0),
    ("biasgen_stability", "overshoot of the worst line after a kick of its array load", SCHEMATIC, None, 3),
    ("biasgen_power", "generator power, lines on the array's load", SCHEMATIC, None, 2),
]
# what the generator's lines give a pixel's unit devices, as the generator's ramps bench prints it
GENERATOR_FIGURES = [
    ("generator_ib_pr_na", "ib_pr (nA)", 2),
    ("generator_ib_sf_na", "ib_sf (nA)", 3),
    ("generator_ib_amp_na", "ib_amp (nA)", 3),
    ("generator_ib_cmp_na", "ib_cmp (nA)", 3),
    ("generator_ib_refr_na", "ib_refr (nA)", 3),
    ("generator_vref_v", "vref (V)", 3),
    ("generator_window_on_mv", "vref - von (mV)", 1),
    ("generator_window_off_mv", "voff - vref (mV)", 1),
]
GENERATOR_PINS = [
    ["vb_pr", "out", "gate line of the photoreceptor loads, referred to vdd"],
    ["vb_sf, vb_amp, vb_cmp, vb_refr", "out", "gate lines of the follower sinks, amplifier tails, comparator tails and refractory sinks, referred to vss"],
    ["vref", "out", "amplifier reference and reset level, held against vss"],
    ["von, voff", "out", "vref less and plus the window, which is proportional to absolute temperature"],
    ["refr_long", "in", "logic, high for the refractory table's smallest setting (20 pA); the benches' prime uses it"],
    ["vdd, vss", "supply", "the array's supply"],
    ["ib_refr, ib_amp", "parameter", "the refractory setting and the amplifier bias that goes with it"],
]
LINE_HEADER = "| Line |"
TEMPERATURES = ("tt_0c", "tt_70c")
REFRACTORY_NUMBERS = ["ib_refr_a", "ib_amp_a", "refractory_us", "capture_us", "max_rate_per_s"]
BIAS_PORTS = ("vb_pr", "vb_sf", "vb_amp", "vb_cmp", "vb_refr", "vref", "von, voff")
BIAS_HEADER = "| Port | Bench value | Master and ratio |"


class DatasheetError(RunError):
    pass


def bias_table(path):
    """Bench values and masters of README.md's bias table, by port."""
    with open(need(path)) as handle:
        lines = [line.strip() for line in handle]
    if BIAS_HEADER not in lines:
        raise DatasheetError(f"{path} has no bias table ({BIAS_HEADER})")
    table = {}
    for line in lines[lines.index(BIAS_HEADER) + 2 :]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3:
            table[cells[0]] = (cells[1], cells[2])
    missing = [port for port in BIAS_PORTS if port not in table]
    if missing:
        raise DatasheetError(f"{path}'s bias table has no port {', '.join(missing)}")
    return table


def line_table(path):
    """README.md's table of the generator's lines and their array loads, as header and rows."""
    with open(need(path)) as handle:
        lines = [line.strip() for line in handle]
    starts = [index for index, line in enumerate(lines) if line.startswith(LINE_HEADER)]
    if not starts:
        raise DatasheetError(f"{path} has no table of the generator's lines ({LINE_HEADER} ...)")
    rows = []
    for line in lines[starts[0] :]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"{path}'s table of the generator's lines has no rows or rows of unequal length")
    return rows[0], rows[2:]


def record_commit(path):
    with open(need(path)) as handle:
        match = re.search(r"at commit (.+?)\. ", handle.read())
    return match.group(1) if match else "unknown"


def span(rows, column):
    values = [row[column] for row in rows]
    return min(values), max(values)


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), WIDTH, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


class Inputs:
    def __init__(self, signoff, curves_folder, readme, with_model, temperature_folder):
        self.corner_table = read_toml(LIMITS)["corner"]
        self.corners = [corner["name"] for corner in self.corner_table]
        self.rows = spec_rows(LIMITS, CONFIG)
        self.core_rows = spec_rows(CORE_LIMITS)
        self.pixel_folder = os.path.join(signoff, "ibazo")
        self.core_folder = os.path.join(signoff, "core")
        self.report = signoff_run(self.pixel_folder, "ibazo")
        self.core_report = signoff_run(self.core_folder, "core")
        self.values_path = os.path.join(self.pixel_folder, "spec", "values.csv")
        self.values = read_values(self.values_path)
        self.table = read_table(os.path.join(self.pixel_folder, "spec", "table.md"))
        need(os.path.join(self.pixel_folder, "netlists", "core.spice"), "extracted core netlist")
        self.core_values_path = os.path.join(self.core_folder, "spec", "values.csv")
        self.core_values = read_values(self.core_values_path)
        self.with_model = with_model
        self.models = model_runs(self.pixel_folder, self.corners) if with_model else {}
        self.readme = readme
        self.bias = bias_table(readme)
        self.lines = line_table(readme)
        self.generator = {corner: generator_figures(self.pixel_folder, corner) for corner in self.corners}
        self.temperature_folder = temperature_folder
        self.temperature = {
            corner: read_values(os.path.join(temperature_folder, corner, "spec", "values.csv")) for corner in TEMPERATURES
        }
        self.area = self.core_report.get("figures", {}).get("core.area_um2")
        if self.area is None:
            raise DatasheetError(f"{self.core_folder}/report.json has no figure core.area_um2")
        self.curves_folder = curves_folder
        try:
            self.thresholds = self.curve("thresholds.csv", ["iph_a", "threshold_on", "threshold_off"])
            self.latency = self.curve("latency.csv", ["iph_a", "latency_on_2x_us", "latency_off_2x_us", "wrong_events"])
            self.refractory = self.curve("refractory.csv", REFRACTORY_NUMBERS)
            self.curve("noise.csv", ["frequency_hz", "vpr_psd_v2_per_hz"])
            curves.load(curves_folder, "waveforms.csv", ["time_us", "contrast_points", "vdiff_v", "rst_v", "on_v"])
        except curves.CurvesError as error:
            raise DatasheetError(str(error)) from None
        self.commit = record_commit(os.path.join(curves_folder, "record.md"))

    def curve(self, name, numbers):
        return curves.load(self.curves_folder, name, numbers, self.corners)

    def pixel(self, name, pick=None, corners=None):
        return corner_values(self.values, name, corners or self.corners, pick, self.values_path)


def header(inputs):
    report, core = inputs.report, inputs.core_report
    model = " and the model bench's spec/model/CORNER/command.log" if inputs.with_model else ""
    lines = ["# ibazo datasheet", ""]
    lines += paragraph(
        "Generated by `make datasheet` (ibazo/datasheet.py, with the plots of ibazo/plots.py); do not edit by hand.",
        f"Inputs: the sign-off run in {inputs.pixel_folder} (report.json, verdict {report.get('verdict')} from signoff",
        f"{report.get('version')}; spec/values.csv, spec/table.md{model}), the sign-off run in {inputs.core_folder}",
        f"(report.json, verdict {core.get('verdict')}; spec/values.csv), the sweep of `make curves` in",
        f"{inputs.curves_folder} (record.md, commit {inputs.commit}) and the bias table of {inputs.readme}.",
    )
    if not inputs.with_model:
        lines += ["**Development run with --no-model: the model's figures are left out, and this is not the datasheet.**", ""]
    return lines


def design():
    lines = ["## Design", ""]
    lines += paragraph(
        "ibazo is one pixel of an event-based vision sensor, an asynchronous temporal-contrast front end on SKY130 at",
        "1.8 V. It watches the logarithm of its photocurrent and fires an ON or OFF event each time that logarithm has",
        "moved by a threshold since the last event. Contrast is counted in points, 100 times the change in ln",
        "photocurrent.",
    )
    lines += paragraph(
        "The photoreceptor (an nfet in feedback from the photodiode, a common-source gain stage, Cc and Cout) holds the",
        "photodiode at a nearly constant voltage, and its output vpr follows the logarithm of the photocurrent. A source",
        "follower buffers vpr onto vsf. The differencing amplifier, an OTA with C1 (15 MIM units) from vsf to its",
        "inverting input and C2 (one unit) in its feedback, turns the change of vsf since the last reset into vdiff,",
        "amplified by about C1/C2 and inverted, so that more light lowers vdiff. The ON comparator fires when vdiff falls",
        "below von, the OFF comparator when it rises above voff. Either sets a latch in the reset block, which drives the",
        "event output and closes the switch across C2 for the hold time that ib_refr sets. The amplifier then sits in",
        "unity gain, and C1 stores the level of vsf with the amplifier's offset (auto-zeroing), so the next event counts",
        "from there. The switch opens slowly, so that the amplifier takes back most of the switch's channel charge.",
        "The core (amplifier, capacitor array, switch and both comparators) is drawn; the photoreceptor, the follower,",
        "the reset block and the bias masters are simulated from their schematics.",
    )
    return lines


def pins(inputs):
    vdd = sorted({corner["vdd"] for corner in inputs.corner_table})
    lines = ["## Pins and biases", ""]
    lines += paragraph(
        "The pixel takes its biases as gate voltages, which the shared bias generator makes in an array (section Shared",
        "bias generator). On the bench, and in every locked row, they come from bench currents into diode-connected",
        "masters (cells/masters.spice) outside the pixel. The references come",
        "from bench sources through 100 kOhm each. The bench photodiode is 40 fF in parallel",
        "with the photocurrent and a dark current of 1 fA at 27 C that doubles every 8 C. The bench values below are",
        f"those of the bias table in {inputs.readme}.",
    )
    rows = [
        ["vdd, vss", "supply", f"{vdd[0]:g} to {vdd[-1]:g} V", "one supply, vss on the substrate"],
        ["pd", "in and out", "photodiode cathode", "photoreceptor input"],
    ]
    rows += [[port, "in", *inputs.bias[port]] for port in BIAS_PORTS]
    rows.append(["on, off", "out", "pulses to the supply, 10 fF load", "events, active high, one hold long"])
    return lines + table_lines(["Port", "Direction", "Bench value", "Use"], rows)


def results(inputs):
    table = inputs.table
    met = sum(1 for row in table.values() if row["status"].startswith("met on the schematic"))
    lines = ["## Results at the five corners", ""]
    lines += paragraph(
        f"The figures come from the sign-off run of {CONFIG} ({inputs.values_path}). Rows marked extracted core",
        "simulate the extraction of the drawn core (netlists/core.spice in the run folder) with the schematic",
        "photoreceptor, follower and reset; rows marked schematic simulate the schematic photoreceptor and follower",
        "alone; rows marked model compare the model with the transistors. signoff's own table calls",
        f"{met} of its {len(table)} rows \"met on the schematic\", since three of the four blocks have no layout. The",
        "sigma rows use 30 fixed-seed samples at each corner.",
    )
    corner_rows = [
        [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typical")]
        for corner in inputs.corner_table
    ]
    lines += table_lines(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], corner_rows)
    lines += result_rows(inputs, RESULTS)
    lines += paragraph(
        "The threshold rows read exponential ramps of 2000 points/s at 10 pA, rising as the square root of the",
        "photocurrent to 10000 points/s at 250 pA and above (benches/ramp_rate.spice). On slower ramps the drift of",
        "vdiff between events, which the idle row measures over 20 ms at 10 pA, adds to the change of light, and the",
        "drift is largest at the hot corners. Where vdiff drifts down, as at ff_1v98_70c, the ON threshold falls and",
        "the OFF threshold rises; there, at 1 nA, the ON threshold is under the specification's 10 points on a ramp of",
        "30 points/s (the extracted core, in a ramp run outside CI).",
    )

    name = "core_stability"
    core = inputs.core_rows[name]
    found = corner_values(inputs.core_values, name, inputs.corners, None, inputs.core_values_path)
    lines += paragraph(f"The drawn core alone, from the sign-off run of signoff/core.toml ({inputs.core_folder}):")
    row = [core["about"], f"at most {core['max']:g}", core.get("unit", ""), "extracted core alone"]
    row += [f"{found[corner]:.1f}" for corner in inputs.corners] + [item_status(inputs.core_report, name)]
    return lines + table_lines(["Row", "Limit", "Unit", "Simulated", *inputs.corners, "Status"], [row])


def result_rows(inputs, entries):
    table = inputs.table
    rows = []
    for name, label, netlist, pick, digits in entries:
        if netlist == MODEL and not inputs.with_model:
            continue
        if name not in inputs.rows:
            raise DatasheetError(f"{CONFIG} and {LIMITS} have no row {name}")
        row = inputs.rows[name]
        about = row.get("about", name)
        if about not in table:
            raise DatasheetError(f"the sign-off table has no row '{about}' ({name})")
        found = inputs.pixel(name, pick, row.get("corners"))
        cells = [f"{found[corner]:.{digits}f}" if corner in found else "" for corner in inputs.corners]
        limit = table[about]["limit"]
        status = item_status(inputs.report, name)
        stretch = inputs.rows.get(f"{name}_stretch")
        if stretch and "max" in stretch:
            limit += f" (stretch {stretch['max']:g})"
            # report.json holds no item for a stretch row, so its status comes from the table
            if stretch["about"] not in table:
                raise DatasheetError(f"the sign-off table has no row '{stretch['about']}' ({stretch['name']})")
            if not table[stretch["about"]]["status"].startswith("met"):
                status += ", stretch missed"
        rows.append([label, limit, table[about]["unit"], netlist, *cells, status])
    return table_lines(["Row", "Limit", "Unit", "Simulated", *inputs.corners, "Status"], rows)


def spread(inputs):
    sigma_on = inputs.pixel("threshold_sigma_on")
    sigma_off = inputs.pixel("threshold_sigma_off")
    lines = ["## Threshold spread", ""]
    lines += paragraph(
        "The model bench of the sign-off run predicts each corner's spread over a full array from its block runs and",
        "the kit's mismatch. The same run measured the spread on 30 samples of the pixel with the extracted core at",
        "100 pA. Thirty samples estimate sigma to about 13%.",
    )
    rows = []
    for corner in inputs.corners:
        model = inputs.models[corner]
        rows.append(
            [corner]
            + [f"{value:.2f}" for value in (model["sigma_on_points"], sigma_on[corner])]
            + [f"{value:.2f}" for value in (model["sigma_off_points"], sigma_off[corner], model["mv_per_point"])]
        )
    header = ["Corner", "ON, model (points)", "ON, 30 samples (points)", "OFF, model (points)"]
    header += ["OFF, 30 samples (points)", "mV at vdiff per point (model)"]
    lines += table_lines(header, rows)
    lines += paragraph(
        "The model against the transistors at each corner, in points, both from the model bench of the sign-off run",
        "(the transistor figures are its whole-pixel ramps on the extracted core):",
    )
    rows = []
    for corner in inputs.corners:
        model = inputs.models[corner]
        for current, label in MODEL_CURRENTS:
            cells = [f"{model[f'{kind}_{polarity}_{current}_points']:.2f}" for polarity in POLARITIES for kind in KINDS]
            rows.append([corner, label, *cells])
    header = ["Corner", "Photocurrent"]
    header += [f"{polarity.upper()}, {kind}" for polarity in POLARITIES for kind in ("model", "transistors", "difference")]
    lines += table_lines(header, rows)
    lines += ["## Share of an array that fails", ""]
    lines += paragraph(
        "From the model's mean and spread at each corner (model bench of the sign-off run), the share of the pixels",
        "of an array that miss a 20% step or fire on a 5% step, in percent:",
    )
    shares = ("share_missing_20_percent", "share_firing_5_percent")
    rows = [[corner] + [f"{inputs.models[corner][share]:.3g}" for share in shares] for corner in inputs.corners]
    return lines + table_lines(["Corner", "Misses a 20% step (%)", "Fires on a 5% step (%)"], rows)


def pivot(inputs, column, digits):
    rows = []
    for level in sorted({row["ib_refr_a"] for row in inputs.refractory}):
        chosen = [row for row in inputs.refractory if row["ib_refr_a"] == level]
        amplifier = {row["ib_amp_a"] for row in chosen}
        if len(amplifier) != 1:
            raise DatasheetError(f"refractory.csv has more than one ib_amp at ib_refr {level:g} A")
        cells = []
        for corner in inputs.corners:
            found = [row[column] for row in chosen if row["corner"] == corner]
            if not found:
                raise DatasheetError(f"refractory.csv has no {column} at {corner} and ib_refr {level:g} A")
            cells.append(f"{found[0]:.{digits}g}")
        default = " (default)" if math.isclose(level, curves.DEFAULT_REFRACTORY_CURRENT) else ""
        rows.append([f"{1e9 * level:g}{default}", f"{1e9 * amplifier.pop():g}", *cells])
    return table_lines(["ib_refr (nA)", "ib_amp (nA)", *inputs.corners], rows)


def refractory(inputs):
    default = [row for row in inputs.refractory if math.isclose(row["ib_refr_a"], curves.DEFAULT_REFRACTORY_CURRENT)]
    if not default:
        raise DatasheetError(f"refractory.csv has no row at the default ib_refr of {1e9 * curves.DEFAULT_REFRACTORY_CURRENT:g} nA")
    low, high = span(default, "refractory_us")
    capture_low, capture_high = span(default, "capture_us")
    lines = ["## Refractory period and event rate", ""]
    lines += paragraph(
        "ib_refr sets two times. The refractory period runs from an event's rising edge until the reset switch is open",
        "again (rst below 0.3 V). The capture time runs from the event until the switch stops conducting, when vdiff",
        "leaves va: the line through vdiff's 1 mV and 2 mV departures from va after the release starts (rst below",
        "0.9 vdd) is taken back to va. Both come from `make curves`: the refractory bench at 1 nA, a ramp fast enough",
        "to keep the pixel firing, on the extracted core with the schematic reset block. Beside each ib_refr the tables",
        "give the amplifier's bias ib_amp of its runs; the settings of 2 nA and more take a larger ib_amp, so that the",
        "amplifier settles within the short hold. The largest event rate is one over the shortest time between two",
        "events of the same run.",
    )
    lines += paragraph("Refractory period in us, from each event to rst below 0.3 V:")
    lines += pivot(inputs, "refractory_us", 3)
    lines += paragraph("Capture time in us, from each event until the switch stops conducting:")
    lines += pivot(inputs, "capture_us", 3)
    lines += ["![refractory](refractory.png)", ""]
    lines += paragraph("Largest event rate in events/s:") + pivot(inputs, "max_rate_per_s", 3)
    lines += paragraph(
        f"At the default of {1e9 * curves.DEFAULT_REFRACTORY_CURRENT:g} nA, which every locked row uses, the refractory",
        f"period is {low:.0f} to {high:.0f} us and the capture time {capture_low:.0f} to {capture_high:.0f} us over",
        "the corners.",
    )
    lines += paragraph(
        "The emulator card gives the capture time, not the refractory period, as the emulators' refractory period.",
        "The pixel takes its new reference level when the switch stops conducting, part way down the slow release;",
        "an emulator such as v2e takes it when its dead time ends.",
    )
    lines += paragraph(
        f"The mode's own rows in the sign-off run of {CONFIG} judge the ends of the table and the capture time at the",
        "default. The rows are the project's and lie beyond the specification, whose rows all run at the default.",
    )
    lines += result_rows(inputs, MODE_RESULTS)
    rows = []
    for polarity in ("on", "off"):
        for pick, current in (("iph=1e-11", "10 pA"), ("iph=1e-09", "1 nA")):
            short = inputs.pixel(f"threshold_{polarity}_short", pick)
            default = inputs.pixel(f"threshold_{polarity}", pick)
            rows.append([f"{polarity.upper()}, {current}", *(f"{short[corner] - default[corner]:+.2f}" for corner in inputs.corners)])
    lines += paragraph("Mean thresholds at the largest ib_refr less those at the default, in points (extracted core):")
    return lines + table_lines(["Threshold", *inputs.corners], rows)


def generator_figures(folder, corner):
    """The generator's printed currents, vref and windows at the corner, from its ramps bench at 10 pA."""
    path = os.path.join(folder, "spec", "ramps_generator", f"{corner}_iph_1e-11", "run.log")
    figures = read_figures(path)
    missing = [name for name, _, _ in GENERATOR_FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return figures


def generator(inputs):
    lines = ["## Shared bias generator", ""]
    lines += paragraph(
        "In an array every pixel takes its gate-voltage biases and its references from one generator",
        "(cells/biasgen.spice). A self-biased PTAT reference in weak inversion (I = U_T ln 8 / R, near 100 nA at 27 C,",
        "R of res_high_po) is divided by mirrors into the masters of the five bias lines, and a buffer drives each line",
        "onto the array's load. vref is held against vss. von and voff are vref less and plus a copy of the PTAT",
        "current through a resistor of R's type, so the window is proportional to U_T, as the photoreceptor's slope is,",
        "and the thresholds in points hold over temperature. Its pins:",
    )
    lines += table_lines(["Pin", "Direction", "Use"], GENERATOR_PINS)
    lines += paragraph(
        "What the lines give a pixel's unit devices at the far end of the array's load, at each corner, from the",
        f"generator's ramps bench at 10 pA in the sign-off run of {CONFIG} (spec/ramps_generator/CORNER_iph_1e-11/run.log):",
    )
    rows = [[label, *(f"{inputs.generator[corner][name]:.{digits}f}" for corner in inputs.corners)] for name, label, digits in GENERATOR_FIGURES]
    lines += table_lines(["Figure", *inputs.corners], rows)
    lines += paragraph(f"Each line's load, for the whole 128 x 128 array, from the table in {inputs.readme}:")
    header, rows = inputs.lines
    lines += table_lines(header, rows)
    lines += paragraph(
        f"The generator's rows in the same run; they are the project's and lie beyond the specification. The pixel rows",
        "run the photoreceptor, follower and reset from their schematics and the core from its extraction, at the far",
        "end of the array's lines; the generator is simulated from its schematic.",
    )
    lines += result_rows(inputs, GENERATOR_RESULTS)
    if inputs.with_model:
        lines += paragraph(
            "The model's mean thresholds with vref and the windows that the generator gives at each corner (model bench,",
            "benches/model/generator.sp) against the transistors' on the generator (the rows above), in points:",
        )
        rows = []
        for corner in inputs.corners:
            for current, label, pick in GENERATOR_CURRENTS:
                cells = []
                for polarity in POLARITIES:
                    predicted = inputs.models[corner][f"model_generator_{polarity}_{current}_points"]
                    measured = inputs.pixel(f"threshold_{polarity}_generator", pick)[corner]
                    cells += [f"{predicted:.2f}", f"{measured:.2f}", f"{predicted - measured:+.2f}"]
                rows.append([corner, label, *cells])
        header = ["Corner", "Photocurrent"]
        header += [f"{polarity.upper()}, {kind}" for polarity in POLARITIES for kind in ("model", "transistors", "difference")]
        lines += table_lines(header, rows)
    lines += paragraph(
        f"Mean thresholds at tt and 1.8 V at 0 C and 70 C, on the bench's fixed 53 mV window and on the generator, in",
        f"points, from `make temperature` ({inputs.temperature_folder}/CORNER/spec/values.csv):",
    )
    rows = []
    for polarity in POLARITIES:
        for _, label, pick in GENERATOR_CURRENTS:
            cells = [f"{polarity.upper()}, {label}"]
            for row in (f"threshold_{polarity}", f"threshold_{polarity}_generator"):
                cold, hot = (
                    corner_values(inputs.temperature[corner], row, [corner], pick, f"{inputs.temperature_folder}/{corner}")[corner]
                    for corner in TEMPERATURES
                )
                cells += [f"{cold:.1f}", f"{hot:.1f}", f"{hot - cold:+.2f}"]
            rows.append(cells)
    header = ["Threshold", "bench, 0 C", "bench, 70 C", "bench, move", "generator, 0 C", "generator, 70 C", "generator, move"]
    return lines + table_lines(header, rows)


def emulator_card(inputs):
    lines = ["## Emulator card", ""]
    lines += paragraph(
        "`python -m ibazo.card --corner NAME` prints the pixel's figures as flags of the v2e and ESIM emulators, with",
        "the source of each value. Below are the v2e flags at 100 pA from the same sign-off run. Thresholds and sigma",
        "are in ln units (points / 100), and the refractory period is the capture time of the threshold rows' ramps at",
        "1 nA and the default ib_refr, in seconds. ESIM takes the same thresholds as",
        "--contrast_threshold_pos and --contrast_threshold_neg, and the refractory period in ns.",
    )
    rows = []
    for corner in inputs.corners:
        try:
            flags = card.Card(inputs.pixel_folder, corner, card.blocks.SAMPLE_CURRENT).build().flags
        except card.CardError as error:
            raise DatasheetError(f"card at {corner}: {error}") from None
        rows.append([corner, *(flags[flag] for flag in card.V2E)])
    return lines + table_lines(["Corner", *(flag.lstrip("-") for flag in card.V2E)], rows)


def noise_events(inputs):
    lines = ["## Noise events", ""]
    lines += paragraph(
        "The model bench of the sign-off run turns the .noise spectrum into the noise at vdiff and a rate of threshold",
        "crossings of Gaussian noise, the events that a pixel fires in constant light. The vpr figure is the noise row",
        "of the same run, on the schematic photoreceptor and follower.",
    )
    noise_vpr = inputs.pixel("noise_vpr")
    rows = []
    for corner in inputs.corners:
        model = inputs.models[corner]
        rate = model["noise_event_rate_per_s"]
        rows.append([corner, f"{noise_vpr[corner]:.2f}", f"{model['noise_vdiff_mv']:.2f}", f"{rate:.3g}"])
    header = ["Corner", "Noise at vpr (mV, schematic)", "Noise at vdiff (mV, model)"]
    header.append("Noise event rate (events/s, model)")
    return lines + table_lines(header, rows)


def layout(inputs):
    lines = ["## Core layout", ""]
    lines += paragraph(
        f"The drawn core is {inputs.area:.0f} um2 (core.area_um2 of {inputs.core_folder}/report.json). Its checks in",
        "the same run:",
    )
    rows = []
    for check in ("drc", "lvs", "pex", "faults"):
        found = inputs.core_report["checks"].get(check)
        if not found or not found.get("items"):
            raise DatasheetError(f"{inputs.core_folder}/report.json has no {check} check")
        text = "; ".join(f"{item['status']}: {item['text']}" for item in found["items"])
        rows.append([check, text.replace("|", "/")])
    lines += table_lines(["Check", "Result"], rows)
    lines += ["![core layout](core_layout.png)", ""]
    return lines + paragraph("The picture comes from `make picture`, from the GDS that layout/core.py draws.")


def curve_section(inputs):
    on_low, on_high = span(inputs.thresholds, "threshold_on")
    off_low, off_high = span(inputs.thresholds, "threshold_off")
    currents = sorted({row["iph_a"] for row in inputs.thresholds})
    lowest, highest = format_current(currents[0]), format_current(currents[-1])

    def worst(current):
        chosen = [row for row in inputs.latency if row["iph_a"] == current]
        return max(max(row["latency_on_2x_us"], row["latency_off_2x_us"]) for row in chosen)

    wrong = [row for row in inputs.latency if row["wrong_events"] > 0]
    lines = ["## Curves", ""]
    lines += paragraph(
        f"The curves come from `make curves` ({inputs.curves_folder}/record.md), single runs at each corner with no",
        "mismatch, on the extracted core with the schematic photoreceptor, follower and reset unless a plot says",
        "otherwise.",
    )
    lines += paragraph(
        f"From {lowest} to {highest} the mean ON threshold stays between {on_low:.1f} and {on_high:.1f} points and",
        f"the OFF threshold between {off_low:.1f} and {off_high:.1f} points over the five corners.",
    )
    lines += ["![thresholds](thresholds.png)", ""]
    if wrong:
        where = ", ".join(
            f"{row['corner']} at {format_current(row['iph_a'])} ({row['wrong_events']:.0f})" for row in wrong
        )
        judged = f"The step set of the same runs gave wrong responses at {where}; the function rows judge 10 pA to 1 nA."
    else:
        judged = "The step set of the same runs gave no wrong response at any corner and photocurrent."
    lines += paragraph(
        f"The 2x latency, worst of ON and OFF over the corners, is {worst(currents[0]):.0f} us at {lowest} and",
        f"{worst(currents[-1]):.1f} us at {highest}, since the photoreceptor's slow pole scales with the photocurrent.",
        judged,
    )
    lines += ["![latency](latency.png)", ""]
    lines += paragraph(
        f"One ON event at {curves.WAVEFORM_CORNER} and {format_current(curves.WAVEFORM_PHOTOCURRENT)} after a 2x step,",
        "from the steps run of the same sweep on the extracted core: vdiff falls until the ON comparator trips, on and",
        "rst rise, the amplifier pulls vdiff back to its reset level, and rst falls slowly at the end of the hold.",
    )
    lines += ["![event](event.png)", ""]
    lines += paragraph(
        f"The noise spectrum at vpr at {format_current(curves.NOISE_PHOTOCURRENT)}, from the noise bench of the same",
        "sweep on the schematic photoreceptor and follower, with the photodiode's shot noise added:",
    )
    return lines + ["![noise](noise.png)", ""]


def document(signoff, curves_folder, out, readme="README.md", with_model=True, temperature_folder="build/temperature"):
    inputs = Inputs(signoff, curves_folder, readme, with_model, temperature_folder)
    here = os.path.dirname(out) or "."
    for plot in PLOTS:
        need(os.path.join(here, plot), "plot")
    lines = header(inputs) + design() + pins(inputs) + results(inputs)
    if with_model:
        lines += spread(inputs)
    lines += refractory(inputs) + generator(inputs)
    if with_model:
        lines += noise_events(inputs) + emulator_card(inputs)
    lines += layout(inputs) + curve_section(inputs)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazo.datasheet")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs ibazo and core")
    parser.add_argument("--curves", default="build/curves")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--temperature", default="build/temperature", help="folder of `make temperature`")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--no-model", action="store_true", help="development only: leave the model's figures out")
    arguments = parser.parse_args(argv)
    try:
        text = document(
            arguments.signoff, arguments.curves, arguments.out, arguments.readme, not arguments.no_model, arguments.temperature
        )
    except RunError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
