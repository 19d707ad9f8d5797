import hashlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import loop, mismatch  # noqa: E402


# RESPONSE TIME

def first_order(tau, edge=100e-12, stop=1e-9, start=-20e-6, end=20e-6):
    time = np.linspace(0, stop, 4001)
    value = np.where(time < edge, start,
                     end + (start - end) * np.exp(-(time - edge) / tau))
    return time, value


def test_response_time_of_first_order_step():
    time, current = first_order(20e-12)
    result = loop.response_time(time, current, 100e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_catches_doubled_tau():
    time, current = first_order(40e-12)
    assert loop.response_time(time, current, 100e-12) > 1.8 * 20e-12 * np.log(10)


def test_response_time_falling_step():
    time, current = first_order(20e-12, start=20e-6, end=-20e-6)
    result = loop.response_time(time, current, 100e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_counts_from_the_edge():
    time, current = first_order(20e-12, edge=300e-12)
    result = loop.response_time(time, current, 300e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_stop_cuts_next_edge():
    time, current = first_order(10e-12)
    current = np.where(time > 600e-12, -20e-6, current)
    result = loop.response_time(time, current, 100e-12, stop=500e-12)
    assert result == pytest.approx(10e-12 * np.log(10), rel=0.02)


def test_response_time_without_step_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        loop.response_time(time, np.full_like(time, 5e-6), 100e-12)


@pytest.mark.parametrize("bad", [
    lambda t, v: (t[:-1], v),
    lambda t, v: (t, np.where(t > 5e-10, np.nan, v)),
    lambda t, v: (t[::-1], v),
    lambda t, v: ([], []),
])
def test_response_time_garbled_input_raises(bad):
    time, current = first_order(20e-12)
    time, current = bad(time, current)
    with pytest.raises(ValueError):
        loop.response_time(time, current, 100e-12)


def test_response_time_edge_outside_record_raises():
    time, current = first_order(20e-12)
    with pytest.raises(ValueError):
        loop.response_time(time, current, 2e-9)


# CROSSINGS

def test_crossing_time_interpolates_and_picks_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    assert loop.crossing_time(time, value, 0.0, rising=True) == pytest.approx(0.5)
    assert loop.crossing_time(time, value, 0.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        loop.crossing_time(time, value, 0.0, after=1.0, rising=True)


# SETTLING

def test_settling_time_of_exponential():
    time = np.linspace(0, 500e-9, 5001)
    value = 0.35 - 0.15 * np.exp(-time / 40e-9)
    result = loop.settling_time(time, value, 0.35, 5e-3, 0.0)
    assert result == pytest.approx(40e-9 * np.log(0.15 / 5e-3), rel=0.01)


def test_settling_time_sees_late_excursion():
    time = np.linspace(0, 500e-9, 5001)
    value = np.full_like(time, 0.35)
    value[(time > 300e-9) & (time < 310e-9)] = 0.40
    assert loop.settling_time(time, value, 0.35, 5e-3, 0.0) == pytest.approx(310e-9, abs=0.2e-9)


def test_settling_time_unsettled_raises():
    time = np.linspace(0, 100e-9, 101)
    value = 0.35 - 0.15 * np.exp(-time / 80e-9)
    with pytest.raises(ValueError):
        loop.settling_time(time, value, 0.35, 5e-3, 0.0)


# DAC LINEARITY

def ideal_sweep(lsb=0.52e-6):
    codes = list(range(-31, 32)) + [0]
    return np.array(codes), lsb * np.array(codes, dtype=float)


def test_dac_linearity_ideal():
    codes, currents = ideal_sweep()
    result = loop.dac_linearity(codes, currents)
    assert result["lsb"] == pytest.approx(0.52e-6)
    assert result["full_scale_pos"] == pytest.approx(31 * 0.52e-6)
    assert result["full_scale_neg"] == pytest.approx(-31 * 0.52e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"]


def test_dac_linearity_catches_doubled_lsb():
    codes, currents = ideal_sweep(1.04e-6)
    assert loop.dac_linearity(codes, currents)["lsb"] == pytest.approx(1.04e-6)


def test_dac_linearity_swapped_sign_reads_negative():
    codes, currents = ideal_sweep()
    result = loop.dac_linearity(codes, -currents)
    assert result["lsb"] == pytest.approx(-0.52e-6)
    assert result["monotonic"]


def test_dac_linearity_sign_gain_mismatch_gives_inl_at_zero():
    codes, currents = ideal_sweep()
    currents = np.where(codes > 0, 1.1 * currents, currents)
    # endpoints at -31 and +34.1 old LSB give a 1.05 LSB line through 1.55 at code 0
    assert loop.dac_linearity(codes, currents)["inl_lsb"] == pytest.approx(1.55 / 1.05, rel=0.01)


def test_dac_linearity_missing_msb_is_not_monotonic():
    codes, currents = ideal_sweep()
    magnitude = np.abs(codes)
    broken = np.sign(codes) * np.where(magnitude >= 16, magnitude - 16 + 12, magnitude)
    result = loop.dac_linearity(codes, 0.52e-6 * broken)
    assert not result["monotonic"]
    assert result["dnl_lsb"] > 1


@pytest.mark.parametrize("worst_code", [-20, 20])
def test_dac_linearity_finds_worst_either_side(worst_code):
    codes, currents = ideal_sweep()
    currents = currents.copy()
    currents[list(codes).index(worst_code)] += 0.5 * 0.52e-6
    currents[list(codes).index(-worst_code)] += 0.2 * 0.52e-6
    assert loop.dac_linearity(codes, currents)["inl_lsb"] == pytest.approx(0.5, rel=0.01)


def test_dac_linearity_gap_in_codes_raises():
    codes, currents = ideal_sweep()
    keep = codes != 7
    with pytest.raises(ValueError):
        loop.dac_linearity(codes[keep], currents[keep])


@pytest.mark.parametrize("bad", [
    lambda c, i: (c, i[:-1]),
    lambda c, i: (c, np.where(c == 3, np.nan, i)),
    lambda c, i: (c.astype(float) + 0.5, i),
    lambda c, i: (c[:2], i[:2]),
    lambda c, i: (c, np.zeros_like(i)),
])
def test_dac_linearity_garbled_input_raises(bad):
    codes, currents = ideal_sweep()
    codes, currents = bad(codes, currents)
    with pytest.raises(ValueError):
        loop.dac_linearity(codes, currents)


# HEADROOM

def test_headroom_picks_worst_in_either_order():
    first = {"tail": (0.30, 0.15), "pair": (-0.17, -0.09)}
    second = dict(reversed(list(first.items())))
    for devices in (first, second):
        margin, name = loop.headroom(devices)
        assert margin == pytest.approx(0.08)
        assert name == "pair"


def test_headroom_negative_when_in_triode():
    margin, name = loop.headroom({"tail": (0.05, 0.15)})
    assert margin == pytest.approx(-0.10)


@pytest.mark.parametrize("devices", [{}, {"tail": (float("nan"), 0.1)}, {"tail": (0.3,)}])
def test_headroom_garbled_input_raises(devices):
    with pytest.raises((ValueError, TypeError)):
        loop.headroom(devices)


# SUMMER SPLIT

def summer_states(pd=20e-6, fd=20e-6, offset=0.0):
    return {(p, f): p * pd + f * fd + offset for p in (1, -1) for f in (1, 0, -1)}


def test_summer_split_known_weights():
    result = loop.summer_split(summer_states(20e-6, 15e-6, 1e-6))
    assert result["pd"] == pytest.approx(20e-6)
    assert result["fd"] == pytest.approx(15e-6)
    assert result["zero"] == pytest.approx(1e-6)


def test_summer_split_swapped_pd_sign():
    result = loop.summer_split(summer_states(-20e-6))
    assert result["pd"] == pytest.approx(-20e-6)


def test_summer_split_missing_state_raises():
    states = summer_states()
    del states[(-1, 0)]
    with pytest.raises(ValueError):
        loop.summer_split(states)


def test_summer_split_nan_raises():
    states = summer_states()
    states[(1, 1)] = float("nan")
    with pytest.raises(ValueError):
        loop.summer_split(states)


# PD SATURATION AND GAIN

@pytest.mark.parametrize("positive, negative", [(18e-6, -19e-6), (19e-6, -18e-6)])
def test_pd_saturation_takes_smaller_magnitude_either_side(positive, negative):
    assert loop.pd_saturation(positive, negative) == pytest.approx(18e-6)


@pytest.mark.parametrize("positive, negative", [
    (-18.0, 19.0), (18.0, 19.0), (-18.0, -19.0), (float("nan"), -19.0), (18.0, float("inf"))])
def test_pd_saturation_swapped_sign_or_garbage_raises(positive, negative):
    with pytest.raises(ValueError):
        loop.pd_saturation(positive, negative)


def test_pd_gain_is_slope_times_summer_gain_below_the_cap():
    # 2.64 mV/ps into 0.25 uA/mV, below the cap of 16 uA x 2.64 / 53.8 = 0.785
    assert loop.pd_gain(2.64, 0.25, 16.0, 53.8) == pytest.approx(0.66)
    assert loop.pd_gain(5.28, 0.25, 32.0, 53.8) == pytest.approx(1.32)


def test_pd_gain_is_capped_by_saturation():
    # 81 mV over a 6 ps region (13.5 mV/ps) with 1.2 uA/mV would give 16.2 uA/ps,
    # but 18 uA cannot be spread over less than 6 ps
    assert loop.pd_gain(13.5, 1.2, 18.0, 81.0) == pytest.approx(3.0)


def test_pd_gain_cap_follows_a_doubled_current():
    assert loop.pd_gain(13.5, 1.2, 36.0, 81.0) == pytest.approx(6.0)


@pytest.mark.parametrize("args", [(0, 0.3, 16, 53.8), (2.64, -0.3, 16, 53.8),
                                  (2.64, 0.3, float("nan"), 53.8), (2.64, 0.3, 16, 0)])
def test_pd_gain_garbage_raises(args):
    with pytest.raises(ValueError):
        loop.pd_gain(*args)


# LOOP DYNAMICS

def second_order(kpd, kvco, ring, rz, cz):
    wn = np.sqrt(kpd * kvco / (ring * cz))
    return wn / (2 * np.pi), rz * cz * wn / 2


def test_loop_dynamics_second_order_without_ripple_cap():
    fn, damping = loop.loop_dynamics(1.43e6, 2.4e9, 4e9, 400.0, 20e-12, 0.0)
    want_fn, want_damping = second_order(1.43e6, 2.4e9, 4e9, 400.0, 20e-12)
    assert fn == pytest.approx(want_fn, rel=1e-6)
    assert damping == pytest.approx(want_damping, rel=1e-6)
    assert fn == pytest.approx(33e6, rel=0.01)
    assert damping == pytest.approx(0.83, rel=0.01)


def test_loop_dynamics_fourfold_gain_doubles_fn_and_damping():
    fn, damping = loop.loop_dynamics(1.43e6, 2.4e9, 4e9, 400.0, 20e-12, 0.0)
    fn4, damping4 = loop.loop_dynamics(4 * 1.43e6, 2.4e9, 4e9, 400.0, 20e-12, 0.0)
    assert fn4 == pytest.approx(2 * fn, rel=1e-6)
    assert damping4 == pytest.approx(2 * damping, rel=1e-6)


def test_loop_dynamics_doubled_resistor_doubles_damping():
    _, damping = loop.loop_dynamics(1.43e6, 2.4e9, 4e9, 400.0, 20e-12, 0.0)
    _, damping2 = loop.loop_dynamics(1.43e6, 2.4e9, 4e9, 800.0, 20e-12, 0.0)
    assert damping2 == pytest.approx(2 * damping, rel=1e-6)


def test_loop_dynamics_small_ripple_cap_stays_near_second_order():
    fn, damping = loop.loop_dynamics(1.43e6, 2.4e9, 4e9, 400.0, 20e-12, 0.4e-12)
    assert fn == pytest.approx(33.6e6, rel=0.01)
    assert damping == pytest.approx(0.826, rel=0.01)


def test_loop_dynamics_overdamped_reads_two_slow_real_roots():
    # damping 2 in the second-order case: roots at wn (2 +/- sqrt(3))
    kpd, kvco, ring, cz = 1e6, 2.4e9, 4e9, 20e-12
    wn = np.sqrt(kpd * kvco / (ring * cz))
    rz = 4.0 / (cz * wn)
    fn, damping = loop.loop_dynamics(kpd, kvco, ring, rz, cz, 0.0)
    assert fn == pytest.approx(wn / (2 * np.pi), rel=1e-6)
    assert damping == pytest.approx(2.0, rel=1e-6)


def test_loop_dynamics_third_order_against_direct_roots():
    kpd, kvco, ring, rz, cz, cr = 0.8e6, 2.45e9, 4e9, 480.0, 24e-12, 4e-12
    cs = cz * cr / (cz + cr)
    roots = np.roots([ring * (cz + cr) * rz * cs, ring * (cz + cr),
                      kpd * kvco * rz * cz, kpd * kvco])
    pole = roots[roots.imag > 0][0]
    fn, damping = loop.loop_dynamics(kpd, kvco, ring, rz, cz, cr)
    assert fn == pytest.approx(abs(pole) / (2 * np.pi), rel=1e-6)
    assert damping == pytest.approx(-pole.real / abs(pole), rel=1e-6)


@pytest.mark.parametrize("args", [
    (0.0, 2.4e9, 4e9, 400.0, 20e-12, 0.4e-12),
    (1e6, -2.4e9, 4e9, 400.0, 20e-12, 0.4e-12),
    (1e6, 2.4e9, 4e9, 400.0, 20e-12, -0.4e-12),
    (1e6, 2.4e9, float("nan"), 400.0, 20e-12, 0.4e-12),
    (1e6, 2.4e9, 4e9, 400.0, float("inf"), 0.4e-12),
])
def test_loop_dynamics_garbage_raises(args):
    with pytest.raises(ValueError):
        loop.loop_dynamics(*args)


def test_step_percent_of_design_point():
    # 20 uA x 400 ohm = 8 mV, at 2.4 GHz/V on 4 GHz
    assert loop.step_percent(20.0, 400.0, 2.4e9, 4e9) == pytest.approx(0.48)
    assert loop.step_percent(-20.0, 400.0, 2.4e9, 4e9) == pytest.approx(0.48)
    with pytest.raises(ValueError):
        loop.step_percent(20.0, 400.0, 2.4e9, 0.0)


def test_lsb_in_ui():
    # 0.5 uA against 4 uA/ps is 0.125 ps, a thousandth of the 125 ps UI
    assert loop.lsb_in_ui(0.5, 4.0, 4e9) == pytest.approx(1e-3)
    assert loop.lsb_in_ui(0.5, 2.0, 4e9) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        loop.lsb_in_ui(0.5, 0.0, 4e9)


# SUMMER LAG

def test_mean_delay_of_first_order_step_is_tau():
    time, value = first_order(40e-12)
    assert loop.mean_delay(time, value, 100e-12, 50e-12, 1e-9) == \
        pytest.approx(40e-12, rel=1e-3)


def test_mean_delay_catches_doubled_tau_and_adds_a_dead_time():
    time, value = first_order(80e-12)
    assert loop.mean_delay(time, value, 100e-12, 50e-12, 1e-9) == \
        pytest.approx(80e-12, rel=1e-3)
    time, value = first_order(40e-12, edge=130e-12)
    assert loop.mean_delay(time, value, 100e-12, 50e-12, 1e-9) == \
        pytest.approx(70e-12, rel=1e-3)


def test_mean_delay_falling_step():
    time, value = first_order(40e-12, start=20e-6, end=-20e-6)
    assert loop.mean_delay(time, value, 100e-12, 50e-12, 1e-9) == \
        pytest.approx(40e-12, rel=1e-3)


@pytest.mark.parametrize("before, edge, stop", [(150e-12, 100e-12, 1e-9),
                                                (50e-12, 100e-12, 2e-9),
                                                (50e-12, 100e-12, 80e-12)])
def test_mean_delay_outside_record_raises(before, edge, stop):
    time, value = first_order(40e-12)
    with pytest.raises(ValueError):
        loop.mean_delay(time, value, edge, before, stop)


def test_mean_delay_without_step_or_with_garbage_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        loop.mean_delay(time, np.full(101, 3e-6), 100e-12, 50e-12, 1e-9)
    value = np.where(time > 1e-10, 1e-5, 0.0)
    value[40] = np.nan
    with pytest.raises(ValueError):
        loop.mean_delay(time, value, 100e-12, 50e-12, 1e-9)


# DAC TRANSFER

def dac_sweep(lsb=0.4, offset=0.0):
    raw = {}
    for code in range(32):
        raw[f"dac_s1_code{code}_ua"] = offset + lsb * code
        raw[f"dac_s0_code{code}_ua"] = offset - lsb * code
    return raw


def test_dac_transfer_orders_the_signed_codes():
    codes, currents = loop.dac_transfer(dac_sweep(offset=0.1))
    assert codes.tolist() == list(range(-31, 32)) + [0]
    assert currents[0] == pytest.approx(0.1 - 0.4 * 31)
    assert currents[-1] == pytest.approx(0.1) and currents[31] == pytest.approx(0.1)
    assert loop.dac_linearity(codes, currents)["lsb"] == pytest.approx(0.4)


def test_dac_transfer_of_a_crossed_dac_reads_negative():
    codes, currents = loop.dac_transfer(dac_sweep(lsb=-0.4))
    assert loop.dac_linearity(codes, currents)["lsb"] == pytest.approx(-0.4)


@pytest.mark.parametrize("change", [lambda raw: raw.pop("dac_s0_code31_ua"),
                                    lambda raw: raw.update(dac_s1_code3_ua="x"),
                                    lambda raw: raw.update(dac_s1_code3_ua=float("inf"))])
def test_dac_transfer_garbled_raises(change):
    raw = dac_sweep()
    change(raw)
    with pytest.raises(ValueError):
        loop.dac_transfer(raw)


# FILTER AND DEVICE PARSING

FILTER = """.subckt loop_filter vctrl hold vdd vss
Rz vctrl cap {400*res_scale}
Cz cap vss {20p*cap_scale}
Cr vctrl vss {0.4p*cap_scale}
Rdt dtop mid {2k*res_scale}
.ends
"""


def test_filter_values_read_from_cell():
    assert loop.filter_values(FILTER) == pytest.approx((400.0, 20e-12, 0.4e-12))


def test_filter_values_follow_the_cell():
    text = FILTER.replace("{20p*", "{40p*").replace("{400*", "{0.8k*")
    assert loop.filter_values(text) == pytest.approx((800.0, 40e-12, 0.4e-12))


@pytest.mark.parametrize("text", [
    FILTER.replace("Cr vctrl vss {0.4p*cap_scale}\n", ""),
    FILTER.replace("{20p*", "{2x0p*"),
    FILTER.replace(".ends\n", ""),
    "",
])
def test_filter_values_missing_or_garbled_raise(text):
    with pytest.raises(ValueError):
        loop.filter_values(text)


def test_filter_scaled_to_the_corner():
    corner = loop.sim.Corner("ss_hot", "ss", 0.665, 105.0, {"res_scale": 1.2, "cap_scale": 0.8})
    values = loop.filter_scaled(corner, FILTER)
    assert values == pytest.approx({"rz_ohm": 480.0, "cz_f": 16e-12, "cr_f": 0.32e-12})


def test_spice_number_suffixes():
    assert loop.spice_number("8.5k") == pytest.approx(8.5e3)
    assert loop.spice_number("2meg") == pytest.approx(2e6)
    assert loop.spice_number("0.15f") == pytest.approx(0.15e-15)
    assert loop.spice_number("1e-12") == pytest.approx(1e-12)


CELL = """.subckt pair a b t vss
Ntail t bias vss vss nmos_lvt l=20n nfin=2
N1 a b t vss nmos_lvt l=20n nfin=4 nf=16   $ wide
R1 vdd a {1k*res_scale}
.ends
"""


def test_loop_cells_count_fins_through_the_shared_draw_module():
    assert dict(mismatch.devices(CELL, "pair")) == {"Ntail": 2, "N1": 64}
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(CELL, "other")


def test_shifted_cell_renames_and_shifts_one_device():
    text = loop.shifted_cell(CELL, "pair", "N1", -0.005, "pair_minus0")
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pair_minus0"]
    assert [line for line in lines if "delvtrand" in line] == [
        "N1 a b t vss nmos_lvt l=20n nfin=4 nf=16 delvtrand=-5.000000e-03 $ wide"]
    with pytest.raises(mismatch.MismatchError):
        loop.shifted_cell(CELL, "pair", "N9", 0.005, "pair_plus9")


# OFFSET SIGMA

def test_offset_sigma_of_known_sensitivities():
    # 1 uA/mV on 64 fins (1.875 mV) and 0.2 uA/mV on 4 fins (7.5 mV)
    fins = {"pair": 64, "mirror": 4}
    plus = {"pair": 5.0, "mirror": 1.0}
    minus = {"pair": -5.0, "mirror": -1.0}
    sigma, parts = loop.offset_sigma(plus, minus, fins, step=5.0e-3)
    assert parts["pair"] == pytest.approx(1.875, rel=1e-6)
    assert parts["mirror"] == pytest.approx(1.5, rel=1e-6)
    assert sigma == pytest.approx(np.hypot(1.875, 1.5), rel=1e-6)


def test_offset_sigma_catches_fourfold_fins():
    plus, minus = {"pair": 5.0}, {"pair": -5.0}
    sigma, _ = loop.offset_sigma(plus, minus, {"pair": 64}, step=5e-3)
    sigma4, _ = loop.offset_sigma(plus, minus, {"pair": 256}, step=5e-3)
    assert sigma4 == pytest.approx(sigma / 2)


def test_offset_sigma_sign_of_sensitivity_does_not_matter():
    fins = {"a": 16, "b": 16}
    first, _ = loop.offset_sigma({"a": 2.0, "b": -1.0}, {"a": -2.0, "b": 1.0}, fins)
    second, _ = loop.offset_sigma({"a": -2.0, "b": 1.0}, {"a": 2.0, "b": -1.0}, fins)
    assert first == pytest.approx(second)
    assert first > 0


@pytest.mark.parametrize("plus, minus, fins", [
    ({"a": 1.0}, {"a": -1.0}, {}),
    ({"a": 1.0}, {}, {"a": 4}),
    ({"a": float("nan")}, {"a": -1.0}, {"a": 4}),
    ({"a": 1.0}, {"a": -1.0}, {"a": 0}),
    ({"a": 1.0, "b": 1.0}, {"a": -1.0}, {"a": 4}),
])
def test_offset_sigma_garbled_input_raises(plus, minus, fins):
    with pytest.raises(ValueError):
        loop.offset_sigma(plus, minus, fins)


# PHASE MARGIN

def second_order_margin(damping):
    return np.degrees(np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4)
                                                      - 2 * damping ** 2)))


def second_order_loop(damping, fn=20e6, kvco=2.4e9, ring=4e9, cz=20e-12):
    # kpd and rz that give the wanted fn and damping with no ripple capacitor
    wn = 2 * np.pi * fn
    kpd = wn ** 2 * ring * cz / kvco
    rz = 2 * damping / (wn * cz)
    return kpd, kvco, ring, rz, cz


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0])
def test_phase_margin_of_second_order_loop(damping):
    kpd, kvco, ring, rz, cz = second_order_loop(damping)
    margin, crossover = loop.phase_margin(kpd, kvco, ring, rz, cz, 0.0)
    assert margin == pytest.approx(second_order_margin(damping), abs=0.05)
    wc = 2 * np.pi * crossover
    assert wc * rz * cz == pytest.approx(np.tan(np.radians(margin)), rel=1e-3)


