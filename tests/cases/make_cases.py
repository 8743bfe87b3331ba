"""Writes the synthetic raw files in this folder. Run from the project root:
python3 tests/cases/make_cases.py. The .raw files here are its output."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
VREF = 0.9
EDGE = 100e-9
ORDER = ("contrast", "window", "vdd", "on", "off", "rst", "vdiff", "vref", "va")


class Pixel:
    """An ideal event pixel: fixed thresholds, latency and hold, on a piecewise-linear contrast."""

    # vdiff per ln unit of contrast
    GAIN = 0.4

    def __init__(self, on_points, off_points, hold, latency_on, latency_off, residue_mv):
        self.on_points = on_points
        self.off_points = off_points
        self.hold = hold
        self.latency_on = latency_on
        self.latency_off = latency_off
        self.residue = residue_mv * 1e-3

    def run(self, contrast, stop, start_reset_end=0.0):
        """Events as (time, polarity) and reset ends, scanning contrast on a fine grid."""
        grid = np.arange(0.0, stop, 0.2e-6)
        level = np.interp(grid, *contrast)
        reference = np.interp(start_reset_end, *contrast)
        found = []
        resets = []
        index = int(np.searchsorted(grid, start_reset_end))
        while index < len(grid):
            change = 100 * (level[index:] - reference)
            hit = np.flatnonzero((change >= self.on_points) | (change <= -self.off_points))
            if len(hit) == 0:
                break
            crossing = grid[index + hit[0]]
            polarity = 1 if change[hit[0]] > 0 else -1
            when = crossing + (self.latency_on if polarity > 0 else self.latency_off)
            found.append((when, polarity))
            release = when + self.hold
            resets.append((when, release))
            reference = np.interp(release, *contrast)
            index = int(np.searchsorted(grid, release))
        return found, resets

    def vdiff(self, contrast, resets, stop):
        """vdiff on va (the reset level) from each event until just after the release, and falling by GAIN
        with the contrast since then."""
        held = VREF + self.residue
        times, values = [], []
        start = 0.0
        for rise, fall in [*resets, (stop, stop)]:
            inside = [time for time in contrast[0] if start <= time < rise]
            for time in [start, *inside, rise]:
                times.append(time)
                values.append(held - self.GAIN * (np.interp(time, *contrast) - np.interp(start, *contrast)))
            if rise < stop:
                times += [rise + EDGE, fall + 2 * EDGE]
                values += [held, held]
            start = fall + 2 * EDGE
        return times, values

    def record(self, contrast, stop, window, found, resets, glitches_off=()):
        pulses_on = [(when, release) for (when, polarity), (_, release) in zip(found, resets) if polarity > 0]
        pulses_off = [(when, release) for (when, polarity), (_, release) in zip(found, resets) if polarity < 0]
        pulses_off = sorted(pulses_off + list(glitches_off))
        signals = {
            "contrast": contrast,
            "window": step_wave([(window[0], window[1])], 1.0, stop),
            "vdd": ([0.0, stop], [VDD, VDD]),
            "on": step_wave(pulses_on, VDD, stop),
            "off": step_wave(pulses_off, VDD, stop),
            "rst": step_wave(resets, VDD, stop),
            "vdiff": self.vdiff(contrast, resets, stop),
            "vref": ([0.0, stop], [VREF, VREF]),
            "va": ([0.0, stop], [VREF + self.residue, VREF + self.residue]),
        }
        return sample(signals, stop)


def step_wave(pulses, height, stop, offset=0.0):
    times = [0.0]
    values = [offset]
    for rise, fall in pulses:
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [offset, offset + height, offset + height, offset]
    times.append(stop)
    values.append(offset)
    return np.array(times), np.array(values)


def sample(signals, stop, coarse=100e-6):
    grid = [np.arange(0.0, stop, coarse), [stop]]
    grid += [times for times, _ in signals.values()]
    time = np.unique(np.clip(np.concatenate(grid), 0.0, stop))
    columns = {"time": time}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(time, times, values)
    return columns


def write_raw(path, columns, names, ascii_format=False):
    names = ["time"] + list(names)
    points = len(columns["time"])
    header = [
        "Title: synthetic pixel record",
        "Date: Mon Dec 21 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    data = np.column_stack([columns[name] for name in names])
    with open(path, "wb") as handle:
        if ascii_format:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(data):
                lines = [f" {index}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
                handle.write(("\n".join(lines) + "\n\n").encode())
        else:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(data.astype("<f8").tobytes())


def ramp_contrast(settle, rate_points_per_ms, span_points):
    """Prime down and up by 30 points, then ramp up and down by span at rate."""
    prime = [(0.0, 0.0), (settle, 0.0), (settle + 0.2e-3, -0.3), (settle + 1.2e-3, -0.3), (settle + 1.4e-3, 0.0)]
    start = settle + 3e-3
    duration = span_points / rate_points_per_ms * 1e-3
    points = prime + [(start, 0.0), (start + duration, span_points / 100), (start + 2 * duration, 0.0)]
    stop = start + 2 * duration + 1e-3
    points.append((stop, 0.0))
    times, values = zip(*points)
    return (np.array(times), np.array(values)), start - 0.5e-3, stop


def step_contrast(settle, spacing, sequence):
    levels = [0.0]
    for ratio in sequence:
        levels.append(math.log(ratio))
    times = [0.0, settle]
    values = [0.0, 0.0]
    when = settle
    for level in levels[1:]:
        when += spacing
        times += [when - 0.5e-6, when + 0.5e-6]
        values += [values[-1], level]
    stop = when + spacing
    times.append(stop)
    values.append(values[-1])
    return (np.array(times), np.array(values)), settle - 0.1e-3, stop


STEP_SEQUENCE = (1.05, 1.0, 0.95, 1.0, 1.2, 1.0, 0.8, 1.0, 2.0, 1.0, 0.5, 1.0)


def steps_case(folder, name, latencies_on, latencies_off, swap=False, five_percent_event=False):
    """A step record whose two 2x-up and two 2x-down steps have the given latencies."""
    contrast, window_start, stop = step_contrast(1e-3, 1e-3, STEP_SEQUENCE)
    pixel = Pixel(14.0, 14.0, 100e-6, 10e-6, 10e-6, 0.5)
    found, resets = pixel.run(contrast, stop, start_reset_end=0.5e-3)
    fixed = []
    big_on = iter(latencies_on)
    big_off = iter(latencies_off)
    for (when, polarity), (start, release) in zip(found, resets):
        step = step_before(contrast, when)
        if abs(step[1]) > 0.5:
            latency = next(big_on) if polarity > 0 else next(big_off)
            when = step[0] + latency
        fixed.append(((when, polarity), (when, when + pixel.hold)))
    if five_percent_event:
        first_step = contrast[0][2] + 0.5e-6
        fixed.append(((first_step + 20e-6, 1), (first_step + 20e-6, first_step + 120e-6)))
        fixed.sort()
    found = [event for event, _ in fixed]
    resets = [reset for _, reset in fixed]
    columns = pixel.record(contrast, stop, (window_start, stop), found, resets)
    if swap:
        columns["on"], columns["off"] = columns["off"], columns["on"]
    write_raw(folder / name, columns, ORDER)


def step_before(contrast, when):
    """Middle time and ln change of the last contrast step before a time."""
    times, values = contrast
    middle = None
    change = 0.0
    for index in range(1, len(times)):
        if values[index] != values[index - 1] and times[index] <= when + 1e-9:
            middle = 0.5 * (times[index] + times[index - 1])
            change = values[index] - values[index - 1]
    return middle, change


IDLE_ORDER = ("window", "vdd", "on", "off", "vdiff", "vref", "von", "voff")
WINDOW = 0.053


def idle_case(folder, name, start_mv, slope_mv_per_s, names=IDLE_ORDER):
    """A quiet idle record: vdiff settles fast, then drifts in a straight line over the window."""
    window_start, stop = 10e-3, 30e-3
    drift = (window_start, stop), (VREF + 1e-3 * start_mv, VREF + 1e-3 * (start_mv + slope_mv_per_s * (stop - window_start)))
    signals = {
        "window": step_wave([(window_start, stop)], 1.0, stop),
        "vdd": ([0.0, stop], [VDD, VDD]),
        "on": ([0.0, stop], [0.0, 0.0]),
        "off": ([0.0, stop], [0.0, 0.0]),
        "vdiff": ([0.0, 2e-3, *drift[0]], [VREF + 0.2, VREF + 1e-3 * start_mv + 0.01, *drift[1]]),
        "vref": ([0.0, stop], [VREF, VREF]),
        "von": ([0.0, stop], [VREF - WINDOW, VREF - WINDOW]),
        "voff": ([0.0, stop], [VREF + WINDOW, VREF + WINDOW]),
    }
    write_raw(folder / name, sample(signals, stop), names)


def refractory_case(folder, name, retrigger=False, names=ORDER):
    """Four events whose rst holds the supply for 100 us and then falls in a straight line over 60 us, so that it
    passes 0.3 V 150 us after each event; with retrigger, a fifth event comes while rst is still falling.
    vdiff sits 50 mV from va at each event, joins va 1 us later and leaves it at 0.1 mV/us from 130 us after the
    event."""
    hold, fall, stop = 100e-6, 60e-6, 6e-3
    away, joined, leaves, slope = 0.05, 1e-6, 130e-6, 100.0
    va = VREF - 0.5e-3
    found = [(1.5e-3 + 1e-3 * index, 1 if index % 2 == 0 else -1) for index in range(4)]
    if retrigger:
        found = sorted(found + [(found[1][0] + hold + fall / 3, -1)])
    pulses = [[when - EDGE, when, when + hold, when + hold + fall] for when, _ in found]
    corners = np.unique(np.concatenate([[0.0, stop], *pulses]))
    rst = np.max([np.interp(corners, pulse, [0.0, VDD, VDD, 0.0], left=0.0, right=0.0) for pulse in pulses], axis=0)
    vdiff_times, vdiff_values = [0.0], [va + away]
    for index, (when, _) in enumerate(found):
        following = found[index + 1][0] if index + 1 < len(found) else stop
        shape = [(when, va + away), (when + joined, va), (when + leaves, va), (when + leaves + away / slope, va + away)]
        for time, value in shape:
            if time < following:
                vdiff_times.append(time)
                vdiff_values.append(value)
    vdiff_times.append(stop)
    vdiff_values.append(vdiff_values[-1])
    signals = {
        "contrast": ([0.0, stop], [0.0, 0.0]),
        "window": step_wave([(1e-3, stop)], 1.0, stop),
        "vdd": ([0.0, stop], [VDD, VDD]),
        "on": step_wave([(when, when + hold) for when, polarity in found if polarity > 0], VDD, stop),
        "off": step_wave([(when, when + hold) for when, polarity in found if polarity < 0], VDD, stop),
        "rst": (corners, rst),
        "vdiff": (vdiff_times, vdiff_values),
        "vref": ([0.0, stop], [VREF, VREF]),
        "va": ([0.0, stop], [va, va]),
    }
    write_raw(folder / name, sample(signals, stop), names)


class Reset:
    """The model's reset run as an ideal core: vsf ramps up and down, vdiff is the reset level plus the
    injection less gain times the change of vsf since the middle of the release."""

    GAIN = 14.0
    OFFSET = -0.8e-3
    RESIDUE = 0.1e-3
    INJECTION = -0.4e-3
    WINDOW = 0.05
    DELAY_ON = 20e-6
    DELAY_OFF = 30e-6
    HOLD = 200e-6
    RELEASE = 90e-6
    RATE = 10.0
    START = 1e-3
    RAMP = 1.2e-3
    SPAN = 12e-3

    def __init__(self):
        self.top = self.RAMP + self.SPAN / self.RATE
        self.stop = self.top + self.SPAN / self.RATE + 0.5e-3
        self.grid = np.arange(0.0, self.stop, 0.1e-6)

    def vsf(self, time):
        return np.interp(time, [0.0, self.RAMP, self.top, 2 * self.top - self.RAMP, self.stop], [0.4, 0.4, 0.4 + self.SPAN, 0.4, 0.4])

    def run(self):
        """Each reset as (event, polarity, close, release start), found on a fine grid."""
        level_on, level_off = VREF - self.WINDOW, VREF + self.WINDOW
        resets = []
        start = 0.0
        while True:
            grid = self.grid[self.grid >= start]
            free = self.vdiff(grid, resets)
            hit = np.flatnonzero((free <= level_on) | (free >= level_off))
            if len(hit) == 0:
                return resets
            polarity = 1 if free[hit[0]] <= level_on else -1
            event = grid[hit[0]] + (self.DELAY_ON if polarity > 0 else self.DELAY_OFF)
            close = event + 0.1e-6
            resets.append((event, polarity, close, close + self.HOLD))
            start = close + self.HOLD + self.RELEASE

    def vdiff(self, time, resets):
        time = np.atleast_1d(np.asarray(time, dtype=float))
        held = VREF + self.OFFSET + self.RESIDUE
        value = held + self.INJECTION - self.GAIN * (self.vsf(time) - self.vsf(0.0))
        for _, _, close, release in resets:
            opened = release + self.RELEASE
            middle = release + self.RELEASE / 2
            value = np.where((time >= close) & (time < opened), held, value)
            value = np.where(time >= opened, held + self.INJECTION - self.GAIN * (self.vsf(time) - self.vsf(middle)), value)
        return value

    def record(self):
        resets = self.run()
        turns = [self.RAMP, self.top, 2 * self.top - self.RAMP, self.stop]
        times = {0.0, *turns}
        rst_times, rst_values = [0.0], [0.0]
        for _, _, close, release in resets:
            opened = release + self.RELEASE
            times |= {close - EDGE, close, opened - EDGE, opened}
            rst_times += [close - EDGE, close, release, opened]
            rst_values += [0.0, VDD, VDD, 0.0]
        times = sorted(times)
        signals = {
            "window": step_wave([(self.START, self.stop)], 1.0, self.stop),
            "vdd": ([0.0, self.stop], [VDD, VDD]),
            "vsf": (times, list(self.vsf(times))),
            "vdiff": (times, list(self.vdiff(times, resets))),
            "vref": ([0.0, self.stop], [VREF, VREF]),
            "rst": (rst_times + [self.stop], rst_values + [0.0]),
            "rst_b": (rst_times + [self.stop], [VDD - value for value in rst_values] + [VDD]),
            "on": step_wave([(event, release) for event, polarity, _, release in resets if polarity > 0], VDD, self.stop),
            "off": step_wave([(event, release) for event, polarity, _, release in resets if polarity < 0], VDD, self.stop),
        }
        return sample(signals, self.stop, coarse=10e-6), resets


def main(folder=HERE):
    folder = Path(folder)
    contrast, window_start, stop = ramp_contrast(1e-3, 5.0, 50.0)
    pixel = Pixel(14.0, 12.0, 100e-6, 0.0, 0.0, 1.5)
    found, resets = pixel.run(contrast, stop)
    columns = pixel.record(contrast, stop, (window_start, stop), found, resets)
    write_raw(folder / "ramps_known.raw", columns, ORDER)
    write_raw(folder / "ramps_swapped.raw", dict(columns, on=columns["off"], off=columns["on"]), ORDER)
    write_raw(folder / "ramps_no_rst.raw", columns, [name for name in ORDER if name != "rst"])
    write_raw(folder / "ramps_no_reset.raw", dict(columns, rst=np.zeros_like(columns["rst"])), ORDER)

    # one OFF pulse with no reset of its own while the contrast rises
    rising = window_start + 1.5e-3
    glitch = pixel.record(contrast, stop, (window_start, stop), found, resets, [(rising, rising + 50e-6)])
    write_raw(folder / "ramps_glitch.raw", glitch, ORDER)

    # the third ON crossing comes half a point before the top, so its event follows the turn
    contrast, window_start, stop = ramp_contrast(1e-3, 5.0, 45.5)
    late = Pixel(14.0, 12.0, 100e-6, 200e-6, 200e-6, 1.5)
    found, resets = late.run(contrast, stop)
    late_columns = late.record(contrast, stop, (window_start, stop), found, resets)
    write_raw(folder / "ramps_late_event.raw", late_columns, ORDER)

    data = (folder / "ramps_known.raw").read_bytes()
    (folder / "ramps_truncated.raw").write_bytes(data[: len(data) // 2])
    garbled = bytearray(data[:2000])
    garbled[40:80] = bytes(range(200, 240))
    (folder / "ramps_garbled.raw").write_bytes(bytes(garbled))

    keep = columns["time"] < 2.5e-3
    short = {name: values[keep] for name, values in columns.items()}
    write_raw(folder / "short_ascii.raw", short, ORDER, ascii_format=True)
    write_raw(folder / "short_binary.raw", short, ORDER)

    steps_case(folder, "steps_known.raw", [12e-6, 30e-6], [20e-6, 8e-6])
    steps_case(folder, "steps_known_reversed.raw", [30e-6, 12e-6], [8e-6, 20e-6])
    steps_case(folder, "steps_swapped.raw", [12e-6, 30e-6], [20e-6, 8e-6], swap=True)
    steps_case(folder, "steps_five_percent_event.raw", [12e-6, 30e-6], [20e-6, 8e-6], five_percent_event=True)

    idle_case(folder, "idle_rising.raw", -1.0, 2.0)
    idle_case(folder, "idle_falling.raw", 2.0, -3.0)
    idle_case(folder, "idle_no_vdiff.raw", -1.0, 2.0, [name for name in IDLE_ORDER if name != "vdiff"])
    data = (folder / "idle_rising.raw").read_bytes()
    garbled = bytearray(data)
    garbled[60:100] = bytes(range(200, 240))
    (folder / "idle_garbled.raw").write_bytes(bytes(garbled))

    refractory_case(folder, "refractory_known.raw")
    refractory_case(folder, "refractory_retriggered.raw", retrigger=True)
    refractory_case(folder, "refractory_no_va.raw", names=[name for name in ORDER if name != "va"])

    columns, _ = Reset().record()
    write_raw(folder / "reset_known.raw", columns, ("window", "vdd", "vsf", "vdiff", "vref", "rst", "rst_b", "on", "off"))


if __name__ == "__main__":
    main()
