import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import lane  # noqa: E402
from kokring import alignment, driver, measure  # noqa: E402

PS = 1e-12
UI = lane.UI
STEP = 0.25 * PS


def rc_pulse(delay=180 * PS, tau=30 * PS, record=4e-9):
    times = np.arange(0.0, record, STEP)

    def step(t):
        return np.where(t > delay, 1 - np.exp(-(t - delay) / tau), 0.0)

    return 0.0, STEP, step(times) - step(times - UI)


# SEGMENTS

def test_segments_of_the_full_run():
    parts = lane.segments()
    assert parts["check"] == (32, 159)
    assert parts["dac_step"] == 175
    assert parts["dac_window"] == (175 + lane.DAC_SETTLE_BITS, 302 + lane.DAC_SETTLE_BITS)
    assert parts["count"] == parts["dac_window"][1] + 2


def test_segments_of_a_short_run():
    parts = lane.segments(16, 8)
    assert parts == {"check": (32, 48), "dac_step": 64, "dac_window": (72, 88), "count": 90}


def test_segments_without_the_dac_segment_end_after_the_tail():
    parts = lane.segments(dac=False)
    assert parts == {"check": (32, 159), "dac_step": None, "dac_window": None,
                     "count": 159 + lane.TAIL_BITS + 2}


def test_deserialiser_start_word_is_one_stored_word():
    start = lane.DESER_START
    assert start["half"] == 0
    # each second flop holds the inverse of the first, and the inverters follow
    for side in ("even", "odd"):
        assert start[f"{side}1n"] == 1 and start[f"{side}2"] == 0
        assert start[f"{side}2n"] == 1 - start[f"{side}2"]


# START

def test_plan_puts_the_first_edge_on_the_phase():
    bits = driver.prbs7(40, lane.PRBS_SEED)
    pulse = rc_pulse()
    c90, half = 37 * PS, 125 * PS
    plan = lane.plan_start(bits, pulse, 3 * PS, c90, half, -0.022)
    assert lane.EARLIEST_START <= plan["delay"] < lane.EARLIEST_START + half
    phase = np.mod(c90 - plan["edge"] + half / 2, half) - half / 2
    assert phase / UI == pytest.approx(-0.022, abs=1e-9)

    # the same edge found again from the driver at the planned start
    drive = driver.driver_text(bits, UI, plan["delay"], lane.JITTER_UI, lane.DRIVER_SEED,
                               ("txp", "txn"))
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    first = int(np.flatnonzero(np.diff(levels))[0]) + 1
    times = [plan["delay"], drive.edges[0]]
    sizes = [levels[0], levels[first] - levels[first - 1]]
    again = alignment.edge_arrival(*pulse, UI, times, sizes, 1) + 3 * PS
    assert again == pytest.approx(plan["edge"], abs=0.2 * PS)
    assert plan["edge"] - drive.edges[0] == pytest.approx(180 * PS + 30 * PS * np.log(2), abs=3 * PS)


def test_plan_sign_of_the_phase():
    bits = driver.prbs7(40, lane.PRBS_SEED)
    early = lane.plan_start(bits, rc_pulse(), 0.0, 0.0, UI, -0.1)
    late = lane.plan_start(bits, rc_pulse(), 0.0, 0.0, UI, 0.1)
    assert np.mod(early["delay"] - late["delay"], UI) == pytest.approx(0.2 * UI, abs=1e-15)


def test_plan_without_a_transition_raises():
    with pytest.raises(lane.LaneError):
        lane.plan_start([1] * 20, rc_pulse(), 0.0, 0.0, UI, 0.0)


def test_pulse_record_reads_the_response():
    response = {"t0_s": -5e-12, "dt_s": 1e-12, "v": [0.0, 0.1, 0.2], "det_delay_s": 2e-12,
                "ui_s": UI}
    (t0, dt, values), delay = lane.pulse_record(response)
    assert (t0, dt, delay) == (-5e-12, 1e-12, 2e-12)
    assert values.tolist() == [0.0, 0.1, 0.2]


@pytest.mark.parametrize("response", [
    None, {}, {"t0_s": 0.0, "dt_s": 1e-12, "v": [0.0, 0.1]},
    {"t0_s": "x", "dt_s": 1e-12, "v": [0.0], "det_delay_s": 0.0},
    {"t0_s": 0.0, "dt_s": 1e-12, "v": [0.0], "det_delay_s": 200e-12},
    {"t0_s": 0.0, "dt_s": 1e-12, "v": [0.0], "det_delay_s": float("nan")}])
