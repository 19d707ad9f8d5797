import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import ring  # noqa: E402
from kokring.ring import RingError  # noqa: E402


def make_table(first=3.0e9, step=0.05, bands=16, sweep_band=None):
    freq = [first * (1 + step) ** k for k in range(bands)]
    if sweep_band is None:
        sweep_band = bands // 2
    f0 = freq[sweep_band]
    return {
        "corner": "tt",
        "cen_mid": 16,
        "vctrl_mid": 0.35,
        "band_freq": freq,
        "sweep_band": sweep_band,
        "cen_freq": {c: f0 * (1 + 0.002 * (c - 16)) for c in (0, 8, 16, 24, 31)},
        "vctrl_freq": {v: f0 * (1 + 0.5 * (v - 0.35)) for v in (0.2, 0.3, 0.35, 0.4, 0.5)},
    }


# ZERO CROSSINGS AND FREQUENCY

def test_frequency_of_known_sine():
    t = np.arange(0, 3e-9, 1e-12)
    y = 0.2 * np.sin(2 * np.pi * 4.1e9 * t)
    assert ring.frequency(t, y, t_settle=0.3e-9) == pytest.approx(4.1e9, rel=1e-4)


def test_rising_and_falling_crossings_differ_by_half_period():
    t = np.arange(0, 2e-9, 1e-12)
    y = np.sin(2 * np.pi * 2e9 * t + 0.3)
    rise = ring.crossings(t, y)
    fall = ring.crossings(t, y, rising=False)
    period = 0.5e-9
    assert rise[0] == pytest.approx(period * (1 - 0.3 / (2 * np.pi)), abs=1e-14)
    assert (fall[0] - rise[0]) % period == pytest.approx(period / 2, abs=1e-14)


def test_frequency_raises_on_dead_ring():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(RingError):
        ring.frequency(t, 1e-3 * np.ones_like(t))


def test_frequency_raises_on_drifting_period():
    t = np.arange(0, 3e-9, 1e-13)
    y = np.sin(2 * np.pi * (3e9 * t + 0.5e18 * t ** 2))
    with pytest.raises(RingError):
        ring.frequency(t, y, t_settle=0)


def test_crossings_raise_on_garbled_input():
    with pytest.raises(RingError):
        ring.crossings([0, 1, 2], [0, 1])
    with pytest.raises(RingError):
        ring.crossings([0, 1, 2, 3], [0, np.nan, 1, -1])


# BRACKETING BAND AND MARGIN

def test_bracket_band_picks_nearer_of_pair():
    tab = make_table(first=3.0e9, step=0.05)
    freq = tab["band_freq"]
    low = max(k for k, f in enumerate(freq) if f <= 4e9)
    expected = low if 4e9 / freq[low] <= freq[low + 1] / 4e9 else low + 1
    assert ring.bracket_band(tab) == expected == 6


def test_band_margin_counts_nearer_side_both_ways():
    slow = make_table(first=2.2e9)  # 4 GHz high in the table
    fast = make_table(first=3.6e9)  # 4 GHz low in the table
    assert ring.bracket_band(slow) == 12
    assert ring.band_margin(slow) == 3
    assert ring.bracket_band(fast) == 2
    assert ring.band_margin(fast) == 2


def test_band_margin_zero_at_table_edge():
    # band 14 at 3.87 GHz and band 15 at 4.06 GHz keep band 15
    tab = make_table(first=4.06e9 / 1.05 ** 15, step=0.05)
    assert ring.bracket_band(tab) == 15
    assert ring.band_margin(tab) == 0


def with_low_range(tab, first, step=0.05):
    return {**tab, "low_band_freq": [first * (1 + step) ** k for k in range(16)]}


def test_normal_band_0_above_the_target_leaves_for_the_low_range():
    # low bands 3 and 4 at 3.82 and 4.01 GHz keep band 4 of the low range
    tab = with_low_range(make_table(first=4.2e9), first=3.3e9)
    assert ring.needs_low_range(tab["band_freq"])
    assert ring.bracket_band(tab) == 20
    assert ring.band_margin(tab) == 4
    assert ring.band_frequencies(tab)[20] == pytest.approx(3.3e9 * 1.05 ** 4)


def test_normal_band_0_that_would_be_kept_leaves_for_the_low_range():
    # 3.95 and 4.15 GHz would keep band 0, while 4.05 and 4.25 GHz keep band 1
    assert ring.needs_low_range(make_table(first=3.95e9)["band_freq"])
    assert not ring.needs_low_range(make_table(first=3.86e9)["band_freq"])
    assert ring.bracket_band(make_table(first=3.86e9)) == 1
    tab = with_low_range(make_table(first=3.95e9), first=3.99e9)
    assert ring.bracket_band(tab) == 16
    assert ring.band_margin(tab) == 0


def test_low_range_not_measured_fails_where_it_is_needed():
    with pytest.raises(RingError, match="not measured"):
        ring.bracket_band(make_table(first=4.2e9))
    assert ring.bracket_band(with_low_range(make_table(first=3.0e9), first=2.6e9)) == 6


def test_no_bracketing_band_fails_clearly():
    with pytest.raises(RingError, match="no band brackets"):
        ring.band_margin(make_table(first=1.0e9))
    with pytest.raises(RingError, match="every band of the low range is above"):
        ring.band_margin(with_low_range(make_table(first=4.8e9), first=4.1e9))


@pytest.mark.parametrize("low", [[4e9] * 16, [3e9 * 1.05 ** k for k in range(15)],
                                 [3e9 * 1.05 ** k for k in range(15)] + [0.0]])
def test_garbled_low_range_fails(low):
    with pytest.raises(RingError, match="low range"):
        ring.bracket_band({**make_table(first=4.2e9), "low_band_freq": low})


