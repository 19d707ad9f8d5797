import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import model  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return model.load_case()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.build(path)
    return path


def read_back(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        key, count, *numbers = line.split()
        assert int(count) == len(numbers)
        values[key] = [float(v) for v in numbers]
    return values


# PARAMETER WRITER

def test_write_params_round_trip(tmp_path, params):
    path = model.write_params(params, tmp_path / "params.txt")
    values = read_back(path)
    assert list(values) == list(model.KEYS)
    for key in model.KEYS:
        expected = params[key] if key in model.LISTS else [params[key]]
        assert values[key] == [float(v) for v in expected]
    assert "seed 1 1\n" in path.read_text()


def test_typical_case_names_its_generator():
    data = json.loads(model.TYPICAL_CASE.read_text())
    assert data["generated_by"].startswith("scripts/model_case.py")
    model.check_params(data["params"])


@pytest.mark.parametrize("change", [
    lambda p: p.pop("cz_f"),
    lambda p: p.update(cz_farads=20e-12),
    lambda p: p.update(rz_ohm="400"),
    lambda p: p.update(rz_ohm=True),
    lambda p: p.update(rz_ohm=float("nan")),
    lambda p: p.update(cr_f=float("inf")),
    lambda p: p.update(cr_f=-0.4e-12),
    lambda p: p.update(seed=1.5),
    lambda p: p.update(fd_fast_sign=0),
    lambda p: p.update(pulse_v=[0.1]),
    lambda p: p.update(pulse_v="0.1 0.2"),
    lambda p: p.update(band_freq_hz=p["band_freq_hz"][:15]),
    lambda p: p.update(band_freq_hz=p["band_freq_hz"][:16]),
    lambda p: p.update(band_freq_hz=p["band_freq_hz"][:31] + [0.0]),
    lambda p: p.update(band_freq_hz=[0.0] + p["band_freq_hz"][1:]),
    lambda p: p.update(pd_current_a=p["pd_current_a"][:-1]),
    lambda p: p.update(pd_phase_s=p["pd_phase_s"][::-1]),
    lambda p: p.update(vctrl_ratio=p["vctrl_ratio"] + [1.1]),
    lambda p: p.update(cen_codes=[0, 8, 8, 24, 31]),
    lambda p: p.update(vctrl_min_v=0.7),
    lambda p: p["pd_current_a"].__setitem__(3, None),
    lambda p: p.update(pd_voltage_v=p["pd_voltage_v"][:-1]),
    lambda p: p.update(summer_in_v=p["summer_in_v"][::-1]),
    lambda p: p.update(summer_out_a=p["summer_out_a"][:-1]),
    lambda p: p.update(summer_out_a=[-a for a in p["summer_out_a"]]),
    lambda p: p.update(summer_rc_s=0.0),
    lambda p: p.pop("summer_rc_s"),
])
def test_write_params_rejects_bad_input(tmp_path, params, change):
    broken = {key: list(value) if isinstance(value, list) else value
              for key, value in params.items()}
    change(broken)
    with pytest.raises(ValueError):
        model.write_params(broken, tmp_path / "params.txt")
    assert not (tmp_path / "params.txt").exists()


# OUTPUT PARSER

def test_parse_figures_reads_figure_lines():
    text = ("model assertion at 3.000 ns: FD mean current\n"
            "lock_time_us = 0.168000\nlock_settled = 1\nfreq_error_pct = -1.5e-03\n"
            "/x/model_tb.sv:500: $finish called at 2049250000 (1fs)\n")
    assert model.parse_figures(text) == {"lock_time_us": 0.168, "lock_settled": 1.0,
                                         "freq_error_pct": -0.0015}


@pytest.mark.parametrize("line", ["lock_time_us = abc", "lock_time_us=0.1", "Lock = 1",
                                  "lock_time_us = 0.1 us", "lock_time_us = nan",
                                  "lock_settled = 1\nlock_settled = 1"])
def test_parse_figures_rejects_garbled_lines(line):
    with pytest.raises(model.ModelError):
        model.parse_figures(line + "\n")


# RING TABLE

def test_ring_frequency_follows_its_tables(params):
    cen_mid, vctrl_mid = params["cen_mid"], params["vctrl_mid_v"]
    middle = model.ring_frequency(params, 6, cen_mid, vctrl_mid)
    assert middle == pytest.approx(params["band_freq_hz"][6], rel=1e-12)
    ratios = dict(zip(params["cen_codes"], params["cen_ratio"]))
    top = model.ring_frequency(params, 6, 31, vctrl_mid)
    assert top / middle == pytest.approx(ratios[31] / ratios[cen_mid], rel=1e-9)
    # halfway between two codes of the table
    between = model.ring_frequency(params, 6, 20, vctrl_mid)
    assert between / middle == pytest.approx(
        (ratios[17] + (ratios[24] - ratios[17]) * 3 / 7) / ratios[cen_mid], rel=1e-9)
    # 0.55 V lies beyond the last point, on the line through the last two
    points, values = params["vctrl_points_v"], params["vctrl_ratio"]
    beyond = model.ring_frequency(params, 6, cen_mid, 0.55)
    slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    expected = (values[-1] + 0.05 * slope) / values[points.index(vctrl_mid)]
    assert beyond / middle == pytest.approx(expected, rel=1e-9)


def test_low_range_follows_its_own_entries(params):
    low = model.ring_frequency(params, 22, params["cen_mid"], params["vctrl_mid_v"])
    assert low == pytest.approx(params["band_freq_hz"][22], rel=1e-12)
    assert low < params["band_freq_hz"][6]


def test_unmeasured_low_range_is_refused(params):
    bare = {**params, "band_freq_hz": params["band_freq_hz"][:16] + [0.0] * 16}
    model.check_params(bare)
    with pytest.raises(model.ModelError, match="not measured"):
        model.ring_frequency(bare, 16, bare["cen_mid"], bare["vctrl_mid_v"])
    assert list(model.searched_bands(bare)) == list(range(16))


def test_search_leaves_normal_band_0_for_the_low_range(params):
    target = model.target_hz(params)
    bands = list(params["band_freq_hz"])
    # normal band 0 above the target
    fast = {**params, "band_freq_hz": [f * 1.03 * target / bands[0] for f in bands]}
    assert list(model.searched_bands(fast)) == list(range(16, 32))
    band, _cen = model.codes_for(fast, 1.0)
    assert 16 <= band < 32
    # normal band 0 just under the target and nearer than band 1, so it would be kept
    kept = {**params, "band_freq_hz": [f * 0.995 * target / bands[0] for f in bands]}
    assert list(model.searched_bands(kept)) == list(range(16, 32))
    with pytest.raises(model.ModelError, match="not measured"):
        model.searched_bands({**fast, "band_freq_hz": fast["band_freq_hz"][:16] + [0.0] * 16})
    assert list(model.searched_bands(params)) == list(range(16))


def test_codes_for_start_beyond_the_offset(params):
    for offset in (6, -6):
        band, cen = model.codes_for(params, 1 + offset / 100, beyond=True)
        ratio = model.ring_frequency(params, band, cen, params["hold_v"]) / model.target_hz(params)
        assert abs(ratio - 1) >= 0.06 and abs(ratio - 1) < 0.065
        assert (ratio - 1) * offset > 0


# MODEL RUNS

@pytest.mark.parametrize("offset", [6, -6])
def test_lock_from_six_percent(params, folder, offset):
    figures = model.lock_time(params, folder, offset, after_ui=12000)
    assert figures["start_error_pct"] * offset > 5.9 * 6
    assert figures["lock_settled"] == 1
    assert 0.01 < figures["lock_time_us"] < 1.0
    assert abs(figures["freq_error_pct"]) < 0.1
    assert abs(figures["final_phase_ui"] - model.pd_zero_ui(params)) < 0.05
    assert figures["fail"] == 0


def test_wrong_fd_sign_fails_to_lock(params, folder):
    broken = dict(params, fd_current_a=-params["fd_current_a"])
    figures = model.lock_time(broken, folder, 6, after_ui=6000, allow_assertions=True)
    assert figures["model_assertions_failed"] > 0
    assert figures["lock_settled"] == 0
    with pytest.raises(model.ModelError, match="assertions"):
        model.lock_time(broken, folder, 6, after_ui=6000)


def test_pull_in_from_offset_phase(params, folder):
    figures = model.pull_in(params, folder, offset_ui=0.15)
    settled = figures["lock_phase_ui"]
    # timed from 0.15 UI off the loop's own settled phase, which lies near the PD's zero
    assert figures["settle_start_phase_ui"] == pytest.approx(model.pd_zero_ui(params))
    assert abs(settled - model.pd_zero_ui(params)) < 0.05
    assert figures["start_phase_ui"] == pytest.approx(settled + 0.15, abs=1e-3)
    assert figures["pullin_settled"] == 1
    assert 1.0 < figures["pullin_ns"] < 40.0
    assert abs(figures["final_phase_ui"] - settled) < 0.02


def test_pull_in_takes_longer_from_further_off(params, folder):
    near = model.pull_in(params, folder, offset_ui=0.10)["pullin_ns"]
    far = model.pull_in(params, folder, offset_ui=0.25)["pullin_ns"]
    assert far > near


def test_dac_code_moves_phase_the_right_way(params, folder):
    bits = np.random.default_rng(7).integers(0, 2, 127)
    windows = [(200, 600), (1100, 1500)]

    def shift(code, lsb_scale=1.0, tag="dac"):
        trial = dict(params, dac_lsb_a=params["dac_lsb_a"] * lsb_scale)
        figures = model.segment(trial, folder, bits, windows, code, settle_ui=700, tag=tag)
        before, after = figures["phase_windows_ui"]
        return after - before

    sourcing = shift(31, tag="dac_p31")
    sinking = shift(-31, tag="dac_m31")
    half = shift(31, lsb_scale=0.5, tag="dac_p31_half")
    # sourcing speeds the ring, so the c90 crossing moves ahead of the edges
    assert sourcing < -0.01
    assert sinking > 0.01
    assert abs(sourcing + sinking) < 0.25 * abs(sourcing)
    assert half / sourcing == pytest.approx(0.5, abs=0.15)


def test_segment_writes_the_waveform(params, folder):
    bits = [1, 1, 0, 1, 0, 0, 0, 1] * 16
    figures = model.segment(params, folder, bits, [(100, 300)], 0, settle_ui=50,
                            wave=(40, 8), tag="wave")
    wave = figures["wave"]
    assert wave.shape == (8 * 32, 2)
    assert np.allclose(np.diff(wave[:, 0]), params["ui_s"] / 32, rtol=1e-4)
    # a 0.28 Vppd eye at tt puts every level well clear of zero
    assert 0.1 < np.max(np.abs(wave[:, 1])) < 0.3


def test_missing_or_garbled_parameter_file_fails(params, folder, tmp_path):
    good = model.write_params(params, tmp_path / "good.txt").read_text().splitlines()
    cases = {
        "missing": [line for line in good if not line.startswith("cr_f ")],
        "unknown": good + ["cr_farads 1 4e-13"],
        "garbled": [line if not line.startswith("rz_ohm ") else "rz_ohm 1 four" for line in good],
        "short": [line if not line.startswith("cen_codes ") else "cen_codes 7 0 8 16"
                  for line in good],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(model.ModelError, match="failed with code"):
            model.run_file("pullin", path, folder, tag=f"bad_{name}", run_ui=16)
    with pytest.raises(model.ModelError):
        model.run_file("pullin", tmp_path / "absent.txt", folder, tag="bad_absent", run_ui=16)


def test_pd_zero_of_a_known_curve(params):
    curve = dict(params, pd_phase_s=[-20e-12, -10e-12, 0.0, 10e-12],
                 pd_current_a=[-19e-6, -9e-6, 11e-6, 19e-6])
    assert model.pd_zero_ui(curve) == pytest.approx(-5.5e-12 / params["ui_s"], rel=1e-9)
    flipped = dict(curve, pd_current_a=[19e-6, 9e-6, -11e-6, -19e-6])
    with pytest.raises(ValueError):
        model.pd_zero_ui(flipped)


EDGE_SPREAD_UI = 0.05       # edge phases that the channel spreads about the lock point at tt


def _static_slope(params):
    """Slope (A/UI) of the model's static PD curve, the summer's transfer of the PD
    voltage, fitted over the spread of edge phases about the PD's zero."""
    phase = np.asarray(params["pd_phase_s"]) / params["ui_s"]
    current = np.interp(params["pd_voltage_v"], params["summer_in_v"], params["summer_out_a"])
    near = np.abs(phase - model.pd_zero_ui(params)) <= EDGE_SPREAD_UI
    return np.polyfit(phase[near], current[near], 1)[0]


@pytest.mark.parametrize("code", [31, -31])
def test_dac_offset_follows_the_pd_curve(params, folder, code):
    bits = np.random.default_rng(7).integers(0, 2, 127)
    figures = model.segment(params, folder, bits, [(200, 600), (1100, 1500)], code,
                            settle_ui=700, tag=f"curve_dac{code}")
    moved = figures["phase_windows_ui"][1] - figures["phase_windows_ui"][0]
    expected = -code * params["dac_lsb_a"] / _static_slope(params)
    # a sourcing DAC current puts the ring early, a sinking one late
    assert np.sign(moved) == -np.sign(code)
    # the edges sample the curve over their spread, so the mean slope there sets the move
    assert moved == pytest.approx(expected, rel=0.35)


# SUMMER AS BUILT

def _static_phase(params, folder, tag, code=0):
    bits = np.random.default_rng(7).integers(0, 2, 127)
    figures = model.segment(params, folder, bits, [(200, 600), (1100, 1500)], code,
                            settle_ui=700, tag=tag)
    return figures["phase_windows_ui"][1]


def test_summer_offset_moves_the_lock_point_as_a_dac_current(params, folder):
    # a current added to the summer's transfer must move the lock point as the same
    # current from the DAC does, once both have passed the mirrors' lag
    current = 31 * params["dac_lsb_a"]
    shifted = dict(params, summer_out_a=[a + current for a in params["summer_out_a"]])
    plain = _static_phase(params, folder, "summer_plain")
    by_summer = _static_phase(shifted, folder, "summer_offset") - plain
    by_dac = _static_phase(params, folder, "summer_dac", code=31) - plain
    assert by_dac < 0 and by_summer < 0
    assert by_summer == pytest.approx(by_dac, rel=0.1)


def test_saturated_summer_holds_its_current(params, folder):
    # a transfer clipped at a quarter of its reach leaves the loop a quarter of its pull,
    # so the pull-in from 0.25 UI takes longer
    reach = max(abs(a) for a in params["summer_out_a"])
    clipped = dict(params, summer_out_a=[float(np.clip(a, -reach / 4, reach / 4))
                                         for a in params["summer_out_a"]])
    full = model.pull_in(params, folder, offset_ui=0.25)["pullin_ns"]
    weak = model.pull_in(clipped, folder, offset_ui=0.25)["pullin_ns"]
    assert weak > 1.5 * full