def test_pulse_record_rejects_garbled(response):
    with pytest.raises(lane.LaneError):
        lane.pulse_record(response)


def test_feed_delay_from_the_detector_inputs():
    assert lane.feed_delay({"detector": {"feed_delay_ps": 21.5}}) == pytest.approx(21.5e-12)


@pytest.mark.parametrize("inputs", [{}, {"detector": {}}, {"detector": {"feed_delay_ps": "x"}},
                                    {"detector": {"feed_delay_ps": float("inf")}}, None])
def test_feed_delay_rejects_missing(inputs):
    with pytest.raises(lane.LaneError):
        lane.feed_delay(inputs)


# FIGURES

def test_start_figures_split_the_error():
    c90 = np.arange(0, 40) * UI + 10 * PS
    plan = {"c90": 8 * PS, "edge": 1000 * PS + 12 * PS}
    edge = 1000 * PS + 15 * PS
    inside = np.array([edge, edge + UI])
    offsets = np.array([(1010 * PS - edge) / UI, 0.0])
    found = lane.start_figures(inside, offsets, c90, plan, -0.022)
    assert found["start_c90_error_ui"] == pytest.approx(2 * PS / UI)
    assert found["start_edge_error_ui"] == pytest.approx(3 * PS / UI)
    assert found["start_phase_error_ui"] == pytest.approx(-5 * PS / UI + 0.022)


def test_model_window_keeps_the_phase_to_the_bits():
    start, stop = lane.model_window(2.0e-9, 6.1e-9, 22.0e-9, 0.5e-9)
    assert start == pytest.approx(4.6e-9)
    assert stop - start == pytest.approx(15.9e-9)


@pytest.mark.parametrize("args", [(0.0, 2e-9, 1e-9, 0.0), (np.nan, 0.0, 1e-9, 0.0),
                                  (0.0, 0.0, 1e-9, "x")])
def test_model_window_rejects_garbled(args):
    with pytest.raises((lane.LaneError, ValueError)):
        lane.model_window(*args)


def test_model_eye_matches_the_same_waveform():
    bits = driver.prbs7(60, lane.PRBS_SEED)
    t0, dt, pulse = rc_pulse(20 * PS, 25 * PS, record=1.5e-9)
    grid = t0 + dt * np.arange(pulse.size)
    times = np.arange(0.0, 60 * UI, 1 * PS)
    wave = sum((1.0 if bit else -1.0) * np.interp(times - k * UI, grid, pulse, left=0.0,
                                                  right=0.0)
               for k, bit in enumerate(bits))
    start, stop = 20 * UI + 30 * PS, 50 * UI + 30 * PS
    centre = measure.align_bits(times, wave, UI, bits, start, stop)
    direct = measure.eye(times, wave, UI, start, stop, bits=bits, first_bit_centre=centre)
    # the model's record starts later and holds only the bits around the window
    keep = (times > 18 * UI) & (times < 53 * UI)
    shifted = lane.model_eye(times[keep] + 3e-9, wave[keep], bits, centre, start, stop)
    assert shifted.height_mv == pytest.approx(direct.height_mv, abs=0.1)
    # a model eye at half the swing reads half the height
    halved = lane.model_eye(times[keep], 0.5 * wave[keep], bits, centre, start, stop)
    assert halved.height_mv == pytest.approx(0.5 * direct.height_mv, rel=1e-3)


def test_plan_latency_is_the_first_edge_path():
    bits = driver.prbs7(40, lane.PRBS_SEED)
    plan = lane.plan_start(bits, rc_pulse(), 4 * PS, 0.0, UI, 0.0)
    drive = driver.driver_text(bits, UI, plan["delay"], lane.JITTER_UI, lane.DRIVER_SEED,
                               ("txp", "txn"))
    assert plan["latency"] == pytest.approx(plan["edge"] - drive.edges[0])
    assert plan["latency"] == pytest.approx(184 * PS + 30 * PS * np.log(2), abs=3 * PS)


# MODEL WINDOWS

def test_model_windows_follow_the_edge_latency():
    windows = [(32, 159), (223, 350)]
    assert lane.model_windows(windows, 176 * PS) == [(34, 161), (225, 352)]
    assert lane.model_windows(windows, 100 * PS) == [(33, 160), (224, 351)]
    assert lane.model_windows(windows, 260 * PS) == [(35, 162), (226, 353)]


@pytest.mark.parametrize("windows, latency", [([(32, 159)], -1e-12), ([(32, 159)], np.nan),
                                              ([(40, 32)], 1e-10), ([(3.5, 9)], 1e-10),
                                              ([(-1, 9)], 1e-10)])
