"""Cycle-by-cycle model of the pulse-skip loop."""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from . import waveform

CLOCK_HZ = 10e6
STEP_S = 0.5e-9


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Pump:
    """Output and supply currents of the doubler with every pulse passed, at two forced outputs."""

    vin_v: float
    vout_low_v: float
    vout_high_v: float
    out_low_a: float
    out_high_a: float
    vin_low_a: float
    vin_high_a: float
    vdd_a: float
    plate_rise_delay_s: float
    plate_fall_delay_s: float

    @property
    def resistance_ohm(self):
        return (self.vout_high_v - self.vout_low_v) / (self.out_low_a - self.out_high_a)

    @property
    def open_v(self):
        return self.vout_low_v + self.out_low_a * self.resistance_ohm


@dataclass(frozen=True)
class Sense:
    """Trip, divider, decision latency and noise of the sense core, referred to VOUT.

    The latency tables hold the time from a VOUT step across the trip to ABOVE changing at the
    flip-flop, one row for each depth of the VOUT level before the step and one column for each
    overdrive after it."""

    trip_v: float
    divider_ohm: float
    ratio: float
    depth_v: tuple
    overdrive_v: tuple
    latency_rise_s: tuple
    latency_fall_s: tuple
    noise_v: float


@dataclass(frozen=True)
class Rail:
    """Output node, load and quiescent draw with the pump held."""

    output_capacitance_f: float
    load_a: float
    idle_vin_a: float
    idle_vdd_a: float
    vdd_v: float


@dataclass(frozen=True)
class Parameters:
    pump: Pump
    sense: Sense
    rail: Rail


# Packets

def packet_charge(pump, vout):
    """Charge of one packet: the doubler's output current at this VOUT over half a cycle,
    q = (V_open - VOUT) / (2 f R_out)."""
    return max(pump.open_v - vout, 0.0) / (2 * CLOCK_HZ * pump.resistance_ohm)


def vin_charge(pump, vout):
    """Charge that one passed clock pulse draws from VIN, on the line through both forced points."""
    slope = (pump.vin_high_a - pump.vin_low_a) / (pump.vout_high_v - pump.vout_low_v)
    return (pump.vin_low_a + slope * (vout - pump.vout_low_v)) / CLOCK_HZ


# Comparator

def latency(sense, depth, overdrive, rising):
    """Step latency at this depth and overdrive: log-log in the overdrive, extended along the end
    segments, and linear in the depth, held at the ends of the measured depths."""
    table = np.asarray(sense.latency_rise_s if rising else sense.latency_fall_s)
    drive = np.log(np.asarray(sense.overdrive_v))
    level = math.log(max(overdrive, 1e-6))
    rows = []
    for row in np.log(table):
        if level <= drive[0]:
            value = row[0] + (row[1] - row[0]) / (drive[1] - drive[0]) * (level - drive[0])
        elif level >= drive[-1]:
            value = row[-1] + (row[-1] - row[-2]) / (drive[-1] - drive[-2]) * (level - drive[-1])
        else:
            value = float(np.interp(level, drive, row))
        rows.append(math.exp(value))
    return float(np.interp(depth, sense.depth_v, rows))


class Comparator:
    """Decision that follows VOUT across the trip.

    Once VOUT has crossed the trip, the decision flips when the integral of
    dt / latency(depth, overdrive) reaches one, where depth is the farthest VOUT went on the other
    side since the last crossing. A step therefore flips it after exactly its measured latency,
    and a return across the trip starts the count afresh."""

    def __init__(self, sense, vout):
        self.sense = sense
        self.decision = vout > sense.trip_v
        self.depth = abs(vout - sense.trip_v)
        self.progress = 0.0

    def advance(self, vout, step):
        overdrive = vout - self.sense.trip_v
        if (overdrive > 0) == self.decision:
            self.depth = max(self.depth, abs(overdrive))
            self.progress = 0.0
            return self.decision
        self.progress += step / latency(self.sense, self.depth, abs(overdrive), not self.decision)
        if self.progress >= 1.0:
            self.decision = not self.decision
            self.depth = abs(overdrive)
            self.progress = 0.0
        return self.decision