def test_phase_margin_catches_doubled_gain():
    kpd, kvco, ring, rz, cz = second_order_loop(0.707)
    doubled, _ = loop.phase_margin(2 * kpd, kvco, ring, rz, cz, 0.0)
    # doubling the gain multiplies the damping by sqrt(2)
    assert doubled == pytest.approx(second_order_margin(0.707 * np.sqrt(2)), abs=0.05)
    assert doubled - second_order_margin(0.707) > 5


def test_phase_margin_lag_and_delay_lower_it():
    kpd, kvco, ring, rz, cz = second_order_loop(0.707)
    plain, crossover = loop.phase_margin(kpd, kvco, ring, rz, cz, 0.0)
    lag = 0.2 / (2 * np.pi * crossover)
    pole, _ = loop.phase_margin(kpd, kvco, ring, rz, cz, 0.0, lag)
    delayed, at = loop.phase_margin(kpd, kvco, ring, rz, cz, 0.0, lag, delay=True)
    assert at == pytest.approx(crossover, rel=1e-6)
    assert plain - delayed == pytest.approx(np.degrees(0.2), rel=1e-3)
    assert plain - pole == pytest.approx(np.degrees(0.2), rel=0.1)


def test_phase_margin_ripple_cap_lowers_it():
    kpd, kvco, ring, rz, cz = second_order_loop(1.0)
    plain, _ = loop.phase_margin(kpd, kvco, ring, rz, cz, 0.0)
    rippled, _ = loop.phase_margin(kpd, kvco, ring, rz, cz, cz / 20)
    assert plain - rippled > 5


