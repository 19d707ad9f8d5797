import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic  # noqa: E402
from kokring import budget, model  # noqa: E402

GOOD_LOG = """\
lock_latency_fast_us = 1.7480
case lock_fast pass
failures = 0
cases = 1
checks = 20
case_ui = 18577
/work/main/tb/logic_tb.sv:960: $finish called at 2322000000 (1fs)
"""

FAILED_LOG = """\
model assertion at 91.875 ns: FD mean current 3.75 uA over a beat pulls a 4.89% frequency error
check failed at 4819.000 ns: LOCKED kept through 8 steps of 10.0%
check failed at 4823.000 ns: in TRACK after the loss: fd_en 0, expected 1
case loss_at_minus31 fail: LOCKED kept through 8 steps of 10.0%; in TRACK: fd_en 0, expected 1
failures = 2
cases = 1
checks = 15
"""

RESET_LOG = "VCD info: nothing\nreset_unknown_outputs = 0\nreset_test.sv:60: $finish called at 0\n"


# LOG PARSING

def test_good_log():
    result = logic.parse_case_log(GOOD_LOG, "lock_fast")
    assert result["failures"] == 0
    assert result["cases"] == 1
    assert result["failed"] == []
    assert result["lines"] == ["case lock_fast pass"]
    assert result["figures"]["lock_latency_fast_us"] == pytest.approx(1.748)


def test_failed_case_is_counted():
    result = logic.parse_case_log(FAILED_LOG, "loss_at_minus31")
    assert result["failures"] == 2
    assert result["failed"] == ["loss_at_minus31"]
    total = logic.summarise([logic.parse_case_log(GOOD_LOG), result])
    assert total["failures"] == 2
    assert total["cases"] == 2
    assert total["failed"] == ["loss_at_minus31"]
    assert total["lines"][1].startswith("case loss_at_minus31 fail: LOCKED kept")


def test_missing_failures_line_raises():
    text = GOOD_LOG.replace("failures = 0\n", "")
    with pytest.raises(logic.LogicError, match="failures"):
        logic.parse_case_log(text)


def test_missing_cases_line_raises():
    with pytest.raises(logic.LogicError, match="cases"):
        logic.parse_case_log(GOOD_LOG.replace("cases = 1\n", ""))


@pytest.mark.parametrize("line", ["failures = O", "failures = 1.5", "failures = -1",
                                  "failures = nan", "failures = ", "cases = 1x"])
def test_garbled_count_raises(line):
    name = line.split(" ")[0]
    text = re.sub(rf"^{name} = .*$", line, GOOD_LOG, flags=re.MULTILINE)
    with pytest.raises(logic.LogicError):
        logic.parse_case_log(text)


def test_garbled_figure_raises():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_case_log(GOOD_LOG.replace("1.7480", "1.74.80"))


def test_fail_line_with_no_failures_raises():
    with pytest.raises(logic.LogicError, match="failed with failures = 0"):
        logic.parse_case_log(FAILED_LOG.replace("failures = 2", "failures = 0"))


def test_failures_with_every_case_passing_raise():
    with pytest.raises(logic.LogicError, match="every case passing"):
        logic.parse_case_log(GOOD_LOG.replace("failures = 0", "failures = 1"))


def test_garbled_case_line_raises():
    with pytest.raises(logic.LogicError, match="garbled case line"):
        logic.parse_case_log(GOOD_LOG.replace("case lock_fast pass", "case lock_fast passed"))


def test_case_count_must_match_the_case_lines():
    with pytest.raises(logic.LogicError, match="case lines"):
        logic.parse_case_log(GOOD_LOG.replace("cases = 1", "cases = 2"))


def test_log_of_another_case_raises():
    with pytest.raises(logic.LogicError, match="reports"):
        logic.parse_case_log(GOOD_LOG, "lock_slow")


def test_figure_printed_twice_raises():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_case_log(GOOD_LOG + "failures = 0\n")


def test_reset_log():
    assert logic.parse_reset_log(RESET_LOG) == 0
    assert logic.parse_reset_log(RESET_LOG.replace("= 0", "= 12")) == 12
    with pytest.raises(logic.LogicError):
        logic.parse_reset_log("reset_test.sv:60: $finish called at 0\n")
    with pytest.raises(logic.LogicError):
        logic.parse_reset_log("reset_unknown_outputs = many\n")


def test_every_case_has_a_branch_in_the_bench():
    text = logic.BENCH.read_text()
    in_bench = re.findall(r'case_name == "([a-z0-9_]+)"', text)
    assert sorted(in_bench) == sorted(logic.CASES)
    assert len(set(logic.CASES)) == len(logic.CASES)


# MODEL EYE
# A pulse one UI wide with linear edges centred on the bit boundaries crosses mid-ramp whatever the
# other bits, so its eye edges lie q sigma of random jitter inside half a UI.

UI = 125e-12
STEP = UI / 64
RAMP = 20e-12


