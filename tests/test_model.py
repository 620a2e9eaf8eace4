"""Tests of the loop model and its parameter files."""

import json
from dataclasses import asdict, replace

import numpy as np
import pytest

from kahlift import model
from kahlift.yield_bench import mismatch_header, process_header, process_mc_header, process_sigmas
from kahlift.spicejobs import JobError

C_OUT = 2e-9


def parameters(latency=1e-3, divider=1e15, noise=0.0):
    """A pump with V_open 6.5 V and R_out 2 kOhm, and a comparator slower than any test."""
    pump = model.Pump(vin_v=3.3, vout_low_v=4.8, vout_high_v=5.2, out_low_a=0.85e-3, out_high_a=0.65e-3,
                      vin_low_a=1.8e-3, vin_high_a=1.4e-3, vdd_a=1e-6, plate_rise_delay_s=5e-9,
                      plate_fall_delay_s=5e-9)
    sense = model.Sense(trip_v=4.97, divider_ohm=divider, ratio=7 / 29, depth_v=(0.01, 0.05),
                        overdrive_v=(0.001, 0.1), latency_rise_s=((latency, latency), (latency, latency)),
                        latency_fall_s=((latency, latency), (latency, latency)), noise_v=noise)
    rail = model.Rail(output_capacitance_f=C_OUT, load_a=300e-6, idle_vin_a=10e-6, idle_vdd_a=0.2e-6, vdd_v=1.8)
    return model.Parameters(pump, sense, rail)


def test_pump_line():
    pump = parameters().pump
    assert pump.resistance_ohm == pytest.approx(2000)
    assert pump.open_v == pytest.approx(6.5)


def test_single_packet_into_known_capacitor():
    # 1.5 V over 2 kOhm for half of a 10 MHz cycle is 37.5 pC, 18.75 mV on 2 nF
    below = parameters()
    below = replace(below, sense=replace(below.sense, trip_v=5.5))
    trace = model.simulate(below, 0.0, 40e-9, vout_start=5.0, noise=False)
    start = trace.vout[0]
    after = trace.vout[int(20e-9 / model.STEP_S)]
    assert start == pytest.approx(5.0)
    assert after - start == pytest.approx(0.01875, rel=0.01)
    assert trace.pulses == [0.0]


def test_load_alone_falls_at_i_over_c():
    # above the trip with a slow comparator, so no pulse passes
    trace = model.simulate(parameters(), 300e-6, 1e-6, vout_start=5.1, noise=False)
    assert trace.pulses == []
    drop = trace.vout[0] - trace.vout[-1]
    assert drop / (trace.time[-1] - trace.time[0]) == pytest.approx(300e-6 / C_OUT, rel=0.01)


def test_divider_draws_from_the_output():
    trace = model.simulate(parameters(divider=1e6), 0.0, 1e-6, vout_start=5.0, noise=False)
    slope = (trace.vout[0] - trace.vout[-1]) / (trace.time[-1] - trace.time[0])
    assert slope == pytest.approx(5.0 / 1e6 / C_OUT, rel=0.01)


def test_trip_step_moves_the_mean_by_the_divider_ratio():
    # 5 mV more at the comparator input is 5 mV / ratio more trip at VOUT
    base = model.draw_trips(0.0, 0.0, 7 / 29, 0.0, 0.0, 1.2, 10, 1)
    stepped = model.draw_trips(5e-3, 0.0, 7 / 29, 0.0, 0.0, 1.2, 10, 1)
    shift = float(np.mean(stepped - base))
    assert shift == pytest.approx(5e-3 * 29 / 7, rel=1e-9)

    figures = []
    for trip in (4.97, 4.97 + shift):
        loop = parameters(latency=100e-9)
        loop = replace(loop, sense=replace(loop.sense, trip_v=trip))
        trace = model.simulate(loop, 300e-6, 30e-6, noise=False)
        figures.append(model.loop_figures(loop, trace, 5e-6, 300e-6)["vout_mean_v"])
    assert figures[1] - figures[0] == pytest.approx(shift, rel=0.1)


def test_loop_regulates_near_the_trip():
    loop = parameters(latency=100e-9)
    trace = model.simulate(loop, 300e-6, 30e-6, noise=False)
    figures = model.loop_figures(loop, trace, 5e-6, 300e-6)
    assert 4.90 < figures["vout_mean_v"] < 5.05
    assert 10 < figures["ripple_mv"] < 200
    # packets every half cycle must out-run the load, but not by a factor of ten
    assert 10 < figures["pulse_share_pct"] < 100


