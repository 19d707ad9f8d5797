import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import fit, sim  # noqa: E402

UI = 125e-12
CORNER = sim.Corner("tt", "tt", 0.7, 25.0, {"res_scale": 1.0, "cap_scale": 1.0})
PD_SLOPE = 5.0e6          # A/s, 5 uA/ps
PD_ZERO = -6e-12
PD_SATURATED = 19e-6


TRANSFER_V = np.linspace(-0.3, 0.3, 121)
PD_VOLTS_PER_S = 8e9      # 8 mV/ps


def pd_curve(slope=PD_SLOPE, zero=PD_ZERO):
    phase = np.linspace(-30e-12, 46e-12, 152)
    return phase, np.clip(slope * (phase - zero), -PD_SATURATED, PD_SATURATED)


def summer(pd=19.0, fd=16.5, zero=-0.15, vctrl_mv=350):
    states = {}
    for p, p_name in ((1, "pos"), (-1, "neg")):
        for f, f_name in ((1, "pos"), (0, "zero"), (-1, "neg")):
            states[f"summer_pd{p_name}_fd{f_name}_{vctrl_mv}mv_ua"] = zero + p * pd + f * fd
    states["summer_tau_ps"] = 390.0
    states["summer_pd_transfer_v"] = TRANSFER_V.tolist()
    states["summer_pd_transfer_a"] = (19e-6 * np.tanh(TRANSFER_V / 0.03)).tolist()
    return states


def dac(lsb=0.4):
    raw = {}
    for code in range(32):
        raw[f"dac_s1_code{code}_ua"] = lsb * code
        raw[f"dac_s0_code{code}_ua"] = -lsb * code
    return raw


def ring_table():
    return {"corner": "tt", "cen_mid": 16, "vctrl_mid": 0.35, "sweep_band": 6,
            "band_freq": [3.27e9 * 1.04 ** k for k in range(16)],
            "cen_freq": {0: 3.88e9, 8: 3.94e9, 15: 3.993e9, 16: 4.0e9, 17: 4.008e9,
                         24: 4.06e9, 31: 4.12e9},
            "vctrl_freq": {0.2: 3.62e9, 0.3: 3.87e9, 0.35: 4.0e9, 0.4: 4.12e9, 0.5: 4.37e9}}


def pulse():
    step = UI / 32
    t = np.arange(-4 * UI, 6 * UI, step)
    v = 0.2 * np.clip((UI / 2 + 10e-12 - np.abs(t)) / 20e-12, 0, 1)
    return {"ui_s": UI, "dt_s": step, "t0_s": -4 * UI, "v": v.tolist(),
            "det_delay_s": 12e-12, "peak_v": 0.2}


def inputs():
    phase, current = pd_curve()
    return {"corner": "tt", "ring_table": ring_table(),
            "detector": {"pd_fixed_phase_s": phase.tolist(),
                         "pd_fixed_current_a": current.tolist(),
                         "pd_fixed_voltage_v": np.clip(PD_VOLTS_PER_S * (phase - PD_ZERO),
                                                       -0.08, 0.08).tolist(),
                         "fd_dc_p3_mv": -113.0, "fd_dc_m3_mv": 114.0,
                         "fd_dc_p6_mv": -85.0, "fd_dc_m6_mv": 100.0, "fd_dc_lock_mv": 0.02},
            "summer": summer(), "dac": dac(),
            "filter": {"rz_ohm": 400.0, "cz_f": 20e-12, "cr_f": 0.4e-12, "hold_v": 0.35},
            "pulse": pulse(),
            "sampling": {"sample_even_s": 44.5e-12, "sample_odd_s": 44e-12},
            "phase_noise": {"kappa_s_per_sqrt_s": 8e-9}}


def slope_at_zero(params):
    phase = np.asarray(params["pd_phase_s"])
    current = np.asarray(params["pd_current_a"])
    near = np.abs(phase - PD_ZERO) < 2e-12
    return np.polyfit(phase[near], current[near], 1)[0]


