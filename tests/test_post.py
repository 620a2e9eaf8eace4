import numpy as np
import pytest

from kahlift import post
from kahlift.post import PostError
from kahlift.waveform import MeasureError
from helpers import PERIOD, plate_waves, write_raw


def test_spice_numbers():
    assert post.spice_number("300u") == pytest.approx(300e-6)
    assert post.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert post.spice_number("2e-6") == pytest.approx(2e-6)
    assert post.spice_number("10") == 10
    with pytest.raises(PostError):
        post.spice_number("abc")


def test_deck_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param vdd=3.3\n.param t_up=70u t_down=100u tstop={a ? b : c}\n.PARAM Iload=10u\n")
    values = post.deck_parameters(deck)
    assert values == pytest.approx({"vdd": 3.3, "t_up": 70e-6, "t_down": 100e-6, "iload": 10e-6})
    with pytest.raises(PostError):
        post.need(values, "t_release")


def rail_waves(vin=3.3, iin=1e-3, idd=20e-6, iout=0.3e-3, ireset=0.0):
    # continuous pumping, so every clock period is a cycle
    time, bota, botb = plate_waves([k * PERIOD for k in range(60)], 6e-6, swing=vin)
    vout = 5.0 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    return {
        "time": time, "v(vout)": vout, "v(vin)": np.full_like(time, vin), "v(vdd)": np.full_like(time, 1.8),
        "i(vvin)": np.full_like(time, -iin), "i(vvdd)": np.full_like(time, -idd),
        "i(vload)": np.full_like(time, iout), "v(xdut.bota)": bota, "v(xdut.botb)": botb,
        "i(vreset)": np.full_like(time, -ireset), "v(reset_source)": np.full_like(time, 1.8),
    }


def test_regulation_known_answers():
    figures = post.regulation_figures(rail_waves(), {"vdd": 3.3}, 1e-6, 5e-6)
    assert figures["vout_mean_v"] == pytest.approx(5.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(40.0, rel=0.01)
    # 5 V x 0.3 mA over 3.3 V x 1 mA + 1.8 V x 20 uA
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.5e-3 / (3.3e-3 + 36e-6), rel=1e-3)
    assert figures["iq_ua"] == pytest.approx(1020.0, rel=1e-6)
    assert figures["skew_ns"] < 0.05
    # 39 whole clock cycles between the first and last cycle start, two packets each
    assert figures["burst_packets"] == 78


def test_efficiency_counts_the_logic_supply():
    low = post.regulation_figures(rail_waves(idd=0.0), {"vdd": 3.3}, 1e-6, 5e-6)["efficiency_pct"]
    high = post.regulation_figures(rail_waves(idd=200e-6), {"vdd": 3.3}, 1e-6, 5e-6)["efficiency_pct"]
    assert low > high


def test_supply_current_counts_the_reset_driver():
    figures = post.regulation_figures(rail_waves(ireset=1e-6), {"vdd": 3.3}, 1e-6, 5e-6)
    assert figures["iq_ua"] == pytest.approx(1021.0, rel=1e-6)


def test_input_power_counts_the_reset_driver():
    # 100 uA from the 1.8 V reset driver adds 180 uW to the 3.3 mW and 36 uW of the supplies
    figures = post.regulation_figures(rail_waves(ireset=100e-6), {"vdd": 3.3}, 1e-6, 5e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.5e-3 / (3.3e-3 + 36e-6 + 180e-6), rel=1e-6)


def decoder_waves(en_a, en_b, mux_en, vlogic=1.8):
    time = np.linspace(0, 10e-6, 101)
    return {"time": time, "v(xdut.en_a)": np.full_like(time, en_a * vlogic),
            "v(xdut.en_b)": np.full_like(time, en_b * vlogic), "v(xdut.mux_en)": np.full_like(time, mux_en * vlogic)}


@pytest.mark.parametrize("levels, errors", [((1, 1, 0), 0), ((0.25, 1, 0), 1), ((1, 0, 1), 2), ((0, 0, 1), 3),
                                            ((0.95, 1, 0.05), 0)])
def test_normal_mode_errors(levels, errors):
    assert post.normal_mode_errors(decoder_waves(*levels), 1.8, 2e-6, 8e-6) == errors