@pytest.mark.parametrize("args", [
    (0, 2.4e9, 4e9, 400, 20e-12, 0.4e-12, 0),
    (3e6, 2.4e9, 4e9, 400, 20e-12, -1e-12, 0),
    (3e6, 2.4e9, 4e9, 400, 20e-12, 0.4e-12, -1e-12),
    (3e6, 2.4e9, 4e9, float("nan"), 20e-12, 0.4e-12, 0),
])
def test_phase_margin_garbage_raises(args):
    with pytest.raises(ValueError):
        loop.phase_margin(*args)


# TRAFFIC REACH

def traffic(**change):
    pd = {"pd_fixed_phase_s": [-20e-12, -10e-12, 0.0, 10e-12, 20e-12],
          "pd_fixed_current_a": [-10e-6, -8e-6, 0.0, 8e-6, 9e-6],
          "pd_fixed_voltage_v": [-0.06, -0.05, 0.0, 0.05, 0.055],
          "pd_fixed_zero_ps": 0.0, "pd_fixed_slope_ua_per_ps": 0.8,
          "pd_fixed_reach_pos_ua": 9.0, "pd_fixed_reach_neg_ua": 10.0}
    pd.update(change)
    return {key: value for key, value in pd.items() if value is not None}


def test_traffic_curve_passes_the_figures():
    curve = loop.traffic_curve(traffic())
    assert curve == {"slope_ua_per_ps": 0.8, "reach_pos_ua": 9.0, "reach_neg_ua": 10.0}


