import numpy as np
import pytest

from kahlift import post
from kahlift.post import PostError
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


def rail_waves(vin=3.3, iin=1e-3, idd=20e-6, iout=0.3e-3):
    # continuous pumping, so every clock period is a cycle
    time, bota, botb = plate_waves([k * PERIOD for k in range(60)], 6e-6, swing=vin)
    vout = 5.0 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    return {
        "time": time, "v(vout)": vout, "v(vin)": np.full_like(time, vin), "v(vdd)": np.full_like(time, 1.8),
        "i(vvin)": np.full_like(time, -iin), "i(vvdd)": np.full_like(time, -idd),
        "i(vload)": np.full_like(time, iout), "v(xdut.bota)": bota, "v(xdut.botb)": botb,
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


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.param vdd=3.3 t_measure=1u\n")
    with pytest.raises(PostError):
        post.main(["regulation", "--folder", str(tmp_path)])


def test_load_step_error_is_the_worst_window(tmp_path):
    time, bota, botb = plate_waves([k * PERIOD for k in range(300)], 30e-6)
    vout = np.where(time < 10e-6, 5.02, np.where(time < 20e-6, 4.93, 5.01))
    waves = {"time": time, "v(vout)": vout, "v(xdut.bota)": bota, "v(xdut.botb)": botb}
    write_raw(tmp_path / "rail.raw", waves)
    parameters = {"vdd": 3.3, "t_up": 10e-6, "t_down": 20e-6, "t_stop": 29.9e-6, "t_settle": 5e-6}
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
