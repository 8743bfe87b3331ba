"""Thresholds, spread, array share and noise event rate from block figures."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

POINTS = 100.0

# steps of the function rows, in points of ln contrast
STEP_20_ON = POINTS * math.log(1.2)
STEP_20_OFF = POINTS * math.log(1 / 0.8)
STEP_5_ON = POINTS * math.log(1.05)
STEP_5_OFF = POINTS * math.log(1 / 0.95)


class ModelError(Exception):
    pass


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"block figure {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"block figure {name} is not finite: {value}")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"block figure {name} must be positive, not {value}")
    return value


@dataclass
class Comparators:
    """In V: reset_level is vdiff less vref in reset, and trip_on and trip_off are the voltages of von and voff
    at which each comparator flips with vdiff at that level."""

    vref: float
    window_on: float
    window_off: float
    reset_level: float
    trip_on: float
    trip_off: float

    def __post_init__(self):
        for name in ("vref", "window_on", "window_off"):
            positive(name, getattr(self, name))
        for name in ("reset_level", "trip_on", "trip_off"):
            finite(name, getattr(self, name))

    @property
    def amplifier_offset(self):
        return self.reset_level

    @property
    def offset_on(self):
        """The ON comparator fires when vdiff falls to von plus this."""
        return self.vref + self.reset_level - self.trip_on

    @property
    def offset_off(self):
        """The OFF comparator fires when vdiff rises to voff plus this."""
        return self.vref + self.reset_level - self.trip_off

    @property
    def level_on(self):
        return self.vref - self.window_on + self.offset_on

    @property
    def level_off(self):
        return self.vref + self.window_off + self.offset_off


@dataclass
class Reset:
    """What one reset leaves on vdiff, in V."""

    residue: float
    injection: float

    def __post_init__(self):
        for name in ("residue", "injection"):
            finite(name, getattr(self, name))


@dataclass
class Capacitors:
    """C1, C2 and Cp at va, in F, from the netlist."""

    c1: float
    c2: float
    cp: float

    def __post_init__(self):
        for name in ("c1", "c2"):
            positive(name, getattr(self, name))
        if finite("cp", self.cp) < 0:
            raise ModelError(f"block figure cp must not be negative, not {self.cp}")

    @property
    def ratio(self):
        return self.c1 / self.c2


def closed_loop_gain(capacitors, ota_gain):
    return capacitors.ratio / (1 + (capacitors.c1 + capacitors.c2 + capacitors.cp) / (capacitors.c2 * ota_gain))


def ota_gain(capacitors, gain):
    """The OTA gain that gives the measured closed-loop gain A_d."""
    loading = capacitors.ratio / gain - 1
    if loading <= 0:
        raise ModelError(f"closed-loop gain {gain:.4g} is not below C1/C2 = {capacitors.ratio:.4g}")
    return (capacitors.c1 + capacitors.c2 + capacitors.cp) / (capacitors.c2 * loading)


# theta_on  = 100 (dV_on  + V_inj + V_os,amp - V_os,on  + V_res) / (S A_d) + rate t_on
# theta_off = 100 (dV_off - V_inj - V_os,amp + V_os,off - V_res) / (S A_d) + rate t_off
# S is d vsf / d ln I_ph, A_d the differencing amplifier's closed-loop gain, and rate t the
# contrast that a ramp adds while the comparator decides.
@dataclass
class Corner:
    """Block figures at one corner."""

    comparators: Comparators
    reset: Reset
    gain: float
    slope: dict
    rate: dict
    delay_on: dict
    delay_off: dict

    def __post_init__(self):
        positive("gain", self.gain)
        if not self.slope:
            raise ModelError("no slope figure")
        for current, value in self.slope.items():
            positive(f"slope at {current:g} A", value)
            positive(f"rate at {current:g} A", self.figure_at(self.rate, "ramp rate", current))
            for name, delays in (("ON delay", self.delay_on), ("OFF delay", self.delay_off)):
                if finite(f"{name} at {current:g} A", self.figure_at(delays, name, current)) < 0:
                    raise ModelError(f"block figure {name} at {current:g} A must not be negative")

    @staticmethod
    def figure_at(figures, name, current):
        if current not in figures:
            raise ModelError(f"no {name} at {current:g} A")
        return figures[current]

    def volts_per_point(self, current):
        return self.slope[current] * self.gain / POINTS

    def step_on(self):
        """vdiff's fall from its level after the reset to the ON trip, in V."""
        level = self.comparators.vref + self.comparators.reset_level + self.reset.residue + self.reset.injection
        return level - self.comparators.level_on

    def step_off(self):
        level = self.comparators.vref + self.comparators.reset_level + self.reset.residue + self.reset.injection
        return self.comparators.level_off - level

    def threshold_on(self, current):
        return self.step_on() / self.volts_per_point(current) + self.rate[current] * self.delay_on[current]

    def threshold_off(self, current):
        return self.step_off() / self.volts_per_point(current) + self.rate[current] * self.delay_off[current]


@dataclass
class Samples:
    """Mismatch samples of the reset level, the trip points and the slope at one current."""

    current: float
    reset_level: list
    trip_on: list
    trip_off: list
    slope: list

    def __post_init__(self):
        names = ("reset_level", "trip_on", "trip_off", "slope")
        lengths = {len(getattr(self, name)) for name in names}
        if len(lengths) != 1:
            raise ModelError("the mismatch samples differ in number between figures")
        if lengths.pop() < 10:
            raise ModelError("fewer than 10 mismatch samples")
        for name in names:
            for value in getattr(self, name):
                finite(name, value)


