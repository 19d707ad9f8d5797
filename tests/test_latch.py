import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import latch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def detector_text():
    cells = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                      for cell in latch.DETECTOR_CELLS)
    return cells + "\n" + (ROOT / "spice" / "detector.sp").read_text()


# HOLD LEAK

def test_leak_is_taken_in_hold_only():
    # xa holds in the first state (negative drive) and tracks in the second
    states = [{"xa": (-0.2, 2e-6, 200e-6), "xb": (0.2, 150e-6, 200e-6)},
              {"xa": (0.2, 190e-6, 200e-6), "xb": (-0.2, 4e-6, 200e-6)}]
    leak = latch.hold_leak(states)
    assert leak["xa"] == pytest.approx(1.0)
    assert leak["xb"] == pytest.approx(2.0)


def test_leak_takes_the_larger_hold_state_in_either_order():
    low, high = (-0.2, 1e-6, 100e-6), (-0.15, 5e-6, 100e-6)
    for states in ([{"xa": low}, {"xa": high}], [{"xa": high}, {"xa": low}]):
        assert latch.hold_leak(states)["xa"] == pytest.approx(5.0)


def test_leak_reads_the_current_magnitude():
    leak = latch.hold_leak([{"xa": (-0.2, -3e-6, 300e-6)}])
    assert leak["xa"] == pytest.approx(1.0)


@pytest.mark.parametrize("states", [
    [],
    [{"xa": (0.2, 1e-6, 100e-6)}],                      # never holds
    [{"xa": (-0.2, float("nan"), 100e-6)}],
    [{"xa": (-0.2, 1e-6, 0.0)}],                        # dead tail
])
def test_garbled_leak_input_raises(states):
    with pytest.raises(latch.LatchError):
        latch.hold_leak(states)


def test_kind_figures_pick_the_worst_kind_in_either_order():
    kinds = {"pd": ("xa", "xb"), "epd": ("xc", "xd")}
    for pd, epd in ((0.4, 0.9), (0.9, 0.4)):
        figures = latch.kind_figures({"xa": pd, "xb": 0.1, "xc": 0.2, "xd": epd}, kinds)
        assert figures["latch_hold_leak_pct"] == 0.9
        assert figures["latch_hold_leak_kind"] == ("epd" if epd > pd else "pd")
        assert figures["latch_hold_leak_pd_pct"] == pd
        assert figures["latch_hold_leak_regen_pct"] == epd


def test_kind_figures_need_every_latch():
    with pytest.raises(latch.LatchError):
        latch.kind_figures({"xa": 0.1}, {"pd": ("xa", "xb")})


# TAILS

def test_tail_margins_take_the_smallest_over_states():
    for states in ([{"xa.Ntail": (0.25, 0.16)}, {"xa.Ntail": (0.17, 0.16)}],
                   [{"xa.Ntail": (0.17, 0.16)}, {"xa.Ntail": (0.25, 0.16)}]):
        margin, device = latch.tail_margins(states)
        assert margin == pytest.approx(0.01)
        assert device.startswith("xa.Ntail")


def test_tail_margins_reject_garbled_states():
    with pytest.raises(latch.LatchError):
        latch.tail_margins([])
    with pytest.raises(latch.LatchError):
        latch.tail_margins([{"xa.Ntail": (float("inf"), 0.16)}])


def test_block_tails_keep_only_tail_devices():
    table = {"n.xring.xs0.ntm": 40.0, "n.xring.xs0.nm1": -90.0, "n.xring.xb0.ntail": 25.0,
             "n.xring.xc.nu04": 30.0}
    assert latch.block_tails("ring", table) == (25.0, "n.xring.xb0.ntail")
    loop = {"xsum.ntpd": 60.0, "xsum.npd1": -10.0, "xup.npa3": 15.0}
    assert latch.block_tails("loop", loop) == (15.0, "xup.npa3")
    sampler = {"transparent_ntail": 80.0, "hold_ntail": 70.0, "hold_nckh": 5.0}
    assert latch.block_tails("sampler", sampler) == (70.0, "hold_ntail")


def test_block_tails_fail_without_a_tail():
    with pytest.raises(latch.LatchError):
        latch.block_tails("ring", {"n.xring.xs0.nm1": 10.0})
    with pytest.raises(latch.LatchError):
        latch.block_tails("loop", {"xsum.ntpd": float("nan")})


def test_worst_tail_in_either_order():
    assert latch.worst_tail({"ctle": (40.0, "a"), "ring": (-3.0, "b")}) == (-3.0, "ring b")
    assert latch.worst_tail({"ring": (-3.0, "b"), "ctle": (40.0, "a")}) == (-3.0, "ring b")
    with pytest.raises(latch.LatchError):
        latch.worst_tail({})


# NETLIST

def test_every_detector_latch_has_a_kind():
    kinds = latch.latch_kinds(detector_text())
    assert set(kinds.values()) == set(latch.KINDS)
    assert kinds["xpda"] == "pd" and kinds["xfds"] == "fd"


def test_an_unnamed_latch_fails():
    text = detector_text().replace(".ends detector",
                                   "xextra a b c d e f vbn vdd vss det_latch\n.ends detector")
    with pytest.raises(latch.LatchError):
        latch.latch_kinds(text)


def test_a_missing_latch_fails():
    text = detector_text()
    lines = [line for line in text.splitlines() if not line.startswith("xqpla ")]
    with pytest.raises(latch.LatchError):
        latch.latch_kinds("\n".join(lines))


def test_deck_probes_each_latch_and_tail():
    corner = latch.sim.current_corner("tt")
    body, probes, count = latch.deck(corner, detector_text())
    assert count == 4
    tracked = {name for what, name, _e in probes if what == "track"}
    assert tracked == {name for names in latch.KINDS.values() for name in names}
    assert "@n.xdet.xpda.nckp[ids]" in body
    # the EPD latches are clocked through their own data buffer
    drive = {name: expression for what, name, expression in probes if what == "drive"}
    assert drive["xepda"] == "v(xdet.epckp)-v(xdet.epckn)"
    tails = {name for what, name, _e in probes if what == "vds"}
    assert {"xpdbuf", "xqdbuf", "xfdmux", "xpdmult"} <= tails
    # both tails of each summing stage are judged
    assert {"xc90sum.Ntp", "xc90sum.Ntn", "xc135sum.Ntp", "xc135sum.Ntn"} <= tails
    assert "v(xdet.xc135sum.sn)" in body


def test_tail_drains_of_single_and_split_tails():
    text = detector_text()
    assert latch.tail_drains(text, "det_buf") == [("Ntail", "s")]
    assert latch.tail_drains(text, "phase_sum") == [("Ntp", "sp"), ("Ntn", "sn")]
    assert latch.tail_drains(text, "det_latch") == [("Ntail", "t")]


def test_phase_levels_from_the_drive():
    corner = latch.sim.current_corner("tt")
    assert latch.phase_levels(corner, {"phase_high_v": 0.70, "phase_low_v": 0.40}) == (0.70, 0.40)
    with pytest.raises(latch.LatchError):
        latch.phase_levels(corner, {"phase_high_v": 0.40, "phase_low_v": 0.70})
    with pytest.raises(latch.LatchError):
        latch.phase_levels(corner, {"phase_high_v": 0.70})
