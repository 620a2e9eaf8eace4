import numpy as np
import pytest

from kahlift import waveform
from kahlift.waveform import MeasureError
from helpers import PERIOD, plate_waves


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    rising = waveform.crossings(time, signal, 0.5, True)
    falling = waveform.crossings(time, signal, 0.5, False)
    assert rising == pytest.approx([1 / 12], abs=1e-4)
    assert falling == pytest.approx([5 / 12], abs=1e-4)


def test_interval_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert waveform.interval_mean(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0)
    # a partial first sample must be interpolated, not dropped
    assert waveform.interval_mean(time, 2 * time, 2.05, 3.05) == pytest.approx(5.1)


def test_interval_mean_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        waveform.interval_mean(time, time, 0.5, 1.5)


def test_span_of_a_sawtooth():
    time = np.linspace(0, 4, 4001)
    saw = 5.0 + 0.1 * ((time % 1.0) - 0.5)
    assert waveform.interval_span(time, saw, 0.2, 3.7) == pytest.approx(0.1, abs=1e-3)


def test_bursts_and_cycle_starts():
    # five pulses of start-up, then bursts of three every 2 us
    pulses = [k * PERIOD for k in range(5)] + [2e-6 + b * 2e-6 + k * PERIOD for b in range(3) for k in range(3)]
    groups = waveform.bursts(np.array(pulses), PERIOD)
    assert [len(group) for group in groups] == [5, 3, 3, 3]
    starts = waveform.cycle_starts(np.array(pulses), PERIOD)
    assert starts[:5] == pytest.approx([0, 1e-7, 2e-7, 3e-7, 4e-7])
    assert starts[5:] == pytest.approx([2e-6, 4e-6, 6e-6])


def test_cycle_mean_of_skip_cycles():
    # output rises over each burst and droops linearly: mean over whole cycles is known
    time = np.linspace(0, 10e-6, 100001)
    phase = (time % 2e-6) / 2e-6
    vout = 4.95 + 0.1 * np.where(phase < 0.25, phase / 0.25, (1 - phase) / 0.75)
    first, last = waveform.window_cycles([0, 2e-6, 4e-6, 6e-6, 8e-6], 1e-6, 9e-6)
    assert (first, last) == (2e-6, 8e-6)
    assert waveform.interval_mean(time, vout, first, last) == pytest.approx(5.0, abs=1e-4)


def test_window_with_one_cycle_start_fails():
    with pytest.raises(MeasureError):
        waveform.window_cycles([0, 2e-6, 4e-6], 1e-6, 3e-6)


@pytest.mark.parametrize("lengths", [(2, 4), (4, 2)])
def test_burst_packets_takes_the_longest(lengths):
    pulses = [start + k * PERIOD for start, count in zip((1e-6, 3e-6), lengths) for k in range(count)]
    time, bota, _ = plate_waves(pulses, 5e-6)
    rising = waveform.crossings(time, bota, 1.65, True)
    falling = waveform.crossings(time, bota, 1.65, False)
    assert waveform.burst_packets(rising, falling, PERIOD, 0.5e-6, 5e-6) == 8


def test_burst_cut_by_the_window_is_left_out():
    pulses = [1e-6 + k * PERIOD for k in range(6)] + [3e-6 + k * PERIOD for k in range(2)]
    time, bota, _ = plate_waves(pulses, 5e-6)
    rising = waveform.crossings(time, bota, 1.65, True)
    falling = waveform.crossings(time, bota, 1.65, False)
    assert waveform.burst_packets(rising, falling, PERIOD, 1.2e-6, 5e-6) == 4


def test_skew_known_delay():
    time, bota, botb = plate_waves([1e-6 + k * PERIOD for k in range(5)], 2e-6, skew=0.3e-9, step=0.05e-9)
    rising = waveform.crossings(time, bota, 1.65, True)
    falling = waveform.crossings(time, botb, 1.65, False)
    assert waveform.skew(rising, falling, 0, 2e-6) == pytest.approx(0.3e-9, abs=0.02e-9)


@pytest.mark.parametrize("delays", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_skew_takes_the_worst_edge(delays):
    rising = np.array([1e-6, 2e-6])
    falling = rising + np.array(delays)
    assert waveform.skew(rising, falling, 0, 3e-6) == pytest.approx(0.6e-9)


def test_settle_time_known_entry():
    # cycle means 4.0, 4.5, 4.95 (in), 4.85 (out again), then 5.0 for good
    starts = [10e-6, 11e-6, 12e-6, 13e-6, 14e-6, 15e-6, 16e-6]
    levels = [4.0, 4.5, 4.95, 4.85, 5.0, 5.0]
    time = np.linspace(0, 17e-6, 17001)
    vout = np.full_like(time, 5.0)
    for start, level in zip(starts, levels):
        vout[(time >= start) & (time < start + 1e-6)] = level
    assert waveform.settle_time(time, vout, starts, 10e-6, 4.9, 5.1) == pytest.approx(4e-6, abs=2e-9)


def test_settle_time_never_entered_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, np.full_like(time, 4.5), [1e-6, 2e-6, 3e-6], 0.5e-6, 4.9, 5.1)
