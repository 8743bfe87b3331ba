"""Thresholds, latencies and event counts from the pixel benches' raw files."""

import math
import os
import re
import sys

import numpy as np

from ibazo import raw

POINTS = 100.0
SMALL_STEP_POINTS = 10.0
LARGE_STEP_POINTS = 50.0
FLAT_TOLERANCE = 1e-7
# the switch counts as open again once rst is below the nfet's threshold
REOPENED_VOLTS = 0.3
# vdiff leaving va by this much and by twice it fixes the capture time
CAPTURE_VOLTS = 1e-3
# the release starts when rst falls below this share of the supply
RELEASE_SHARE = 0.9
FIRING_EVENTS = 3
DRIFT_POINTS = 1001

# contrast is ln of the photocurrent over its bench value; window is high over the judged
# part of the record, so events while settling and priming are ignored
NODES = {
    "ramps": ("contrast", "window", "vdd", "on", "off", "rst", "vdiff", "vref"),
    "refractory": ("contrast", "window", "vdd", "on", "off", "rst", "vdiff", "vref", "va"),
    "steps": ("contrast", "window", "vdd", "on", "off", "rst", "vdiff", "vref"),
    "idle": ("window", "vdd", "on", "off", "vdiff", "vref", "von", "voff"),
    "startup": ("contrast", "window", "vdd", "on", "off"),
}


class ExtractError(Exception):
    pass


class Record:
    def __init__(self, plot, nodes):
        self.time = plot["time"]
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise ExtractError("the record's time axis is too short or not monotonic")
        for node in nodes:
            setattr(self, node, plot[node])
        high = np.flatnonzero(self.window > 0.5)
        if len(high) == 0:
            raise ExtractError("the window node is never high, so nothing is judged")
        self.start = self.time[high[0]]
        self.end = self.time[high[-1]]


def load(path, mode):
    try:
        plot = raw.read_transient(path)
        return Record(plot, NODES[mode])
    except raw.RawError as error:
        raise ExtractError(str(error)) from None


def crossings(time, signal, level, rising):
    """Times at which signal crosses level (an array, or a number) in one direction."""
    difference = signal - level
    if rising:
        index = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    else:
        index = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    before = difference[index]
    after = difference[index + 1]
    share = before / (before - after)
    return time[index] + share * (time[index + 1] - time[index])


def events(record):
    """ON (+1) and OFF (-1) events as (time, polarity), in time order."""
    half = 0.5 * record.vdd
    found = [(when, 1) for when in crossings(record.time, record.on, half, rising=True)]
    found += [(when, -1) for when in crossings(record.time, record.off, half, rising=True)]
    return sorted(found)


def judged(record, found):
    return [(when, polarity) for when, polarity in found if record.start <= when <= record.end]


def value_at(record, signal, when):
    return float(np.interp(when, record.time, signal))


def residues_mv(record):
    """vdiff less vref just before each reset ends, in mV."""
    releases = crossings(record.time, record.rst, RELEASE_SHARE * record.vdd, rising=False)
    releases = releases[(releases >= record.start) & (releases <= record.end)]
    difference = record.vdiff - record.vref
    return [1e3 * value_at(record, difference, when) for when in releases]


def refractory_times(record):
    """Time from each judged event to rst falling below REOPENED_VOLTS, in s, and the count of
    events followed by another before the switch reopened. The last event may still be in reset
    when the record ends."""
    found = judged(record, events(record))
    reopened = crossings(record.time, record.rst, REOPENED_VOLTS, rising=False)
    times = []
    retriggered = 0
    for index, (when, _) in enumerate(found):
        later = reopened[reopened > when]
        following = found[index + 1][0] if index + 1 < len(found) else None
        if len(later) == 0:
            retriggered += following is not None
            continue
        if following is not None and following < later[0]:
            retriggered += 1
            continue
        times.append(later[0] - when)
    return times, retriggered


def first_apart(time, distance, volts, after, before):
    """First time in (after, before] at which distance exceeds volts, interpolated, or None."""
    inside = np.flatnonzero((distance > volts) & (time > after) & (time <= before))
    if len(inside) == 0:
        return None
    at = inside[0]
    low, high = distance[at - 1], distance[at]
    share = min(max((volts - low) / (high - low), 0.0), 1.0) if high > low else 1.0
    return time[at - 1] + share * (time[at] - time[at - 1])


def capture_times(record):
    """Time from each judged event until the switch stops conducting, in s. vdiff leaves va once the switch
    has stopped conducting, so the line through its CAPTURE_VOLTS and 2 CAPTURE_VOLTS crossings after the
    release starts is taken back to where vdiff sat on va, which makes the figure independent of the ramp's
    speed. The last event may see no capture before the record ends."""
    found = judged(record, events(record))
    releases = crossings(record.time, record.rst, RELEASE_SHARE * record.vdd, rising=False)
    distance = np.abs(record.vdiff - record.va)
    times = []
    for index, (when, _) in enumerate(found):
        last = index + 1 == len(found)
        following = record.time[-1] if last else found[index + 1][0]
        later = releases[(releases > when) & (releases < following)]
        if len(later) == 0:
            continue
        first = first_apart(record.time, distance, CAPTURE_VOLTS, later[0], following)
        second = first_apart(record.time, distance, 2 * CAPTURE_VOLTS, later[0], following)
        if first is None or second is None:
            if last:
                break
            raise ExtractError(f"vdiff never left va after the release of the event at {when * 1e3:.3f} ms")
        times.append(2 * first - second - when)
    return times