@pytest.mark.parametrize("key", loop.TRAFFIC_KEYS)
def test_traffic_curve_missing_key_raises(key):
    with pytest.raises(ValueError):
        loop.traffic_curve(traffic(**{key: None}))


@pytest.mark.parametrize("change", [
    {"pd_fixed_phase_s": [0.0, -10e-12, 10e-12, 20e-12, 30e-12]},
    {"pd_fixed_current_a": [0.0, 1e-6]},
    {"pd_fixed_slope_ua_per_ps": -0.8},
    {"pd_fixed_reach_neg_ua": -10.0},
    {"pd_fixed_reach_pos_ua": float("nan")},
])
def test_traffic_curve_garbled_raises(change):
    with pytest.raises(ValueError):
        loop.traffic_curve(traffic(**change))


@pytest.mark.parametrize("positive, negative", [(9.0, 10.1), (10.1, 9.0)])
def test_dac_ratio_takes_the_weaker_reach_either_side(positive, negative):
    ratio, weaker, usable = loop.dac_reach_ratio(3.0, positive, negative, 1.6)
    assert weaker == 9.0
    assert usable == pytest.approx(9.0 - 4.8)
    assert ratio == pytest.approx(3.0 / 4.2)


def test_dac_ratio_catches_doubled_offset():
    single, _, _ = loop.dac_reach_ratio(3.0, 9.0, 10.1, 1.0)
    doubled, _, _ = loop.dac_reach_ratio(3.0, 9.0, 10.1, 2.0)
    assert single == pytest.approx(0.5)
    assert doubled == pytest.approx(1.0)