# WHOLE SET

def test_keys_are_exactly_the_model_s():
    params = fit.parameters(inputs(), CORNER)
    assert list(params) == list(fit.KEYS)
    assert params["ui_s"] == UI and params["rj_ui"] == 0.01
    assert isinstance(params["seed"], int)
    assert params["sampler_offset_v"] == 0.0


def test_values_come_from_the_inputs():
    params = fit.parameters(inputs(), CORNER)
    assert params["vdd_v"] == 0.7
    # 390 ps measured, less ln 2 of the step bench's 300 ps input filter
    assert params["summer_tau_s"] == pytest.approx(390e-12 - np.log(2) * 300e-12)
    assert params["summer_rc_s"] == pytest.approx(250e-12)
    assert params["rz_ohm"] == 400.0 and params["cz_f"] == 20e-12 and params["cr_f"] == 0.4e-12
    assert params["hold_v"] == 0.35
    assert params["det_delay_s"] == 12e-12
    assert params["sample_even_s"] == 44.5e-12 and params["sample_odd_s"] == 44e-12
    assert params["pulse_dt_s"] == UI / 32 and params["pulse_t0_s"] == -4 * UI
    assert len(params["pulse_v"]) == len(pulse()["v"])


def test_corner_supply_is_taken():
    corner = sim.Corner("ss_hot", "ss", 0.665, 105.0, {"res_scale": 1.2, "cap_scale": 1.2})
    assert fit.parameters(inputs(), corner)["vdd_v"] == 0.665


# PD

def test_pd_slope_and_sign_come_through():
    params = fit.parameters(inputs(), CORNER)
    assert slope_at_zero(params) == pytest.approx(PD_SLOPE, rel=1e-6)
    assert params["pd_phase_s"] == sorted(params["pd_phase_s"])


def test_doubled_or_swapped_pd_comes_through():
    case = inputs()
    phase, current = pd_curve(slope=2 * PD_SLOPE)
    case["detector"]["pd_fixed_current_a"] = (-current).tolist()
    params = fit.parameters(case, CORNER)
    assert slope_at_zero(params) == pytest.approx(-2 * PD_SLOPE, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-18e-6, 12e-6), (-12e-6, 18e-6)])
def test_fixed_phase_points_pass_as_measured(low, high):
    case = inputs()
    phase = np.array([-42.0, -30.0, -19.0, -9.0, -7.5, -4.5, -1.5, 1.0, 11.0, 23.0, 37.0]) * 1e-12
    current = np.clip(0.8e6 * (phase + 4.5e-12), low, high)
    volts = np.clip(PD_VOLTS_PER_S * (phase + 4.5e-12), -0.08, 0.08)
    case["detector"].update(pd_fixed_phase_s=phase.tolist(), pd_fixed_current_a=current.tolist(),
                            pd_fixed_voltage_v=volts.tolist())
    params = fit.parameters(case, CORNER)
    assert params["pd_phase_s"] == pytest.approx(phase.tolist())
    assert params["pd_current_a"] == pytest.approx(current.tolist())
    assert max(params["pd_current_a"]) == pytest.approx(high)
    assert min(params["pd_current_a"]) == pytest.approx(low)


# FD AND SUMMER

def test_fd_current_and_fast_sign():
    params = fit.parameters(inputs(), CORNER)
    assert params["fd_current_a"] == pytest.approx(16.5e-6)
    assert params["fd_fast_sign"] == -1


def test_crossed_summer_fd_input_flips_the_fd_current():
    case = inputs()
    case["summer"] = summer(fd=-16.5)
    assert fit.parameters(case, CORNER)["fd_current_a"] == pytest.approx(-16.5e-6)


def test_fd_with_both_signs_swapped_flips_the_fast_sign():
    case = inputs()
    part = case["detector"]
    part.update(fd_dc_p3_mv=113.0, fd_dc_m3_mv=-114.0, fd_dc_p6_mv=85.0, fd_dc_m6_mv=-100.0)
    assert fit.parameters(case, CORNER)["fd_fast_sign"] == 1