def test_band_bits_of_both_ranges():
    assert ring._band_bits(6) == {"range": 0, "b0": 0, "b1": 1, "b2": 1, "b3": 0}
    assert ring._band_bits(22) == {"range": 1, "b0": 0, "b1": 1, "b2": 1, "b3": 0}
    for band in (-1, 32):
        with pytest.raises(RingError):
            ring._band_bits(band)


@pytest.mark.parametrize("breaker", [
    lambda t: t.pop("band_freq"),
    lambda t: t.pop("vctrl_freq"),
    lambda t: t.update(band_freq="fast"),
    lambda t: t.update(band_freq=[4e9]),
    lambda t: t["band_freq"].__setitem__(5, -1.0),
    lambda t: t["band_freq"].__setitem__(5, float("nan")),
    lambda t: t["band_freq"].reverse(),
    lambda t: t["vctrl_freq"].pop(0.35),
])
def test_garbled_table_raises(breaker):
    tab = make_table()
    breaker(tab)
    with pytest.raises(RingError):
        ring.band_margin(tab)


# GAIN

def test_gain_of_linear_sweep():
    tab = make_table()
    f0 = tab["band_freq"][tab["sweep_band"]]
    assert ring.gain(tab) == pytest.approx(0.5 * f0, rel=1e-9)


# SNAPSHOT

def test_snapshot_phase_and_values():
    t = np.arange(0, 2e-9, 1e-12)
    f = 4e9
    waves = {}
    for k in range(4):
        x = 0.1 * np.sin(2 * np.pi * f * t - np.pi / 4 * k)
        waves[f"p{k}"] = 0.58 + x
        waves[f"n{k}"] = 0.58 - x
    snap = ring.snapshot_from(t, waves, phase=0.25, t_settle=0.2e-9)
    assert snap["period_s"] == pytest.approx(250e-12, rel=1e-4)
    assert snap["offset_s"] == pytest.approx(62.5e-12, rel=1e-4)
    assert snap["volts"]["p0"] == pytest.approx(0.68, abs=1e-3)
    assert snap["volts"]["n0"] == pytest.approx(0.48, abs=1e-3)
    # stage 2 lags by a quarter period, so it crosses zero rising at this instant
    assert snap["volts"]["p2"] == pytest.approx(0.58, abs=1e-3)
    assert snap["volts"]["p1"] > snap["volts"]["n1"]


def test_snapshot_needs_every_node():
    t = np.arange(0, 2e-9, 1e-12)
    waves = {n: np.sin(2 * np.pi * 4e9 * t) for n in ring.NODES if n != "n3"}
    with pytest.raises(RingError, match="n3"):
        ring.snapshot_from(t, waves)


def test_snapshot_carries_extra_nodes_and_needs_them():
    t = np.arange(0, 2e-9, 1e-12)
    waves = {}
    for k in range(4):
        x = 0.1 * np.sin(2 * np.pi * 4e9 * t - np.pi / 4 * k)
        waves[f"p{k}"], waves[f"n{k}"] = 0.58 + x, 0.58 - x
    waves["xs0.ghp"] = 0.7 + 0.02 * np.sin(2 * np.pi * 4e9 * t)
    snap = ring.snapshot_from(t, waves, phase=0.25, t_settle=0.2e-9, nodes=["xs0.ghp"])
    assert snap["volts"]["xs0.ghp"] == pytest.approx(0.72, abs=1e-3)
    assert set(ring.NODES) <= set(snap["volts"])
    with pytest.raises(RingError, match="xs1.ghp"):
        ring.snapshot_from(t, waves, nodes=["xs1.ghp"])


# STACK HEADROOM

CELL_TEXT = """.subckt pair inp inn outp outn ibias vdd vss
R1 vdd outn {500*res_scale}
Nip outn inp s vss nmos_slvt l=20n nfin=4 nf=8
Nin outp inn s vss nmos_slvt l=20n nfin=4
+ nf=8
Ntail s ibias vss vss nmos_lvt l=20n nfin=4 nf=16
Nmir vdd ibias outp vdd pmos_lvt l=20n nfin=4
.ends pair
"""
RING_TEXT = """.subckt ring a b c0p c0n vbn vdd vss
xb0 a b c0p c0n vbn vdd vss pair lower=1
.ends ring
"""
STACK = {"pair": ["Nip", "Nin", "Ntail", "Nmir"]}


def test_stacked_devices_map_nodes_through_both_levels():
    devices = {d["name"]: d for d in ring.stacked_devices(RING_TEXT, [CELL_TEXT], stacked=STACK)}
    assert devices["n.xring.xb0.nin"] == {"name": "n.xring.xb0.nin", "kind": "n",
                                          "d": "c0p", "s": "xring.xb0.s"}
    assert devices["n.xring.xb0.ntail"]["s"] == "0"
    assert devices["n.xring.xb0.nmir"]["kind"] == "p"
    assert devices["n.xring.xb0.nmir"]["s"] == "c0p"


def test_stacked_devices_raise_on_missing_device_or_ports():
    with pytest.raises(RingError, match="Nbad"):
        ring.stacked_devices(RING_TEXT, [CELL_TEXT], stacked={"pair": ["Nbad"]})
    with pytest.raises(RingError, match="does not match"):
        ring.stacked_devices(RING_TEXT.replace(" vbn ", " "), [CELL_TEXT], stacked=STACK)
    with pytest.raises(RingError):
        ring.stacked_devices("* nothing", [CELL_TEXT], stacked=STACK)


def headroom_case(tail_source=0.20, pmos_drain=0.40):
    devices = [{"name": "tail", "kind": "n", "d": "s", "s": "0"},
               {"name": "pair", "kind": "n", "d": "out", "s": "s"},
               {"name": "mirror", "kind": "p", "d": "pd", "s": "vdd"},
               {"name": "off", "kind": "n", "d": "x", "s": "0"}]
    volts = {"s": tail_source, "0": 0.0, "out": 0.5, "vdd": 0.7, "pd": pmos_drain, "x": 0.0}
    vdssat = {"tail": 0.10, "pair": 0.09, "mirror": 0.15, "off": 0.05}
    ids = {"tail": 3e-4, "pair": 1.5e-4, "mirror": -3e-4, "off": 1e-9}
    return devices, volts, vdssat, ids


