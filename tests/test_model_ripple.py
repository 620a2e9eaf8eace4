"""Known-answer tests of the model's ripple over many skip cycles."""

import numpy as np
import pytest

from kahlift import model, model_bench, waveform
from kahlift.spicejobs import JobError

TRIP = 4.97
LATENCY = 16e-9
PERIOD = 1 / model.CLOCK_HZ


def flat_pump_parameters():
    """Packets of 18.75 mV whatever VOUT, 15 mV of droop a period, and a 16 ns comparator.

    The pump line is almost flat, so each packet carries 0.75 mA over half a cycle into 2 nF.
    300 uA from 2 nF is 0.15 mV/ns. The comparator flips once VOUT has stayed 16 ns on the other
    side, so each falling edge samples VOUT as it stood 16 ns before."""
    pump = model.Pump(vin_v=3.3, vout_low_v=4.8, vout_high_v=5.2, out_low_a=0.750001e-3, out_high_a=0.75e-3,
                      vin_low_a=1.8e-3, vin_high_a=1.4e-3, vdd_a=1e-6, plate_rise_delay_s=5e-9,
                      plate_fall_delay_s=5e-9)
    table = ((LATENCY, LATENCY), (LATENCY, LATENCY))
    sense = model.Sense(trip_v=TRIP, divider_ohm=1e15, ratio=7 / 29, depth_v=(0.01, 0.05),
                        overdrive_v=(0.001, 0.1), latency_rise_s=table, latency_fall_s=table, noise_v=0.0)
    rail = model.Rail(output_capacitance_f=2e-9, load_a=300e-6, idle_vin_a=10e-6, idle_vdd_a=0.2e-6, vdd_v=1.8)
    return model.Parameters(pump, sense, rail)


@pytest.fixture(scope="module")
def spread():
    print("running 1000 skip cycles of the flat pump")
    return model.ripple_spread(flat_pump_parameters(), 300e-6, 1000, 5e-6)


def test_flat_pump_packet():
    packet = model.packet_charge(flat_pump_parameters().pump, TRIP) / 2e-9
    assert packet == pytest.approx(18.75e-3, rel=1e-5)


def test_spread_fills_the_clock_period(spread):
    counts, _ = np.histogram(spread.phase, bins=20, range=(0.0, 1.0))
    print(f"{len(spread.ripple_v)} skip cycles, crossings per phase bin {counts.tolist()}")
    assert len(spread.ripple_v) >= 1000
    assert counts.min() >= 30


def test_late_first_packet_buys_one_more_pulse(spread):
    # The first packet lands 16 ns of latency, a wait w of 0 to 100 ns for a sampling edge, 50 ns
    # to the rising edge and 5 ns of plate delay after the crossing, so 10.65 to 25.65 mV below the
    # trip. The next sample reads VOUT as it stood 29 ns after that packet's 18.75 mV, so one pulse
    # ends the burst only if the dip is under 14.4 mV, a wait under 25 ns.
    lengths, counts = np.unique(spread.pulses, return_counts=True)
    share = counts[list(lengths).index(2)] / len(spread.pulses)
    print(f"burst lengths {lengths.tolist()}, counts {counts.tolist()}, two-pulse share {share:.3f}")
    assert lengths.tolist() == [1, 2]
    assert share == pytest.approx(0.75, abs=0.04)


def test_one_more_pulse_adds_one_pair_of_packets(spread):
    # A burst of k pulses rises 2k packets less (2k - 1) half periods of droop: 30 mV for one
    # pulse, 52.5 mV for two. A cycle reads just that when the next dip is no deeper than its own.
    least = {length: 1e3 * spread.ripple_v[spread.pulses == length].min() for length in (1, 2)}
    print(f"least ripple by burst length {least}")
    assert least[1] == pytest.approx(30.0, abs=0.2)
    assert least[2] == pytest.approx(52.5, abs=0.2)
    assert least[2] - least[1] == pytest.approx(2 * 18.75 - 15.0, abs=0.2)


def test_worst_cycle_is_the_earliest_long_burst(spread):
    # The worst is a two-pulse burst whose wait was the shortest that gives two pulses (25 ns),
    # closed by the deepest next dip (a 100 ns wait): 52.5 mV plus 0.15 mV/ns over 100 - 25 - 5 ns.
    figures = model_bench.spread_figures(spread)
    print(f"spread figures {figures}")
    assert figures["ripple_worst_mv"] == pytest.approx(63.0, abs=1.0)
    assert figures["ripple_worst_mv"] <= 63.2
    assert figures["ripple_q50_mv"] < figures["ripple_q90_mv"] < figures["ripple_q99_mv"] <= figures["ripple_worst_mv"]
    assert figures["ripple_worst_mv"] <= figures["ripple_span_mv"]
    assert figures["skip_cycles"] == len(spread.ripple_v)


def test_locked_loop_misses_the_short_burst():
    # Without the spread this loop locks with its crossing in one place and never shows a one-pulse burst
    parameters = flat_pump_parameters()
    trace = model.simulate(parameters, 300e-6, 60e-6, noise=False)
    locked = model.cycle_spread(parameters, trace, 5e-6)
    print(f"locked loop: bursts {np.unique(locked.pulses).tolist()}, phases {np.round(locked.phase[:5], 3).tolist()}")
    counts, _ = np.histogram(locked.phase, bins=20, range=(0.0, 1.0))
    assert set(locked.pulses.tolist()) == {2}
    assert np.count_nonzero(counts) <= 2


