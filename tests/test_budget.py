import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import budget, loop  # noqa: E402

UI = 125e-12
STEP = UI / 64
RAMP = 20e-12
LOOP = {"kpd_a_per_ui": 6.5e-4, "kvco_hz_per_v": 2.4e9, "rz_ohm": 400.0, "cz_f": 20e-12,
        "cr_f": 0.4e-12}
LOOP_ARGS = (6.5e-4, 2.4e9, 400.0, 20e-12, 0.4e-12, 4e9)


def trapezoid(t):
    return np.clip((UI / 2 + RAMP / 2 - np.abs(t)) / RAMP, 0.0, 1.0)


def clean_pulse():
    """One UI wide with linear 20 ps edges centred on the bit boundaries, so
    every transition crosses mid-ramp whatever the other bits: no ISI."""
    t = np.arange(-4 * UI, 4 * UI, STEP)
    return 0.2 * trapezoid(t)


def post_cursor_pulse(alpha):
    t = np.arange(-4 * UI, 6 * UI, STEP)
    return 0.2 * (trapezoid(t) + alpha * trapezoid(t - UI))


def run(pulse=None, even=0.0, odd=0.0, instants=(0.0,), kappa=0.0, rj=0.01, **extra):
    arguments = dict(pulse_v=clean_pulse() if pulse is None else pulse, pulse_dt_s=STEP,
                     sample_even_s=even, sample_odd_s=odd, instants_s=list(instants),
                     kappa_s_per_sqrt_s=kappa, rj_ui=rj, **LOOP)
    arguments.update(extra)
    return budget.bathtub(**arguments)


Q = budget.q_inverse(1e-12)


# GAUSSIAN TAILS

def test_q_inverse_at_the_budget_ber():
    assert Q == pytest.approx(7.034, abs=1e-3)
    assert budget.q_function(Q) == pytest.approx(1e-12, rel=1e-6)


# BATHTUB

def test_clean_eye_margin_is_q_times_sigma():
    result = run()
    assert (0.5 - result["margin_ui"]) / 0.01 == pytest.approx(7.034, rel=0.01)
    assert result["width_ui"] == pytest.approx(1 - 2 * 7.034 * 0.01, rel=0.01)
    assert result["isi_pp_ui"] < 1e-3
    assert result["random_ui"] == pytest.approx(0.01)
    assert not result["closed"]


def test_doubled_jitter_doubles_the_loss():
    single, double = run(rj=0.01), run(rj=0.02)
    assert (0.5 - double["margin_ui"]) == pytest.approx(2 * (0.5 - single["margin_ui"]),
                                                        rel=0.01)


@pytest.mark.parametrize("even, odd, worse", [(5e-12, 0.0, "even"), (0.0, 5e-12, "odd"),
                                              (-3e-12, 6e-12, "odd"), (6e-12, -3e-12, "even")])
def test_skew_moves_the_worse_sampler_by_the_skew(even, odd, worse):
    centred = run()["margin_ui"]
    result = run(even=even, odd=odd)
    skew = max(abs(even), abs(odd)) / UI
    assert result["worse"] == worse
    assert result["margin_ui"] == pytest.approx(centred - skew, abs=1e-3)
    assert result[f"{worse}_margin_ui"] == result["margin_ui"]
    other = "odd" if worse == "even" else "even"
    assert result[f"{other}_margin_ui"] > result["margin_ui"]


def test_late_sampler_loses_on_the_right():
    result = run(even=5e-12)
    assert result["even_right_ui"] == pytest.approx(result["even_left_ui"] - 2 * 5e-12 / UI,
                                                    abs=1e-3)


def test_clock_instants_move_the_edges_by_their_reach():
    spread = 4e-12
    centred = run()["margin_ui"]
    result = run(instants=[10e-12 - spread, 10e-12 + spread])
    assert result["margin_ui"] == pytest.approx(centred - spread / UI, abs=1e-3)
    assert result["clock_rms_ui"] == pytest.approx(spread / UI)


def test_post_cursor_gives_two_crossings():
    alpha = 0.3
    result = run(pulse=post_cursor_pulse(alpha))
    # half the transitions cross alpha*ramp/2 late, each of the two with half the weight
    shift = alpha * RAMP / 2 / UI
    assert result["isi_pp_ui"] == pytest.approx(shift, abs=1e-3)
    assert result["isi_rms_ui"] == pytest.approx(shift / 2, abs=1e-3)
    q_half = budget.q_inverse(2e-12)
    assert result["width_ui"] == pytest.approx(1 - shift - 2 * q_half * 0.01, abs=2e-3)


