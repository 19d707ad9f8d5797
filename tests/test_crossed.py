import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossed  # noqa: E402
from kokring import sim  # noqa: E402

ROWS = {"floor": {"min": 20, "max": None, "unit": "mV", "source": "locked"},
        "ceiling": {"min": None, "max": 1, "unit": "%", "source": "project"},
        "window": {"min": 7.0, "max": 7.3, "unit": "dB", "source": "locked"}}


# JUDGING

def test_judge_a_floor():
    assert crossed.judge(25.9, ROWS["floor"])
    assert crossed.judge(20, ROWS["floor"])
    assert not crossed.judge(19.9, ROWS["floor"])
    assert not crossed.judge(-163, ROWS["floor"])


def test_judge_a_ceiling():
    assert crossed.judge(0.497, ROWS["ceiling"])
    assert not crossed.judge(2.0, ROWS["ceiling"])


def test_judge_a_window_from_both_sides():
    assert crossed.judge(7.15, ROWS["window"])
    assert not crossed.judge(6.9, ROWS["window"])
    assert not crossed.judge(7.4, ROWS["window"])


@pytest.mark.parametrize("value", [None, float("nan"), math.inf, "25", True])
def test_judge_refuses_a_garbled_figure(value):
    with pytest.raises(ValueError):
        crossed.judge(value, ROWS["floor"])


@pytest.mark.parametrize("row", [{"min": None, "max": None}, {}, {"min": "20"}])
def test_judge_refuses_a_row_without_numeric_bounds(row):
    with pytest.raises(ValueError):
        crossed.judge(1.0, row)


def test_limit_text():
    assert crossed.limit_text(ROWS["floor"]) == "at least 20 mV"
    assert crossed.limit_text(ROWS["window"]) == "at least 7 dB and at most 7.3 dB"
    with pytest.raises(ValueError):
        crossed.limit_text({"min": None, "max": None})


# ROWS

def test_rows_of_both_files_with_their_source():
    rows = crossed.load_rows()
    assert rows["stack_headroom"]["min"] == 20 and rows["stack_headroom"]["source"] == "locked"
    assert rows["latch_hold_leak"]["max"] == 1 and rows["latch_hold_leak"]["source"] == "project"


def test_every_shown_row_exists():
    rows = crossed.load_rows()
    named = {row for shown in crossed.FIGURES.values() for *_rest, row in shown if row}
    assert named <= rows.keys()


# WORST MARGIN

def test_smallest_picks_the_worst_in_either_order():
    low, high = ("ring", (12.5, "xs0.ntm")), ("loop", (60.3, "xsum.npd1"))
    for parts in (dict([low, high]), dict([high, low])):
        assert crossed.smallest(parts) == (12.5, "ring", "xs0.ntm")


def test_smallest_takes_negative_margins():
    parts = {"detector": (-162.7, ""), "sampler": (29.1, "hold_nckh")}
    assert crossed.smallest(parts) == (-162.7, "detector", "")


@pytest.mark.parametrize("parts", [{}, {"ring": (float("nan"), "x")}, {"ring": (None, "x")}])
def test_smallest_refuses_garbled_margins(parts):
    with pytest.raises(ValueError):
        crossed.smallest(parts)


def block(figures):
    return {"figures": figures}


def test_slice_takes_the_worst_block_and_names_its_device():
    blocks = {name: block({"stack_headroom_mv": 50.0, "tail_headroom_mv": 40.0})
              for name in set(crossed.STACK_BLOCKS) | set(crossed.TAIL_BLOCKS)}
    blocks["loop"]["figures"].update(stack_headroom_mv=-5.0, stack_device="xsum.npd1")
    blocks["latches"]["figures"].update(tail_headroom_mv=18.0, tail_device="xqdbuf.Ntail")
    figures = crossed.slice_figures(blocks)["figures"]
    assert (figures["stack_headroom_mv"], figures["stack_block"], figures["stack_device"]) == \
        (-5.0, "loop", "xsum.npd1")
    assert (figures["tail_headroom_mv"], figures["tail_block"], figures["tail_device"]) == \
        (18.0, "latches", "xqdbuf.Ntail")