# Loop

@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    pulses: list


def simulate(parameters, load_a, stop_s, vout_start=None, seed=1, noise=True, spread=False):
    """Run the loop from vout_start (the trip if None) for stop_s.

    Each clock cycle the sample taken on the previous falling edge decides whether the pulse
    passes. A passed pulse gives one packet after each GCLK edge, delayed by the plate drivers,
    and a packet raises VOUT by q / C. VOUT falls by (load + VOUT / divider) / C between packets.
    The comparator follows VOUT plus its noise, which is drawn once a clock cycle.

    With spread set, VOUT and the comparator stand still for a draw uniform over one clock period
    at the first pulse that each burst skips, while the clock runs on. No packet is due then and
    the comparator reads above, so the only effect is that the next crossing of the trip falls at
    a fresh phase of the clock. Such a run is for the ripple only, since the held steps bias the mean."""
    pump, sense, rail = parameters.pump, parameters.sense, parameters.rail
    random = np.random.default_rng(seed)
    period = 1 / CLOCK_HZ
    steps = int(round(stop_s / STEP_S))
    per_period = int(round(period / STEP_S))
    rise_step = int(round(pump.plate_rise_delay_s / STEP_S))
    fall_step = per_period // 2 + int(round(pump.plate_fall_delay_s / STEP_S))

    vout = sense.trip_v if vout_start is None else vout_start
    offset = 0.0
    comparator = Comparator(sense, vout)
    sample = comparator.decision
    passed = False
    hold = 0
    pulses = []
    record = np.empty(steps)

    for step in range(steps):
        phase = step % per_period

        # Decide the pulse on the rising edge
        if phase == 0:
            ended = passed and sample
            passed = not sample
            if passed:
                pulses.append(step * STEP_S)
            if noise:
                offset = random.normal(0.0, sense.noise_v)
            if spread and ended and comparator.decision:
                hold = int(random.integers(per_period))

        # Hold VOUT and the comparator while the clock slips
        if hold:
            hold -= 1
            record[step] = vout
            continue

        # Deliver the packets
        if passed and phase in (rise_step, fall_step):
            vout += packet_charge(pump, vout) / rail.output_capacitance_f

        # Droop by the load and the divider
        vout -= (load_a + vout / sense.divider_ohm) * STEP_S / rail.output_capacitance_f

        # Follow the comparator
        decision = comparator.advance(vout + offset, STEP_S)

        # Sample on the falling edge
        if phase == per_period // 2:
            sample = decision

        record[step] = vout

    return Trace(np.arange(steps) * STEP_S, record, pulses)


def loop_figures(parameters, trace, begin, load_a):
    """Mean, ripple and efficiency over the whole skip cycles after begin."""
    pump, rail = parameters.pump, parameters.rail
    starts = waveform.cycle_starts(np.array(trace.pulses), 1 / CLOCK_HZ)
    first, last = waveform.window_cycles(starts, begin, trace.time[-1])
    mean = waveform.interval_mean(trace.time, trace.vout, first, last)
    ripple = waveform.interval_span(trace.time, trace.vout, first, last)
    pulses = [pulse for pulse in trace.pulses if first <= pulse < last]
    duration = last - first
    vin_current = sum(vin_charge(pump, float(np.interp(pulse, trace.time, trace.vout))) for pulse in pulses) / duration
    vdd_current = pump.vdd_a * len(pulses) / (duration * CLOCK_HZ)
    power_in = pump.vin_v * (vin_current + rail.idle_vin_a) + rail.vdd_v * (vdd_current + rail.idle_vdd_a)
    return {
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * ripple,
        "efficiency_pct": 100 * mean * load_a / power_in,
        "pulse_share_pct": 100 * len(pulses) / (duration * CLOCK_HZ),
    }


# Ripple over many skip cycles

PILOT_S = 20e-6


@dataclass
class Spread:
    """Each whole skip cycle's peak-to-peak VOUT, the pulses of its burst, and the phase of the
    fall through the trip that started the burst, in clock periods after a sampling edge.
    span_v is the peak to peak over all the cycles together."""

    ripple_v: np.ndarray
    pulses: np.ndarray
    phase: np.ndarray
    span_v: float