def test_normal_mode_needs_every_output():
    waves = decoder_waves(1, 1, 0)
    del waves["v(xdut.mux_en)"]
    with pytest.raises(PostError):
        post.normal_mode_errors(waves, 1.8, 2e-6, 8e-6)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.param vdd=3.3 t_measure=1u\n")
    with pytest.raises(PostError):
        post.main(["regulation", "--folder", str(tmp_path)])


def test_load_step_error_is_the_worst_window(tmp_path):
    time, bota, botb = plate_waves([k * PERIOD for k in range(300)], 30e-6)
    vout = np.where(time < 10e-6, 5.02, np.where(time < 20e-6, 4.93, 5.01))
    waves = {"time": time, "v(vout)": vout, "v(xdut.bota)": bota, "v(xdut.botb)": botb}
    write_raw(tmp_path / "rail.raw", waves)
    parameters = {"vdd": 3.3, "t_up": 10e-6, "t_down": 20e-6, "t_stop": 29.9e-6, "t_settle": 5e-6,
                  "t_settle_heavy": 3e-6}
    figures, _ = post.post_load_step(str(tmp_path), parameters)
    assert figures["error_max_mv"] == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_top_swing_either_plate_high(sign):
    time = np.linspace(0, 1e-6, 101)
    waves = {"v(xdut.xpump.topa)": 3.3 + sign * 1.5 * np.sin(2 * np.pi * 1e6 * time),
             "v(xdut.xpump.topb)": 3.3 - sign * 1.5 * np.sin(2 * np.pi * 1e6 * time)}
    assert post.top_swing(waves) == pytest.approx(3.0, rel=1e-3)


def test_top_swing_needs_both_plates():
    with pytest.raises(KeyError):
        post.top_swing({"v(xdut.xpump.topa)": np.zeros(3)})


def test_reset_current_is_the_last_microsecond():
    time = np.linspace(0, 10e-6, 10001)
    # 1 mA until 0.5 us before release, then 3 mA
    current = np.where(time < 7.5e-6, -1e-3, -3e-3)
    mean = post.reset_current({"time": time, "i(vvin)": current}, 8e-6)
    assert mean == pytest.approx(2e-3, rel=1e-3)


def stack_waves(peaks):
    time = np.linspace(0, 4e-6, 401)
    vin = np.clip(time / 2e-6, 0, 1) * 3.3
    waves = {"time": time, "v(vin)": vin}
    for node, peak in zip(post.STACK_NODES, peaks):
        bump = peak * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
        waves[f"v({node})"] = vin + bump
    return waves


@pytest.mark.parametrize("peaks, answer", [((0.2, 0.7, 0.1, 0.0, 0.3), 0.7), ((0.7, 0.2, 0.1, 0.0, 1.1), 1.1)])
def test_stack_over_vin_picks_the_highest_node(peaks, answer):
    assert post.stack_over_vin(stack_waves(peaks)) == pytest.approx(answer, abs=1e-3)


def test_stack_over_vin_needs_every_node():
    waves = stack_waves((0.1, 0.1, 0.1, 0.1, 0.1))
    del waves["v(xdut.xsense.ks2)"]
    with pytest.raises(PostError):
        post.stack_over_vin(waves)


WALK_TIMES = {"t_release": 1e-6, "t_branch_a": 3e-6, "t_branch_b": 5e-6, "t_normal": 7e-6, "t_trip": 9e-6,
              "t_trip_end": 11e-6, "t_stop": 13e-6, "t_settle": 1e-6, "vdd": 3.3}


def walk_waves(levels):
    """Skip cycles of two pulses every 400 ns, none in mode 01, VOUT flat in reset and in each step."""
    pulses = [start + offset for start in np.arange(0.2e-6, 12.9e-6, 400e-9) for offset in (0.0, PERIOD)
              if not 9e-6 <= start < 11e-6]
    time, bota, botb = plate_waves(pulses, 13e-6)
    edges = [1e-6, 3e-6, 5e-6, 7e-6, 9e-6, 11e-6]
    vout = np.full_like(time, levels[0])
    for edge, level in zip(edges, levels[1:]):
        vout[time >= edge] = level
    # dip after the change to 10 and bump after the return from 01
    vout[(time > 3.3e-6) & (time < 3.35e-6)] = 4.90
    vout[(time > 11.2e-6) & (time < 11.25e-6)] = 5.07
    return {"time": time, "v(vout)": vout, "v(xdut.bota)": bota, "v(xdut.botb)": botb}