def test_step_flips_after_its_latency():
    loop = parameters(latency=200e-9)
    comparator = model.Comparator(loop.sense, 4.95)
    assert comparator.decision is False
    flipped = None
    for index in range(1000):
        if comparator.advance(5.0, model.STEP_S) and flipped is None:
            flipped = (index + 1) * model.STEP_S
    assert flipped == pytest.approx(200e-9, abs=2 * model.STEP_S)


def test_latency_interpolates_in_log_log():
    sense = model.Sense(trip_v=4.97, divider_ohm=1e6, ratio=0.25, depth_v=(0.01, 0.05), overdrive_v=(0.001, 0.1),
                        latency_rise_s=((1e-6, 1e-8), (2e-6, 2e-8)), latency_fall_s=((1e-6, 1e-8), (1e-6, 1e-8)),
                        noise_v=0.0)
    assert model.latency(sense, 0.01, 0.01, True) == pytest.approx(1e-7)
    assert model.latency(sense, 0.05, 0.01, True) == pytest.approx(2e-7)
    assert model.latency(sense, 0.03, 0.001, True) == pytest.approx(1.5e-6)
    # beyond the table the end segment continues, and past the deepest depth the last row holds
    assert model.latency(sense, 0.2, 1.0, True) == pytest.approx(2e-9)
    assert model.latency(sense, 0.01, 0.01, False) == pytest.approx(1e-7)


def test_trip_yield_counts_the_window():
    assert model.trip_yield([4.97, 5.01, 5.03, 4.90], 4.97, 0.05) == pytest.approx(50.0)
    assert model.trip_yield([5.03, 4.90, 4.97, 5.01], 4.97, 0.05) == pytest.approx(50.0)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters(), path)
    assert model.load_parameters(path) == parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"pump": {"vin_v": 3.3,')
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


@pytest.mark.parametrize("table, name, value", [
    ("rail", "output_capacitance_f", -2e-9),
    ("pump", "out_high_a", 0.9e-3),
    ("sense", "ratio", "0.24"),
    ("sense", "latency_rise_s", [[1e-7, 1e-7]]),
    ("sense", "noise_v", float("nan")),
])
def test_wrong_parameter_fails(tmp_path, table, name, value):
    data = asdict(parameters())
    data[table][name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


def test_missing_parameter_fails(tmp_path):
    data = asdict(parameters())
    del data["sense"]["trip_v"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.option seed=1
"""


def test_process_header_moves_only_the_transistors():
    text = process_header(HEADER, "ss")
    assert "parameters_fet_ss.spice" in text and "/corners/ss.spice" in text and "/corners/ss/specialized" in text
    assert "tt" not in text.replace("* tt", "")


def test_mismatch_header_switches_mismatch_and_seed():
    text = mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17" in text and "seed=1\n" not in text


def test_headers_without_their_lines_fail():
    with pytest.raises(JobError):
        process_header(HEADER.replace("parameters_fet_tt", "parameters_fet_nokit"), "ss")
    with pytest.raises(JobError):
        mismatch_header(HEADER.replace(".option seed=1\n", ""), 3)


def test_process_mc_header_switches_process_and_seed():
    text = process_mc_header(HEADER, 9)
    assert ".param MC_PR_SWITCH=1" in text and ".param MC_MM_SWITCH=0" in text and ".option seed=9" in text


STATISTICS = """*    statistics{
*       process{
*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_activecd              dist=gauss   std=5.0e-9*process_mc_factor
*          vary sw_vth0_sky130_fd_pr__nfet_01v8_mc          dist=gauss   std=0.006*process_mc_factor
*          vary sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc       dist=gauss   std=0.010*process_mc_factor
*          vary sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc       dist=gauss   std=0.02*process_mc_factor
"""


def test_process_sigmas_come_from_the_kit_statistics(tmp_path):
    (tmp_path / "models_global.spice").write_text(STATISTICS)
    header = HEADER + f".include {tmp_path / 'models_global.spice'}\n"
    sigmas = process_sigmas(header)
    print(f"process sigmas {sigmas}")
    assert sigmas == {"sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc": 0.010,
                      "sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc": 0.02}


def test_process_sigmas_missing_fail(tmp_path):
    (tmp_path / "models_global.spice").write_text(STATISTICS.replace("pfet_g5v0d10v5", "pfet_nokit"))
    with pytest.raises(JobError):
        process_sigmas(HEADER + f".include {tmp_path / 'models_global.spice'}\n")
    with pytest.raises(JobError):
        process_sigmas(HEADER)
    with pytest.raises(JobError):
        process_sigmas(HEADER + f".include {tmp_path / 'absent' / 'models_global.spice'}\n")