def skip_bursts(trace, begin):
    """The bursts after the start-up run that start at or after begin."""
    groups = waveform.bursts(np.array(trace.pulses), 1 / CLOCK_HZ)[1:]
    return [group for group in groups if group[0] >= begin]


def cycle_spread(parameters, trace, begin):
    """Ripple, burst length and crossing phase of every whole skip cycle after begin.

    A cycle runs from one burst's first rising edge to the next one's, and its ripple is the peak
    to peak of VOUT over that window, as the rail's ripple row takes it over its own."""
    period = 1 / CLOCK_HZ
    if not np.all(np.isfinite(trace.vout)):
        raise waveform.MeasureError("VOUT is not finite")
    groups = skip_bursts(trace, begin)
    if len(groups) < 2:
        raise waveform.MeasureError(f"fewer than two skip cycles after {begin:g} s")
    starts = np.array([group[0] for group in groups])
    bounds = np.searchsorted(trace.time, starts)

    # Take each cycle's peak to peak
    ripples = []
    for first, last, low, high in zip(starts[:-1], starts[1:], bounds[:-1], bounds[1:]):
        window = slice(max(low - 1, 0), high + 1)
        ripples.append(waveform.interval_span(trace.time[window], trace.vout[window], first, last))

    # Find the fall through the trip that started each burst
    falls = waveform.crossings(trace.time, trace.vout, parameters.sense.trip_v, rising=False)
    index = np.searchsorted(falls, starts[:-1]) - 1
    if np.any(index < 0):
        raise waveform.MeasureError("a burst started with no fall through the trip before it")
    phase = (falls[index] - period / 2) % period / period

    span = waveform.interval_span(trace.time, trace.vout, starts[0], starts[-1])
    return Spread(np.array(ripples), np.array([len(group) for group in groups[:-1]]), phase, span)


def ripple_spread(parameters, load_a, cycles, settle_s, seed=1):
    """Every skip cycle of a run that holds at least cycles of them after settle_s, each started
    at a fresh phase of the clock. The comparator runs without noise, as the transistors do."""

    # Size the run from a short one
    pilot = simulate(parameters, load_a, settle_s + PILOT_S, seed=seed, noise=False, spread=True)
    found = len(skip_bursts(pilot, settle_s))
    if found < 2:
        raise waveform.MeasureError(f"the pilot run holds {found} skip cycles after {settle_s:g} s")
    stop = settle_s + 1.25 * (cycles + 1) * PILOT_S / (found - 1)

    # Run the long one
    trace = simulate(parameters, load_a, stop, seed=seed, noise=False, spread=True)
    spread = cycle_spread(parameters, trace, settle_s)
    if len(spread.ripple_v) < cycles:
        raise waveform.MeasureError(f"the run holds {len(spread.ripple_v)} skip cycles, not {cycles}")
    return spread


# Trip

def draw_trips(offset_mean_v, offset_sigma_v, ratio_mean, ratio_sigma, shift_sigma_v, reference_v, count, seed):
    """Monte Carlo of the trip: (VREF + comparator offset) / divider ratio, plus a process shift."""
    random = np.random.default_rng(seed)
    offset = random.normal(offset_mean_v, offset_sigma_v, count)
    ratio = random.normal(ratio_mean, ratio_sigma, count)
    shift = random.normal(0.0, shift_sigma_v, count)
    return (reference_v + offset) / ratio + shift


def trip_yield(trips, centre, window):
    """Share of trips inside centre +- window, in percent."""
    trips = np.asarray(trips)
    return 100.0 * float(np.count_nonzero(np.abs(trips - centre) <= window)) / len(trips)


def normal_yield(sigma, window, offset=0.0):
    """Share of a Gaussian with this sigma, centred offset from the window's centre, inside +- window, in percent.

    With no offset this is 2 Phi(window / sigma) - 1."""
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    def phi(x):
        return 0.5 * (1 + math.erf(x / math.sqrt(2)))
    return 100.0 * (phi((window - offset) / sigma) - phi((-window - offset) / sigma))