def test_headroom_known_values_and_worst_device():
    found = ring.headroom_from(*headroom_case())
    assert found["headroom_v"] == pytest.approx(0.10)
    assert found["device"] == "tail"
    assert found["margins"]["pair"] == pytest.approx(0.21)
    assert found["margins"]["mirror"] == pytest.approx(0.15)
    assert "off" not in found["margins"]


def test_headroom_picks_worst_in_either_order():
    devices, volts, vdssat, ids = headroom_case(tail_source=0.15, pmos_drain=0.52)
    first = ring.headroom_from(devices, volts, vdssat, ids)
    second = ring.headroom_from(devices[::-1], volts, vdssat, ids)
    assert first["device"] == second["device"] == "mirror"
    assert first["headroom_v"] == second["headroom_v"] == pytest.approx(0.03)
    assert first["margins"]["tail"] == pytest.approx(0.05)


def test_headroom_pmos_sign():
    # a pmos with its drain above its source has no headroom at all
    found = ring.headroom_from(*headroom_case(pmos_drain=0.75))
    assert found["device"] == "mirror"
    assert found["headroom_v"] == pytest.approx(-0.20)


def test_headroom_raises_on_missing_or_garbled_input():
    devices, volts, vdssat, ids = headroom_case()
    volts.pop("out")
    with pytest.raises(RingError, match="pair"):
        ring.headroom_from(devices, volts, vdssat, ids)
    devices, volts, vdssat, ids = headroom_case()
    vdssat["tail"] = float("nan")
    with pytest.raises(RingError, match="non-finite"):
        ring.headroom_from(devices, volts, vdssat, ids)
    devices, volts, vdssat, ids = headroom_case()
    with pytest.raises(RingError, match="conducts"):
        ring.headroom_from(devices, volts, vdssat, {k: 0.0 for k in ids})


# BUFFERED PHASE FIGURES

def sine_waves(f=4e9, stop=1.5e-9, step=1e-12, stage=0.06, phase=0.28, s0=0.26):
    """Waves of every TABLE_SAVES node: stage outputs about 0.5 V and buffered phases
    of known single-ended amplitude about 0.52 V (s0 about 0.41 V)."""
    t = np.arange(0, stop, step)
    waves = {}
    for k in range(4):
        x = np.sin(2 * np.pi * f * t - np.pi / 4 * k)
        waves[f"p{k}"], waves[f"n{k}"] = 0.5 + stage * x, 0.5 - stage * x
        name = f"c{45 * k}"
        waves[f"{name}p"], waves[f"{name}n"] = 0.52 + phase / 2 * x, 0.52 - phase / 2 * x
    x = np.sin(2 * np.pi * f * t)
    waves["s0p"], waves["s0n"] = 0.41 + s0 / 2 * x, 0.41 - s0 / 2 * x
    return t, waves


def test_swing_takes_smallest_settled_period():
    t = np.arange(2000) * 1e-12
    x = np.sin(2 * np.pi * 4e9 * t)
    # growing: the first whole period after 1 ns has its peak at 1.0625 ns and trough at 1.1875 ns
    growing = (0.2 + 0.05e9 * t) * x
    assert ring.swing_pp(t, growing, t_settle=1e-9) == pytest.approx(0.5125, abs=1e-3)
    # shrinking: the last whole period, 1.5 to 1.75 ns, is the smallest
    shrinking = (0.3 - 0.05e9 * t) * x
    assert ring.swing_pp(t, shrinking, t_settle=0.2e-9) == pytest.approx(0.4375, abs=1e-3)


def test_swing_raises_on_dead_or_short_wave():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(RingError):
        ring.swing_pp(t, 1e-3 * np.ones_like(t))
    with pytest.raises(RingError):
        ring.swing_pp(t, np.sin(2 * np.pi * 4e9 * t), t_settle=1.6e-9)


def test_levels_of_offset_sine():
    t = np.arange(0, 2e-9, 1e-12)
    x = np.sin(2 * np.pi * 4e9 * t)
    high, low = ring.levels(t, 0.6 + 0.1 * x, x)
    assert high == pytest.approx(0.7, abs=1e-3)
    assert low == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(RingError):
        ring.levels(t, (0.6 + 0.1 * x)[:-1], x)


def test_rise_time_of_trapezoid_and_sine():
    t = np.arange(0, 3e-9, 0.5e-12)
    period, edge = 250e-12, 40e-12
    phase = t % period
    ramp = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    trapezoid = 0.6 * ramp - 0.3
    # linear edge: 20% to 80% is 0.6 of the edge
    assert 1e12 * ring.rise_time(t, trapezoid) == pytest.approx(24.0, abs=0.5)
    slow = 0.6 * (np.clip(phase / (2 * edge), 0, 1)
                  - np.clip((phase - period / 2) / (2 * edge), 0, 1)) - 0.3
    assert 1e12 * ring.rise_time(t, slow) == pytest.approx(48.0, abs=0.5)
    sine = np.sin(2 * np.pi * 4e9 * t)
    expected = 2 * np.arcsin(0.6) / (2 * np.pi * 4e9)
    assert ring.rise_time(t, sine) == pytest.approx(expected, rel=1e-3)


