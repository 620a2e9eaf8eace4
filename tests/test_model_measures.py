"""Known-answer tests of the model's measurement code."""

import math

import numpy as np
import pytest

from helpers import write_raw
from kahlift import model, model_bench, trip_search
from kahlift.spicejobs import JobError


# Noise integration

def write_noise(folder, frequency, output_density, input_density):
    """noise.txt as wrdata writes it: frequency and input noise, then frequency and output noise."""
    table = np.column_stack((frequency, input_density, frequency, output_density))
    np.savetxt(folder / "noise.txt", table)


def test_flat_noise_gives_its_rms_over_the_band(tmp_path):
    # 100 nV/rtHz from 1 kHz to 10 GHz is 10 mV rms; outside the band the density is huge
    frequency = np.logspace(2, 11, 181)
    density = np.where((frequency >= 1e3) & (frequency <= 10e9), 100e-9, 1e-3)
    write_noise(tmp_path, frequency, density, 5 * density)
    vout = np.linspace(4.9, 5.05, 31)
    rms, _ = model_bench.noise_figures(str(tmp_path), (vout, 1.0 + 40 * vout))
    print(f"flat density: {1e3 * rms:.6f} mV rms")
    assert rms == pytest.approx(100e-9 * math.sqrt(10e9 - 1e3), rel=1e-9)


def test_transfer_gain_is_the_slope_either_way(tmp_path):
    frequency = np.logspace(3, 10, 141)
    write_noise(tmp_path, frequency, np.full_like(frequency, 1e-9), np.full_like(frequency, 1e-9))
    vout = np.linspace(4.9, 5.05, 31)
    for slope in (37.5, -37.5):
        _, gain = model_bench.noise_figures(str(tmp_path), (vout, 2.0 + slope * vout))
        print(f"transfer slope {slope}: gain {gain.min():.6f} to {gain.max():.6f}")
        assert gain == pytest.approx(np.full_like(vout, 37.5), rel=1e-9)