@pytest.mark.parametrize("args", [
    (10.4, 9.0, 10.1, 3.1),
    (0.0, 9.0, 10.1, 1.0),
    (3.0, -9.0, 10.1, 1.0),
    (3.0, 9.0, 10.1, float("nan")),
])
def test_dac_ratio_without_lock_point_or_garbage_raises(args):
    with pytest.raises(ValueError):
        loop.dac_reach_ratio(*args)


def test_summer_input_values_read_from_cell():
    text = """.subckt summer pdp pdn fdp fdn vctrl ibias vdd vss
Rinp pdp gp {5k*res_scale}
Rinn pdn gn {5k*res_scale}
Cin gp gn {25f*cap_scale}
.ends
"""
    assert loop.summer_input_values(text) == (5e3, pytest.approx(25e-15))
    with pytest.raises(ValueError):
        loop.summer_input_values(text.replace("Cin", "Cx"))
    with pytest.raises(ValueError):
        loop.summer_input_values(text.replace("Rinn pdn gn {5k", "Rinn pdn gn {6k"))


# SEEDED DRAWS

def test_loop_dies_take_the_mismatch_benches_seeds():
    digest = hashlib.sha256(b"loop/draw07/summer").digest()
    assert mismatch.seed_of("loop/draw07/summer") == int.from_bytes(digest[:8], "little")
    fins = [("Ntail", 2.0), ("N1", 64.0)]
    shifts = mismatch.draw("loop/draw03/pair", fins)
    normal = np.random.default_rng(mismatch.seed_of("loop/draw03/pair")).standard_normal(2)
    assert shifts["Ntail"] == pytest.approx(normal[0] * 0.015 / np.sqrt(2))
    assert shifts["N1"] == pytest.approx(normal[1] * 0.015 / 8)
    for name, devices in (("", fins), ("a", []), ("a", [("N1", 0.0)])):
        with pytest.raises(mismatch.MismatchError):
            mismatch.draw(name, devices)


TWO_CELLS = CELL + """.subckt other x y vss
Nx x y vss vss nmos_lvt l=20n nfin=1 nf=4
.ends
"""


def test_loop_draws_seed_every_cell_from_the_draw_name():
    draws = loop.loop_draws(TWO_CELLS, 3, cells=("pair", "other"))
    assert list(draws) == ["d00", "d01", "d02"]
    assert draws["d01"]["pair"] == mismatch.draw("loop/draw01/pair", [("Ntail", 2), ("N1", 64)])
    assert draws["d02"]["other"] == mismatch.draw("loop/draw02/other", [("Nx", 4)])
    assert loop.loop_draws(TWO_CELLS, 3, cells=("pair", "other")) == draws
    assert draws["d00"]["pair"] != draws["d01"]["pair"]


def test_drawn_cell_shifts_every_named_device():
    text = mismatch.drawn_cell(CELL, "pair", "pair_d07", {"Ntail": 0.002, "N1": -0.0005})
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pair_d07"]
    assert [line for line in lines if "delvtrand" in line] == [
        "Ntail t bias vss vss nmos_lvt l=20n nfin=2 delvtrand=2.000000e-03",
        "N1 a b t vss nmos_lvt l=20n nfin=4 nf=16 delvtrand=-5.000000e-04 $ wide"]
    plain = mismatch.drawn_cell(CELL, "pair", "pair_nominal", {})
    assert "delvtrand" not in plain and "pair_nominal" in plain


@pytest.mark.parametrize("shifts", [{"N9": 0.001}, {"N1": float("nan")}])
def test_drawn_cell_missing_device_or_garbage_raises(shifts):
    with pytest.raises(mismatch.MismatchError):
        mismatch.drawn_cell(CELL, "pair", "pair_d00", shifts)


# OFFSET SPREAD

