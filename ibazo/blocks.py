"""The model bench: block runs, the model's figures and, with --ramps, its error against the pixel."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from ibazo import extract, model, raw

CURRENTS = (1e-11, 1e-10, 1e-9)
CURRENT_NAMES = {1e-11: "10pA", 1e-10: "100pA", 1e-9: "1nA"}
SAMPLE_CURRENT = 1e-10
SAMPLES = 100
LIBRARY = ("photoreceptor", "follower", "core", "reset", "masters", "biasgen")
# the photocurrents of the generator's threshold rows
GENERATOR_CURRENTS = (1e-11, 1e-9)
NGSPICE_MINUTES = 30

# oxide thickness of the kit's nfet_01v8 and pfet_01v8
TOXE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
EPSILON_OX = 3.9 * 8.854e-12
# half the channel charge, as a fast edge splits it; the slow release leaves va less
INJECTED_SHARE = 0.5

ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


class RunError(Exception):
    pass


class Runs:
    def __init__(self, root, folder, header, netlist):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise RunError(f"{path} does not exist")

    def inline(self, path, depth=0):
        """A deck's lines with the project's includes in place; the library cells come from the netlist."""
        if depth > 5:
            raise RunError(f"includes nest too deep at {path}")
        lines = []
        with open(os.path.join(self.root, path)) as handle:
            for line in handle.read().splitlines():
                words = line.split()
                if words and words[0].lower() == ".include":
                    target = words[1].strip("\"'")
                    cell = os.path.splitext(os.path.basename(target))[0]
                    if os.path.dirname(target) == "cells" and cell in LIBRARY:
                        continue
                    lines += self.inline(target, depth + 1)
                else:
                    lines.append(line)
        return lines

    def sample_header(self, seed):
        with open(self.header) as handle:
            text = handle.read()
        text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
        text, switches = re.subn(r"MC_MM_SWITCH=0\b", "MC_MM_SWITCH=1", text)
        if seeds != 1 or switches != 1:
            raise RunError(f"{self.header} holds no single seed and mismatch switch to set")
        path = os.path.join(self.folder, f"header_seed{seed}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def deck(self, path, params, seed=None):
        lines = self.inline(path)
        header = self.header if seed is None else self.sample_header(seed)
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
        if not ends:
            raise RunError(f"{path} has no .end")
        body = lines[1 : ends[-1]]
        overrides = [f".param {name}={value}" for name, value in params.items()]
        return "\n".join([lines[0], f".include {header}", f".include {self.netlist}"] + body + overrides + [".end", ""])

    def simulate(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(text)
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck],
                cwd=self.folder,
                capture_output=True,
                text=True,
                timeout=60 * NGSPICE_MINUTES,
            )
        except subprocess.TimeoutExpired:
            raise RunError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        output = result.stdout + result.stderr
        with open(log, "w") as handle:
            handle.write(output)
        errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
        if result.returncode != 0 or errors:
            reason = errors[0] if errors else f"ngspice exit {result.returncode}"
            raise RunError(f"{name}: {reason}; see {log}")
        return extract.printed(output)


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{run} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def deck_params(path, root, names=("vref", "window_on", "window_off")):
    """Plain .param values of an include such as benches/references.spice."""
    values = {}
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                    if name in names:
                        values[name] = value(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path} sets no {', '.join(missing)}")
    return values


# block operating points


def operating_points(runs, current, seed=None):
    name = f"blocks_{CURRENT_NAMES[current]}" + ("" if seed is None else f"_seed{seed}")
    figures = runs.simulate(name, runs.deck("benches/model/blocks.sp", {"iph": current}, seed))
    keys = ("reset_level_v", "vpr_v", "vsf_v", "slope_pr_v", "slope_v", "trip_on_v", "trip_off_v")
    return dict(zip(keys, need(figures, keys, name)))


# one reset on the ramp


def reset_figures(path, comparators):
    """Residue, injection step, closed-loop gain and comparator delays from reset.raw."""
    try:
        plot = raw.read_transient(path)
        time = plot["time"]
        nodes = {name: plot[name] for name in ("window", "vdd", "vsf", "vdiff", "vref", "rst", "rst_b", "on", "off")}
    except raw.RawError as error:
        raise RunError(str(error)) from None
    vdd = float(np.median(nodes["vdd"]))
    start = time[np.flatnonzero(nodes["window"] > 0.5)[0]]
    rst = nodes["rst"]
    begins = extract.crossings(time, rst, 0.9 * vdd, rising=False)
    halves = extract.crossings(time, rst, 0.5 * vdd, rising=False)
    opens = extract.crossings(time, nodes["rst_b"], 0.9 * vdd, rising=True)
    closes = extract.crossings(time, rst, 0.5 * vdd, rising=True)
    begins = begins[begins > start]
    if len(begins) < 3:
        raise RunError(f"{path}: {len(begins)} resets on the ramp, fewer than 3")

    def at(signal, when):
        return float(np.interp(when, time, signal))

    # closed-loop gain between the settled end of one reset and the next event
    gains = []
    releases = []
    for begin in begins:
        half = halves[halves > begin][0] if np.any(halves > begin) else None
        opened = opens[opens > begin][0] if np.any(opens > begin) else None
        if half is None or opened is None:
            continue
        settled = opened + 10e-6
        following = closes[closes > settled]
        if len(following) == 0:
            continue
        end = following[0] - 5e-6
        inside = (time >= settled) & (time <= end)
        if np.count_nonzero(inside) < 10 or np.ptp(nodes["vsf"][inside]) < 1e-3:
            continue
        gains.append(-np.polyfit(nodes["vsf"][inside], nodes["vdiff"][inside], 1)[0])
        releases.append((begin, half, settled))
    if not gains:
        raise RunError(f"{path}: no ramp between resets long enough to fit the gain")
    gain = float(np.median(gains))

    residues = []
    injections = []
    for begin, half, settled in releases:
        before = at(nodes["vdiff"], begin)
        residues.append(before - at(nodes["vref"], begin) - comparators.reset_level)
        level = at(nodes["vdiff"], settled) + gain * (at(nodes["vsf"], settled) - at(nodes["vsf"], half))
        injections.append(level - before)

    delays = {}
    for name, output, trip, rising in (
        ("on", nodes["on"], comparators.level_on, False),
        ("off", nodes["off"], comparators.level_off, True),
    ):
        events = extract.crossings(time, output, 0.5 * vdd, rising=True)
        passes = extract.crossings(time, nodes["vdiff"], trip, rising=rising)
        found = []
        for event in events[events > start]:
            earlier = passes[passes < event]
            if len(earlier):
                found.append(event - earlier[-1])
        if not found:
            raise RunError(f"{path}: no {name.upper()} event after vdiff passed its trip level")
        delays[name] = float(np.mean(found))
    return {
        "gain": gain,
        "residue_v": float(np.mean(residues)),
        "injection_v": float(np.mean(injections)),
        "delay_on_s": delays["on"],
        "delay_off_s": delays["off"],
        "resets": len(releases),
    }


# capacitors and kit spreads


def subcircuit(netlist, name):
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise RunError(f"{netlist} holds no subcircuit {name}")
    return match.group(0).splitlines()


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise RunError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def kit_parameter(header, name):
    """A parameter of the kit's files that the header includes, with corner_factor 1."""
    with open(header) as handle:
        includes = re.findall(r"^\.include\s+(\S+)", handle.read(), flags=re.M)
    number = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
    pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*\{{?\s*({number})(?:\s*\+\s*corner_factor\s*\*\s*({number}))?")
    for path in includes:
        with open(path.strip("\"'")) as handle:
            for line in handle:
                match = pattern.search(line)
                if match:
                    return float(match.group(1)) + float(match.group(2) or 0.0)
    raise RunError(f"no kit parameter {name} in the files that {header} includes")


def capacitors(netlist, header):
    """C1, C2 and Cp at va from the core's netlist, with the kit's MIM area capacitance."""
    area = kit_parameter(header, "sw_cap_mim_ca")
    shrink = kit_parameter(header, "sw_cap_mim_dw") * 1e6
    c1 = c2 = cp = 0.0
    units = {"vsf": [], "vdiff": []}
    for line in subcircuit(netlist, "core")[1:-1]:
        words = line.split()
        if len(words) < 3 or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and "sky130_fd_pr__cap_mim_m3_1" in words:
            plates = set(words[1:3])
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            unit = area * (value(sizes["w"]) + shrink) * (value(sizes["l"]) + shrink)
            if plates == {"va", "vsf"}:
                units["vsf"].append((unit, sizes))
            elif plates == {"va", "vdiff"}:
                units["vdiff"].append((unit, sizes))
            elif "va" in plates:
                cp += unit
        elif words[0][0] in "cC" and "va" in words[1:3]:
            other = words[2] if words[1] == "va" else words[1]
            capacitance = value(words[3])
            if other == "vsf":
                c1 += capacitance
            elif other == "vdiff":
                c2 += capacitance
            else:
                cp += capacitance
    if not units["vsf"] or not units["vdiff"]:
        raise RunError(f"{netlist}: no MIM unit between va and vsf or va and vdiff")
    c1 += sum(unit for unit, _ in units["vsf"])
    c2 += sum(unit for unit, _ in units["vdiff"])
    return model.Capacitors(c1, c2, cp), units


def capacitor_ratio_spread(units, header):
    """Relative sigma of C1/C2 from the kit's per-instance MIM mismatch."""
    coefficient = kit_parameter(header, "sw_mm_cmim")
    shrink = kit_parameter(header, "sw_cap_mim_dw") * 1e6

    def relative(group):
        total = sum(unit for unit, _ in group)
        variance = sum(
            (unit * coefficient / math.sqrt((value(sizes["w"]) + shrink) * (value(sizes["l"]) + shrink))) ** 2
            for unit, sizes in group
        )
        return math.sqrt(variance) / total

    return math.hypot(relative(units["vsf"]), relative(units["vdiff"]))


def injection_spread(netlist, header, c2):
    """Sigma of the switch's injection step at vdiff from its devices' threshold mismatch."""
    charge = 0.0
    found = 0
    for line in subcircuit(netlist, "core")[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        kind = next((word for word in words if word.startswith("sky130_fd_pr__") and "fet_01v8" in word), None)
        if kind is None or {"va", "vdiff"} - set(words[1:4:2]) or words[2] not in ("rst", "rst_b"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = value(sizes["w"]), value(sizes["l"])
        polarity = "nfet" if "nfet" in kind else "pfet"
        coefficient = kit_parameter(header, f"sw_mm_vth0_sky130_fd_pr__{polarity}_01v8")
        oxide = EPSILON_OX / TOXE[polarity] * 1e-12
        charge += (INJECTED_SHARE * oxide * coefficient * math.sqrt(width * length)) ** 2
        found += 1
    if found != 2:
        raise RunError(f"{netlist}: {found} switch devices between va and vdiff, not 2")
    return math.sqrt(charge) / c2


# noise


def noise_figures(runs):
    figures = runs.simulate("noise", runs.deck("benches/noise.sp", {"iph": SAMPLE_CURRENT}))
    total, gain = need(figures, ("vpr_rms_mv", "follower_gain"), "noise")
    try:
        spectrum = np.loadtxt(os.path.join(runs.folder, "vpr_noise.txt"))
    except (OSError, ValueError) as error:
        raise RunError(f"noise: cannot read vpr_noise.txt: {error}") from None
    if spectrum.ndim != 2 or spectrum.shape[1] < 2:
        raise RunError("noise: vpr_noise.txt has no frequency and spectrum columns")
    return total, gain, spectrum[:, 0], spectrum[:, 1]


# photoreceptor bandwidth


def cutoff(runs, current):
    name = f"bandwidth_{CURRENT_NAMES[current]}"
    figures = runs.simulate(name, runs.deck("benches/model/bandwidth.sp", {"iph": current}))
    return need(figures, ("cutoff_hz",), name)[0]


# the whole pixel


def pixel_thresholds(runs, current):
    name = f"ramps_{CURRENT_NAMES[current]}"
    runs.simulate(name, runs.deck("benches/ramps.sp", {"iph": current}))
    os.replace(os.path.join(runs.folder, "ramps.raw"), os.path.join(runs.folder, f"{name}.raw"))
    try:
        figures, _ = extract.figures("ramps", extract.load(os.path.join(runs.folder, f"{name}.raw"), "ramps"))
    except extract.ExtractError as error:
        raise RunError(f"{name}: {error}") from None
    figures = dict(figures)
    return figures["threshold_on"], figures["threshold_off"]


def generator_references(printed, name):
    """vref and the windows in V as the generator's lines give them to a pixel."""
    vref, window_on, window_off = need(printed, ("generator_vref_v", "generator_window_on_mv", "generator_window_off_mv"), name)
    return {"vref": vref, "window_on": 1e-3 * window_on, "window_off": 1e-3 * window_off}


def comparators_at(references, nominal):
    return model.Comparators(
        vref=references["vref"],
        window_on=references["window_on"],
        window_off=references["window_off"],
        reset_level=nominal["reset_level_v"],
        trip_on=nominal["trip_on_v"],
        trip_off=nominal["trip_off_v"],
    )


def sample_seeds(draw):
    """Sample k draws with seed k, as signoff's own samples do, or with draw * 10000 + k, as its --seed draw does."""
    return [draw * 10000 + k if draw else k for k in range(1, SAMPLES + 1)]


def blocks(runs, draw=0):
    references = deck_params("benches/references.spice", runs.root)
    points = {current: operating_points(runs, current) for current in CURRENTS}
    comparators = comparators_at(references, points[SAMPLE_CURRENT])
    resets = {}
    for current in CURRENTS:
        name = f"reset_{CURRENT_NAMES[current]}"
        params = {"iph": current, "vpr_level": points[current]["vpr_v"], "slope_pr": points[current]["slope_pr_v"]}
        figures = runs.simulate(name, runs.deck("benches/model/reset.sp", params))
        os.replace(os.path.join(runs.folder, "reset.raw"), os.path.join(runs.folder, f"{name}.raw"))
        resets[current] = reset_figures(os.path.join(runs.folder, f"{name}.raw"), comparators)
        resets[current]["rate"] = need(figures, ("rate_points_per_s",), name)[0]
    samples = [operating_points(runs, SAMPLE_CURRENT, seed) for seed in sample_seeds(draw)]
    caps, units = capacitors(runs.netlist, runs.header)
    noise_total, follower_gain, frequency, psd = noise_figures(runs)
    cutoffs = {str(current): cutoff(runs, current) for current in CURRENTS}
    return {
        "references": references,
        "points": {str(current): figures for current, figures in points.items()},
        "resets": {str(current): figures for current, figures in resets.items()},
        "samples": samples,
        "capacitors": {"c1": caps.c1, "c2": caps.c2, "cp": caps.cp},
        "capacitor_ratio_spread": capacitor_ratio_spread(units, runs.header),
        "injection_spread_v": injection_spread(runs.netlist, runs.header, caps.c2),
        "noise": {"vpr_rms_mv": noise_total, "follower_gain": follower_gain, "frequency": list(frequency), "psd": list(psd)},
        "cutoff_hz": cutoffs,
    }


def corner_model(figures):
    """The model's objects from the block figures that blocks() returns (or blocks.json holds)."""
    try:
        points = {float(current): values for current, values in figures["points"].items()}
        resets = {float(current): values for current, values in figures["resets"].items()}
        comparators = comparators_at(figures["references"], points[SAMPLE_CURRENT])
        middle = resets[SAMPLE_CURRENT]
        corner = model.Corner(
            comparators=comparators,
            reset=model.Reset(residue=middle["residue_v"], injection=middle["injection_v"]),
            gain=middle["gain"],
            slope={current: values["slope_v"] for current, values in points.items()},
            rate={current: values["rate"] for current, values in resets.items()},
            delay_on={current: values["delay_on_s"] for current, values in resets.items()},
            delay_off={current: values["delay_off_s"] for current, values in resets.items()},
        )
        samples = model.Samples(
            current=SAMPLE_CURRENT,
            reset_level=[sample["reset_level_v"] for sample in figures["samples"]],
            trip_on=[sample["trip_on_v"] for sample in figures["samples"]],
            trip_off=[sample["trip_off_v"] for sample in figures["samples"]],
            slope=[sample["slope_v"] for sample in figures["samples"]],
        )
        kit = model.Kit(capacitor_ratio=figures["capacitor_ratio_spread"], injection=figures["injection_spread_v"])
        caps = model.Capacitors(**figures["capacitors"])
        noise = figures["noise"]
    except KeyError as error:
        raise model.ModelError(f"block figure {error.args[0]} is missing") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise model.ModelError(f"block figures are garbled: {error}") from None
    return corner, samples, kit, caps, noise


def predictions(figures):
    """The model's figures at one corner, name to value."""
    corner, samples, kit, caps, noise = corner_model(figures)
    out = {}
    for current in CURRENTS:
        if current not in corner.slope:
            raise model.ModelError(f"no block figures at {current:g} A")
        out[f"model_on_{CURRENT_NAMES[current]}_points"] = corner.threshold_on(current)
        out[f"model_off_{CURRENT_NAMES[current]}_points"] = corner.threshold_off(current)
    spread = model.spread(corner, samples, kit)
    out["sigma_on_points"] = spread.sigma_on
    out["sigma_off_points"] = spread.sigma_off
    out["mv_per_point"] = 1e3 * corner.volts_per_point(SAMPLE_CURRENT)

    def spread_at(current):
        scale = corner.volts_per_point(SAMPLE_CURRENT) / corner.volts_per_point(current)
        return spread.sigma_on * scale, spread.sigma_off * scale

    missing, firing = model.array_share(corner, spread_at, CURRENTS)
    out["share_missing_20_percent"] = 100 * missing
    out["share_firing_5_percent"] = 100 * firing
    vdiff_gain = noise["follower_gain"] * corner.gain
    psd = np.asarray(noise["psd"]) * vdiff_gain**2
    rate_on, noise_rms = model.crossing_rate(noise["frequency"], psd, corner.step_on())
    rate_off, _ = model.crossing_rate(noise["frequency"], psd, corner.step_off())
    out["noise_vdiff_mv"] = 1e3 * noise_rms
    out["noise_event_rate_per_s"] = rate_on + rate_off
    out["gain"] = corner.gain
    out["capacitor_ratio"] = caps.ratio
    out["ota_gain"] = model.ota_gain(caps, corner.gain)
    out["cp_ff"] = 1e15 * caps.cp
    out["amplifier_offset_mv"] = 1e3 * corner.comparators.amplifier_offset
    out["offset_on_mv"] = 1e3 * corner.comparators.offset_on
    out["offset_off_mv"] = 1e3 * corner.comparators.offset_off
    out["residue_mv"] = 1e3 * corner.reset.residue
    out["injection_mv"] = 1e3 * corner.reset.injection
    for current in CURRENTS:
        out[f"slope_{CURRENT_NAMES[current]}_mv"] = 1e3 * corner.slope[current]
        out[f"delay_on_{CURRENT_NAMES[current]}_us"] = 1e6 * corner.delay_on[current]
        out[f"delay_off_{CURRENT_NAMES[current]}_us"] = 1e6 * corner.delay_off[current]
    return out, spread


def on_generator(figures, references, current):
    """The model's mean thresholds with the generator's vref and windows in place of the bench's."""
    # The trip points were found at the bench's vref; vdiff's reset level follows vref, and so do they.
    shift = references["vref"] - figures["references"]["vref"]
    points = {
        key: dict(values, trip_on_v=values["trip_on_v"] + shift, trip_off_v=values["trip_off_v"] + shift)
        for key, values in figures["points"].items()
    }
    corner, _, _, _, _ = corner_model(dict(figures, references=references, points=points))
    return corner.threshold_on(current), corner.threshold_off(current)


def largest(differences):
    """The largest difference by size, as a positive figure: a lone max passes no negative one."""
    return max(abs(difference) for difference in differences)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibazo.blocks")
    parser.add_argument("--ramps", action="store_true", help="also run the whole-pixel ramps and print the model's error")
    parser.add_argument(
        "--generator", action="store_true", help="also print the model's thresholds with vref and the window of the shared bias generator"
    )
    parser.add_argument("--seed", type=int, default=0, help="draw the samples as signoff's --seed does (0: seed k for sample k)")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        runs = Runs(os.getcwd(), folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"blocks: error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    except RunError as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    try:
        figures = blocks(runs, arguments.seed)
        with open(os.path.join(folder, "blocks.json"), "w") as handle:
            json.dump(figures, handle, indent=1)
        out, _ = predictions(figures)
        for current in CURRENTS:
            out[f"cutoff_{CURRENT_NAMES[current]}_hz"] = figures["cutoff_hz"][str(current)]
        if arguments.ramps:
            for current in CURRENTS:
                name = CURRENT_NAMES[current]
                on, off = pixel_thresholds(runs, current)
                out[f"transistor_on_{name}_points"] = on
                out[f"transistor_off_{name}_points"] = off
                out[f"difference_on_{name}_points"] = out[f"model_on_{name}_points"] - on
                out[f"difference_off_{name}_points"] = out[f"model_off_{name}_points"] - off
            for polarity in ("on", "off"):
                differences = [out[f"difference_{polarity}_{CURRENT_NAMES[current]}_points"] for current in CURRENTS]
                out[f"error_{polarity}_points"] = largest(differences)
        if arguments.generator:
            name = "generator"
            references = generator_references(runs.simulate(name, runs.deck("benches/model/generator.sp", {})), name)
            for current in GENERATOR_CURRENTS:
                on, off = on_generator(figures, references, current)
                out[f"model_generator_on_{CURRENT_NAMES[current]}_points"] = on
                out[f"model_generator_off_{CURRENT_NAMES[current]}_points"] = off
            out["generator_vref_v"] = references["vref"]
            out["generator_window_on_mv"] = 1e3 * references["window_on"]
            out["generator_window_off_mv"] = 1e3 * references["window_off"]
    except (RunError, model.ModelError) as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    for name, number in out.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