@pytest.mark.parametrize("p6, m6", [(-85.0, -100.0), (85.0, 100.0), (-85.0, 0.0)])
def test_fd_pushing_one_way_raises(p6, m6):
    case = inputs()
    case["detector"].update(fd_dc_p6_mv=p6, fd_dc_m6_mv=m6)
    with pytest.raises(fit.FitError, match="opposite"):
        fit.parameters(case, CORNER)


def test_fd_one_way_at_three_percent_raises():
    case = inputs()
    case["detector"]["fd_dc_m3_mv"] = -20.0
    with pytest.raises(fit.FitError, match="3%"):
        fit.parameters(case, CORNER)


def test_fd_sign_at_six_percent_alone():
    case = inputs()
    for key in ("fd_dc_p3_mv", "fd_dc_m3_mv"):
        del case["detector"][key]
    case["fd_steps"] = (6,)
    assert fit.parameters(case, CORNER)["fd_fast_sign"] == -1
    case["detector"].update(fd_dc_p6_mv=85.0, fd_dc_m6_mv=-100.0)
    assert fit.parameters(case, CORNER)["fd_fast_sign"] == 1


def test_fd_at_six_percent_alone_still_checks_both_signs():
    case = inputs()
    case["fd_steps"] = (6,)
    case["detector"].update(fd_dc_p3_mv=-20.0, fd_dc_m6_mv=-100.0)
    with pytest.raises(fit.FitError, match="6%"):
        fit.parameters(case, CORNER)


def test_fd_three_percent_missing_raises_unless_left_out():
    case = inputs()
    del case["detector"]["fd_dc_m3_mv"]
    with pytest.raises(fit.FitError, match="fd_dc_m3_mv"):
        fit.parameters(case, CORNER)
    case["fd_steps"] = [6]
    assert fit.parameters(case, CORNER)["fd_fast_sign"] == -1


@pytest.mark.parametrize("steps", [(), (3,), (6, 6), (3, 6, 9), ("6",), None, 6])
def test_fd_steps_other_than_six_with_or_without_three_raise(steps):
    with pytest.raises(fit.FitError):
        fit.fd_step_set(steps)
    case = inputs()
    case["fd_steps"] = steps
    with pytest.raises(fit.FitError):
        fit.parameters(case, CORNER)


# SUMMER AS BUILT

def test_pd_voltage_taken_on_the_pd_table():
    params = fit.parameters(inputs(), CORNER)
    phase = np.asarray(params["pd_phase_s"])
    volts = np.asarray(params["pd_voltage_v"])
    near = np.abs(phase - PD_ZERO) < 5e-12
    assert np.polyfit(phase[near], volts[near], 1)[0] == pytest.approx(PD_VOLTS_PER_S, rel=1e-6)
    assert volts[0] == pytest.approx(-0.08) and volts[-1] == pytest.approx(0.08)


def test_swapped_pd_voltage_comes_through():
    case = inputs()
    part = case["detector"]
    part["pd_fixed_voltage_v"] = [-v for v in part["pd_fixed_voltage_v"]]
    assert fit.parameters(case, CORNER)["pd_voltage_v"][0] == pytest.approx(0.08)


def test_summer_transfer_and_filter_follow_the_corner():
    corner = sim.Corner("ss_hot", "ss", 0.665, 105.0, {"res_scale": 1.2, "cap_scale": 1.2})
    params = fit.parameters(inputs(), corner)
    assert params["summer_rc_s"] == pytest.approx(250e-12 * 1.44)
    assert params["summer_tau_s"] == pytest.approx(390e-12 - np.log(2) * 300e-12 * 1.44)
    assert params["summer_in_v"] == TRANSFER_V.tolist()
    assert params["summer_out_a"][-1] == pytest.approx(19e-6 * np.tanh(10))