def test_model_windows_reject_garbled(windows, latency):
    with pytest.raises(lane.LaneError):
        lane.model_windows(windows, latency)


# PATTERN-FREE PHASE

def test_pattern_free_takes_out_each_edges_delay():
    arrivals = np.array([1000, 1130, 1370]) * PS
    nominal = np.array([820, 945, 1195]) * PS
    # a clock fixed on the nominal boundaries plus 180 ps reads the data path's spread
    edges = arrivals + np.array([0.1, -0.2, 0.3]) * PS
    offsets = (nominal + 180 * PS - edges) / UI
    found = lane.pattern_free(edges, offsets, arrivals, nominal, 180 * PS)
    assert found == pytest.approx((arrivals - edges) / UI, abs=1e-12)
    # a late edge reads early before and on time after
    assert offsets[1] < -0.03 and abs(found[1]) < 0.01


def test_pattern_free_matches_the_nearest_prediction():
    arrivals = np.array([1000, 1250]) * PS
    nominal = np.array([800, 1050]) * PS
    found = lane.pattern_free([1252 * PS], [0.0], arrivals, nominal, 200 * PS)
    assert found == pytest.approx([0.0])


@pytest.mark.parametrize("edges, offsets, arrivals, nominal", [
    ([1100e-12], [0.0], [1000e-12, 1250e-12], [800e-12, 1050e-12]),
    ([1000e-12], [0.0, 0.1], [1000e-12], [800e-12]),
    ([1000e-12], [0.0], [], []),
    ([1000e-12], [0.0], [1000e-12], [800e-12, 900e-12])])
def test_pattern_free_rejects_unmatched(edges, offsets, arrivals, nominal):
    with pytest.raises(lane.LaneError):
        lane.pattern_free(edges, offsets, arrivals, nominal, 200e-12)


def test_data_path_arrivals_follow_the_driver():
    bits = driver.prbs7(30, lane.PRBS_SEED)
    pulse = rc_pulse()
    arrivals, nominal = lane.data_path_arrivals(bits, pulse, 5 * PS, 300 * PS)
    later, _ = lane.data_path_arrivals(bits, pulse, 5 * PS, 340 * PS)
    changes = np.flatnonzero(np.diff(bits)) + 1
    assert nominal == pytest.approx(300 * PS + changes * UI)
    assert later - arrivals == pytest.approx(np.full(arrivals.size, 40 * PS), abs=0.05 * PS)
    assert np.all(np.abs(arrivals - nominal - 185 * PS - 30 * PS * np.log(2)) < 4 * PS)


# RETUNE

def test_retuned_vctrl_moves_a_fast_ring_down_its_gain():
    # 4.012 GHz at 0.35 V with 2.4 GHz/V puts 4 GHz 5 mV lower
    vctrl = lane.retuned_vctrl(0.35, 1 / 4.012e9, 0.35, 2.4e9, 4e9)
    assert vctrl == pytest.approx(0.345, abs=1e-9)


def test_retuned_vctrl_moves_a_slow_ring_up_and_counts_the_drift():
    # the ring ran at 3.988 GHz with vctrl 2 mV above its start, so at the start it ran
    # 4.8 MHz slower still
    vctrl = lane.retuned_vctrl(0.35, 1 / 3.988e9, 0.352, 2.4e9, 4e9)
    assert vctrl == pytest.approx(0.35 + (12e6 + 4.8e6) / 2.4e9, abs=1e-9)


@pytest.mark.parametrize("period, kvco", [(1 / 4.2e9, 2.4e9), (float("nan"), 2.4e9),
                                          (1 / 4e9, 0.0), (-1 / 4e9, 2.4e9)])
def test_retuned_vctrl_far_or_garbled_raises(period, kvco):
    with pytest.raises((lane.LaneError, lane.alignment.AlignmentError)):
        lane.retuned_vctrl(0.35, period, 0.35, kvco, 4e9)