def test_noise_file_missing_or_garbled_fails(tmp_path):
    vout = np.linspace(4.9, 5.05, 31)
    with pytest.raises(JobError):
        model_bench.noise_figures(str(tmp_path), (vout, vout))
    (tmp_path / "noise.txt").write_text("1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(JobError):
        model_bench.noise_figures(str(tmp_path), (vout, vout))


def test_resistor_share_adds_powers(tmp_path):
    # 3 and 4 uV from the resistors of a 10 uV total is 5 uV, half of it
    write_raw(tmp_path / "noise_total.raw", {
        "frequency": [1e3],
        "v(onoise_total_r.xsense.xru1_thermal)": [3e-6],
        "v(onoise_total_r.xsense.xrl1_thermal)": [4e-6],
        "v(onoise_total_m.xshift.xmn.msky130_fd_pr__nfet_g5v0d10v5_id)": [float("nan")],
        "onoise_total": [10e-6],
    })
    share, count = model_bench.resistor_noise_share(str(tmp_path), 10e-6)
    print(f"resistor share {share:.6f} % from {count} resistors")
    assert count == 2
    assert share == pytest.approx(50.0, rel=1e-9)


def test_resistor_share_without_resistors_fails(tmp_path):
    write_raw(tmp_path / "noise_total.raw", {"frequency": [1e3], "onoise_total": [10e-6]})
    with pytest.raises(JobError):
        model_bench.resistor_noise_share(str(tmp_path), 10e-6)
    write_raw(tmp_path / "noise_total.raw", {"frequency": [1e3], "v(onoise_total_r.x1_thermal)": [float("nan")]})
    with pytest.raises(JobError):
        model_bench.resistor_noise_share(str(tmp_path), 10e-6)


# Pad drop and output capacitance

def test_pad_drop_takes_the_divider_current_off_the_forced_level():
    # 5 V forced through 10 Ohm into 1 kOhm leaves 5 / 1.01 V behind the pad
    assert model_bench.output_from_forced(5.0, 1e3) == pytest.approx(5.0 / 1.01, rel=1e-12)
    assert model_bench.forced_from_output(5.0 / 1.01, 1e3) == pytest.approx(5.0, rel=1e-12)
    assert model_bench.output_from_forced(4.0, 4e5) == pytest.approx(4.0 - 1e-4, rel=1e-9)


def test_idle_droop_gives_the_capacitance():
    # 300 uA load and 5.1 V over 100 kOhm discharge 2 nF at 175.5 V/ms
    idle = {"slope_v_per_s": 351e-6 / 2e-9, "load_a": 300e-6, "vout_start_v": 5.15, "vout_end_v": 5.05,
            "vin_a": 5e-6, "vdd_a": 1e-6}
    capacitance = model_bench.output_capacitance(idle, 1e5)
    print(f"C_out {1e9 * capacitance:.6f} nF")
    assert capacitance == pytest.approx(2e-9, rel=1e-9)


def test_idle_without_droop_fails():
    idle = {"slope_v_per_s": -1e3, "load_a": 300e-6, "vout_start_v": 5.15, "vout_end_v": 5.16}
    with pytest.raises(JobError):
        model_bench.output_capacitance(idle, 1e5)


def fitted(tmp_path, slope):
    """build_parameters on block figures with known answers, the transfer swept on the forcing source."""
    divider = 1e3
    forced = np.linspace(4.8, 5.2, 81)
    vout = model_bench.output_from_forced(forced, divider)
    # PRE bends, so its gain at the trip depends on where VOUT is taken
    pre = 1.5 + slope * (vout - 4.5) ** 2
    np.savetxt(tmp_path / "transfer.txt", np.column_stack((forced, pre)))
    frequency = np.logspace(3, 10, 141)
    write_noise(tmp_path, frequency, np.full_like(frequency, 7e-9), np.full_like(frequency, 1e-9))
    pump = {"vin_low_v": 3.29, "vout_low_v": 4.8, "vout_high_v": 5.2, "out_low_a": 0.85e-3, "out_high_a": 0.65e-3,
            "pump_low_a": 1.7e-3, "pump_high_a": 1.3e-3, "phase_low_a": 0.1e-3, "phase_high_a": 0.1e-3,
            "vdd_low_a": 2e-6, "vdd_high_a": 4e-6, "plate_rise_delay_s": 4e-9, "plate_fall_delay_s": 5e-9}
    idle = {"slope_v_per_s": (300e-6 + 5.0 / divider) / 2e-9, "load_a": 300e-6, "vout_start_v": 5.05,
            "vout_end_v": 4.95, "vin_a": 12e-6, "vdd_a": 0.5e-6}
    static = {"trip_v": 4.97, "divider_ohm": divider, "ratio": 7 / 29, "pre_trip_v": 1.6, "onoise_total_v": 1e-3}
    names = [(f"latency_{direction}_{depth}_{drive}_s", direction, rest, overdrive)
             for rest, depth in zip(model_bench.RESTS, range(3)) for overdrive, drive in
             zip(model_bench.OVERDRIVES, range(5)) for direction in ("rise", "fall")]
    latency = {name: (1 + depth) * 1e-7 / (1 + drive) for name, _, depth, drive in
               [(n, d, model_bench.RESTS.index(r), model_bench.OVERDRIVES.index(o)) for n, d, r, o in names]}
    return model_bench.build_parameters(1.8, pump, idle, static, str(tmp_path), latency, names)


def test_fit_refers_the_noise_to_vout_at_the_trip(tmp_path):
    parameters, extras = fitted(tmp_path, 8.0)
    band = 7e-9 * math.sqrt(10e9 - 1e3)
    gain = 2 * 8.0 * (4.97 - 4.5)
    print(f"PRE noise {1e3 * extras['pre_noise_v']:.6f} mV, gain {extras['gain_at_trip']:.6f}, "
          f"VOUT noise {1e3 * parameters.sense.noise_v:.6f} mV")
    assert extras["pre_noise_v"] == pytest.approx(band, rel=1e-9)
    assert extras["gain_at_trip"] == pytest.approx(gain, rel=1e-3)
    assert parameters.sense.noise_v == pytest.approx(band / gain, rel=1e-3)


def test_fit_takes_the_capacitance_supplies_and_pump_line(tmp_path):
    parameters, _ = fitted(tmp_path, -8.0)
    assert parameters.rail.output_capacitance_f == pytest.approx(2e-9, rel=1e-9)
    assert parameters.pump.resistance_ohm == pytest.approx(2000, rel=1e-9)
    assert parameters.pump.vin_low_a == pytest.approx(1.8e-3) and parameters.pump.vin_high_a == pytest.approx(1.4e-3)
    assert parameters.pump.vdd_a == pytest.approx(3e-6)
    assert parameters.sense.latency_rise_s[2][0] == pytest.approx(3e-7)
    assert parameters.sense.latency_fall_s[0][4] == pytest.approx(2e-8)


# Efficiency of the model's loop

def efficiency_parameters():
    pump = model.Pump(vin_v=3.3, vout_low_v=4.8, vout_high_v=5.2, out_low_a=0.85e-3, out_high_a=0.65e-3,
                      vin_low_a=1.8e-3, vin_high_a=1.4e-3, vdd_a=100e-6, plate_rise_delay_s=5e-9,
                      plate_fall_delay_s=5e-9)
    sense = model.Sense(trip_v=4.97, divider_ohm=1e6, ratio=7 / 29, depth_v=(0.01, 0.05), overdrive_v=(0.001, 0.1),
                        latency_rise_s=((1e-7, 1e-7), (1e-7, 1e-7)), latency_fall_s=((1e-7, 1e-7), (1e-7, 1e-7)),
                        noise_v=0.0)
    rail = model.Rail(output_capacitance_f=2e-9, load_a=300e-6, idle_vin_a=10e-6, idle_vdd_a=20e-6, vdd_v=1.8)
    return model.Parameters(pump, sense, rail)


@pytest.mark.parametrize("every, vin_ma", [(1, 1.6), (2, 0.8)])
def test_efficiency_worked_by_hand(every, vin_ma):
    # At 5.0 V each passed pulse draws 1.6 mA / 10 MHz from VIN, on the line through 1.8 mA at 4.8 V
    # and 1.4 mA at 5.2 V. With every pulse passed VIN gives 1.6 mA and VDD 100 uA, with every
    # other pulse half of each, and the idle draws 10 uA and 20 uA on top.
    time = np.arange(0, 10e-6 + 1e-12, 0.5e-9)
    pulses = [index * 100e-9 for index in range(0, 100, every)]
    trace = model.Trace(time, np.full_like(time, 5.0), pulses)
    figures = model.loop_figures(efficiency_parameters(), trace, 1e-6, 300e-6)
    power_in = 3.3 * (vin_ma * 1e-3 + 10e-6) + 1.8 * (100e-6 / every + 20e-6)
    print(f"every {every} pulse: efficiency {figures['efficiency_pct']:.6f} %, share {figures['pulse_share_pct']} %")
    assert figures["pulse_share_pct"] == pytest.approx(100 / every)
    assert figures["efficiency_pct"] == pytest.approx(100 * 5.0 * 300e-6 / power_in, rel=1e-9)
    assert figures["vout_mean_v"] == pytest.approx(5.0) and figures["ripple_mv"] == pytest.approx(0.0)


def test_efficiency_by_its_number():
    time = np.arange(0, 10e-6 + 1e-12, 0.5e-9)
    trace = model.Trace(time, np.full_like(time, 5.0), [index * 100e-9 for index in range(100)])
    # 1.5 mW out of 3.3 V x 1.61 mA + 1.8 V x 120 uA = 5.529 mW
    assert model.loop_figures(efficiency_parameters(), trace, 1e-6, 300e-6)["efficiency_pct"] == pytest.approx(
        27.12968, rel=1e-6)


# Yield statistics

def test_normal_yield_is_two_phi_less_one():
    assert model.normal_yield(0.025, 0.050) == pytest.approx(95.44997, rel=1e-6)
    assert model.normal_yield(0.050, 0.050) == pytest.approx(68.26895, rel=1e-6)
    # a centre 25 mV off moves the window to -3 and +1 sigma
    assert model.normal_yield(0.025, 0.050, 0.025) == pytest.approx(84.00000, abs=2e-3)
    assert model.normal_yield(0.025, 0.050, -0.025) == pytest.approx(model.normal_yield(0.025, 0.050, 0.025))


def test_chi_square_quantiles_from_the_tables():
    # 5 % and 95 % points of the chi-square distribution as printed in statistical tables
    assert model.chi_square_quantile(0.05, 29) == pytest.approx(17.708, abs=1e-3)
    assert model.chi_square_quantile(0.05, 59) == pytest.approx(42.339, abs=1e-3)
    assert model.chi_square_quantile(0.95, 10) == pytest.approx(18.307, abs=1e-3)
    assert model.chi_square_quantile(0.95, 200) == pytest.approx(233.994, abs=1e-3)


def test_sigma_bound_grows_for_few_samples():
    assert model.sigma_upper_bound(10.0, 60) == pytest.approx(10.0 * math.sqrt(59 / 42.339), rel=1e-4)
    assert model.sigma_upper_bound(10.0, 30) == pytest.approx(10.0 * math.sqrt(29 / 17.708), rel=1e-4)
    with pytest.raises(ValueError):
        model.sigma_upper_bound(10.0, 1)


# Trip search bound update

class StandIn:
    """Simulator stand-in for the trip search: CMP follows the forced level against a known threshold."""

    def __init__(self, threshold, vlogic=1.8, high_when_above=True):
        self.threshold = threshold
        self.vlogic = vlogic
        self.high_when_above = high_when_above
        self.level = (trip_search.SEARCH_LOW + trip_search.SEARCH_HIGH) / 2
        self.readings = []

    def run(self, *commands):
        for command in commands:
            if command.startswith("alter vforce dc = "):
                self.level = float(command.rsplit("=", 1)[1])
        return []

    def value(self, name, *commands):
        self.run(*commands)
        above = self.level > self.threshold
        self.readings.append((self.level, above))
        return self.vlogic if above == self.high_when_above else 0.0


@pytest.mark.parametrize("threshold", [4.8761, 4.9153, 4.9712, 5.0649])
def test_search_finds_a_known_threshold(threshold):
    spice = StandIn(threshold)
    found = trip_search.search(spice, 1.8)
    resolution = (trip_search.SEARCH_HIGH - trip_search.SEARCH_LOW) / 2 ** trip_search.STEPS
    print(f"threshold {threshold} V: found {found:.5f} V after {len(spice.readings)} readings")
    assert len(spice.readings) == trip_search.STEPS
    assert {above for _, above in spice.readings} == {True, False}
    assert abs(found - threshold) <= resolution


@pytest.mark.parametrize("threshold", [4.9153, 5.0249])
def test_search_with_cmp_inverted_runs_to_an_end(threshold):
    # CMP low while above pushes each bound the wrong way, so the search leaves the threshold far behind
    found = trip_search.search(StandIn(threshold, high_when_above=False), 1.8)
    print(f"threshold {threshold} V, CMP inverted: found {found:.5f} V")
    assert min(abs(found - trip_search.SEARCH_LOW), abs(found - trip_search.SEARCH_HIGH)) < 1e-3
    assert abs(found - threshold) > 0.02