def test_walk_known_answers():
    figures = post.walk_figures(walk_waves((5.0, 5.0, 4.96, 4.98, 5.02, 4.99, 5.01)), WALK_TIMES)
    assert figures["vout_mean_10_v"] == pytest.approx(4.96, abs=1e-4)
    assert figures["vout_mean_11_v"] == pytest.approx(4.98, abs=1e-4)
    assert figures["vout_mean_01_v"] == pytest.approx(4.99, abs=1e-4)
    assert figures["vout_mean_00_v"] == pytest.approx(5.02, abs=1e-4)
    assert figures["vout_mean_v"] == pytest.approx(4.96, abs=1e-4)
    assert figures["excursion_00_10_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["excursion_10_11_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["excursion_11_00_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["excursion_00_01_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["excursion_01_00_mv"] == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("levels, mean_00, mean_branch", [
    ((5.0, 5.03, 4.99, 4.97, 4.98, 5.0, 5.01), 5.03, 4.97),
    ((5.0, 5.01, 4.97, 4.99, 5.03, 5.0, 4.98), 5.03, 4.97),
])
def test_walk_picks_the_worst_mean(levels, mean_00, mean_branch):
    figures = post.walk_figures(walk_waves(levels), WALK_TIMES)
    assert figures["vout_mean_00_v"] == pytest.approx(mean_00, abs=1e-4)
    assert figures["vout_mean_v"] == pytest.approx(mean_branch, abs=1e-4)


def test_walk_rejects_bad_times():
    waves = walk_waves((5.0,) * 7)
    with pytest.raises(PostError):
        post.walk_figures(waves, {**WALK_TIMES, "t_trip": 12e-6})
    missing = dict(WALK_TIMES)
    del missing["t_branch_b"]
    with pytest.raises(PostError):
        post.walk_figures(waves, missing)


def test_walk_settles_over_a_whole_step():
    # 11 us - 9 us falls just short of 2 us in floating point
    figures = post.walk_figures(walk_waves((5.0, 5.0, 4.96, 4.98, 5.02, 4.99, 5.01)), {**WALK_TIMES, "t_settle": 2e-6})
    assert figures["vout_mean_01_v"] == pytest.approx(4.99, abs=1e-4)


def test_start_up_cycles_ignore_edges_before_release():
    burst = [8e-6 + k * PERIOD for k in range(20)]
    rising = np.array([0.96e-6] + burst + [15e-6, 15.1e-6, 22e-6])
    starts = post.release_cycles(rising, 8e-6)
    assert starts[:20] == pytest.approx(burst)
    assert starts[20:] == pytest.approx([15e-6, 22e-6])


def test_start_up_cycles_need_an_edge_after_release():
    with pytest.raises(MeasureError):
        post.release_cycles(np.array([0.96e-6]), 8e-6)


# Settled starts

GOOD_LOG = "Using KLU as Direct Linear Solver\n\nInitial Transient Solution\n--------------------------\n"


def settled_waves(vout=4.93, topa=3.3, topb=4.93):
    time = np.linspace(0, 1e-6, 11)
    return {"time": time, "v(vout)": np.full_like(time, vout), "v(xdut.xpump.topa)": np.full_like(time, topa),
            "v(xdut.xpump.topb)": np.full_like(time, topb)}


def test_initial_conditions_read_numbers_and_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param vout_start=4.93\n.ic v(vout)={vout_start} v(xdut.xpump.topa)={vdd} V(x.n)=1.5m\n")
    entries = post.initial_conditions(deck, {"vout_start": 4.93, "vdd": 3.3})
    assert entries == [("vout", pytest.approx(4.93)), ("xdut.xpump.topa", pytest.approx(3.3)),
                       ("x.n", pytest.approx(1.5e-3))]
    with pytest.raises(PostError):
        post.initial_conditions(deck, {"vout_start": 4.93})


ENTRIES = [("vout", 4.93), ("xdut.xpump.topa", 3.3), ("xdut.xpump.topb", 4.93)]


def test_settled_start_passes_a_clean_start():
    post.check_settled_start(GOOD_LOG, ENTRIES, settled_waves())


@pytest.mark.parametrize("log", [
    "Using KLU\n",
    GOOD_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n" + GOOD_LOG,
])
def test_settled_start_rejects_an_unconverged_operating_point(log):
    with pytest.raises(PostError):
        post.check_settled_start(log, ENTRIES, settled_waves())


@pytest.mark.parametrize("waves", [settled_waves(topa=3.25), settled_waves(vout=4.94), settled_waves(topb=4.90)])
def test_settled_start_rejects_a_node_away_from_its_setting(waves):
    with pytest.raises(PostError):
        post.check_settled_start(GOOD_LOG, ENTRIES, waves)


def test_settled_start_must_begin_below_the_trip():
    entries = [("vout", 4.98), ("xdut.xpump.topa", 3.3), ("xdut.xpump.topb", 4.93)]
    with pytest.raises(PostError):
        post.check_settled_start(GOOD_LOG, entries, settled_waves(vout=4.98))
    with pytest.raises(PostError):
        post.check_settled_start(GOOD_LOG, ENTRIES[1:], settled_waves())


def test_settled_start_needs_every_node_saved():
    waves = settled_waves()
    del waves["v(xdut.xpump.topb)"]
    with pytest.raises(PostError):
        post.check_settled_start(GOOD_LOG, ENTRIES, waves)


# Late bias

def bias_waves(before, after, arrival=35e-6):
    time = np.linspace(0, 50e-6, 5001)
    vout = np.where(time <= arrival, before, after)
    return {"time": time, "v(vout)": vout}


@pytest.mark.parametrize("before, after", [(2.8, 5.04), (5.3, 4.9)])
def test_bias_figures_split_at_the_arrival(tmp_path, before, after):
    write_raw(tmp_path / "rail.raw", bias_waves(before, after))
    figures, _ = post.post_startup_bias(str(tmp_path), {"t_release": 5e-6, "t_bias": 35e-6})
    assert figures["vout_max_absent_v"] == pytest.approx(before)
    assert figures["vout_max_late_v"] == pytest.approx(after)
    assert figures["vout_max_v"] == pytest.approx(max(before, after))


def test_bias_must_stay_absent_long_enough(tmp_path):
    write_raw(tmp_path / "rail.raw", bias_waves(2.8, 5.0))
    with pytest.raises(PostError):
        post.post_startup_bias(str(tmp_path), {"t_release": 5e-6, "t_bias": 15e-6})
    with pytest.raises(PostError):
        post.post_startup_bias(str(tmp_path), {"t_release": 5e-6, "t_bias": 60e-6})


# Sampling flip-flop

def flop_waves(changes, reset_until=0.0, vlogic=1.8):
    """A 10 MHz clock rising at 50 ns past each 100 ns, and a sample that toggles at the given times."""
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = np.where((time % 100e-9) >= 50e-9, vlogic, 0.0)
    sample = np.zeros_like(time)
    for when in changes:
        sample = np.where(time >= when, vlogic - sample, sample)
    reset = np.where(time < reset_until, 0.0, vlogic)
    return {"time": time, "v(clk)": clock, "v(reset_n)": reset, "v(xdut.xctrl.sample)": sample}


def test_sample_changes_after_falling_edges_pass():
    # CLK falls at each 100 ns; the sample follows 1 ns later
    assert len(post.sample_off_edge(flop_waves([301e-9, 801e-9, 1201e-9]), 1.8)) == 0


def test_sample_change_at_a_rising_edge_is_found():
    events = post.sample_off_edge(flop_waves([301e-9, 650.5e-9, 1201e-9]), 1.8)
    assert events == pytest.approx([650.5e-9], abs=0.2e-9)


def test_sample_change_long_after_a_fall_is_found():
    events = post.sample_off_edge(flop_waves([330e-9]), 1.8)
    assert events == pytest.approx([330e-9], abs=0.2e-9)


def test_sample_resolving_late_after_a_fall_passes():
    # a near-metastable master latch resolves 10 ns after the fall
    assert len(post.sample_off_edge(flop_waves([310e-9, 1220e-9]), 1.8)) == 0


def test_sample_change_in_reset_is_allowed():
    assert len(post.sample_off_edge(flop_waves([250.5e-9], reset_until=400e-9), 1.8)) == 0
    assert len(post.sample_off_edge(flop_waves([450.5e-9], reset_until=400e-9), 1.8)) == 1


def test_sample_check_needs_its_nodes():
    waves = flop_waves([301e-9])
    del waves["v(reset_n)"]
    with pytest.raises(PostError):
        post.sample_off_edge(waves, 1.8)


# Start-up after a second reset

def restart_waves():
    """Pumping from 2 us, in the window from 8 us; reset again at 20 us drops VOUT to 4.7 V, back by 24 us."""
    pulses = [2e-6 + k * PERIOD for k in range(60)] + [9e-6 + k * 1e-6 for k in range(11)]
    pulses += [22e-6 + k * PERIOD for k in range(30)] + [26e-6 + k * 1e-6 for k in range(4)]
    time, bota, botb = plate_waves(sorted(pulses), 30e-6)
    vout = np.interp(time, [0, 2e-6, 8e-6, 20e-6, 22e-6, 24e-6, 30e-6], [3.0, 3.0, 5.0, 5.0, 4.7, 5.0, 5.0])
    return {"time": time, "v(vout)": vout, "v(xdut.bota)": bota, "v(xdut.botb)": botb}


def test_start_up_after_each_release():
    waves, parameters = restart_waves(), {"vdd": 3.3}
    # VOUT's cycle mean reaches 4.90 V about 7.7 us after the 2 us release
    assert post.startup_after(waves, parameters, 2e-6, 20e-6) == pytest.approx(5.7e-6, abs=0.15e-6)
    # from 4.7 V at 22 us, 4.90 V is reached after 1.33 us
    assert post.startup_after(waves, parameters, 22e-6) == pytest.approx(1.3e-6, abs=0.15e-6)


def test_start_up_before_a_second_reset_needs_its_end():
    # without the end, the dip after 20 us is taken as the first start-up's last cycles
    assert post.startup_after(restart_waves(), {"vdd": 3.3}, 2e-6) > 19e-6


def test_sample_change_inside_the_falling_edge_step_passes():
    # a step across the fall puts the sample's crossing 0.3 ns ahead of the clock's
    assert len(post.sample_off_edge(flop_waves([299.7e-9]), 1.8)) == 0
    assert len(post.sample_off_edge(flop_waves([297e-9]), 1.8)) == 1


def test_sample_change_without_a_clock_is_found():
    waves = flop_waves([301e-9])
    waves["v(clk)"] = np.zeros_like(waves["time"])
    assert len(post.sample_off_edge(waves, 1.8)) == 1


def test_analysis_seconds_add_up_over_runs():
    log = ("Total analysis time (seconds) = 70.5\nTotal elapsed time (seconds) = 71.5\n"
           "Reset re-loads circuit\nTotal analysis time (seconds) = 12.25\nTotal elapsed time (seconds) = 84.0\n")
    assert post.analysis_seconds(log) == pytest.approx(82.75)
    with pytest.raises(PostError):
        post.analysis_seconds("Total elapsed time (seconds) = 71.5\n")


def test_sample_change_at_the_end_of_a_long_step_is_timed_there():
    # one 49.5 ns step runs from just after a fall to the next rising edge, where the sample flips
    time = np.array([0, 250e-9, 299e-9, 300e-9, 301e-9, 350.5e-9, 351e-9, 400e-9, 401e-9, 450e-9])
    clock = np.array([0, 1.8, 1.8, 0.9, 0, 1.8, 1.8, 0.9, 0, 0])
    sample = np.array([0, 0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    waves = {"time": time, "v(clk)": clock, "v(reset_n)": np.full_like(time, 1.8), "v(xdut.xctrl.sample)": sample}
    assert post.sample_off_edge(waves, 1.8) == pytest.approx([350.5e-9])


def test_check_sample_raises_on_a_change_at_a_rising_edge():
    post.check_sample(flop_waves([301e-9]), 1.8)
    with pytest.raises(PostError):
        post.check_sample(flop_waves([301e-9, 650.5e-9]), 1.8)