def idle_drift(record):
    """Straight-line drift of vdiff over the window in V/s, the distance in V from vdiff at the window's
    start to the comparator threshold it drifts towards (von below, voff above), and the polarity of the
    events it leads to."""
    if record.end <= record.start:
        raise ExtractError("the window is too short to fit a drift")
    for name in ("vdiff", "von", "voff"):
        if not np.all(np.isfinite(getattr(record, name))):
            raise ExtractError(f"node {name} holds values that are no numbers")
    # a uniform grid, so that the fit does not weight the simulator's short steps
    grid = np.linspace(record.start, record.end, DRIFT_POINTS)
    vdiff = np.interp(grid, record.time, record.vdiff)
    drift = float(np.polyfit(grid - record.start, vdiff, 1)[0])
    if drift < 0:
        return drift, vdiff[0] - value_at(record, record.von, record.start), 1
    return drift, value_at(record, record.voff, record.start) - vdiff[0], -1


def idle_figures(record):
    found = judged(record, events(record))
    out = [("events", len(found))]
    if found:
        return out, [f"no drift of vdiff: {len(found)} events in the window"]
    drift, distance, polarity = idle_drift(record)
    threshold, name = ("von", "ON") if polarity > 0 else ("voff", "OFF")
    if distance <= 0:
        return out, [f"no leak rate: vdiff starts {-1e3 * distance:.3g} mV beyond {threshold} and fired no event"]
    out += [
        ("vdiff_drift_mv_per_s", 1e3 * drift),
        ("leak_distance_mv", 1e3 * distance),
        ("leak_rate_per_s", abs(drift) / distance),
        ("leak_polarity", polarity),
    ]
    return out, [f"vdiff drifts towards {threshold}, so its leak events are {name} events"]


def ramp_thresholds(record):
    """Contrast in points from the end of the previous reset to each judged event.
    An event whose contrast moved the other way since that reset has the wrong polarity."""
    reset_ends = crossings(record.time, record.rst, 0.5 * record.vdd, rising=False)
    found = judged(record, events(record))
    changes = []
    for when, polarity in found:
        earlier = reset_ends[reset_ends < when]
        if len(earlier) == 0:
            name = "ON" if polarity > 0 else "OFF"
            raise ExtractError(f"{name} event at {when * 1e3:.3f} ms has no measured reset before it")
        start = value_at(record, record.contrast, earlier[-1])
        changes.append(POINTS * (value_at(record, record.contrast, when) - start))
    against = [(when, polarity) for (when, polarity), change in zip(found, changes) if polarity * change <= 0]
    if against:
        when, polarity = against[0]
        heading = "fell" if polarity > 0 else "rose"
        summary = "every event, so ON and OFF look swapped" if len(against) == len(found) else f"{len(against)} of {len(found)} events"
        raise ExtractError(
            f"{'ON' if polarity > 0 else 'OFF'} event at {when * 1e3:.3f} ms after the contrast {heading} ({summary})"
        )
    thresholds = {1: [], -1: []}
    for (when, polarity), change in zip(found, changes):
        thresholds[polarity].append(polarity * change)
    for polarity, name in ((1, "ON"), (-1, "OFF")):
        if not thresholds[polarity]:
            raise ExtractError(f"no {name} event in the judged window")
    return thresholds[1], thresholds[-1]


def steps(record):
    """Contrast steps inside the window: (start, middle, end, points), in time order."""
    change = np.diff(record.contrast)
    moving = np.flatnonzero(np.abs(change) > FLAT_TOLERANCE)
    found = []
    if len(moving) == 0:
        return found
    groups = np.split(moving, np.flatnonzero(np.diff(moving) > 1) + 1)
    for group in groups:
        start = record.time[group[0]]
        end = record.time[group[-1] + 1]
        if start < record.start or start > record.end:
            continue
        points = POINTS * (record.contrast[group[-1] + 1] - record.contrast[group[0]])
        found.append((start, 0.5 * (start + end), end, points))
    return found


def size_name(points):
    size = abs(points)
    if size < SMALL_STEP_POINTS:
        return "5"
    if size < LARGE_STEP_POINTS:
        return "20"
    return "2x"


def judge_step(points, responses):
    """Wrong responses to one step: events after a small step, a missed large step,
    events of the wrong polarity and more events than floor(contrast / 10)."""
    if abs(points) < SMALL_STEP_POINTS:
        return len(responses)
    polarity = 1 if points > 0 else -1
    right = [when for when, sign in responses if sign == polarity]
    wrong = len(responses) - len(right)
    if not right:
        wrong += 1
    wrong += max(0, len(right) - math.floor(abs(points) / SMALL_STEP_POINTS))
    return wrong