def test_offset_spread_of_known_currents():
    currents = {"d00": 1.0, "d01": 2.0, "d02": 3.0, "d03": 4.0, "d04": 5.0, "nominal": 99.0}
    spread = loop.offset_spread(currents, ["d00", "d01", "d02", "d03", "d04"])
    sigma = np.sqrt(2.5)
    assert spread["mean"] == pytest.approx(3.0)
    assert spread["sigma"] == pytest.approx(sigma)
    assert spread["spread"] == pytest.approx(3.0 + 3 * sigma)
    assert spread["count"] == 5


def test_offset_spread_swapped_sign_and_doubled_currents():
    labels = ["d00", "d01", "d02", "d03"]
    base = dict(zip(labels, [0.5, -1.0, 2.0, 1.5]))
    first = loop.offset_spread(base, labels)
    negative = loop.offset_spread({k: -v for k, v in base.items()}, labels)
    doubled = loop.offset_spread({k: 2 * v for k, v in base.items()}, labels)
    assert negative["mean"] == pytest.approx(-first["mean"])
    assert negative["spread"] == pytest.approx(first["spread"])
    assert doubled["spread"] == pytest.approx(2 * first["spread"])


@pytest.mark.parametrize("currents, labels", [
    ({"d00": 1.0, "d01": 2.0}, ["d00", "d01", "d02"]),
    ({"d00": 1.0, "d01": float("nan")}, ["d00", "d01"]),
    ({"d00": 1.0, "d01": "garbled"}, ["d00", "d01"]),
    ({"d00": 1.0, "d01": None}, ["d00", "d01"]),
    ({"d00": 1.0}, ["d00"]),
    ({"d00": 1.0, "d01": 2.0}, ["d00", "d00"]),
])
def test_offset_spread_missing_or_garbled_draw_raises(currents, labels):
    with pytest.raises(ValueError):
        loop.offset_spread(currents, labels)


def test_worst_spread_either_order():
    small = {"mean": 0.1, "sigma": 1.0, "spread": 3.1, "count": 30}
    large = {"mean": -0.5, "sigma": 1.0, "spread": 3.5, "count": 30}
    assert loop.worst_spread({"a": small, "b": large})[0] == "b"
    assert loop.worst_spread({"b": large, "a": small})[0] == "b"
    with pytest.raises(ValueError):
        loop.worst_spread({})


def test_static_phase_of_an_offset_current():
    # 5 uA against 2 uA/ps is 2.5 ps, a fiftieth of the 125 ps UI
    assert loop.static_phase_ui(5.0, 2.0) == pytest.approx(0.02)
    assert loop.static_phase_ui(-5.0, 2.0) == pytest.approx(0.02)
    assert loop.static_phase_ui(5.0, 1.0) == pytest.approx(0.04)
    for args in [(5.0, 0.0), (5.0, -2.0), (float("nan"), 2.0)]:
        with pytest.raises(ValueError):
            loop.static_phase_ui(*args)


def test_quadrature_buffers_as_the_detector_places_them(tmp_path):
    qqbuf, qdbuf = loop.quadrature_buffers()
    assert "pair_fingers=12" in qqbuf and "pair_fingers=16" in qdbuf
    deck = tmp_path / "detector.sp"
    deck.write_text("xqqbuf a b c d vbn vdd vss det_buf drop=300\n")
    with pytest.raises(ValueError):
        loop.quadrature_buffers(deck)


def test_mismatch_figures_refuse_too_few_draws():
    corner = loop.sim.Corner("tt", "tt", 0.7, 25.0)
    with pytest.raises(ValueError):
        loop.mismatch_figures(corner, 2.0, pd_common_v=0.55, count=loop.LOOP_MIN_DRAWS - 1,
                              drive={})
    with pytest.raises(ValueError):
        loop.mismatch_figures(corner, 2.0, pd_common_v=0.55)


# PD LATCH DRAWS

def pd_results(offsets):
    return [(f"pd/die{k:02d}/{side}", value, 0.25e-3, value is not None)
            for k, pair in enumerate(offsets) for side, value in zip("ab", pair)]


def test_pd_die_phase_is_the_mean_offset_over_the_slope():
    # 20 mV/ps: +10 and +30 mV give 1 ps, 0.008 UI; -4 and 0 mV give -0.1 ps
    results = pd_results([(10e-3, 30e-3), (-4e-3, 0.0)])
    phases = loop.pd_die_phases(results, 20e9, ["d00", "d01"])
    assert phases["d00"] == pytest.approx(1.0 / 125)
    assert phases["d01"] == pytest.approx(-0.1 / 125)


def test_pd_die_phase_fails_on_a_missing_or_unbalanced_draw():
    with pytest.raises(ValueError, match="d01"):
        loop.pd_die_phases(pd_results([(1e-3, 1e-3), (1e-3, None)]), 20e9, ["d00", "d01"])
    with pytest.raises(ValueError, match="d02"):
        loop.pd_die_phases(pd_results([(1e-3, 1e-3), (1e-3, 2e-3)]), 20e9,
                           ["d00", "d01", "d02"])
    for slope in (0.0, -1e10, float("nan")):
        with pytest.raises(ValueError):
            loop.pd_die_phases(pd_results([(1e-3, 1e-3)]), slope, ["d00"])
    with pytest.raises(ValueError):
        loop.pd_die_phases([("pd/x/a", 1e-3, None, True)], 20e9, ["d00"])


def test_combined_spread_adds_each_die_and_keeps_the_worse_sign():
    labels = ["d00", "d01", "d02", "d03"]
    # 2 uA/ps and 125 ps a UI: 2.5 uA is 0.01 UI
    currents = {"state_pos_s0": {"d00": 2.5, "d01": -2.5, "d02": 5.0, "d03": 0.0},
                "state_neg_s0": {"d00": 0.0, "d01": 0.0, "d02": 0.0, "d03": 0.0}}
    pd = {"d00": 0.01, "d01": -0.01, "d02": 0.0, "d03": 0.005}
    worst = loop.combined_spread(currents, labels, pd, 2.0)
    summer = np.array([0.01, -0.01, 0.02, 0.0])
    part = np.array([0.01, -0.01, 0.0, 0.005])
    expected = {}
    for sign in (1, -1):
        total = summer + sign * part
        expected[sign] = abs(total.mean()) + 3 * total.std(ddof=1)
    sign = max(expected, key=expected.get)
    assert worst["sign"] == sign and worst["condition"] == "state_pos_s0"
    assert worst["spread"] == pytest.approx(expected[sign])
    assert expected[1] != pytest.approx(expected[-1])
    flipped = loop.combined_spread(currents, labels, {k: -v for k, v in pd.items()}, 2.0)
    assert flipped["spread"] == pytest.approx(worst["spread"])
    assert flipped["sign"] == -sign