def test_summer_transfer_doubled_comes_through():
    case = inputs()
    case["summer"]["summer_pd_transfer_a"] = [2 * a for a in case["summer"]["summer_pd_transfer_a"]]
    assert fit.parameters(case, CORNER)["summer_out_a"][-1] == pytest.approx(38e-6 * np.tanh(10))


# DAC

@pytest.mark.parametrize("lsb", [0.4, 0.8, -0.4])
def test_dac_lsb_keeps_scale_and_sign(lsb):
    case = inputs()
    case["dac"] = dac(lsb)
    assert fit.parameters(case, CORNER)["dac_lsb_a"] == pytest.approx(lsb * 1e-6)


# RING

def test_ring_curves():
    params = fit.parameters(inputs(), CORNER)
    assert len(params["band_freq_hz"]) == 32
    assert params["band_freq_hz"][16:] == [0.0] * 16
    assert params["cen_mid"] == 16 and params["cen_codes"] == [0, 8, 15, 16, 17, 24, 31]
    assert params["cen_ratio"][3] == 1.0
    assert params["cen_ratio"][0] == pytest.approx(3.88 / 4.0)
    assert params["vctrl_mid_v"] == 0.35
    assert params["vctrl_points_v"] == [0.2, 0.3, 0.35, 0.4, 0.5]
    assert params["vctrl_ratio"][-1] == pytest.approx(4.37 / 4.0)
    assert (params["vctrl_min_v"], params["vctrl_max_v"]) == (0.2, 0.5)


def test_ring_curves_take_the_low_range_after_the_normal_one():
    case = inputs()
    normal = list(case["ring_table"]["band_freq"])
    low = [0.85 * value for value in normal]
    case["ring_table"]["low_band_freq"] = low
    params = fit.parameters(case, CORNER)
    assert params["band_freq_hz"] == pytest.approx(normal + low)
    case["ring_table"]["low_band_freq"] = low[:-1]
    with pytest.raises(fit.FitError, match="low_band_freq"):
        fit.parameters(case, CORNER)
    case["ring_table"]["low_band_freq"] = low[::-1]
    with pytest.raises(fit.FitError, match="must rise"):
        fit.parameters(case, CORNER)


def test_table_read_back_from_json_gives_the_same_fit():
    case = inputs()
    case["ring_table"] = json.loads(json.dumps(case["ring_table"]))
    assert fit.parameters(case, CORNER) == fit.parameters(inputs(), CORNER)


# GARBLED INPUTS

def _without(section, key):
    def change(case):
        del case[section][key]
    return change


def _set(section, key, value):
    def change(case):
        case[section][key] = value
    return change


def _rename(section, key, name):
    def change(case):
        case[section][name] = case[section].pop(key)
    return change


def _drop_section(section):
    def change(case):
        del case[section]
    return change


def _table(key, value):
    def change(case):
        case["ring_table"][key] = value
    return change