def step_responses(record):
    """Per step: size, polarity, events, latency (s, or None) and wrong responses,
    and the wrong responses before the first step."""
    found = judged(record, events(record))
    schedule = steps(record)
    first = schedule[0][0] if schedule else record.end
    wrong_before = sum(1 for when, _ in found if when < first)
    results = []
    for index, (start, middle, end, points) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else record.end
        responses = [(when, sign) for when, sign in found if start <= when < stop]
        polarity = 1 if points > 0 else -1
        right = [when for when, sign in responses if sign == polarity]
        latency = right[0] - middle if right and abs(points) >= SMALL_STEP_POINTS else None
        results.append(
            {
                "time": middle,
                "points": points,
                "size": size_name(points),
                "events": len(responses),
                "latency": latency,
                "wrong": judge_step(points, responses),
            }
        )
    return results, wrong_before


def worst_latencies(results):
    """Longest latency for each size and polarity of step, in us."""
    worst = {}
    for result in results:
        if result["latency"] is None:
            continue
        name = f"latency_{'on' if result['points'] > 0 else 'off'}_{result['size']}_us"
        worst[name] = max(worst.get(name, 0.0), 1e6 * result["latency"])
    return worst


def judged_steps(record):
    """Step responses, wrong responses before the first step, and all wrong responses."""
    results, wrong_before = step_responses(record)
    if not results:
        raise ExtractError("no contrast step in the judged window")
    return results, wrong_before, wrong_before + sum(result["wrong"] for result in results)


def figures(mode, record):
    """Figures as (name, value), and the lines to print before them."""
    if mode == "ramps":
        on, off = ramp_thresholds(record)
        out = [
            ("threshold_on", np.mean(on)),
            ("threshold_off", np.mean(off)),
            ("threshold_on_min", min(on)),
            ("threshold_on_max", max(on)),
            ("threshold_off_min", min(off)),
            ("threshold_off_max", max(off)),
            ("events_on", len(on)),
            ("events_off", len(off)),
            # the first event of each polarity shows whether the prime left the pixel at its reset level
            ("threshold_on_first", on[0]),
            ("threshold_off_first", off[0]),
        ]
        return out + refractory_figures(*refractory_times(record)) + residue_figures(record), []
    if mode == "refractory":
        times, retriggered = refractory_times(record)
        if retriggered:
            raise ExtractError(f"{retriggered} events fired again before the switch reopened")
        if len(times) < FIRING_EVENTS:
            raise ExtractError(f"{len(times)} events with a measured refractory period, fewer than {FIRING_EVENTS}")
        captured = capture_times(record)
        if len(captured) < FIRING_EVENTS:
            raise ExtractError(f"{len(captured)} events with a measured capture time, fewer than {FIRING_EVENTS}")
        out = refractory_figures(times, retriggered) + capture_figures(captured)
        return out + residue_figures(record), []
    if mode == "steps":
        results, wrong_before, wrong = judged_steps(record)
        out = [("step_count", len(results)), ("wrong_events", wrong)]
        out += sorted(worst_latencies(results).items())
        return out + residue_figures(record), step_lines(results)
    if mode == "idle":
        return idle_figures(record)
    if mode == "startup":
        _, wrong_before, wrong = judged_steps(record)
        return [("wrong", wrong), ("events_before_step", wrong_before)], []
    raise ExtractError(f"unknown bench {mode}; known: {', '.join(NODES)}")


def refractory_figures(times, retriggered):
    out = [("refractory_retriggered", retriggered)]
    if not times:
        return out
    return out + [
        ("refractory_us", 1e6 * np.mean(times)),
        ("refractory_min_us", 1e6 * min(times)),
        ("refractory_max_us", 1e6 * max(times)),
        ("refractory_events", len(times)),
    ]


def capture_figures(times):
    return [
        ("capture_us", 1e6 * np.mean(times)),
        ("capture_min_us", 1e6 * min(times)),
        ("capture_max_us", 1e6 * max(times)),
    ]


def residue_figures(record):
    residues = residues_mv(record)
    if not residues:
        return []
    worst = max(residues, key=abs)
    return [("residue_mv", np.mean(residues)), ("residue_worst_mv", worst)]


def step_lines(results):
    lines = []
    for result in results:
        latency = "-" if result["latency"] is None else f"{1e6 * result['latency']:.1f} us"
        lines.append(
            f"step at {1e3 * result['time']:.3f} ms of {result['points']:+.1f} points: "
            f"{result['events']} events, latency {latency}, wrong {result['wrong']}"
        )
    return lines


def printed(text):
    """Figures printed as "name = value" lines, such as main() prints."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, flags=re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.4g}"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in NODES:
        print(f"usage: python -m ibazo.extract {{{','.join(NODES)}}} [RAW]", file=sys.stderr)
        return 2
    mode = argv[0]
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{mode}.raw")
    else:
        print("extract: error: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        out, notes = figures(mode, load(path, mode))
    except ExtractError as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in out:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