def test_threshold_offset_splits_rising_and_falling_edges():
    # symbols of +/-1 swing the pulse's 0.2 V twice over, so 20 mV on a 0.4 V edge of
    # 20 ps moves rising edges 1 ps late and falling ones 1 ps early
    result = run(threshold_v=0.02)
    assert result["isi_pp_ui"] == pytest.approx(2e-12 / UI, abs=1e-3)
    assert result["isi_rms_ui"] == pytest.approx(1e-12 / UI, abs=1e-3)


def test_first_order_channel_against_a_bit_by_bit_run():
    tau = 60e-12
    t = np.arange(0, 16 * UI, STEP)

    def step(x):
        return np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / tau), 0.0)

    pulse = step(t - 2 * UI) - step(t - 3 * UI)
    crossing = budget.crossing_distribution(pulse, STEP)
    # the same channel driven by 3000 seeded random bits
    bits = np.random.default_rng(7).integers(0, 2, 3000) * 2 - 1
    per_ui = int(round(UI / STEP))
    train = np.zeros(bits.size * per_ui)
    train[::per_ui] = bits
    wave = np.convolve(train, pulse)[:train.size]
    k = np.nonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))[0]
    times = (k - wave[k] / (wave[k + 1] - wave[k])) * STEP
    times = times[(times > 20 * UI) & (times < (bits.size - 20) * UI)]
    phase = np.mod(times, UI)
    assert crossing["rms_s"] == pytest.approx(phase.std(), rel=0.03)
    assert crossing["pp_s"] == pytest.approx(np.ptp(phase), rel=0.05)


def test_ring_noise_adds_in_quadrature():
    kappa = 2e-8
    result = run(kappa=kappa)
    assert result["ring_ui"] > 0
    assert result["random_ui"] == pytest.approx(math.hypot(0.01, result["ring_ui"]))
    assert result["margin_ui"] < run()["margin_ui"]


def test_closed_eye_is_reported():
    result = run(rj=0.1)
    assert result["closed"]
    assert result["width_ui"] == 0.0
    assert result["margin_ui"] <= 0.0


GARBLED = [
    {"pulse": np.full(500, np.nan)},
    {"pulse": -clean_pulse()},
    {"pulse": clean_pulse()[:60]},
    {"pulse": "pulse"},
    {"instants": []},
    {"instants": [0.0, float("inf")]},
    {"even": 70e-12},
    {"odd": float("nan")},
    {"rj": 0.0},
    {"kappa": -1e-9},
    {"kpd_a_per_ui": 0.0},
    {"cz_f": -20e-12},
    {"pulse_dt_s": 0.0},
    {"threshold_v": 0.5},
    {"ber": 0.7},
]


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_bathtub_input_raises(change):
    change = dict(change)
    arguments = {key: change.pop(key) for key in ("pulse", "even", "odd", "instants",
                                                  "kappa", "rj") if key in change}
    with pytest.raises(budget.BudgetError):
        run(**arguments, **change)


# LOOP