def test_slice_fails_when_a_block_is_missing():
    blocks = {name: block({"stack_headroom_mv": 50.0, "tail_headroom_mv": 40.0})
              for name in set(crossed.STACK_BLOCKS) | set(crossed.TAIL_BLOCKS)}
    blocks["sampler"] = {"error": "SimError: timestep too small"}
    figures = crossed.slice_figures(blocks)["figures"]
    assert "stack_headroom_mv" not in figures and "sampler" in figures["stack_error"]
    record = {"blocks": {**blocks, "slice": {"figures": figures}}}
    lines = crossed.judged_rows(record, crossed.load_rows())
    verdicts = {(line["block"], line["figure"]): line.get("verdict") for line in lines}
    assert verdicts[("slice", "stack_headroom_mv")] == "not measured"
    assert verdicts[("sampler", "errors")] == "not measured"
    assert verdicts[("loop", "stack_headroom_mv")] == "met"


def test_judged_rows_mark_a_miss():
    record = {"blocks": {"latches": block({"latch_hold_leak_pct": 1.4,
                                           "latch_drive_pd_mv": 300.0,
                                           "tail_headroom_mv": 21.0})}}
    lines = [line for line in crossed.judged_rows(record, crossed.load_rows())
             if line["block"] == "latches"]
    verdicts = {line["figure"]: line.get("verdict") for line in lines}
    assert verdicts == {"latch_hold_leak_pct": "missed", "latch_drive_pd_mv": None,
                        "tail_headroom_mv": "met"}


# CROSSINGS

def test_crossings_hold_the_specified_combinations():
    found = {(c.process, c.vdd, c.temp, c.res_scale, c.cap_scale, c.wire_scale)
             for c in crossed.CROSSINGS.values()}
    assert found == {("ss", 0.665, -10, 0.8, 0.8, 1.0), ("ss", 0.665, 105, 0.8, 0.8, 1.0),
                     ("ff", 0.665, -10, 1.2, 1.2, 1.0), ("ff", 0.665, 105, 1.2, 1.2, 1.0),
                     ("tt", 0.7, 25, 1.2, 0.8, 1.0), ("tt", 0.7, 25, 0.8, 1.2, 1.0)}


def test_select_reaches_the_benches_and_the_header(monkeypatch, tmp_path):
    # set first, so that the test's end puts every variable back as it was
    corner = crossed.CROSSINGS["ss_fast_rc_hot"]
    for name in [*crossed.environment(corner), "SIGNOFF_DIR", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, "stale")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "locked_header.spice"))
    crossed.select(corner, tmp_path)
    assert "SIGNOFF_HEADER" not in crossed.os.environ
    assert "SIGNOFF_NETLIST" not in crossed.os.environ
    header = sim.header_text(sim.current_corner())
    assert "7nm_SS.pm" in header and ".temp 105" in header and ".param vdd=0.665" in header
    assert ".param res_scale=0.8" in header and ".param cap_scale=0.8" in header
    assert sim.run_dir("x").parent == tmp_path / "ss_fast_rc_hot"


def test_document_lists_a_crossing_not_run_and_keeps_the_notes():
    text = crossed.document([], crossed.load_rows(), notes="## Why they miss\n\nA note.")
    assert "| ss_fast_rc_cold | ss | 0.665 | -10 | 0.8 | 0.8 | not run |" in text
    assert text.rstrip().endswith("A note.")


def test_a_ring_without_a_bracketing_band_misses_its_row_alone():
    figures = {"band_low_ghz": 4.3, "phase_swing_min_vppd": 0.6, "stack_headroom_mv": 70.0,
               "tail_headroom_mv": 80.0,
               "bracket_error": "no band brackets 4e+09 Hz: every band is above it"}
    lines = [line for line in crossed.judged_rows({"blocks": {"ring": block(figures)}},
                                                  crossed.load_rows())
             if line["block"] == "ring"]
    verdicts = {line["figure"]: line.get("verdict") for line in lines}
    assert verdicts["band_margin"] == "not measured"
    assert verdicts["phase_swing_min_vppd"] == "met"
    margin = next(line for line in lines if line["figure"] == "band_margin")
    assert crossed._value_text(margin) == f"failed ({figures['bracket_error']})"


