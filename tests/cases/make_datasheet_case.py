"""Writes the synthetic sign-off runs and curves under tests/cases/datasheet/. Run from the project root:
python3 tests/cases/make_datasheet_case.py. The files there are its output."""

import csv
import json
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
WRITER = "tests/cases/make_datasheet_case.py"
CORNERS = ["tt", "ss_1v62_0c", "ff_1v98_70c", "fs_1v62_0c", "ff_1v62_70c"]
CURRENTS = [1e-12, 1e-11, 1e-10, 1e-9, 1e-8]
# ib_refr with the ib_amp that it takes
REFRACTORY_SETTINGS = [(2e-11, 2e-9), (5e-11, 2e-9), (1e-10, 2e-9), (2e-10, 2e-9), (5e-10, 2e-9), (1e-9, 2e-9), (2e-9, 4e-9), (4e-9, 4e-9)]
MODEL_CURRENTS = ("10pA", "100pA", "1nA")


def spec_rows(*names):
    rows = {}
    for name in names:
        with open(ROOT / "signoff" / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def pixel_values():
    values = []
    for index, corner in enumerate(CORNERS):
        step = 0.1 * index
        values += [
            ("threshold_sigma_on", f"{corner} iph=1e-10, sigma of 30 samples", 0.90 + 0.1 * step, "points"),
            ("threshold_sigma_off", f"{corner} iph=1e-10, sigma of 30 samples", 0.80 + 0.1 * step, "points"),
            ("threshold_on", f"{corner} iph=1e-11", 13.0 + step, "points"),
            ("threshold_on", f"{corner} iph=1e-09", 12.0 + step, "points"),
            ("threshold_off", f"{corner} iph=1e-11", 14.0 + step, "points"),
            ("threshold_off", f"{corner} iph=1e-09", 13.0 + step, "points"),
            ("latency_on_2x", f"{corner} iph=1e-09", 17.0 + step, "us"),
            ("latency_off_2x", f"{corner} iph=1e-09", 17.5 + step, "us"),
            ("idle_events", f"{corner} iph=1e-11", 0.0, "events"),
            ("noise_vpr", f"{corner} iph=1e-10", 0.50 + 0.1 * step, "mV"),
            ("amplifier_stability", corner, 0.0, "%"),
            ("model_error_on", corner, 0.5 + step, "points"),
            ("model_error_off", corner, 0.6 + step, "points"),
        ]
        for current in ("1e-11", "1e-10", "1e-09"):
            values.append(("function", f"{corner} iph={current}", 0.0, "events"))
        for current, overshoot in (("1e-11", 0.01), ("1e-10", 0.02), ("1e-09", 2.2 + step)):
            values.append(("photoreceptor_stability", f"{corner} iph={current}", overshoot, "%"))
        for state in (0, 1):
            values.append(("startup", f"{corner} iph=1e-10 reset_init={state}", 0.0, "events"))
        values += [
            ("refractory_short", f"{corner} ib_refr=4e-09", 20.0 + step, "us"),
            ("refractory_long", f"{corner} ib_refr=2e-11", 3000.0 + 10 * step, "us"),
            ("capture_default", corner, 272.0 + 8 * step, "us"),
            ("threshold_on_short", f"{corner} ib_refr=4e-09 iph=1e-11", 13.2 + step, "points"),
            ("threshold_on_short", f"{corner} ib_refr=4e-09 iph=1e-09", 12.1 + step, "points"),
            ("threshold_off_short", f"{corner} ib_refr=4e-09 iph=1e-11", 13.7 + step, "points"),
            ("threshold_off_short", f"{corner} ib_refr=4e-09 iph=1e-09", 13.0 + step, "points"),
        ]
        for current in ("1e-11", "1e-10", "1e-09"):
            values.append(("function_short_refractory", f"{corner} ib_refr=4e-09 iph={current}", 0.0, "events"))
        values += generator_values(corner, step)
    values.append(("static_power", "tt iph=1e-10", 141.5, "nW"))
    return values


def generator_values(corner, step):
    return [
        ("threshold_on_generator", f"{corner} iph=1e-11", 13.5 + step, "points"),
        ("threshold_on_generator", f"{corner} iph=1e-09", 13.1 + step, "points"),
        ("threshold_off_generator", f"{corner} iph=1e-11", 13.9 + step, "points"),
        ("threshold_off_generator", f"{corner} iph=1e-09", 13.4 + step, "points"),
        ("biasgen_startup", corner, 0.0, "failures"),
        ("biasgen_stability", corner, 1.0 + step, "%"),
        ("biasgen_power", corner, 6.0 + step, "uW"),
    ]


def generator_log(index):
    step = 0.1 * index
    figures = {
        "generator_ib_pr_na": 10.0 + step,
        "generator_ib_sf_na": 1.0 + step,
        "generator_ib_amp_na": 2.0 + step,
        "generator_ib_cmp_na": 1.0 + step,
        "generator_ib_refr_na": 0.2 + step,
        "generator_vref_v": 0.9 + step,
        "generator_window_on_mv": 53.0 + step,
        "generator_window_off_mv": 54.0 + step,
    }
    lines = [f"ramps_generator deck, synthetic, written by {WRITER}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def temperature_values(temperature):
    """Thresholds at 0 C and 70 C: the bench's move 3 points, the generator's 0.5."""
    hot = temperature == 70
    values = []
    for polarity, base in (("on", 13.0), ("off", 14.0)):
        for current in ("1e-11", "1e-09"):
            values.append((f"threshold_{polarity}", f"tt_{temperature}c iph={current}", base + (-1.5 if hot else 1.5), "points"))
            values.append((f"threshold_{polarity}_generator", f"tt_{temperature}c iph={current}", base + (0.25 if hot else -0.25), "points"))
    return values


def write_values(path, values, netlist):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value, unit in values:
            writer.writerow([row, where, round(value, 6), unit, netlist])


def write_table(path, rows, values):
    names = []
    for row, _, _, _ in values:
        if row not in names:
            names.append(row)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name in names:
        found = [value for entry, _, value, _ in values if entry == name]
        for row, status in ((rows[name], "met on the schematic"), (rows.get(f"{name}_stretch"), "met on the schematic (stretch)")):
            if row:
                lines.append(
                    f"| {row['about']} | {limit_text(row)} | {max(found):g} | {row.get('unit', '')} | tt | {min(found):g}"
                    f" | {max(found):g} | {status} |"
                )
    path.write_text("\n".join(lines) + "\n")


def write_report(path, name, items, figures, checks=None):
    report = {
        "version": "test",
        "name": name,
        "verdict": "PASS",
        "figures": figures,
        "checks": {"spec": {"status": "pass", "items": [{"name": item, "status": "pass", "text": "synthetic"} for item in items]}},
    }
    report["checks"].update(checks or {})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")


def model_log(index):
    step = 0.1 * index
    figures = {
        "error_on_points": 0.5 + step,
        "error_off_points": 0.6 + step,
        "sigma_on_points": 0.95 + 0.1 * step,
        "sigma_off_points": 0.85 + 0.1 * step,
        "share_missing_20_percent": 0.001 * (index + 1),
        "share_firing_5_percent": 0.0,
        "noise_vdiff_mv": 2.0,
        "noise_event_rate_per_s": 0.01,
        "mv_per_point": 4.0 + step,
    }
    for current, cutoff in zip(MODEL_CURRENTS, (1000.0, 9000.0, 80000.0)):
        figures[f"cutoff_{current}_hz"] = cutoff + 100 * index
    for polarity, base in (("on", 13.0), ("off", 14.0)):
        for current in MODEL_CURRENTS:
            figures[f"transistor_{polarity}_{current}_points"] = base + step
            figures[f"model_{polarity}_{current}_points"] = base + step + 0.3
            figures[f"difference_{polarity}_{current}_points"] = 0.3
    for polarity, base in (("on", 13.5), ("off", 13.9)):
        for current, offset in (("10pA", 0.0), ("1nA", -0.4)):
            figures[f"model_generator_{polarity}_{current}_points"] = base + offset + step + 0.2
    lines = [f"model bench, synthetic, written by {WRITER}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def idle_log(writer, drift, distance, polarity):
    threshold, name = ("von", "ON") if polarity > 0 else ("voff", "OFF")
    return (
        f"idle post script, synthetic, written by {writer}\n"
        f"vdiff drifts towards {threshold}, so its leak events are {name} events\n"
        f"events = 0\nvdiff_drift_mv_per_s = {drift:.4g}\nleak_distance_mv = {distance:.4g}\n"
        f"leak_rate_per_s = {abs(drift) / distance:.4g}\nleak_polarity = {polarity}\n"
    )


def refractory_log(writer, capture, period, retriggered):
    return (
        f"refractory post script, synthetic, written by {writer}\n"
        f"refractory_retriggered = {retriggered}\nrefractory_us = {period:.4g}\nrefractory_events = 6\n"
        f"capture_us = {capture:.4g}\n"
    )


def write_csv(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


def curves(folder):
    folder.mkdir(parents=True, exist_ok=True)
    thresholds, latency, refractory, noise = [], [], [], []
    latencies = dict(zip(CURRENTS, (2000.0, 200.0, 40.0, 17.5, 10.0)))
    for index, corner in enumerate(CORNERS):
        step = 0.1 * index
        for current in CURRENTS:
            on = 12.5 if corner == "tt" and current == 1e-12 else 13.0 + step
            thresholds.append([corner, repr(current), on, 14.0 + step, 3, 3, -0.8, "runs/x"])
            latency.append([corner, repr(current), latencies[current], latencies[current], 40.0, 40.0, 0, "runs/x"])
        for current, amplifier in REFRACTORY_SETTINGS:
            period = round(300.0 * 2e-10 / current + 10 * index, 3)
            capture = round(240.0 * 2e-10 / current + 8 * index, 3)
            interval = period + 2.0
            rate = 1.0 / (1e-6 * interval)
            times = [period, period, period, 5, capture, capture, capture]
            refractory.append([corner, repr(current), repr(amplifier), *times, -0.8, interval, f"{rate:.6g}", "runs/x"])
        for frequency, density in ((1.0, 1e-10), (1e3, 1e-12), (1e6, 1e-16)):
            noise.append([corner, frequency, density, "runs/x"])
    write_csv(folder / "thresholds.csv", ["corner", "iph_a", "threshold_on", "threshold_off", "events_on", "events_off", "residue_mv", "run"], thresholds)
    write_csv(
        folder / "latency.csv",
        ["corner", "iph_a", "latency_on_2x_us", "latency_off_2x_us", "latency_on_20_us", "latency_off_20_us", "wrong_events", "run"],
        latency,
    )
    write_csv(
        folder / "refractory.csv",
        [
            "corner", "ib_refr_a", "ib_amp_a", "refractory_us", "refractory_min_us", "refractory_max_us", "refractory_events",
            "capture_us", "capture_min_us", "capture_max_us", "residue_mv", "interval_min_us", "max_rate_per_s", "run",
        ],
        refractory,
    )
    write_csv(folder / "noise.csv", ["corner", "frequency_hz", "vpr_psd_v2_per_hz", "run"], noise)
    write_csv(
        folder / "waveforms.csv",
        ["time_us", "contrast_points", "vdiff_v", "vref_v", "rst_v", "on_v", "run"],
        [[-10, 0, 0.9, 0.9, 0, 0, "runs/x"], [0, 69.3, 0.85, 0.9, 0, 0, "runs/x"], [20, 69.3, 0.9, 0.9, 1.8, 1.8, "runs/x"]],
    )
    (folder / "record.md").write_text(
        f"# make curves\n\nSynthetic, written by {WRITER} in the form of `make curves` (ibazo/curves.py) at commit abc1234."
        " No run is real.\n"
    )


def main(folder=HERE / "datasheet"):
    folder = Path(folder)
    rows = spec_rows("ibazo.limits.toml", "ibazo.toml")
    values = pixel_values()
    pixel = folder / "signoff" / "ibazo"
    write_values(pixel / "spec" / "values.csv", values, "schematic")
    write_table(pixel / "spec" / "table.md", rows, values)
    write_report(pixel / "report.json", "ibazo", sorted({row for row, _, _, _ in values}), {})
    (pixel / "netlists").mkdir(parents=True, exist_ok=True)
    (pixel / "netlists" / "core.spice").write_text(f"* extracted core, synthetic, written by {WRITER}\n")
    for index, corner in enumerate(CORNERS):
        log = pixel / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(model_log(index))
        for path, text in (
            (pixel / "spec" / "idle" / f"{corner}_iph_1e-11" / "post.log", idle_log(WRITER, 1.0 + index, 50.0, -1)),
            (pixel / "spec" / "refractory" / corner / "post.log", refractory_log(WRITER, 272.0 + 8 * index, 340.0 + 10 * index, 0)),
            (pixel / "spec" / "ramps_generator" / f"{corner}_iph_1e-11" / "run.log", generator_log(index)),
        ):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

    core = folder / "signoff" / "core"
    core_values = [("core_stability", corner, 0.0, "%") for corner in CORNERS]
    write_values(core / "spec" / "values.csv", core_values, "layout")
    checks = {
        check: {"status": "pass", "items": [{"name": "core", "status": "pass", "text": text}]}
        for check, text in (("drc", "no violation"), ("lvs", "99 devices and 13 ports match"), ("pex", "413.4 fF of wiring"), ("faults", "caught"))
    }
    write_report(core / "report.json", "core", ["core_stability"], {"core.area_um2": 5915.8}, checks)

    for temperature in (0, 70):
        write_values(folder / "temperature" / f"tt_{temperature}c" / "spec" / "values.csv", temperature_values(temperature), "schematic")

    curves(folder / "curves")
    (folder / "README.md").write_text(
        f"# synthetic, written by {WRITER}\n\n## Bias and references\n\n"
        "| Port | Bench value | Master and ratio |\n|---|---|---|\n"
        "| vb_pr | ib_pr, 10 nA pulled out | pfet master, 1:1 photoreceptor load |\n"
        "| vb_sf | ib_sf, 1 nA pushed in | nfet master, 1:5 follower sink |\n"
        "| vb_amp | ib_amp, 2 nA pushed in | nfet master, 1:5 amplifier tail |\n"
        "| vb_cmp | ib_cmp, 1 nA pushed in | nfet master, 1:10 into each comparator tail |\n"
        "| vb_refr | ib_refr, 0.2 nA pushed in | nfet master, 1:1 hold ramp |\n"
        "| vref | 0.90 V | amplifier reference and reset level |\n"
        "| von, voff | vref - 53 mV, vref + 53 mV | comparator thresholds |\n"
        "\n## Shared bias generator\n\n"
        "| Line | Per pixel (fF) | Array and wire (nF) |\n|---|---|---|\n"
        "| vb_pr | 55.6 | 0.96 |\n"
        "| vref | 24.8 | 0.46 |\n"
    )


if __name__ == "__main__":
    main()