def test_known_pole_gives_one_over_root_two():
    # Cz large and no Cr leave a proportional loop with one pole at K Rz / (2 pi f0)
    kpd, kvco, rz, ring_hz = 6.5e-4, 2.4e9, 400.0, 4e9
    pole = kpd * 2 * ring_hz * kvco * rz / (2 * math.pi * ring_hz)
    remaining = budget.error_transfer(pole, kpd, kvco, rz, 1e3, 0.0, ring_hz)
    assert abs(remaining[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    below = budget.error_transfer(pole / 10, kpd, kvco, rz, 1e3, 0.0, ring_hz)
    assert abs(below[0]) == pytest.approx(0.1 / math.sqrt(1.01), rel=1e-6)
    transfer = budget.loop_transfer(pole, kpd, kvco, rz, 1e3, 0.0, ring_hz)
    assert abs(transfer[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_second_order_matches_the_loop_dynamics():
    kpd, kvco, rz, cz, ring_hz = 6.5e-4, 2.4e9, 400.0, 20e-12, 4e9
    fn, damping = loop.loop_dynamics(kpd * 2 * ring_hz, kvco, ring_hz, rz, cz, 0.0)
    f = np.geomspace(1e6, 1e9, 7)
    s = 2j * np.pi * f
    wn = 2 * np.pi * fn
    expected = s ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2)
    remaining = budget.error_transfer(f, kpd, kvco, rz, cz, 0.0, ring_hz)
    assert np.allclose(remaining, expected, rtol=1e-9)


def test_ring_jitter_of_a_first_order_loop():
    # kappa^2 / (2 pi^2 f^2) through f^2 / (f^2 + fp^2) integrates to kappa^2 / (4 pi fp)
    kpd, kvco, rz, ring_hz, kappa = 6.5e-4, 2.4e9, 400.0, 4e9, 1e-8
    pole = kpd * 2 * ring_hz * kvco * rz / (2 * math.pi * ring_hz)
    expected = kappa / math.sqrt(4 * math.pi * pole) * 2 * ring_hz
    rms = budget.ring_jitter_ui(kappa, kpd, kvco, rz, 1e3, 0.0, ring_hz)
    assert rms == pytest.approx(expected, rel=0.01)
    assert budget.ring_jitter_ui(2 * kappa, kpd, kvco, rz, 1e3, 0.0, ring_hz) == \
        pytest.approx(2 * rms, rel=1e-9)
    assert budget.ring_jitter_ui(0.0, kpd, kvco, rz, 1e3, 0.0, ring_hz) == 0.0


def test_jitter_tolerance():
    kpd, kvco, rz, ring_hz = 6.5e-4, 2.4e9, 400.0, 4e9
    pole = kpd * 2 * ring_hz * kvco * rz / (2 * math.pi * ring_hz)
    at_pole = budget.jitter_tolerance(pole, 0.2, kpd, kvco, rz, 1e3, 0.0, ring_hz)
    assert at_pole == pytest.approx(0.4 * math.sqrt(2), rel=1e-6)
    far = budget.jitter_tolerance(1e12, 0.2, *LOOP_ARGS)
    assert far == pytest.approx(0.4, rel=1e-3)
    both = budget.jitter_tolerance(np.array([20e6, 1e12]), 0.2, *LOOP_ARGS)
    assert both[0] > both[1]
    assert budget.jitter_tolerance(20e6, -0.1, *LOOP_ARGS) == 0.0


def test_jitter_tolerance_capped_by_the_slew():
    # 0.5% of frequency is 5e-3 s/s, which follows 5e-3 / (pi 20 MHz 125 ps) = 0.637 UIpp
    slew = budget.proportional_slew(12.5e-6, 400.0, 4e9, 4e9)
    assert slew == pytest.approx(5e-3)
    capped = budget.jitter_tolerance(20e6, 0.2, *LOOP_ARGS, slew_s_per_s=slew)
    assert capped == pytest.approx(5e-3 / (math.pi * 20e6 * UI) + 0.4, rel=1e-6)
    free = budget.jitter_tolerance(20e6, 0.2, *LOOP_ARGS)
    assert budget.jitter_tolerance(20e6, 0.2, *LOOP_ARGS, slew_s_per_s=1.0) == \
        pytest.approx(free)
    with pytest.raises(budget.BudgetError):
        budget.jitter_tolerance(20e6, 0.2, *LOOP_ARGS, slew_s_per_s=0.0)


@pytest.mark.parametrize("args", [
    (20e6, 0.2, 0.0, 2.4e9, 400.0, 20e-12, 0.4e-12, 4e9),
    (20e6, 0.2, 6.5e-4, 2.4e9, 400.0, 20e-12, -0.4e-12, 4e9),
    (-20e6, 0.2, 6.5e-4, 2.4e9, 400.0, 20e-12, 0.4e-12, 4e9),
    (20e6, float("nan"), 6.5e-4, 2.4e9, 400.0, 20e-12, 0.4e-12, 4e9),
    (20e6, 0.2, "a", 2.4e9, 400.0, 20e-12, 0.4e-12, 4e9),
])
def test_garbled_loop_input_raises(args):
    with pytest.raises(budget.BudgetError):
        budget.jitter_tolerance(*args)


# FROM THE MODEL'S PARAMETERS

def test_eye_centre_offset_folds_into_the_ui():
    # -62.5 + (-6) + 12 = -56.5 ps after the crossing, 68.5 ps into the UI
    assert budget.eye_centre_offset(-62.5e-12, -6e-12, 12e-12) == pytest.approx(6e-12)
    assert budget.eye_centre_offset(62.5e-12, -6e-12, 12e-12) == pytest.approx(6e-12)
    assert budget.eye_centre_offset(62.5e-12, 6e-12, -12e-12) == pytest.approx(-6e-12)


def test_pd_lock_reads_zero_and_slope():
    phase = np.linspace(-30e-12, 40e-12, 141)
    current = np.clip(5e6 * (phase + 6e-12), -19e-6, 19e-6)
    zero, slope = budget.pd_lock(phase, current)
    assert zero == pytest.approx(-6e-12, abs=1e-15)
    assert slope == pytest.approx(5e6, rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.pd_lock(phase, -current)
    with pytest.raises(budget.BudgetError):
        budget.pd_lock(phase[::-1], current)


def model_params():
    phase = np.linspace(-30e-12, 40e-12, 141)
    return {"ui_s": UI, "pulse_v": clean_pulse().tolist(), "pulse_dt_s": STEP,
            "rj_ui": 0.01, "sampler_offset_v": 0.0, "det_delay_s": 12e-12,
            "sample_even_s": -62.5e-12, "sample_odd_s": 60.5e-12,
            "pd_phase_s": phase.tolist(),
            "pd_current_a": np.clip(5e6 * (phase + 6e-12), -19e-6, 19e-6).tolist(),
            "rz_ohm": 400.0, "cz_f": 20e-12, "cr_f": 0.4e-12, "vctrl_mid_v": 0.35,
            "vctrl_points_v": [0.2, 0.3, 0.35, 0.4, 0.5],
            "vctrl_ratio": [0.9, 0.97, 1.0, 1.03, 1.09]}


def test_from_parameters_places_the_samplers():
    params = model_params()
    result = budget.from_parameters(params, [0.0], 0.0)
    assert result["kpd_a_per_ui"] == pytest.approx(5e6 * UI, rel=1e-6)
    assert result["kvco_hz_per_v"] == pytest.approx(0.6 * 4e9, rel=1e-6)
    assert result["sample_even_offset_s"] == pytest.approx(6e-12)
    assert result["sample_odd_offset_s"] == pytest.approx(4e-12)
    assert result["worse"] == "even"
    assert result["slew_s_per_s"] == pytest.approx(19e-6 * 400.0 * 0.6 * 4e9 / 4e9)
    assert result["margin_ui"] == pytest.approx(run()["margin_ui"] - 6e-12 / UI, abs=1e-3)
    del params["det_delay_s"]
    with pytest.raises(budget.BudgetError):
        budget.from_parameters(params, [0.0], 0.0)


def test_static_phase_offset_takes_the_late_side_of_the_late_sampler():
    params = model_params()
    nominal = budget.from_parameters(params, [0.0], 0.0)["margin_ui"]
    worst = budget.offset_margins(params, [0.0], 0.0, 0.0, 0.02)
    # the even sampler sits 6 ps late, so moving both late by 0.02 UI costs 0.02 UI
    assert worst["phase_offset_ui"] == pytest.approx(0.02)
    assert worst["margin_ui"] == pytest.approx(nominal - 0.02, abs=1.5e-3)


def test_sampler_threshold_narrows_the_margin():
    params = model_params()
    nominal = budget.from_parameters(params, [0.0], 0.0)["margin_ui"]
    small = budget.offset_margins(params, [0.0], 0.0, 0.005, 0.0)["margin_ui"]
    large = budget.offset_margins(params, [0.0], 0.0, 0.03, 0.0)["margin_ui"]
    assert large < small <= nominal + 1e-9
    with pytest.raises(budget.BudgetError):
        budget.offset_margins(params, [0.0], 0.0, -0.005, 0.0)


def test_draw_margins_pick_the_worst_die_in_either_order():
    params = model_params()
    for draws, worst in (([(0.0, 0.0), (0.03, -0.03)], 1), ([(0.03, -0.03), (0.0, 0.0)], 0)):
        margins, index = budget.draw_margins(params, [0.0], 0.0, draws)
        assert index == worst
        assert margins[worst] < margins[1 - worst]
    with pytest.raises(budget.BudgetError):
        budget.draw_margins(params, [0.0], 0.0, [])


# SAMPLING CENTRE

def test_sampling_centre_takes_the_farther_sampler():
    # eye from -40 to +50 ps about the ideal centre, so its centre lies 5 ps late
    for even, odd in ((-3e-12, 12e-12), (12e-12, -3e-12)):
        largest, each = budget.sampling_centre(UI / 2 - 40e-12, UI / 2 + 50e-12,
                                               {"even": even, "odd": odd})
        assert largest == pytest.approx(8e-12 / UI)
        assert each["even"] == pytest.approx((even - 5e-12) / UI)
        assert each["odd"] == pytest.approx((odd - 5e-12) / UI)


def test_sampling_centre_of_a_symmetric_eye():
    result = run(even=3e-12, odd=-5e-12)
    assert result["sampling_centre_offset_ui"] == pytest.approx(5e-12 / UI, abs=2e-3)
    assert result["even_centre_offset_ui"] == pytest.approx(3e-12 / UI, abs=2e-3)
    assert result["odd_centre_offset_ui"] == pytest.approx(-5e-12 / UI, abs=2e-3)


@pytest.mark.parametrize("low, high, offsets", [(70e-12, 50e-12, {"even": 0.0}),
                                                (50e-12, 70e-12, {}),
                                                (50e-12, 70e-12, {"even": float("nan")}),
                                                (50e-12, None, {"even": 0.0})])
def test_garbled_sampling_centre_raises(low, high, offsets):
    with pytest.raises(budget.BudgetError):
        budget.sampling_centre(low, high, offsets)