def test_simulate_retunes_only_where_the_step_leaves_the_ring_tables(monkeypatch, tmp_path):
    seen, tuned = [], []
    (tmp_path / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small")

    def deck(corner, codes, snapshot, delay, tstop, bits, setting, dac=None):
        seen.append((setting[0], codes))
        return "deck", np.array([0.0])

    def run(folder, corner, body, title, cells):
        if len(seen) == 1:
            raise lane.sim.SimError("stopped")

    def retune(setting, codes):
        tuned.append(setting[0])
        return (codes[0], codes[1], codes[2] - 0.005)

    monkeypatch.setattr(lane, "deck", deck)
    monkeypatch.setattr(lane.sim, "run", run)
    monkeypatch.setattr(lane.sim, "read_table", lambda path: (
        np.array([0.0, 1e-9]), np.zeros((2, len(lane.PROBES)))))
    found = lane.simulate(None, tmp_path, (6, 17, 0.35), {}, 0.0, 1e-9, [0, 1],
                          retune=retune)
    assert [step for step, _ in seen] == [4e-12, 2e-12]
    assert seen[0][1] == (6, 17, 0.35)
    assert seen[1][1] == (6, 17, pytest.approx(0.345))
    assert tuned == [2e-12]
    assert found[3][0] == 2e-12 and found[4][2] == pytest.approx(0.345)


# CODES FROM THE BANDS NEAR 4 GHZ

def near_case(step=1.04, spread=0.03, first=3.27e9, bands=(6, 7)):
    """A ring of 16 bands rising by step, centring over +/-spread, as a near table of
    bands and as the whole table's curves."""
    every = [first * step ** k for k in range(16)]
    codes = {0: 1 - spread, 8: 1 - spread / 2, 15: 1 - spread / 32, 16: 1.0,
             17: 1 + spread / 32, 24: 1 + spread / 2, 31: 1 + spread}
    table = {"cen_mid": 16, "vctrl_mid": 0.35, "sweep_band": bands[0],
             "bands": list(bands), "band_freq": [every[b] for b in bands],
             "cen_freq": {c: every[bands[0]] * r for c, r in codes.items()},
             "vctrl_freq": {0.2: 0.9 * every[bands[0]], 0.35: every[bands[0]],
                            0.5: 1.1 * every[bands[0]]}}
    whole = dict(table, band_freq=every)
    whole.pop("bands")
    return table, whole, every


def whole_codes(whole):
    curves = lane.fit.ring_curves(whole)
    curves["ui_s"] = UI
    return lane.model.codes_for(curves, 1.0, curves["vctrl_mid_v"])


@pytest.mark.parametrize("step, spread, first", [
    (1.04, 0.03, 3.27e9),        # 4 GHz inside band 6's reach
    (1.04, 0.10, 3.27e9),        # wide centring: neighbours reach 4 GHz too
    (1.02, 0.10, 3.6e9),         # fine bands: several neighbours each side
    (1.08, 0.01, 2.5e9),         # coarse bands, narrow centring
])
def test_nearest_codes_match_the_whole_table(step, spread, first):
    table, whole, every = near_case(step, spread, first)
    asked = []

    def band_frequency(band):
        asked.append(band)
        return every[band]

    curves = lane.fit.ring_curves(table)
    curves["ui_s"] = UI
    assert lane.nearest_codes(curves, band_frequency) == whole_codes(whole)
    assert not {6, 7} & set(asked)
    assert len(asked) == len(set(asked))


def test_nearest_codes_with_wide_centring_run_the_neighbours():
    table, _, every = near_case(1.04, 0.10)
    asked = []
    curves = lane.fit.ring_curves(table)
    curves["ui_s"] = UI
    lane.nearest_codes(curves, lambda band: asked.append(band) or every[band])
    assert 5 in asked and 8 in asked


def test_nearest_codes_of_a_band_out_of_the_rise_raise():
    table, _, every = near_case(1.04, 0.10)
    curves = lane.fit.ring_curves(table)
    curves["ui_s"] = UI
    with pytest.raises(lane.LaneError, match="rise"):
        lane.nearest_codes(curves, lambda band: every[band] * (1.2 if band < 6 else 0.8))


def test_near_table_curves_keep_the_bands_by_code():
    table, _, every = near_case()
    curves = lane.fit.ring_curves(table)
    assert curves["band_freq_hz"] == {6: pytest.approx(every[6]), 7: pytest.approx(every[7])}


@pytest.mark.parametrize("change", [
    lambda t: t.update(bands=[6, 8]),
    lambda t: t.update(bands=[7, 6]),
    lambda t: t.update(bands=[6]),
    lambda t: t.update(bands=[15, 16]),
    lambda t: t.update(band_freq=[4.1e9, 4.0e9]),
    lambda t: t.update(band_freq=[-1.0, 4.0e9]),
    lambda t: t.update(bands="six"),
])
def test_garbled_near_table_raises(change):
    table, _, _ = near_case()
    change(table)
    with pytest.raises(lane.fit.FitError):
        lane.fit.ring_curves(table)
