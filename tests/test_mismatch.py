import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import mismatch, sim  # noqa: E402
import mismatch as bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def cell(name):
    return (ROOT / "spice" / f"{name}.sp").read_text()


def detector_text():
    return "\n".join(cell(name) for name in ("det_latch", "pd_latch", "det_buf", "phase_sum", "det_mux")) + "\n" + \
        (ROOT / "spice" / "detector.sp").read_text()


# DRAWS

def test_seeds_are_fixed_and_differ_by_name():
    assert mismatch.seed_of("sampler/die00/evenm") == mismatch.seed_of("sampler/die00/evenm")
    assert mismatch.seed_of("sampler/die00/evenm") != mismatch.seed_of("sampler/die01/evenm")


def test_sampler_fins_are_nfin_times_nf():
    fins = dict(mismatch.devices(cell("samp_latch"), "samp_latch"))
    assert fins == {"Ntail": 24, "Ncks": 72, "Nckh": 72, "Ndp": 96, "Ndn": 96,
                    "Nrp": 88, "Nrn": 88}


def test_detector_fins_follow_the_instance_ratio():
    text = cell("det_latch")
    pd = dict(mismatch.devices(text, "det_latch", {"ratio": 0.3, "ntail": 4}))
    regen = dict(mismatch.devices(text, "det_latch", {"ratio": 1.5}))
    assert pd["Nrp"] == 18 and regen["Nrp"] == 90
    assert pd["Ntail"] == 16 and regen["Ntail"] == 28
    assert pd["Nsp"] == regen["Nsp"] == 60


def test_pd_latch_keeps_the_width_ratio():
    text = cell("pd_latch")
    fins = dict(mismatch.devices(text, "pd_latch", {"ratio": 0.3}))
    assert fins["Nsp"] == fins["Nsn"] == 180
    assert fins["Nrp"] == fins["Nrn"] == 54
    assert fins["Nrp"] / fins["Nsp"] == pytest.approx(0.3)
    assert fins["Nckn"] == fins["Nckm"] == 32
    assert dict(mismatch.devices(text, "pd_latch", {"ratio": 0.2}))["Nrp"] == 36


def test_pd_copies_draw_the_pd_latch():
    corner = sim.current_corner("tt")
    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    cells, lines, records = mismatch.detector_copies(corner, drive, detector_text(), "pd", 2)
    assert len(cells) == len(records) == 4
    assert all(text.startswith(".subckt pd_latch_pd") for text in cells)
    assert all("delvtrand=" in text for text in cells)
    latches = [line for line in lines if line.startswith("xpd")]
    assert len(latches) == 4 and all(" vbn vdd 0 pd_latch_pd" in line for line in latches)


def test_pd_servo_starts_every_integrator_at_zero():
    corner = sim.current_corner("tt")
    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    _cells, _lines, records = mismatch.detector_copies(corner, drive, detector_text(), "pd", 2)
    lines, saves = mismatch.pd_servo(records, {"a": 1e-9, "b": 1.125e-9})
    pinned = [line for line in lines if line.startswith(".ic ")]
    assert len(pinned) == len(records) == 4
    for record in records:
        tag = record["tag"]
        assert f".ic v(x{tag})=0 v(a{tag})=0" in pinned
        assert f"v(x{tag})" in saves and f"v(a{tag})" in saves