def test_combined_spread_takes_the_worse_condition_in_either_order():
    labels = ["d00", "d01", "d02"]
    small = {"d00": 0.1, "d01": -0.1, "d02": 0.0}
    large = {"d00": 5.0, "d01": -5.0, "d02": 1.0}
    pd = {label: 0.0 for label in labels}
    for currents in ({"a": small, "b": large}, {"b": large, "a": small}):
        assert loop.combined_spread(currents, labels, pd, 2.0)["condition"] == "b"


def test_combined_spread_fails_on_a_missing_die_or_gain():
    labels = ["d00", "d01"]
    currents = {"a": {"d00": 1.0, "d01": 2.0}}
    with pytest.raises(ValueError):
        loop.combined_spread(currents, labels, {"d00": 0.0}, 2.0)
    with pytest.raises(ValueError):
        loop.combined_spread(currents, labels, {"d00": 0.0, "d01": 0.0}, 0.0)


def test_mismatch_figures_leave_out_the_phase_offset_of_an_unbalanced_die(monkeypatch):
    corner = loop.sim.Corner("tt", "tt", 0.7, 25.0)
    labels = [f"d{k:02d}" for k in range(loop.LOOP_MIN_DRAWS)]
    currents = {"state_pos_s0": {**{label: 0.1 * k for k, label in enumerate(labels)},
                                 "nominal": 0.0}}
    monkeypatch.setattr(loop, "loop_offset_currents", lambda *args: currents)
    monkeypatch.setattr(loop, "loop_draws", lambda text, count: {label: {} for label in labels})
    monkeypatch.setattr(loop.sim, "netlist_text", lambda cells=None: "")
    offsets = [(1e-3 * k, -1e-3 * k) for k in range(len(labels))]

    def draws(stuck):
        results = pd_results(offsets)
        if stuck:
            results[3] = ("pd/die01/b", None, None, False)
        return lambda *args: (results, {"slope": 20e9})

    monkeypatch.setattr(loop, "pd_latch_draws", draws(False))
    figures = loop.mismatch_figures(corner, 2.0, pd_common_v=0.55, count=len(labels), drive={})
    assert figures["loop_pd_unbalanced_dies"] == 0
    assert figures["loop_phase_offset_pd_3sigma_ui"] == pytest.approx(0.0)
    assert figures["loop_phase_offset_3sigma_ui"] == pytest.approx(
        figures["loop_phase_offset_summer_3sigma_ui"], rel=1e-9)
    monkeypatch.setattr(loop, "pd_latch_draws", draws(True))
    figures = loop.mismatch_figures(corner, 2.0, pd_common_v=0.55, count=len(labels), drive={})
    assert figures["loop_pd_unbalanced_dies"] == 1
    assert "loop_phase_offset_3sigma_ui" not in figures


# STAGE DRIVE INTO THE DRAWS

class Handed(Exception):
    pass


def test_loop_figures_hand_the_stage_drive_to_the_draws(monkeypatch):
    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    seen = {}

    def draws(*args, **kwargs):
        seen["drive"] = kwargs.get("drive")
        raise Handed

    monkeypatch.setattr(loop, "traffic_curve", lambda pd: {
        "slope_ua_per_ps": 3.0, "reach_pos_ua": 18.0, "reach_neg_ua": 18.0})
    monkeypatch.setattr(loop, "summer_pd_points", lambda *a, **k: (10.0, -10.0, 1.0, -1.0,
                                                                   12.0, -12.0))
    monkeypatch.setattr(loop, "summer_transfer", lambda *a, **k: (
        np.linspace(-0.1, 0.1, 5), np.linspace(-10, 10, 5), None))
    monkeypatch.setattr(loop, "dac_currents", lambda *a, **k: [0.0])
    monkeypatch.setattr(loop, "dac_figures", lambda *a, **k: {
        "dac_full_scale_pos_ua": 5.0, "dac_full_scale_neg_ua": -5.0})
    monkeypatch.setattr(loop, "summer_offset", lambda *a, **k: (1.0, None))
    monkeypatch.setattr(loop, "mismatch_figures", draws)
    phase, current = line_curve(1.0)
    pd = {"pd_saturated_mv": 80.0, "pd_slope_mv_per_ps": 5.0, "pd_fixed_phase_s": phase,
          "pd_fixed_current_a": current, "pd_fixed_zero_ps": 0.0}
    with pytest.raises(Handed):
        loop.loop_figures("tt", pd, pd_common_v=0.5, drive=drive)
    assert seen["drive"] is drive


# DAC DIE SHUNT LADDER

def test_dac_die_retries_with_the_lower_shunt_only_on_a_time_step(monkeypatch, tmp_path):
    calls = []

    def checked(folder, corner, body, names, cells, transient=False):
        shunt = next(line for line in body if line.startswith(".options rshunt="))
        calls.append(shunt)
        if len(calls) == 1:
            raise loop.sim.SimError("ngspice in x: Error: Transient op failed, timestep too small")
        return {name: 0.5 for name in names}

    monkeypatch.setattr(loop, "_checked_op", checked)
    monkeypatch.setattr(loop, "_draw_copies", lambda *a, **k: [])
    corner = loop.sim.current_corner("tt")
    found = loop._dac_zero_currents(corner, "", {"d31": {}}, 0.35, tmp_path)
    assert calls == [".options rshunt=1e+13", ".options rshunt=1e+11"]
    assert found == {"s0": {"d31": 0.5}, "s1": {"d31": 0.5}}

    calls.clear()

    def broken(folder, corner, body, names, cells, transient=False):
        calls.append(body)
        raise loop.sim.SimError("ngspice in x: Error: singular matrix")

    monkeypatch.setattr(loop, "_checked_op", broken)
    with pytest.raises(loop.sim.SimError):
        loop._dac_zero_currents(corner, "", {"d31": {}}, 0.35, tmp_path)
    assert len(calls) == 1


# DAC PHASE REACH

RING = 4e9                      # 125 ps a UI
LINE_PS = np.linspace(-40, 40, 17)


def line_curve(slope_ua_per_ps, zero_ps=0.0, clip_ua=None):
    current = slope_ua_per_ps * (LINE_PS - zero_ps)
    if clip_ua is not None:
        current = np.clip(current, -clip_ua, clip_ua)
    return LINE_PS * 1e-12, current * 1e-6