@dataclass
class Kit:
    """Spreads that come from the kit's mismatch coefficients, not from samples."""

    capacitor_ratio: float
    injection: float

    def __post_init__(self):
        for name in ("capacitor_ratio", "injection"):
            if finite(name, getattr(self, name)) < 0:
                raise ModelError(f"kit spread {name} must not be negative")


@dataclass
class Term:
    """A term's own sigma at vdiff. A sampled term moves each sample's threshold; the kit's add in power."""

    name: str
    on_mv: float
    off_mv: float
    source: str
    sampled: bool = True


# The sampled terms are not added in power: each sample's threshold comes from the threshold
# equation with that sample's figures, as each transistor sample's does, so that their covariance
# over the samples stays in the total. Sample k of the block runs draws as sample k of the pixel.
# The kit's terms add in power.
@dataclass
class Spread:
    terms: list
    sampled_on_mv: float
    sampled_off_mv: float
    volts_per_point: float
    total_on_mv: float = field(init=False)
    total_off_mv: float = field(init=False)

    def __post_init__(self):
        self.total_on_mv = math.sqrt(self.sampled_on_mv**2 + sum(term.on_mv**2 for term in self.kit_terms))
        self.total_off_mv = math.sqrt(self.sampled_off_mv**2 + sum(term.off_mv**2 for term in self.kit_terms))

    @property
    def kit_terms(self):
        return [term for term in self.terms if not term.sampled]

    @property
    def covariance_on(self):
        """Covariance of the sampled terms over the samples, in mV squared."""
        return self.sampled_on_mv**2 - sum(term.on_mv**2 for term in self.terms if term.sampled)

    @property
    def covariance_off(self):
        return self.sampled_off_mv**2 - sum(term.off_mv**2 for term in self.terms if term.sampled)

    def points(self, mv):
        return 1e-3 * mv / self.volts_per_point

    @property
    def sigma_on(self):
        return self.points(self.total_on_mv)

    @property
    def sigma_off(self):
        return self.points(self.total_off_mv)


def sample_sigma(values):
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def sample_corner(corner, samples, index):
    """The corner with sample index's reset level, trip points and slope."""
    comparators = replace(
        corner.comparators,
        reset_level=samples.reset_level[index],
        trip_on=samples.trip_on[index],
        trip_off=samples.trip_off[index],
    )
    return replace(corner, comparators=comparators, slope={**corner.slope, samples.current: samples.slope[index]})


def sample_thresholds(corner, samples):
    """theta_on and theta_off of each sample, in points."""
    corners = [sample_corner(corner, samples, index) for index in range(len(samples.slope))]
    current = samples.current
    return [each.threshold_on(current) for each in corners], [each.threshold_off(current) for each in corners]


def spread(corner, samples, kit):
    """Sigma of each term at vdiff, in mV, for ON and OFF, at the samples' current."""
    current = samples.current
    if current not in corner.slope:
        raise ModelError(f"no slope at the samples' current {current:g} A")
    vref = corner.comparators.vref
    levels = np.asarray(samples.reset_level)
    offsets_on = vref + levels - np.asarray(samples.trip_on)
    offsets_off = vref + levels - np.asarray(samples.trip_off)
    amplifier = 1e3 * sample_sigma(levels)
    volts = corner.volts_per_point(current)
    on_points = corner.threshold_on(current)
    off_points = corner.threshold_off(current)
    slope = sample_sigma(samples.slope) / float(np.mean(samples.slope))
    points = f"{len(samples.slope)} operating points"
    terms = [
        Term("amplifier offset", amplifier, amplifier, points),
        Term("ON comparator offset", 1e3 * sample_sigma(offsets_on), 0.0, points),
        Term("OFF comparator offset", 0.0, 1e3 * sample_sigma(offsets_off), points),
        Term("slope", 1e3 * slope * on_points * volts, 1e3 * slope * off_points * volts, points),
        Term("injection step", 1e3 * kit.injection, 1e3 * kit.injection, "kit", sampled=False),
        Term(
            "C1/C2 ratio",
            1e3 * kit.capacitor_ratio * on_points * volts,
            1e3 * kit.capacitor_ratio * off_points * volts,
            "kit",
            sampled=False,
        ),
    ]
    on, off = sample_thresholds(corner, samples)
    return Spread(terms, 1e3 * sample_sigma(on) * volts, 1e3 * sample_sigma(off) * volts, volts)


def normal_below(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def array_share(corner, spread_at, currents):
    """Largest share of an array that misses a 20% step or fires on a 5% step, over the
    currents and both polarities; spread_at maps a current to its sigma in points."""
    missing = 0.0
    firing = 0.0
    for current in currents:
        sigma_on, sigma_off = spread_at(current)
        on = corner.threshold_on(current)
        off = corner.threshold_off(current)
        missing = max(missing, 1 - normal_below((STEP_20_ON - on) / sigma_on), 1 - normal_below((STEP_20_OFF - off) / sigma_off))
        firing = max(firing, normal_below((STEP_5_ON - on) / sigma_on), normal_below((STEP_5_OFF - off) / sigma_off))
    return missing, firing


def crossing_rate(frequency, psd, level):
    """Rice's rate of upward crossings of level by Gaussian noise of that spectrum, per s."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(psd) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum is empty or its frequencies are not increasing")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("the noise spectrum has negative or non-finite values")
    variance = np.trapezoid(psd, frequency)
    second = np.trapezoid(frequency**2 * psd, frequency)
    return math.sqrt(second / variance) * math.exp(-(level**2) / (2 * variance)), math.sqrt(variance)