def eye_params(rj=0.01, post=0.0):
    t = np.arange(-4 * UI, 6 * UI, STEP)

    def trapezoid(x):
        return np.clip((UI / 2 + RAMP / 2 - np.abs(x)) / RAMP, 0.0, 1.0)

    params = dict(model.load_case())
    params.update(pulse_v=(0.2 * (trapezoid(t) + post * trapezoid(t - UI))).tolist(),
                  pulse_dt_s=STEP, rj_ui=rj, sampler_offset_v=0.0, ui_s=UI)
    return params


def test_clean_eye_edges_lie_q_sigma_inside_half_a_ui():
    left, right = logic.scan_eye(eye_params(), 1024)
    loss = budget.q_inverse(1 / 1024) * 0.01
    assert loss == pytest.approx(0.031, abs=0.001)
    assert left == pytest.approx(-0.5 + loss, abs=0.001)
    assert right == pytest.approx(0.5 - loss, abs=0.001)


def test_doubled_jitter_doubles_the_loss():
    left, right = logic.scan_eye(eye_params(rj=0.01))
    wide_left, wide_right = logic.scan_eye(eye_params(rj=0.02))
    assert (0.5 + wide_left) / (0.5 + left) == pytest.approx(2.0, rel=0.05)
    assert (0.5 - wide_right) / (0.5 - right) == pytest.approx(2.0, rel=0.05)


def test_longer_dwell_moves_the_edges_in():
    left, right = logic.scan_eye(eye_params(), 1024)
    long_left, long_right = logic.scan_eye(eye_params(), 1024 * 1024)
    assert long_left > left + 0.01
    assert long_right < right - 0.01
    assert (0.5 + long_left) / (0.5 + left) == pytest.approx(
        budget.q_inverse(2.0 ** -20) / budget.q_inverse(2.0 ** -10), rel=0.05)


def test_post_cursor_narrows_the_eye_by_its_shift():
    # half the transitions cross 0.3 of half the ramp late, each crossing with half the weight
    left, right = logic.scan_eye(eye_params(post=0.3), 1024)
    shift = 0.3 * RAMP / 2 / UI
    assert right - left == pytest.approx(1 - shift - 2 * budget.q_inverse(2 / 1024) * 0.01,
                                         abs=2e-3)
    assert left < 0 < right


def test_typical_eye_is_open():
    left, right = logic.scan_eye(model.load_case())
    assert -0.5 < left < -0.3
    assert 0.3 < right < 0.5


@pytest.mark.parametrize("bits", [0, 1, True, 1024.0, "1024", None])
def test_garbled_dwell_raises(bits):
    with pytest.raises(logic.LogicError):
        logic.scan_eye(eye_params(), bits)


@pytest.mark.parametrize("change", [{"pulse_v": [float("nan")] * 600}, {"pulse_v": "pulse"},
                                    {"rj_ui": -0.01}, {"ui_s": 0.0}, {"pulse_dt_s": None}])
def test_garbled_parameters_raise(change):
    params = eye_params()
    params.update(change)
    with pytest.raises(ValueError):
        logic.scan_eye(params)


def test_missing_parameter_raises():
    params = eye_params()
    del params["pulse_v"]
    with pytest.raises(ValueError):
        logic.scan_eye(params)


def test_closed_eye_raises():
    with pytest.raises(logic.LogicError, match="closed"):
        logic.scan_eye(eye_params(rj=0.2))


# EDGE SEARCH
# margin_scan alone against set error counts: edges, ran-out bits, and a range cut at 32 codes.

def test_scan_edge_search(tmp_path):
    program = tmp_path / "scan_test.vvp"
    sources = sorted(str(path) for path in (logic.ROOT / "rtl").glob("*.sv"))
    build = subprocess.run([logic.tool("iverilog"), "-g2012", "-s", "scan_test", "-o", str(program),
                            str(logic.ROOT / "tb" / "scan_test.sv"), *sources],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([logic.tool("vvp"), "-n", str(program)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    counts = re.findall(r"^scan_test_failures = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and counts == ["0"], result.stdout[-3000:]


# BENCH RUNS
# The whole bench takes about 4.5 CPU minutes, so one short case runs here: the band search with
# the ring scaled above the target, which must end in FAIL with cause NO_BAND.

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return folder, logic.run(folder, cases=("no_band_fast",), jobs=1)


def test_short_case_passes(short_run):
    _, summary = short_run
    assert summary["failures"] == 0
    assert summary["cases"] == 1
    assert summary["lines"] == ["case no_band_fast pass"]
    assert summary["reset_unknown_outputs"] == 0
    assert summary["latencies"] == {}


def test_unknown_case_is_a_crash(short_run):
    folder, _ = short_run
    with pytest.raises(logic.LogicError, match="stopped with code"):
        logic.run_case(folder / "logic.vvp", folder / "params.txt", folder, "nocase")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--case", "no_band_fast"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:-1] == ["case no_band_fast pass", "failures = 0", "cases = 1",
                          "reset_unknown_outputs = 0"]
    assert lines[-1].startswith("cpu_min = ")
    assert float(lines[-1].split("=")[1]) >= 0


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--case", "no_band_fast"]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