def test_dac_phase_reach_known_line():
    phase, current = line_curve(1.0, zero_ps=2.0)
    source, sink, smaller = loop.dac_phase_reach(phase, current, 2e-12, 12.5, -25.0, RING)
    assert source == pytest.approx(0.1, abs=1e-9)
    assert sink == pytest.approx(0.2, abs=1e-9)
    assert smaller == pytest.approx(0.1, abs=1e-9)


def test_dac_phase_reach_sees_a_factor_two_in_slope():
    phase, current = line_curve(2.0)
    source, sink, _ = loop.dac_phase_reach(phase, current, 0.0, 12.5, -12.5, RING)
    assert source == pytest.approx(0.05, abs=1e-9)
    assert sink == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("source_ua, sink_ua, expected", [(10.0, -20.0, 0.08), (20.0, -10.0, 0.08)])
def test_dac_phase_reach_takes_the_smaller_side_in_both_orders(source_ua, sink_ua, expected):
    phase, current = line_curve(1.0)
    *_, smaller = loop.dac_phase_reach(phase, current, 0.0, source_ua, sink_ua, RING)
    assert smaller == pytest.approx(expected, abs=1e-9)


def test_dac_phase_reach_sourcing_code_moves_the_lock_point_early():
    # a curve that is steeper below the zero than above it
    phase = LINE_PS * 1e-12
    current = np.where(LINE_PS < 0, 2.0 * LINE_PS, 0.5 * LINE_PS) * 1e-6
    source, sink, _ = loop.dac_phase_reach(phase, current, 0.0, 10.0, -10.0, RING)
    assert source == pytest.approx(5 / 125, abs=1e-9)
    assert sink == pytest.approx(20 / 125, abs=1e-9)


def test_dac_phase_reach_beyond_the_pd_raises():
    phase, current = line_curve(1.0, clip_ua=8.0)
    with pytest.raises(ValueError, match="no lock point"):
        loop.dac_phase_reach(phase, current, 0.0, 10.0, -5.0, RING)


@pytest.mark.parametrize("change", ["nan", "short", "falling", "zero_outside", "sign"])
def test_dac_phase_reach_garbled_input_raises(change):
    phase, current = line_curve(1.0)
    zero, source, sink = 0.0, 10.0, -10.0
    if change == "nan":
        current = current.copy()
        current[3] = np.nan
    elif change == "short":
        current = current[:-1]
    elif change == "falling":
        phase = phase[::-1]
    elif change == "zero_outside":
        zero = 50e-12
    elif change == "sign":
        source, sink = -10.0, 10.0
    with pytest.raises(ValueError):
        loop.dac_phase_reach(phase, current, zero, source, sink, RING)


# DAC SWEEP

def test_dac_sweep_deck_sets_each_code_on_its_pins():
    corner = loop.sim.Corner("tt", "tt", 0.7, 25.0)
    body, names = loop.dac_sweep_deck(corner, states=[(1, 5), (0, 18)])
    assert names == ["dac_s1_code5_ua", "dac_s0_code18_ua"]
    first, second = body.split("\nop\n")[:2]
    assert first.splitlines()[-6:] == ["alter vs dc=0.7", "alter vd4 dc=0", "alter vd3 dc=0",
                                       "alter vd2 dc=0.7", "alter vd1 dc=0", "alter vd0 dc=0.7"]
    assert second.splitlines()[-6:] == ["alter vs dc=0", "alter vd4 dc=0.7", "alter vd3 dc=0",
                                        "alter vd2 dc=0", "alter vd1 dc=0.7", "alter vd0 dc=0"]


def test_dac_sweep_deck_covers_every_state_once():
    corner = loop.sim.Corner("tt", "tt", 0.7, 25.0)
    body, names = loop.dac_sweep_deck(corner, control=[loop.SOURCE_STEPPING])
    assert len(set(names)) == 2 * (loop.DAC_CODES + 1) == body.count("\nop\n")
    assert body.index(loop.SOURCE_STEPPING) < body.index("\nop\n")
    assert loop.SOURCE_STEPPING not in loop.dac_sweep_deck(corner)[0]


@pytest.mark.parametrize("states", [[], [(2, 0)], [(1, 32)], [(0, -1)]])
def test_dac_sweep_deck_refuses_other_states(states):
    with pytest.raises(ValueError):
        loop.dac_sweep_deck(loop.sim.Corner("tt", "tt", 0.7, 25.0), states=states)


def dac_log(body, transient, lsb=0.2):
    lines = []
    for line in body.splitlines():
        if line.startswith('echo "dac_s'):
            name = line.split('"')[1].split()[0]
            sign, code = int(name[5]), int(name.split("code")[1].split("_")[0])
            lines.append(f"{name} = {(1 if sign else -1) * lsb * code:g}")
    if transient:
        lines.append("Note: Transient op started")
    return "\n".join(lines)


@pytest.mark.parametrize("probe, sweep, decks", [
    (False, False, ["probe", "source"]),
    (True, False, ["probe", "whole"]),
    (False, True, ["probe", "source", "whole"]),
])
def test_dac_currents_fall_back_to_the_whole_sequence(monkeypatch, tmp_path, probe, sweep,
                                                      decks):
    ran = []

    def run(folder, corner, body, cells=None):
        kind = {"probe": "probe", "source": "source"}.get(Path(folder).name, "whole")
        ran.append(kind)
        assert (loop.SOURCE_STEPPING in body) == (kind != "whole")
        return dac_log(body, {"probe": probe, "source": sweep, "whole": True}[kind],
                       lsb=0.3 if kind == "whole" else 0.2)

    monkeypatch.setattr(loop.sim, "run", run)
    monkeypatch.setattr(loop.sim, "run_dir", lambda tag: tmp_path / tag)
    raw = loop.dac_currents(loop.sim.Corner("tt", "tt", 0.7, 25.0))
    assert ran == decks
    lsb = 0.3 if decks[-1] == "whole" else 0.2
    assert raw["dac_s1_code31_ua"] == pytest.approx(31 * lsb)
    assert raw["dac_s0_code7_ua"] == pytest.approx(-7 * lsb)
    assert len(raw) == 64


def test_dac_currents_missing_code_raises(monkeypatch, tmp_path):
    def run(folder, corner, body, cells=None):
        return "\n".join(line for line in dac_log(body, False).splitlines()
                         if not line.startswith("dac_s0_code9_"))

    monkeypatch.setattr(loop.sim, "run", run)
    monkeypatch.setattr(loop.sim, "run_dir", lambda tag: tmp_path / tag)
    with pytest.raises(loop.sim.SimError, match="dac_s0_code9_ua"):
        loop.dac_currents(loop.sim.Corner("tt", "tt", 0.7, 25.0))