def test_point_figures_known_waves():
    t, waves = sine_waves()
    found = ring.point_figures(t, waves)
    assert found["freq"] == pytest.approx(4e9, rel=1e-4)
    for phase in ("c0", "c45", "c90", "c135"):
        assert found["swing"][phase] == pytest.approx(0.56, abs=2e-3)
    assert found["swing"]["s0"] == pytest.approx(0.52, abs=2e-3)
    assert found["amplitude_v"] == pytest.approx(0.06, abs=1e-3)
    assert found["common_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["phase_high_v"] == pytest.approx(0.66, abs=1e-3)
    assert found["phase_low_v"] == pytest.approx(0.38, abs=1e-3)
    assert found["s0_high_v"] == pytest.approx(0.54, abs=1e-3)
    assert found["s0_low_v"] == pytest.approx(0.28, abs=1e-3)
    assert found["c90_rise_ps"] == pytest.approx(1e12 * 2 * np.arcsin(0.6) / (2 * np.pi * 4e9),
                                                 rel=2e-3)


def test_sustained_ratio_of_steady_and_growing_rings():
    t = np.arange(0, 3e-9, 1e-12)
    steady = 0.3 * np.sin(2 * np.pi * 4e9 * t)
    growing = steady * (1 + 0.1 * t / 3e-9)
    assert ring.sustained(t, steady) == pytest.approx(1.0, abs=1e-3)
    assert ring.sustained(t, growing) > 1.05


def test_sustained_raises_on_ring_dying_out():
    t = np.arange(0, 3e-9, 1e-12)
    # 0.5 over 2.6 ns: the periods stay exact, only the swing falls
    dying = 0.3 * np.exp(-t * np.log(2) / 2.6e-9) * np.sin(2 * np.pi * 4e9 * t)
    assert ring.frequency(t, dying, t_settle=0.4e-9) == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(RingError, match="dies out"):
        ring.sustained(t, dying, t_settle=0.4e-9)
    # a gentle fall (10% over 2.6 ns, 8% between the first and last whole periods) still runs
    settling = 0.3 * np.exp(-t * np.log(1 / 0.9) / 2.6e-9) * np.sin(2 * np.pi * 4e9 * t)
    assert ring.sustained(t, settling, t_settle=0.4e-9) == pytest.approx(0.92, abs=0.01)


def test_sustained_raises_on_dead_or_garbled_wave():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(RingError):
        ring.sustained(t, np.zeros_like(t))
    with pytest.raises(RingError):
        ring.sustained(t[:-1], np.sin(2 * np.pi * 4e9 * t))


def test_point_figures_reject_a_band_that_dies_out():
    t, waves = sine_waves(stop=3e-9)
    decay = np.exp(-t * np.log(3) / 2.6e-9)
    for k in range(4):
        waves[f"p{k}"] = 0.5 + (waves[f"p{k}"] - 0.5) * decay
        waves[f"n{k}"] = 0.5 + (waves[f"n{k}"] - 0.5) * decay
    with pytest.raises(RingError, match="dies out"):
        ring.point_figures(t, waves)


def test_table_points_name_the_band_that_dies_out(monkeypatch):
    t, steady = sine_waves(stop=3e-9)
    dying = dict(steady)
    decay = np.exp(-t * np.log(3) / 2.6e-9)
    for k in range(4):
        for side in "pn":
            dying[f"{side}{k}"] = 0.5 + (steady[f"{side}{k}"] - 0.5) * decay
    columns = [ring._node(save) for save in ring.TABLE_SAVES]

    def waves(_folder, _corner, points, _saves, **_kwargs):
        sets = {29: dying}
        return [(t, np.column_stack([sets.get(band, steady)[name] for name in columns]),
                 ring.TRIES[0]) for band, _cen, _vctrl in points]

    monkeypatch.setattr(ring, "_point_waves", waves)
    found = ring._run_points("unused", None, [(20, 16, 0.35)])
    assert found[0]["freq"] == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(RingError, match="band 29, code 16, vctrl 0.35: the ring dies out"):
        ring._run_points("unused", None, [(20, 16, 0.35), (29, 16, 0.35)])


def test_point_figures_need_every_phase():
    t, waves = sine_waves()
    waves.pop("c135n")
    with pytest.raises(RingError, match="c135n"):
        ring.point_figures(t, waves)


def swing_points(first, second):
    return [{"band": 3, "cen": 16, "vctrl": 0.35,
             "swing": {"c0": 0.56, "c45": 0.56, "c90": first, "c135": 0.56, "s0": 0.53}},
            {"band": 15, "cen": 16, "vctrl": 0.35,
             "swing": {"c0": 0.55, "c45": 0.55, "c90": 0.55, "c135": 0.55, "s0": second}}]


def test_weakest_phase_in_either_order():
    points = swing_points(0.50, 0.52)
    assert ring.weakest_phase(points) == (0.50, "c90", (3, 16, 0.35))
    assert ring.weakest_phase(points[::-1]) == (0.50, "c90", (3, 16, 0.35))
    points = swing_points(0.54, 0.51)
    assert ring.weakest_phase(points) == (0.51, "s0", (15, 16, 0.35))
    assert ring.weakest_phase(points[::-1]) == (0.51, "s0", (15, 16, 0.35))


def test_weakest_phase_raises_on_garbled_points():
    points = swing_points(0.50, 0.52)
    points[1]["swing"].pop("s0")
    with pytest.raises(RingError):
        ring.weakest_phase(points)
    points = swing_points(float("nan"), 0.52)
    with pytest.raises(RingError):
        ring.weakest_phase(points)
    with pytest.raises(RingError):
        ring.weakest_phase([])


def test_summary_names_weakest_phase():
    tab = make_table(first=3.0e9, step=0.05, sweep_band=6)
    tab["phase_points"] = swing_points(0.54, 0.51)
    found = ring.summary(tab)
    assert found["phase_swing_min_vppd"] == pytest.approx(0.51)
    assert (found["phase_swing_phase"], found["phase_swing_band"]) == ("s0", 15)
    tab.pop("phase_points")
    with pytest.raises(RingError, match="phase"):
        ring.summary(tab)


def test_stage_drive_from_table():
    tab = make_table()
    drive = {key: 1.0 for key in ring.DRIVE_KEYS}
    drive.update(amplitude_v=0.07, source_ohms=1200.0, frequency_hz=4.05e9)
    tab["drive"] = drive
    assert ring.stage_drive(tab)["amplitude_v"] == 0.07
    tab["drive"] = {k: v for k, v in drive.items() if k != "s0_low_v"}
    with pytest.raises(RingError, match="s0_low_v"):
        ring.stage_drive(tab)
    tab["drive"] = dict(drive, amplitude_v=float("nan"))
    with pytest.raises(RingError):
        ring.stage_drive(tab)
    tab.pop("drive")
    with pytest.raises(RingError):
        ring.stage_drive(tab)


def test_load_ohms_reads_cell(tmp_path):
    cell = tmp_path / "ring_cell.sp"
    cell.write_text(".subckt ring_cell outp outn vdd\nR1 vdd outp {1000*res_scale}  ; load\n.ends\n")
    assert ring.load_ohms(1.2, cell) == pytest.approx(1200.0)
    assert ring.load_ohms(0.8) == pytest.approx(800.0)
    cell.write_text(".subckt ring_cell outp outn vdd\nR1 vdd outp 1k\n.ends\n")
    with pytest.raises(RingError):
        ring.load_ohms(1.0, cell)


def test_node_names_of_saves():
    assert ring._node("v(xring.p2)") == "p2"
    assert ring._node("v(c90n)") == "c90n"
    with pytest.raises(RingError):
        ring._node("i(vdd)")


# SLEW AND PHASE DELAYS

def test_crossing_slew_of_sine_and_its_inverse():
    t = np.arange(0, 2e-9, 0.5e-12)
    y = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    expected = 0.2 * 2 * np.pi * 4e9
    assert ring.crossing_slew(t, y) == pytest.approx(expected, rel=2e-3)
    assert ring.crossing_slew(t, -y) == pytest.approx(expected, rel=2e-3)
    assert ring.crossing_slew(t, 2 * y) == pytest.approx(2 * expected, rel=2e-3)


def test_crossing_slew_raises_on_flat_or_garbled_wave():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(RingError):
        ring.crossing_slew(t, 0.1 + 0 * t)
    with pytest.raises(RingError):
        ring.crossing_slew(t, np.full_like(t, np.nan))


def test_edge_delay_picks_direction_of_each_wave():
    t = np.arange(0, 3e-9, 0.25e-12)
    c90 = np.sin(2 * np.pi * 4e9 * t - np.pi / 2)     # rises at 62.5 ps, falls at 187.5 ps
    s0 = np.sin(2 * np.pi * 4e9 * (t - 10e-12))        # rises at 10 ps, falls at 135 ps
    assert ring.edge_delay(t, c90, s0, False, True) == pytest.approx(72.5e-12, abs=0.1e-12)
    assert ring.edge_delay(t, c90, s0, True, False) == pytest.approx(72.5e-12, abs=0.1e-12)
    # the swapped direction finds the edges half a period away
    assert ring.edge_delay(t, c90, s0, True, True) == pytest.approx(197.5e-12, abs=0.1e-12)
    with pytest.raises(RingError):
        ring.edge_delay(t, c90, 0.1 + 0 * t, True, True)


def test_point_figures_give_skew_and_slew():
    t, waves = sine_waves()
    found = ring.point_figures(t, waves)
    # c90 is stage 2 of the sine set, a quarter period after s0
    assert found["c90_to_s0_rise_s"] == pytest.approx(62.5e-12, abs=0.2e-12)
    assert found["c90_to_s0_fall_s"] == pytest.approx(62.5e-12, abs=0.2e-12)
    assert found["stage_slew_v_per_s"] == pytest.approx(2 * 0.06 * 2 * np.pi * 4e9, rel=5e-3)


# PHASE NOISE

def test_integrated_noise_of_white_and_single_pole_density():
    freq = np.logspace(5, 11, 121)
    white = np.full_like(freq, 1e-9)
    assert ring.integrated_noise(freq, white, (1e8, 1e10)) == pytest.approx(
        1e-9 * np.sqrt(1e10 - 1e8), rel=1e-6)
    pole = 2e9
    density = 4e-9 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 4e-9 * np.sqrt(pole * (np.arctan(1e11 / pole) - np.arctan(1e8 / pole)))
    assert ring.integrated_noise(freq, density, (1e8, 1e11)) == pytest.approx(expected, rel=1e-3)
    assert ring.integrated_noise(freq, 2 * density, (1e8, 1e11)) == pytest.approx(
        2 * expected, rel=1e-3)


@pytest.mark.parametrize("breaker", [
    lambda f, d: (f, d[:-1]),
    lambda f, d: (f[::-1], d),
    lambda f, d: (f, np.where(f > 1e9, np.nan, d)),
    lambda f, d: (f, -d),
    lambda f, d: (f[f < 1e9], d[f < 1e9]),
])
def test_integrated_noise_raises_on_garbled_spectrum(breaker):
    freq = np.logspace(5, 11, 61)
    with pytest.raises(RingError):
        ring.integrated_noise(*breaker(freq, np.full_like(freq, 1e-9)), (1e8, 1e10))


def test_ring_jitter_known_figures():
    found = ring.ring_jitter(1e-3, 5e9, 4e9)
    stage = 1e-3 / 5e9
    assert found["stage_jitter_s"] == pytest.approx(stage)
    assert found["period_jitter_s"] == pytest.approx(np.sqrt(8) * stage)
    kappa = np.sqrt(8) * stage * np.sqrt(4e9)
    assert found["kappa_s_per_sqrt_s"] == pytest.approx(kappa)
    assert found["l_1mhz_dbc_hz"] == pytest.approx(10 * np.log10(16e18 * kappa ** 2 / 1e12))
    # twice the noise or half the slew is 6 dB worse
    assert ring.ring_jitter(2e-3, 5e9, 4e9)["l_1mhz_dbc_hz"] == pytest.approx(
        found["l_1mhz_dbc_hz"] + 20 * np.log10(2))
    assert ring.ring_jitter(1e-3, 2.5e9, 4e9)["kappa_s_per_sqrt_s"] == pytest.approx(2 * kappa)


def test_ring_jitter_raises_on_bad_input():
    for args in ((1e-3, 0.0, 4e9), (-1e-3, 5e9, 4e9), (1e-3, 5e9, float("nan"))):
        with pytest.raises(RingError):
            ring.ring_jitter(*args)


# SLICE FIXTURE AND CHECK

SLICE_TEXT = """.subckt kokringcdr_rx padp padn ibias vctrl vdd vss
xbias ibias vbn vbgm vdd vss bias
* RING
xring vctrl b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 vbn c0p c0n c45p c45n c90p c90n c135p c135n
+ s0p s0n vdd vss ring
xfilter vctrl hold vdd vss loop_filter
xdeser de do ck dout3 dout2 dout1 dout0 clk2g vdd vss deser_1to4
.ends
"""


def test_slice_lines_drop_and_ground():
    lines = ring.slice_lines(SLICE_TEXT)
    assert [line.split()[0] for line in lines] == ["xbias", "xring"]
    assert lines[1].endswith("s0p s0n vdd 0 ring")
    assert "vss" not in " ".join(lines)


def test_slice_lines_raise_without_ring_or_dropped_instance():
    with pytest.raises(RingError, match="xring"):
        ring.slice_lines(SLICE_TEXT.replace("xring", "xother"))
    with pytest.raises(RingError, match="xdeser"):
        ring.slice_lines(SLICE_TEXT.replace("xdeser", "xdes"))
    with pytest.raises(RingError):
        ring.slice_lines("* nothing")


def test_fixture_keeps_ring_and_samplers_and_stands_in_for_the_detector():
    text = ring._fixture()
    assert "xring vctrl" in text and "xevenm ctp ctn" in text and "xcmosclk s0p s0n" in text
    assert "xdet_c90sum c90p c90n" in text and "xdet_epda c0p c0n" in text
    assert "Cck ck 0 1.7e-15" in text
    for name in ("xdet ", "xsum ", "xdac ", "xdeser", "xfilter", "xcmoseven"):
        assert name not in text
    assert "method=gear" in text


def test_slice_fixture_is_the_slice_without_deserialiser_and_filter():
    text = ring._slice_fixture()
    assert "xring vctrl" in text and "xdet dsp dsn" in text and "xevenm ctp ctn" in text
    assert "xdeser" not in text and "xfilter" not in text
    assert "method=gear" in text


def test_sweep_deck_starts_each_point_on_its_balanced_common_mode():
    corner = type("Corner", (), {"vdd": 0.7})()
    deck = ring._sweep_deck(corner, [(6, 16, 0.35), (7, 9, 0.3)])
    lines = deck.splitlines()
    ops = [k for k, line in enumerate(lines) if line == "op"]
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    sets = [k for k, line in enumerate(lines) if line == "alterparam ic_cm = $&ring_cm"]
    assert len(ops) == len(trans) == len(sets) == 2
    assert all(o < s < t for o, s, t in zip(ops, sets, trans))
    assert trans[0] < ops[1]
    assert "v(xring.p0)={ic_cm+ic_p0}" in deck and "v(xring.n3)={ic_cm+ic_n3}" in deck
    swings = ring._params(0.7, 6, 16, 0.35)
    assert swings["ic_p0"] == pytest.approx(-swings["ic_n0"]) and swings["ic_p0"] > 0


def test_kept_lines_keep_named_instances_in_order():
    lines = ring.kept_lines(SLICE_TEXT, keep=("xring", "xbias"))
    assert [line.split()[0] for line in lines] == ["xbias", "xring"]
    assert lines[1].endswith("vdd 0 ring")
    with pytest.raises(RingError, match="xsum"):
        ring.kept_lines(SLICE_TEXT, keep=("xring", "xsum"))


DETECTOR_TEXT = """.subckt detector dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn vbn vbgm vdd vss ratio=0.3 pdrdeg=1100
* EPD
xepda c0p c0n dp dn epap epan vbgm vdd vss det_latch ratio=1.5
xepdm epbp epbn epap epan dp dn polp poln vbn vdd vss det_mux drop=540
xc90buf c90p c90n pc90p pc90n vbn vdd vss det_buf rload=600 cload=44f  $ delay stage
xpdbuf dp dn pdckp pdckn vbn vdd vss det_buf drop=520
xpda pc90p pc90n pdckp pdckn pdap pdan vbgm vdd vss det_latch ratio={ratio} rdeg={pdrdeg}
xqqbuf qqp qqn qap qan vbn vdd vss det_buf drop=300
xfdm pdp pdn qdn qdp fmp fmn vbgm vdd vss det_latch ratio=1.5
.ends detector
"""


def test_detector_load_keeps_what_the_ring_and_data_drive():
    lines = ring.detector_load_lines(DETECTOR_TEXT)
    assert lines == [
        "xdet_epda c0p c0n dsp dsn xdet_epap xdet_epan vbgm vdd 0 det_latch ratio=1.5",
        "xdet_c90buf c90p c90n xdet_pc90p xdet_pc90n vbn vdd 0 det_buf rload=600 cload=44f",
        "xdet_pdbuf dsp dsn xdet_pdckp xdet_pdckn vbn vdd 0 det_buf drop=520",
        "xdet_pda xdet_pc90p xdet_pc90n xdet_pdckp xdet_pdckn xdet_pdap xdet_pdan vbgm vdd 0 "
        "det_latch ratio=0.3 rdeg=1100"]


def test_detector_load_of_the_design_holds_every_phase():
    lines = ring.detector_load_lines((ring.sim.ROOT / ring.DETECTOR).read_text())
    driven = {word for line in lines for word in line.split()[1:3]}
    assert {"c0p", "c45p", "c90p", "c135p", "dsp"} <= driven
    assert not any("fd" in line.split()[0] for line in lines)


def test_fixture_holds_every_cell_of_the_detector_load():
    lines = ring.detector_load_lines((ring.sim.ROOT / ring.DETECTOR).read_text())
    cells = {[word for word in line.split() if "=" not in word][-1] for line in lines}
    assert cells <= set(ring.CELLS)


def test_detector_load_without_its_subcircuit_or_latches_fails():
    with pytest.raises(RingError):
        ring.detector_load_lines(DETECTOR_TEXT.replace("detector dp", "other dp"))
    with pytest.raises(RingError):
        ring.detector_load_lines(DETECTOR_TEXT.replace(".ends detector", ""))
    with pytest.raises(RingError):
        ring.detector_load_lines("\n".join(line for line in DETECTOR_TEXT.splitlines()
                                          if "det_latch" not in line))


def figures(freq=4.0e9, rise=66e-12, fall=70e-12, swing=0.6):
    return {"freq": freq, "c90_to_s0_rise_s": rise, "c90_to_s0_fall_s": fall,
            "swing": {phase: swing for phase in ring.PHASES}}


def test_fixture_agreement_within_and_outside_limits():
    whole = figures()
    close = figures(freq=4.0e9 * (1 + 1e-4), rise=66.2e-12, fall=69.9e-12, swing=0.605)
    found = ring.fixture_agreement(close, whole)
    assert found["freq_pct"] == pytest.approx(0.01)
    assert found["c90_to_s0_rise_s"] == pytest.approx(0.2e-12)
    assert found["c90_to_s0_fall_s"] == pytest.approx(-0.1e-12)
    assert found["swing_v"] == pytest.approx(0.005) and found["within"]
    assert not ring.fixture_agreement(figures(freq=4.0e9 * 1.0003), whole)["within"]
    assert not ring.fixture_agreement(figures(fall=70.4e-12), whole)["within"]
    assert not ring.fixture_agreement(figures(swing=0.589), whole)["within"]
    assert ring.fixture_agreement(whole, close)["freq_pct"] < 0


def test_fixture_agreement_takes_the_largest_swing_gap_in_either_order():
    whole = figures()
    lumped = figures()
    lumped["swing"].update(c45=0.604, s0=0.592)
    found = ring.fixture_agreement(lumped, whole)
    assert found["swing_phase"] == "s0" and found["swing_v"] == pytest.approx(-0.008)
    lumped["swing"].update(c45=0.591, s0=0.604)
    found = ring.fixture_agreement(lumped, whole)
    assert found["swing_phase"] == "c45" and found["swing_v"] == pytest.approx(-0.009)


def test_fixture_agreement_raises_on_garbled_figures():
    whole = figures()
    with pytest.raises(RingError):
        ring.fixture_agreement({"freq": 4e9}, whole)
    with pytest.raises(RingError):
        ring.fixture_agreement(figures(freq=float("nan")), whole)
    with pytest.raises(RingError):
        ring.fixture_agreement(figures(), figures(freq=0.0))


def test_start_lag_of_a_delayed_cosine():
    t = np.arange(0, 1.5e-9, 0.25e-12)
    for lag in (3e-12, -11e-12, 0.0):
        y = np.cos(2 * np.pi * 4.15e9 * (t - lag))
        assert ring.start_lag(t, y, 4.15e9) == pytest.approx(lag, abs=0.05e-12)
    late = np.cos(2 * np.pi * 4e9 * (t - 200e-12))
    assert ring.start_lag(t, late, 4e9) == pytest.approx(-50e-12, abs=0.05e-12)
    with pytest.raises(RingError):
        ring.start_lag(t, np.cos(2 * np.pi * 4e9 * t), 0.0)
    with pytest.raises(RingError):
        ring.start_lag(t, np.ones_like(t), 4e9)


def test_table_at_scales_along_vctrl():
    tab = make_table(first=3.0e9, step=0.05, sweep_band=6)
    f6 = tab["band_freq"][6]
    assert ring.table_at(tab, 6, 16, 0.35) == pytest.approx(tab["cen_freq"][16])
    assert ring.table_at(tab, 3, 16, 0.4) == pytest.approx(tab["band_freq"][3] * 1.025 / 1.0)
    assert ring.table_at(tab, 6, 24, 0.3) == pytest.approx(tab["cen_freq"][24] * 0.975)
    assert ring.table_at(tab, 6, 16, 0.4) > ring.table_at(tab, 6, 16, 0.3)
    assert f6 > 0
    with pytest.raises(RingError):
        ring.table_at(tab, 3, 24, 0.35)
    with pytest.raises(RingError):
        ring.table_at(tab, 6, 16, 0.6)


# NEAREST BAND

def test_nearest_band_by_bisection_in_ratio():
    freqs = [3.0e9 * 1.05 ** band for band in range(16)]
    band, found = ring.nearest_band(lambda b: freqs[b], f_target=4e9)
    ratios = [abs(math.log(f / 4e9)) for f in freqs]
    assert band == ratios.index(min(ratios))
    assert len(found) <= 6


def test_nearest_band_at_the_ends_and_on_garbled_points():
    freqs = [4.2e9 + 0.1e9 * band for band in range(16)]
    assert ring.nearest_band(lambda b: freqs[b], f_target=4e9)[0] == 0
    assert ring.nearest_band(lambda b: freqs[b], f_target=9e9)[0] == 15
    with pytest.raises(ring.RingError):
        ring.nearest_band(lambda b: float("nan"), f_target=4e9)


def test_nearest_band_walks_from_a_guess_to_the_same_band():
    freqs = [3.0e9 * 1.05 ** band for band in range(16)]
    bisected, _found = ring.nearest_band(lambda b: freqs[b], f_target=4e9)
    for guess in (0, 6, 15):
        band, found = ring.nearest_band(lambda b: freqs[b], f_target=4e9, guess=guess)
        assert band == bisected
    _band, found = ring.nearest_band(lambda b: freqs[b], f_target=4e9, guess=bisected)
    assert len(found) == 2
    high = [4.2e9 + 0.1e9 * band for band in range(16)]
    assert ring.nearest_band(lambda b: high[b], f_target=4e9, guess=6)[0] == 0
    assert ring.nearest_band(lambda b: high[b], f_target=9e9, guess=6)[0] == 15


# TABLE NEAR 4 GHZ

def test_near_table_runs_the_bracketing_bands_and_the_sweeps(monkeypatch, tmp_path):
    freqs = [3.15e9 * 1.04 ** k for k in range(16)]
    figures = {key: 0.1 for key in ring.DRIVE_KEYS}
    bands, swept = [], []

    def point(corner_name, band, cen, vctrl, tag="point"):
        assert (cen, vctrl) == (ring.CEN_MID, ring.VCTRL_MID)
        bands.append(band)
        return {**figures, "freq": freqs[band]}

    def run_points(folder, corner, points, saves=None, **kwargs):
        swept.extend(points)
        return [{"freq": freqs[b] * (1 + (c - 16) * 1e-3) * (1 + (v - 0.35))}
                for b, c, v in points]

    monkeypatch.setattr(ring, "point", point)
    monkeypatch.setattr(ring, "_run_points", run_points)
    monkeypatch.setattr(ring.sim, "run_dir", lambda tag: tmp_path / tag)
    monkeypatch.setattr(ring.sim, "current_corner",
                        lambda name=None: ring.sim.Corner("tt", "tt", 0.7, 25.0))
    table = ring.near_table()
    assert table["bands"] == [6, 7] and sorted(bands) == [6, 7]
    assert table["sweep_band"] == 6
    assert table["band_freq"] == pytest.approx([freqs[6], freqs[7]])
    assert {b for b, _c, _v in swept} == {6}
    assert (6, ring.CEN_MID, ring.VCTRL_MID) not in swept
    assert table["cen_freq"][16] == pytest.approx(freqs[6])
    assert table["cen_freq"][31] == pytest.approx(freqs[6] * 1.015)
    assert table["vctrl_freq"][0.5] == pytest.approx(freqs[6] * 1.15)
    assert table["drive"]["frequency_hz"] == pytest.approx(freqs[6])
    assert ring.gain(table) == pytest.approx(freqs[6], rel=1e-9)


def test_near_table_refuses_a_normal_range_above_the_target(monkeypatch, tmp_path):
    freqs = [4.2e9 * 1.04 ** k for k in range(16)]

    def point(corner_name, band, cen, vctrl, tag="point"):
        return {**{key: 0.1 for key in ring.DRIVE_KEYS}, "freq": freqs[band]}

    monkeypatch.setattr(ring, "point", point)
    monkeypatch.setattr(ring, "_run_points", lambda *args, **kwargs: [])
    monkeypatch.setattr(ring.sim, "run_dir", lambda tag: tmp_path / tag)
    monkeypatch.setattr(ring.sim, "current_corner",
                        lambda name=None: ring.sim.Corner("tt", "tt", 0.7, 25.0))
    with pytest.raises(RingError, match="low range"):
        ring.near_table()


def test_band_point_outside_the_bands_raises():
    for band in (-1, ring.BANDS):
        with pytest.raises(RingError):
            ring.band_point("tt", band)


# ONE SETTING A SWEEP

def _table_with_settings(monkeypatch, tmp_path, late):
    """ring.table on stub points: band b runs at 3.2 GHz x 1.04^b, the sweep points at the
    settings of late (point -> TRIES index) on their first run, and a point run from a later
    setting reads 0.4% higher, as the tighter settings do at ff_cold."""
    calls = []

    def run_split(folder, corner, points, saves=None, first=0, **kwargs):
        calls.append((Path(folder).name, list(points), first))
        found = []
        for band, cen, vctrl in points:
            index = max(first, late.get((band, cen, vctrl), 0))
            scale = 1.004 if index else 1.0
            found.append({"freq": 3.2e9 * 1.04 ** (band % 16) * (1 + (cen - 16) * 1e-3)
                          * (1 + (vctrl - 0.35)) * scale, "setting": ring.TRIES[index],
                          "swing": {}, **{key: 0.1 for key in ring.DRIVE_KEYS}})
        return found

    monkeypatch.setattr(ring, "_run_split", run_split)
    monkeypatch.setattr(ring.sim, "run_dir", lambda tag: tmp_path / tag)
    monkeypatch.setattr(ring.sim, "current_corner",
                        lambda name=None: ring.sim.Corner("tt", "tt", 0.7, 25.0))
    return ring.table(), calls


def test_table_runs_a_mixed_sweep_again_at_one_setting(monkeypatch, tmp_path):
    tab, calls = _table_with_settings(monkeypatch, tmp_path, {(6, 24, 0.35): 4})
    assert [name for name, _points, _first in calls] == ["bands", "trim", "trim_even"]
    name, points, first = calls[-1]
    assert first == 4 and (6, 16, 0.35) in points and (6, 24, 0.35) in points
    assert len(points) == len(ring.CEN_SWEEP) + len(ring.VCTRL_SWEEP) - 1
    assert tab["cen_freq"][24] / tab["cen_freq"][16] == pytest.approx(1.008, rel=1e-9)


def test_table_keeps_a_sweep_run_at_one_setting(monkeypatch, tmp_path):
    for late in ({}, {(6, c, 0.35): 2 for c in ring.CEN_SWEEP}
                 | {(6, 16, v): 2 for v in ring.VCTRL_SWEEP}):
        tab, calls = _table_with_settings(monkeypatch, tmp_path, late)
        assert [name for name, _points, _first in calls] == ["bands", "trim"]
        assert tab["cen_freq"][24] / tab["cen_freq"][16] == pytest.approx(1.008, rel=1e-9)