# BAND SEARCH

def bands(low=3.0e9, step=0.1e9, count=16):
    return {band: low + step * band for band in range(count)}


def test_bracket_takes_the_nearer_band_in_ratio():
    # 3.97 and 4.07 GHz about the target take band 9, 3.92 and 4.02 GHz band 10
    assert crossed.bracket(bands(low=3.07e9)) == (9, 6)
    assert crossed.bracket(bands(low=3.02e9)) == (10, 5)


def test_bracket_margin_counts_from_the_nearer_end():
    assert crossed.bracket(bands(low=2.57e9)) == (14, 1)
    assert crossed.bracket(bands(low=3.92e9)) == (1, 1)


def test_bracket_goes_on_into_the_low_range():
    # normal band 0 at 4.39 GHz; low bands 3 and 4 at 3.96 and 4.05 GHz keep low band 3
    low = {16 + band: f for band, f in bands(low=3.69e9, step=0.09e9).items()}
    assert crossed.bracket({**bands(low=4.39e9), **low}) == (19, 3)
    # normal band 0 at 3.98 GHz would be kept, so the low range runs, and 4.0 GHz keeps band 4
    low = {16 + band: f for band, f in bands(low=3.6e9).items()}
    assert crossed.low_range_needed(bands(low=3.98e9))
    assert crossed.bracket({**bands(low=3.98e9), **low}) == (20, 4)
    # low band 0 kept leaves no spare band
    low = {16 + band: f for band, f in bands(low=3.99e9).items()}
    assert crossed.bracket({**bands(low=4.39e9), **low}) == (16, 0)


def test_low_range_not_needed_leaves_the_normal_bracket():
    low = {16 + band: f for band, f in bands(low=2.6e9).items()}
    assert not crossed.low_range_needed(bands(low=3.92e9))
    assert crossed.bracket({**bands(low=3.07e9), **low}) == (9, 6)


@pytest.mark.parametrize("freqs, message", [
    (bands(low=4.39e9), "low range, which did not run"),
    ({**bands(low=4.39e9), **{16 + band: f for band, f in bands(low=4.1e9).items()}},
     "every band of the low range is above"),
    ({**bands(low=3.0e9), 32: 4e9}, "not usable"),
    (bands(low=2.0e9), "every band of the normal range is below"),
    ({**bands(low=3.05e9), 9: None}, "not usable"),
    ({band: f for band, f in bands(low=3.05e9).items() if band != 10}, "did not settle"),
    ({**bands(low=3.05e9), 4: 5e9}, "do not rise"),
    ({}, "no band settled"),
])
def test_bracket_refuses_what_brackets_nothing(freqs, message):
    with pytest.raises(ValueError, match=message):
        crossed.bracket(freqs)


def test_unsettled_top_bands_leave_the_bracket():
    freqs = {band: f for band, f in bands(low=3.07e9).items() if band < 12}
    assert crossed.bracket(freqs) == (9, 6)


def test_value_text_of_a_band_list():
    line = {"value": [9, 10], "unit": ""}
    assert crossed._value_text(line) == "9, 10"
    assert crossed._value_text({"value": [], "unit": ""}) == "none"


def test_run_name_groups_the_crossings_by_commit():
    one = {"commit": "2a204e4", "date": "2026-12-21T16:00:00", "crossing": "ss_fast_rc_hot"}
    two = {"commit": "95f722e", "date": "2026-12-21T15:00:00", "crossing": "tt_high_r_low_c"}
    assert crossed.run_name([one]) == "commit 2a204e4 (2026-12-21)"
    assert crossed.run_name([one, two]) == ("commit 2a204e4 (2026-12-21: ss_fast_rc_hot) and "
                                            "commit 95f722e (2026-12-21: tt_high_r_low_c)")