def test_pd_copies_refuse_an_unlike_pair():
    corner = sim.current_corner("tt")
    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    text = detector_text()
    line = next(line for line in text.splitlines() if line.startswith("xpdb "))
    text = text.replace(line, line.replace("pd_latch", "det_latch"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.detector_copies(corner, drive, text, "pd", 2)


def test_garbled_size_fails():
    text = ".subckt bad a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4 nf={nope*2}\n.ends\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(text, "bad")


def test_draw_sigma_scales_with_the_root_of_the_fins():
    devices = [("Nsmall", 4.0), ("Nlarge", 64.0)]
    shifts = [mismatch.draw(f"test/{n}", devices) for n in range(3000)]
    for device, fins in devices:
        sigma = np.std([s[device] for s in shifts])
        assert sigma == pytest.approx(0.015 / math.sqrt(fins), rel=0.05)


def test_drawn_cell_sets_every_device_and_keeps_comments():
    text = cell("samp_latch")
    shifts = {name: 1e-3 * (k + 1) for k, (name, _fins)
              in enumerate(mismatch.devices(text, "samp_latch"))}
    drawn = mismatch.drawn_cell(text, "samp_latch", "samp_latch_t", shifts)
    assert drawn.startswith(".subckt samp_latch_t dp dn")
    assert drawn.rstrip().endswith(".ends samp_latch_t")
    for name, value in shifts.items():
        line = next(l for l in drawn.splitlines() if l.startswith(name + " "))
        code = line.split(";")[0]
        assert f"delvtrand={value:.6e}" in code
    assert "; 24 fins on vbn" in drawn


def test_drawn_cell_fails_on_a_missing_device():
    with pytest.raises(mismatch.MismatchError):
        mismatch.drawn_cell(cell("samp_latch"), "samp_latch", "x", {"Nmissing": 1e-3})


# STATISTICS

def test_statistics_known_values():
    stats = mismatch.statistics([1e-3, 2e-3, 3e-3, 4e-3])
    assert stats["mean"] == pytest.approx(2.5e-3)
    assert stats["sigma"] == pytest.approx(1.2910e-3, rel=1e-4)
    assert stats["three_sigma"] == pytest.approx(2.5e-3 + 3 * 1.2910e-3, rel=1e-4)
    assert stats["worst"] == pytest.approx(4e-3)


def test_statistics_take_the_mean_magnitude_for_either_sign():
    up = mismatch.statistics([1e-3, 2e-3, 3e-3])
    down = mismatch.statistics([-1e-3, -2e-3, -3e-3])
    assert up["three_sigma"] == pytest.approx(down["three_sigma"])
    assert down["worst"] == pytest.approx(3e-3)


@pytest.mark.parametrize("values", [[1e-3], [1e-3, float("nan")], []])
def test_statistics_fail_on_missing_draws(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.statistics(values)


# SERVO READING

def sar(threshold):
    """Trace of the successive approximation on a latch with a fixed threshold."""
    x, trace = 0.0, [0.0]
    for step in mismatch.binary_steps():
        x += -step if x > threshold else step
        trace.append(x)
    return trace


def test_binary_offset_is_the_midpoint_of_the_two_thresholds():
    offset, hysteresis, inside = mismatch.binary_offset(sar(-5e-3), sar(-3e-3))
    assert inside
    assert offset == pytest.approx(-4e-3, abs=0.15e-3)
    assert hysteresis == pytest.approx(1e-3, abs=0.15e-3)


def test_binary_offset_keeps_the_hysteresis_sign():
    _offset, hysteresis, _inside = mismatch.binary_offset(sar(2e-3), sar(-2e-3))
    assert hysteresis == pytest.approx(-2e-3, abs=0.15e-3)


def test_binary_offset_flags_a_servo_pinned_at_its_reach():
    offset, _hysteresis, inside = mismatch.binary_offset(sar(-40e-3), sar(-3e-3))
    assert not inside and offset < -15e-3


def test_binary_offset_fails_on_a_wrong_first_step():
    trace = [v / 4 for v in sar(-3e-3)]
    with pytest.raises(mismatch.MismatchError):
        mismatch.binary_offset(trace, sar(-3e-3))


def test_binary_offset_fails_on_a_short_trace():
    with pytest.raises(mismatch.MismatchError):
        mismatch.binary_offset(sar(-3e-3)[:-1], sar(-3e-3))


def bisect(transfer):
    """Inputs and readings of the deck's bisection on a transfer from input (V) to mean
    held output (V)."""
    x, inputs, readings = 0.0, [], []
    steps = mismatch.pd_steps()
    for k in range(mismatch.PD_STEPS + 1):
        inputs.append(x)
        readings.append(transfer(x))
        if k < mismatch.PD_STEPS:
            x -= steps[k] * math.tanh(readings[-1] / mismatch.PD_SIGN_V)
    return inputs, readings


def test_pd_resolution_and_reach():
    assert mismatch.PD_RESOLUTION == pytest.approx(0.25e-3)
    assert sum(mismatch.pd_steps()) > 0.25


@pytest.mark.parametrize("zero", [97.3e-3, -143.1e-3, 0.1e-3, -0.3e-3, 21.7e-3, 250e-3])
def test_pd_balance_finds_a_clipped_zero_within_the_resolution(zero):
    # slope 1.37 and clipping at 80 mV, as the PD latch's held transfer
    transfer = lambda x: 0.08 * math.tanh(1.37 * (x - zero) / 0.08)
    found, bracket = mismatch.pd_balance(*bisect(transfer))
    assert abs(found - zero) <= mismatch.PD_RESOLUTION / 2
    assert bracket <= mismatch.PD_RESOLUTION * 1.001


def test_pd_balance_finds_a_slow_transfer_the_servo_did_not_settle_on():
    # At a slope of 1.37 the old servo's gain of 1/9 shrank its error by 0.85 a cycle,
    # and after 24 cycles 97 mV out it was still 2 mV away.
    zero = 97.3e-3
    error = zero
    for _cycle in range(24):
        error *= 1 - 1.37 / 9
    assert abs(error) > 1e-3
    for slope in (1.37, 0.02):
        found, _bracket = mismatch.pd_balance(*bisect(lambda x: slope * (x - zero)))
        assert found == pytest.approx(zero, abs=mismatch.PD_RESOLUTION / 2)


def test_pd_balance_takes_a_start_that_crept_under_half_the_resolution():
    inputs, readings = bisect(lambda x: 2.0 * (x - 12.34e-3))
    crept = [value + 0.036e-3 for value in inputs]
    found, _bracket = mismatch.pd_balance(crept, readings)
    assert found == pytest.approx(12.34e-3 + 0.036e-3, abs=mismatch.PD_RESOLUTION / 2)
    with pytest.raises(mismatch.MismatchError, match="starts"):
        mismatch.pd_balance([value + 0.2e-3 for value in inputs], readings)


def test_pd_balance_interpolates_between_the_bracket_ends():
    found, _bracket = mismatch.pd_balance(*bisect(lambda x: 2.0 * (x - 12.34e-3)))
    assert found == pytest.approx(12.34e-3, abs=1e-6)


@pytest.mark.parametrize("transfer", [lambda x: 0.5 * (x - 0.3), lambda x: 0.5 * (x + 0.3),
                                      lambda x: 0.05])
def test_pd_balance_fails_without_a_zero_in_reach(transfer):
    with pytest.raises(mismatch.MismatchError, match="no balance point"):
        mismatch.pd_balance(*bisect(transfer))


def test_pd_balance_fails_on_a_falling_transfer():
    # the deck's rule runs away from the zero of a falling transfer
    with pytest.raises(mismatch.MismatchError, match="no balance point"):
        mismatch.pd_balance(*bisect(lambda x: -1.37 * (x - 20e-3)))
    # readings of the wrong sign for the steps that were taken
    inputs, readings = bisect(lambda x: 1.37 * (x - 20e-3))
    with pytest.raises(mismatch.MismatchError, match="step"):
        mismatch.pd_balance(inputs, [-value for value in readings])


def test_pd_balance_fails_on_garbled_readings():
    inputs, readings = bisect(lambda x: 1.37 * (x - 20e-3))
    with pytest.raises(mismatch.MismatchError):
        mismatch.pd_balance(inputs[:-1], readings[:-1])
    with pytest.raises(mismatch.MismatchError):
        mismatch.pd_balance(inputs, readings[:-1] + [float("nan")])
    with pytest.raises(mismatch.MismatchError, match="step"):
        mismatch.pd_balance([2 * value for value in inputs], readings)
    with pytest.raises(mismatch.MismatchError, match="starts"):
        mismatch.pd_balance([value + 5e-3 for value in inputs], readings)
    with pytest.raises(mismatch.MismatchError):
        mismatch.pd_balance([], [])


def sine_trace(amplitude=0.2, frequency=4e9, cycles=6, points=6000, harmonic=0.0):
    time = np.linspace(0, cycles / frequency, points)
    phase = 2 * np.pi * frequency * time
    return time, amplitude * (np.sin(phase) + harmonic * np.sin(2 * phase))


def test_crossing_slope_of_a_known_sine():
    time, signal = sine_trace()
    slope = mismatch.crossing_slope(time, signal, after=0.5e-9)
    assert slope["slope"] == pytest.approx(2 * np.pi * 4e9 * 0.2, rel=2e-3)
    assert slope["rising"] == pytest.approx(slope["falling"], rel=2e-3)


def test_crossing_slope_takes_the_smaller_side_in_either_order():
    # a second harmonic steepens one direction of crossing and flattens the other
    time, signal = sine_trace(harmonic=0.2)
    up = mismatch.crossing_slope(time, signal)
    down = mismatch.crossing_slope(time, -signal)
    base = 2 * np.pi * 4e9 * 0.2
    assert up["rising"] == pytest.approx(1.4 * base, rel=5e-3)
    assert up["falling"] == pytest.approx(0.6 * base, rel=5e-3)
    assert down["rising"] == pytest.approx(up["falling"], rel=1e-6)
    assert up["slope"] == pytest.approx(down["slope"]) == pytest.approx(0.6 * base, rel=5e-3)


def test_crossing_slope_fails_on_a_missing_or_garbled_trace():
    time, signal = sine_trace()
    with pytest.raises(mismatch.MismatchError):
        mismatch.crossing_slope(time, np.full_like(time, 0.1))
    with pytest.raises(mismatch.MismatchError):
        mismatch.crossing_slope(time[:100], signal[:100])
    broken = signal.copy()
    broken[50] = np.nan
    with pytest.raises(mismatch.MismatchError):
        mismatch.crossing_slope(time, broken)
    with pytest.raises(mismatch.MismatchError):
        mismatch.crossing_slope(time[::-1], signal)


def test_level_shift_of_a_known_sine():
    time, signal = sine_trace(points=20000)
    omega = 2 * np.pi * 4e9
    shift = mismatch.level_shift(time, signal, 0.1, after=0.3e-9)
    assert shift == pytest.approx(np.arcsin(0.5) / omega, rel=1e-3)
    assert mismatch.level_shift(time, signal, -0.1) == pytest.approx(shift, rel=1e-6)


def staircase(time, half=125e-12):
    """Each half period crosses zero 40 ps in, at 20 mV/ps from -30 mV to +200 mV, and
    before that climbs a plateau at 1 mV/ps. The halves alternate in sign."""
    edge = time % half - 40e-12
    rising = np.where(edge < -1.5e-12, -0.03 + (edge + 1.5e-12) * 1e9,
                      np.minimum(20e9 * edge, 0.2))
    return np.where((time // half) % 2 == 0, rising, -rising)


def test_level_shift_reads_along_a_staircase_in_either_order():
    time = np.linspace(0, 1.5e-9, 30001)
    signal = staircase(time)
    small = mismatch.level_shift(time, signal, 0.02)
    # +20 mV is 1 ps after the zero, -20 mV 1 ps before it
    assert small == pytest.approx(1e-12, rel=0.02)
    # -40 mV lies 10 ps down the plateau's slope, 11.5 ps before the zero
    large = mismatch.level_shift(time, signal, 0.04)
    assert large == pytest.approx(11.5e-12, rel=0.02)
    assert mismatch.level_shift(time, -signal, 0.04) == pytest.approx(large, rel=1e-6)
    # the +-2 ps difference reaches 0.5 ps into the plateau: (40 + 30.5) mV over 4 ps
    assert mismatch.crossing_slope(time, signal)["slope"] == pytest.approx(17.625e9, rel=0.01)


def test_level_shift_fails_on_an_unreached_level_or_garbled_trace():
    time, signal = sine_trace()
    with pytest.raises(mismatch.MismatchError):
        mismatch.level_shift(time, signal, 0.25)
    broken = signal.copy()
    broken[7] = np.inf
    with pytest.raises(mismatch.MismatchError):
        mismatch.level_shift(time, broken, 0.05)
    with pytest.raises(mismatch.MismatchError):
        mismatch.level_shift(time[:3], signal[:3], 0.05)


# DETECTOR NETLIST

def test_pd_phase_drivers_and_cells_come_from_the_detector():
    text = detector_text()
    assert sorted(mismatch.phase_drivers(text, "pd")) == \
        ["xc0sum", "xc135sum", "xc45sum", "xc90sum"]
    assert mismatch.phase_drivers(text, "regen") == []
    assert "pd_latch" in mismatch.detector_cells("pd", text)


def test_detector_copies_follow_a_renamed_latch_cell():
    text = detector_text()
    moved = text.replace("vbn vdd vss pd_latch ratio={ratio}", "vbgm vdd vss pd_moved ratio={ratio}")
    moved += "\n" + cell("pd_latch").replace("pd_latch", "pd_moved")
    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    corner = sim.Corner("tt", "tt", 0.7, 25.0)
    cells, lines, records = mismatch.detector_copies(corner, drive, moved, "pd", 2)
    latches = [line for line in lines if line.startswith("xpd")]
    assert len(latches) == 4 and all(" vbgm vdd 0 pd_moved_pd" in line for line in latches)
    assert cells[0].startswith(".subckt pd_moved_pda0 ")
    assert [r["draw"] for r in records] == ["pd/die00/a", "pd/die00/b", "pd/die01/a",
                                            "pd/die01/b"]
    _cells, _lines, later = mismatch.detector_copies(corner, drive, moved, "pd", 1, first=7)
    assert [r["draw"] for r in later] == ["pd/die07/a", "pd/die07/b"]


def square(period=250e-12, delay=20e-12, cycles=6, points=2000):
    time = np.linspace(0, cycles * period, points)
    return time, np.where(((time - delay) % period) < period / 2, 0.3, -0.3)


def test_sampling_instants_fall_into_hold():
    time, drive = square()
    instants = mismatch.sampling_instants(time, drive)
    assert np.diff(instants) == pytest.approx(250e-12, abs=2e-12)
    assert instants[0] == pytest.approx(20e-12 + 125e-12, abs=2e-12)


def test_mid_hold_and_its_sign():
    time, drive = square()
    assert mismatch.mid_hold(time, drive, 0.0) == pytest.approx(20e-12 + 187.5e-12, abs=2e-12)
    assert mismatch.mid_hold(time, -drive, 0.0) == pytest.approx(20e-12 + 62.5e-12, abs=2e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mid_hold(time, np.full_like(time, 0.3), 0.0)


# BENCH FIGURES

def draws(kind, offsets, hysteresis=None):
    return [(f"{kind}/die{k:02d}", v, hysteresis, True) for k, v in enumerate(offsets)]


def test_detector_figure_is_the_worse_kind_in_either_order():
    small, large = [1e-3, -1e-3, 2e-3], [4e-3, -4e-3, 6e-3]
    for pd, regen, worst in ((small, large, "regen"), (large, small, "pd")):
        printed, kind, failed = bench.figures({"sampler": draws("sampler", small, 1e-3),
                                               "pd": draws("pd", pd),
                                               "regen": draws("regen", regen)})
        assert kind == worst and failed == 0
        assert printed["detector_offset_3sigma_mv"] == pytest.approx(
            1e3 * mismatch.statistics(large)["three_sigma"])
        assert printed["sampler_draws"] == 3


def test_bench_fails_on_a_missing_kind_and_counts_unbalanced_draws():
    good = draws("pd", [1e-3, 2e-3])
    with pytest.raises(mismatch.MismatchError):
        bench.figures({"sampler": good, "pd": good})
    stuck = good + [("pd/die01/b", None, None, False)]
    printed, kind, failed = bench.figures({"sampler": good, "pd": stuck, "regen": good})
    assert failed == 1 and printed["pd_unbalanced_draws"] == 1
    assert printed["pd_draws"] == 2
    assert printed["pd_offset_worst_mv"] == pytest.approx(2.0)


def test_pd_phase_offset_is_the_3sigma_offset_over_the_slope():
    pd = [10e-3, -10e-3, 20e-3, 0.0]
    stats = mismatch.statistics(pd)
    slope = {"rising": 25e9, "falling": 20e9, "slope": 20e9}
    printed, _kind, _failed = bench.figures({"sampler": draws("sampler", pd, 1e-3),
                                             "pd": draws("pd", pd),
                                             "regen": draws("regen", pd)}, slope)
    assert printed["pd_latch_phase_offset_3sigma_ps"] == pytest.approx(
        stats["three_sigma"] / 20e9 * 1e12)
    assert printed["pd_latch_phase_offset_3sigma_ui"] == pytest.approx(
        printed["pd_latch_phase_offset_3sigma_ps"] / 125)
    for garbled in ({"slope": 0.0}, {"slope": float("nan")}, {}):
        with pytest.raises(mismatch.MismatchError):
            bench.figures({"sampler": draws("sampler", pd), "pd": draws("pd", pd),
                           "regen": draws("regen", pd)}, garbled)


# PLANTED OFFSETS IN NGSPICE

@pytest.mark.parametrize("kind", ["regen", "pd"])
def test_planted_threshold_shift_gives_its_offset_and_sign(kind, tmp_path, monkeypatch):
    # delvtrand = +8 mV on the dp-side sample device of latch a and on the dn side of
    # latch b, nothing else. In BSIM-CMG a positive delvtrand lowers the threshold (the
    # device conducts more), so latch a favours dp and needs -8 mV to balance, latch b +8.
    # The PD latch's sample pair moves its balance point by the shift itself too.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plant = {"a": "Nsp", "b": "Nsn"}

    def drawer(name, devices):
        side = name.rsplit("/", 1)[-1]
        return {device: (8e-3 if device == plant[side] else 0.0) for device, _f in devices}

    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    results = mismatch.run_kind(kind, sim.current_corner("tt"), drive, draws=2, drawer=drawer)
    offsets = {name.rsplit("/", 1)[-1]: offset for name, offset, _h, _s in results}
    assert offsets["a"] == pytest.approx(-8e-3, abs=0.8e-3)
    assert offsets["b"] == pytest.approx(8e-3, abs=0.8e-3)


def test_driver_ohms_of_the_buffer_cells():
    text = "\n".join((sim.ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in ("det_buf", "phase_sum"))
    assert mismatch.driver_ohms(text, "det_buf", {}) == pytest.approx(1150.0)
    assert mismatch.driver_ohms(text, "det_buf", {"rload": 760}) == pytest.approx(760.0)
    one = mismatch.driver_ohms(text, "phase_sum", {})
    assert mismatch.driver_ohms(text, "phase_sum", {"weight": 4}) == pytest.approx(one / 4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.driver_ohms(text, "det_latch", {})