def _lower_gamma_share(a, x):
    """Regularised lower incomplete gamma function P(a, x), by its series or its continued fraction."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        for count in range(1, 1000):
            term *= x / (a + count)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * scale
    # Lentz's continued fraction for Q(a, x)
    b = x + 1 - a
    c = 1 / 1e-300
    d = 1 / b
    h = d
    for count in range(1, 1000):
        an = -count * (count - a)
        b += 2
        d = an * d + b
        d = 1e-300 if abs(d) < 1e-300 else d
        c = b + an / c
        c = 1e-300 if abs(c) < 1e-300 else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - scale * h


def chi_square_quantile(share, freedom):
    """The value below which a chi-square variable of this many degrees of freedom falls with this share."""
    if not 0 < share < 1 or freedom < 1:
        raise ValueError("share must lie between 0 and 1 and freedom be at least 1")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = 0.5 * (low + high)
        if _lower_gamma_share(freedom / 2, middle / 2) < share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma_upper_bound(sigma, samples, confidence=0.95):
    """One-sided upper confidence bound of a Gaussian's sigma estimated from samples values."""
    if samples < 2:
        raise ValueError("a sigma needs two samples or more")
    return sigma * math.sqrt((samples - 1) / chi_square_quantile(1 - confidence, samples - 1))


# Parameter files

def save_parameters(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1)


def _numbers(values, where):
    """A list of finite numbers, or a list of such lists, as tuples."""
    if not values:
        raise ParameterError(f"{where}: empty list")
    if all(isinstance(item, list) for item in values):
        return tuple(_numbers(item, where) for item in values)
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in values):
        raise ParameterError(f"{where}: not a list of numbers")
    return tuple(float(item) for item in values)


def _build(kind, values, where):
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: not a table")
    names = [field.name for field in fields(kind)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParameterError(f"{where}: missing {missing}, unknown {unknown}")
    built = {}
    for name in names:
        value = values[name]
        if isinstance(value, list):
            built[name] = _numbers(value, f"{where}.{name}")
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            built[name] = float(value)
        else:
            raise ParameterError(f"{where}.{name}: not a finite number ({value!r})")
    return kind(**built)


def load_parameters(path):
    """Read a parameter file; a missing, partial or garbled file raises ParameterError."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(data, dict) or set(data) != {"pump", "sense", "rail"}:
        raise ParameterError(f"{path}: needs exactly the tables pump, sense and rail")
    parameters = Parameters(_build(Pump, data["pump"], "pump"), _build(Sense, data["sense"], "sense"),
                            _build(Rail, data["rail"], "rail"))
    check(parameters)
    return parameters


def check(parameters):
    """Reject values that no working block gives."""
    pump, sense, rail = parameters.pump, parameters.sense, parameters.rail
    if not pump.vout_high_v > pump.vout_low_v or not pump.out_low_a > pump.out_high_a > 0:
        raise ParameterError("pump: the output current must fall as the forced output rises")
    if not pump.open_v > pump.vout_high_v:
        raise ParameterError("pump: open-circuit voltage below the forced output")
    shape = (len(sense.depth_v), len(sense.overdrive_v))
    for name in ("latency_rise_s", "latency_fall_s"):
        table = getattr(sense, name)
        if len(table) != shape[0] or any(len(row) != shape[1] for row in table):
            raise ParameterError(f"sense: {name} needs one row a depth and one column an overdrive")
        if min(min(row) for row in table) <= 0:
            raise ParameterError(f"sense: {name} holds a latency that is not positive")
    if min(shape) < 2 or np.any(np.diff(sense.depth_v) <= 0) or np.any(np.diff(sense.overdrive_v) <= 0):
        raise ParameterError("sense: depths and overdrives must be two or more, rising")
    if sense.divider_ohm <= 0 or sense.ratio <= 0 or sense.noise_v < 0:
        raise ParameterError("sense: divider and ratio must be positive and noise not negative")
    if rail.output_capacitance_f <= 0 or rail.load_a < 0:
        raise ParameterError("rail: output capacitance must be positive and load not negative")
