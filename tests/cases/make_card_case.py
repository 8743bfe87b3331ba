"""Writes the synthetic sign-off run under tests/cases/card/. Run from the project root:
python3 tests/cases/make_card_case.py. The files there are its output."""

from pathlib import Path

from make_datasheet_case import idle_log, refractory_log, write_report, write_values

HERE = Path(__file__).resolve().parent
WRITER = "tests/cases/make_card_case.py"
CURRENTS = ("10pA", "100pA", "1nA")

# figures per corner: ON and OFF thresholds at 10 pA, 100 pA and 1 nA, sigma ON and OFF, cutoffs,
# noise event rate, idle drift and leak, capture time and refractory period at the default ib_refr
CORNERS = {
    "tt": {
        "on": (13.1, 14.2, 12.9),
        "off": (15.3, 16.4, 13.8),
        "sigma": (0.91, 1.26),
        "cutoff": (993.0, 9352.0, 84437.0),
        "noise": 0.0123,
        "idle": (-1.015, 48.5, 1),
        "refractory": (276.4, 345.7, 0),
    },
    "ss_1v62_0c": {
        "on": (14.3, 15.0, 14.1),
        "off": (15.3, 14.6, 14.4),
        "sigma": (1.41, 0.95),
        "cutoff": (850.0, 8100.0, 70200.0),
        "noise": 0.0045,
        "idle": (0.52, 52.0, -1),
        "refractory": (321.9, 402.0, 0),
    },
}


def model_log(figures):
    lines = [f"model bench, synthetic, written by {WRITER}"]
    for index, current in enumerate(CURRENTS):
        lines.append(f"transistor_on_{current}_points = {figures['on'][index]:.6g}")
        lines.append(f"transistor_off_{current}_points = {figures['off'][index]:.6g}")
        lines.append(f"cutoff_{current}_hz = {figures['cutoff'][index]:.6g}")
    lines.append(f"noise_event_rate_per_s = {figures['noise']:.6g}")
    return "\n".join(lines) + "\n"


def main(folder=HERE / "card"):
    run = Path(folder) / "ibazo"
    values = []
    for corner, figures in CORNERS.items():
        on, off = figures["sigma"]
        values.append(("threshold_sigma_on", f"{corner} iph=1e-10, sigma of 30 samples", on, "points"))
        values.append(("threshold_sigma_off", f"{corner} iph=1e-10, sigma of 30 samples", off, "points"))
        # a sigma at another current must not be taken
        values.append(("threshold_sigma_on", f"{corner} iph=1e-09, sigma of 30 samples", 9.0, "points"))
        spec = run / "spec"
        for path, text in (
            (spec / "model" / corner / "command.log", model_log(figures)),
            (spec / "idle" / f"{corner}_iph_1e-11" / "post.log", idle_log(WRITER, *figures["idle"])),
            (spec / "refractory" / corner / "post.log", refractory_log(WRITER, *figures["refractory"])),
        ):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    write_values(run / "spec" / "values.csv", values, "schematic")
    write_report(run / "report.json", "ibazo", ["threshold_sigma_on", "threshold_sigma_off"], {})
    (run / "netlists").mkdir(parents=True, exist_ok=True)
    (run / "netlists" / "core.spice").write_text(f"* extracted core, synthetic, written by {WRITER}\n")
    (Path(folder) / "README.md").write_text(f"Synthetic sign-off run for tests/test_card.py, written by {WRITER}; do not edit.\n")


if __name__ == "__main__":
    main()