GARBLED = {
    "no detector": _drop_section("detector"),
    "no pulse": _drop_section("pulse"),
    "no sampling": _drop_section("sampling"),
    "no ring table": _drop_section("ring_table"),
    "no pd phases": _without("detector", "pd_fixed_phase_s"),
    "no pd currents": _without("detector", "pd_fixed_current_a"),
    "nan pd current": _set("detector", "pd_fixed_current_a", [float("nan")] * 152),
    "short pd current": _set("detector", "pd_fixed_current_a", [0.0] * 151),
    "text pd current": _set("detector", "pd_fixed_current_a", "flat"),
    "four pd points": _set("detector", "pd_fixed_phase_s", [-2e-11, -1e-11, 0.0, 1e-11]),
    "falling pd phases": _set("detector", "pd_fixed_phase_s",
                              np.linspace(46e-12, -30e-12, 152).tolist()),
    "walking sweep only": _rename("detector", "pd_fixed_phase_s", "pd_prbs_sweep_phase_s"),
    "text fd": _set("detector", "fd_dc_p6_mv", "low"),
    "no fd": _without("detector", "fd_dc_m6_mv"),
    "missing summer state": _without("summer", "summer_pdpos_fdneg_350mv_ua"),
    "negative lag": _set("summer", "summer_tau_ps", -5.0),
    "no lag": _without("summer", "summer_tau_ps"),
    "lag inside the input filter": _set("summer", "summer_tau_ps", 200.0),
    "no summer transfer": _without("summer", "summer_pd_transfer_a"),
    "short summer transfer": _set("summer", "summer_pd_transfer_a", [-1e-6, 1e-6]),
    "falling summer input": _set("summer", "summer_pd_transfer_v",
                                 np.linspace(0.3, -0.3, 121).tolist()),
    "summer transfer of one sign": _set("summer", "summer_pd_transfer_a", [1e-6] * 121),
    "no pd voltage": _without("detector", "pd_fixed_voltage_v"),
    "short pd voltage": _set("detector", "pd_fixed_voltage_v", [0.0] * 96),
    "pd voltage phases too narrow": _set("detector", "pd_fixed_phase_s",
                                         np.linspace(-10e-12, 56e-12, 97).tolist()),
    "missing dac code": _without("dac", "dac_s1_code17_ua"),
    "zero rz": _set("filter", "rz_ohm", 0.0),
    "infinite cz": _set("filter", "cz_f", float("inf")),
    "hold outside sweep": _set("filter", "hold_v", 0.6),
    "boolean hold": _set("filter", "hold_v", True),
    "pulse at another rate": _set("pulse", "ui_s", 100e-12),
    "short pulse": _set("pulse", "v", [0.0, 0.1, 0.0]),
    "coarse pulse": _set("pulse", "dt_s", 50e-12),
    "no detector delay": _without("pulse", "det_delay_s"),
    "far sampling instant": _set("sampling", "sample_odd_s", 300e-12),
    "fifteen bands": _table("band_freq", [3.27e9 * 1.04 ** k for k in range(15)]),
    "falling bands": _table("band_freq", [3.27e9 * 1.04 ** -k for k in range(16)]),
    "vctrl not rising": _table("vctrl_freq", {0.2: 3.62e9, 0.35: 4.0e9, 0.5: 3.9e9}),
    "no middle vctrl": _table("vctrl_freq", {0.2: 3.62e9, 0.5: 4.37e9}),
    "no middle code": _table("cen_freq", {0: 3.88e9, 31: 4.12e9}),
    "code beyond dac": _table("cen_freq", {0: 3.88e9, 16: 4.0e9, 40: 4.2e9}),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_raises(name):
    case = copy.deepcopy(inputs())
    GARBLED[name](case)
    with pytest.raises(fit.FitError):
        fit.parameters(case, CORNER)


def test_inputs_that_are_not_a_dict_raise():
    with pytest.raises(fit.FitError):
        fit.parameters([], CORNER)


def test_not_a_corner_raises():
    with pytest.raises(fit.FitError):
        fit.parameters(inputs(), 0.7)


# BENCH RUNS OF THE FIT

@pytest.fixture
def benches(monkeypatch):
    """Every bench that model_inputs calls, replaced by a stand-in that records its call."""
    calls = []
    given = inputs()

    def stand_in(label, value):
        def run(*_args, **_kwargs):
            calls.append(label)
            return copy.deepcopy(value)
        return run

    summer_states = {key: value for key, value in given["summer"].items()
                     if key.endswith("mv_ua")}
    monkeypatch.setattr(fit.ring, "table", stand_in("ring_table", given["ring_table"]))
    monkeypatch.setattr(fit.ring, "stage_drive", stand_in("drive", {}))
    monkeypatch.setattr(fit.detector, "model_bench", stand_in("detector", given["detector"]))
    monkeypatch.setattr(fit.loop, "summer_currents", stand_in("summer", summer_states))
    monkeypatch.setattr(fit.loop, "summer_step", stand_in("summer_step",
                                                          {"summer_tau_ps": 390.0}))
    monkeypatch.setattr(fit.loop, "pd_common_mode", lambda corner: 0.45)
    monkeypatch.setattr(fit.loop, "summer_transfer", stand_in(
        "summer_transfer", (TRANSFER_V, 19 * np.tanh(TRANSFER_V / 0.03), None)))
    monkeypatch.setattr(fit.loop, "dac_currents", stand_in("dac", given["dac"]))
    monkeypatch.setattr(fit.loop, "filter_scaled", stand_in(
        "filter", {key: given["filter"][key] for key in ("rz_ohm", "cz_f", "cr_f")}))
    monkeypatch.setattr(fit.loop, "held_voltage", stand_in("held", 0.35))
    monkeypatch.setattr(fit.frontend, "pulse_response", stand_in("pulse", given["pulse"]))
    monkeypatch.setattr(fit.sampler, "sampling_instants", stand_in("sampling",
                                                                   given["sampling"]))
    monkeypatch.setattr(fit.ring, "phase_noise", stand_in("phase_noise",
                                                          given["phase_noise"]))
    return calls


def test_fit_without_noise_leaves_the_noise_bench_out(benches):
    found = fit.model_inputs(CORNER, with_noise=False)
    assert "phase_noise" not in benches
    assert found["phase_noise"] is None
    assert set(found["cpu_parts_s"]) == {"ring_table", "detector", "summer", "summer_step",
                                         "summer_transfer", "dac", "filter", "pulse",
                                         "sampling"}
    params, expected = fit.parameters(found, CORNER), fit.parameters(inputs(), CORNER)
    for key in fit.KEYS:
        np.testing.assert_allclose(np.asarray(params[key], dtype=float),
                                   np.asarray(expected[key], dtype=float), rtol=1e-12)


def test_fit_with_noise_runs_every_bench_once(benches):
    found = fit.model_inputs(CORNER)
    ran = [label for label in benches if label != "drive"]
    assert sorted(ran) == sorted(["ring_table", "detector", "summer", "summer_step",
                                  "summer_transfer", "dac", "filter", "held", "pulse",
                                  "sampling", "phase_noise"])
    assert found["phase_noise"] == {"kappa_s_per_sqrt_s": 8e-9}
    assert all(seconds >= 0 for seconds in found["cpu_parts_s"].values())


def test_fit_at_six_percent_asks_the_detector_for_those_runs_alone(monkeypatch, benches):
    asked = []
    given = inputs()["detector"]
    six = {key: value for key, value in given.items() if "3_mv" not in key}

    def model_bench(*_args, fd_steps):
        asked.append(fd_steps)
        return copy.deepcopy(six if tuple(fd_steps) == (6,) else given)

    monkeypatch.setattr(fit.detector, "model_bench", model_bench)
    found = fit.model_inputs(CORNER, with_noise=False, fd_steps=(6,))
    assert asked == [(6,)] and found["fd_steps"] == (6,)
    assert fit.parameters(found, CORNER)["fd_fast_sign"] == -1
    fit.model_inputs(CORNER, with_noise=False)
    assert asked[-1] == (3, 6)


def test_known_detector_without_the_three_percent_runs_is_run_again(monkeypatch, benches):
    pd = {key: value for key, value in inputs()["detector"].items() if "3_mv" not in key}
    found = fit.model_inputs(CORNER, known={"pd": pd}, with_noise=False)
    assert "detector" in benches and "fd_dc_p3_mv" in found["detector"]
    benches.clear()
    fit.model_inputs(CORNER, known={"pd": pd}, with_noise=False, fd_steps=(6,))
    assert "detector" not in benches


def test_known_results_are_not_run_again(benches):
    found = fit.model_inputs(CORNER, known={"ring_table": ring_table(), "pulse": pulse(),
                                            "phase_noise": {"kappa_s_per_sqrt_s": 1e-9}})
    assert not {"ring_table", "pulse", "phase_noise"} & set(benches)
    assert found["phase_noise"]["kappa_s_per_sqrt_s"] == 1e-9