# Skip cycles of a drawn waveform

def sawtooth(starts, extra_cycle=None):
    """VOUT that falls through the trip 200 ns before the first burst start, steps 40 mV above the
    trip just after each start and falls to 10 mV below it by the next, with 22.5 mV more in one cycle."""
    time = np.arange(10400) * model.STEP_S
    lead = (time > starts[0] - 0.4e-6) & (time <= starts[0])
    vout = np.where(time <= starts[0] - 0.4e-6, TRIP + 0.010, TRIP - 0.010)
    vout[lead] = TRIP + 0.010 - 0.020 * (time[lead] - starts[0] + 0.4e-6) / 0.4e-6
    tops = []
    for index, (first, last) in enumerate(zip(starts[:-1], starts[1:])):
        tops.append(0.040 + (0.0225 if index == extra_cycle else 0.0))
        inside = (time > first) & (time <= last)
        fall = (time[inside] - first - model.STEP_S) / (last - first - model.STEP_S)
        vout[inside] = TRIP + tops[-1] - (tops[-1] + 0.010) * fall
    return model.Trace(time, vout, [0.0] + list(starts)), tops


def test_cycle_ripple_and_phase_of_a_drawn_waveform():
    starts = [step * model.STEP_S for step in (2000, 4000, 6400, 8000, 10000)]
    trace, tops = sawtooth(starts, extra_cycle=1)
    cycles = model.cycle_spread(flat_pump_parameters(), trace, 0.5e-6)
    print(f"ripple {np.round(1e3 * cycles.ripple_v, 4).tolist()} mV, phase {np.round(cycles.phase, 4).tolist()}")
    assert 1e3 * cycles.ripple_v == pytest.approx([50.0, 72.5, 50.0, 50.0], abs=1e-6)
    assert cycles.pulses.tolist() == [1, 1, 1, 1]
    assert 1e3 * cycles.span_v == pytest.approx(72.5, abs=1e-6)

    # Find each crossing on its cycle's fall, and its phase after the sampling edge at 50 ns
    crossings = [starts[0] - 0.2e-6] + [last - 0.010 / (top + 0.010) * (last - first)
                                         for first, last, top in zip(starts[:-2], starts[1:-1], tops)]
    expected = [((crossing - PERIOD / 2) % PERIOD) / PERIOD for crossing in crossings]
    print(f"expected phase {np.round(expected, 4).tolist()}")
    assert cycles.phase == pytest.approx(expected, abs=0.01)


def test_cycles_before_begin_are_left_out():
    starts = [step * model.STEP_S for step in (2000, 4000, 6400, 8000, 10000)]
    trace, _ = sawtooth(starts, extra_cycle=0)
    cycles = model.cycle_spread(flat_pump_parameters(), trace, 1.5e-6)
    assert 1e3 * cycles.ripple_v == pytest.approx([50.0, 50.0, 50.0], abs=1e-6)


# Figures and their inputs

def made_spread(ripples_mv, phase=None):
    count = len(ripples_mv)
    phase = np.linspace(0.0, 1.0, count, endpoint=False) if phase is None else phase
    ripples = 1e-3 * np.asarray(ripples_mv, dtype=float)
    return model.Spread(ripples, np.full(count, 3), phase, float(ripples.max()) if count else 0.0)


def test_figures_of_a_known_distribution():
    # 1 to 1000 mV in a shuffled order: the quantiles fall on the line through the sorted values
    ripples = np.random.default_rng(7).permutation(np.arange(1.0, 1001.0))
    figures = model_bench.spread_figures(made_spread(ripples))
    print(f"figures {figures}")
    assert figures["ripple_worst_mv"] == pytest.approx(1000.0)
    assert figures["ripple_q50_mv"] == pytest.approx(500.5)
    assert figures["ripple_q90_mv"] == pytest.approx(900.1)
    assert figures["ripple_q99_mv"] == pytest.approx(990.01)
    assert figures["skip_cycles"] == 1000


@pytest.mark.parametrize("case", ["few", "nan", "half_period", "lengths"])
def test_figures_refuse_bad_input(case):
    ripples = np.full(1000, 120.0)
    if case == "few":
        spread = made_spread(ripples[:999])
    elif case == "nan":
        ripples[17] = np.nan
        spread = made_spread(ripples)
    elif case == "half_period":
        spread = made_spread(ripples, np.linspace(0.0, 0.5, 1000))
    else:
        spread = made_spread(ripples)
        spread.phase = spread.phase[:-1]
    with pytest.raises(JobError):
        model_bench.spread_figures(spread)


def test_pump_that_never_skips_fails():
    # 2 mA is beyond the pump, so every pulse passes and no skip cycle ever starts
    with pytest.raises(waveform.MeasureError):
        model.ripple_spread(flat_pump_parameters(), 2e-3, 1000, 5e-6)


def test_waveform_with_nan_fails():
    trace, _ = sawtooth([step * model.STEP_S for step in (2000, 4000, 6400, 8000, 10000)])
    trace.vout[3000] = np.nan
    with pytest.raises(waveform.MeasureError):
        model.cycle_spread(flat_pump_parameters(), trace, 0.5e-6)


def test_spread_option_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VLOGIC"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(JobError):
        model_bench.main(["--spread"])
    with pytest.raises(SystemExit):
        model_bench.main(["--spread", "--mean"])
