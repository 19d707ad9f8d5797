import math
import shutil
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
    return "\n".join(cell(name) for name in mismatch.DETECTOR_CELLS) + "\n" + \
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


def test_pd_offset_settles_or_not():
    settled = [0, -3e-3, -4.5e-3, -5e-3, -5.01e-3, -5.0e-3, -5.02e-3, -5.01e-3]
    offset, ok = mismatch.pd_offset(settled)
    assert offset == pytest.approx(-5.01e-3, abs=0.01e-3) and ok
    _offset, ok = mismatch.pd_offset([0, -1e-3, -2e-3, -3e-3, -4e-3])
    assert not ok
    with pytest.raises(mismatch.MismatchError):
        mismatch.pd_offset([0, 1e-3])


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
        printed, kind = bench.figures({"sampler": draws("sampler", small, 1e-3),
                                       "pd": draws("pd", pd), "regen": draws("regen", regen)})
        assert kind == worst
        assert printed["detector_offset_3sigma_mv"] == pytest.approx(
            1e3 * mismatch.statistics(large)["three_sigma"])
        assert printed["sampler_draws"] == 3


def test_bench_fails_on_a_missing_kind_and_counts_unsettled_draws():
    good = draws("pd", [1e-3, 2e-3])
    with pytest.raises(mismatch.MismatchError):
        bench.figures({"sampler": good, "pd": good})
    stuck = good[:1] + [("pd/die01", 90e-3, None, False)]
    printed, kind = bench.figures({"sampler": good, "pd": stuck, "regen": good})
    assert printed["pd_unsettled_draws"] == 1 and printed["regen_unsettled_draws"] == 0
    assert kind == "pd" and printed["detector_offset_3sigma_mv"] > 90


# PLANTED OFFSETS IN NGSPICE

@pytest.mark.skipif(shutil.which("ngspice") is None or not sim.os.environ.get("PDK_ROOT"),
                    reason="ngspice and the kit are needed")
def test_planted_threshold_shift_gives_its_offset_and_sign(tmp_path, monkeypatch):
    # delvtrand = +8 mV on the dp-side sample device of latch a and on the dn side of
    # latch b, nothing else. In BSIM-CMG a positive delvtrand lowers the threshold (the
    # device conducts more), so latch a favours dp and needs -8 mV to balance, latch b +8.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plant = {"a": "Nsp", "b": "Nsn"}

    def drawer(name, devices):
        side = name.rsplit("/", 1)[-1]
        return {device: (8e-3 if device == plant[side] else 0.0) for device, _f in devices}

    drive = {"amplitude_v": 0.095, "common_v": 0.526, "source_ohms": 1000.0}
    results = mismatch.run_kind("regen", sim.current_corner("tt"), drive, draws=2,
                                drawer=drawer)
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


def test_pd_phase_drivers_are_the_summing_stages():
    text = "\n".join((sim.ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in mismatch.DETECTOR_CELLS)
    text += "\n" + (sim.ROOT / "spice" / "detector.sp").read_text()
    assert sorted(mismatch.detector_drivers(text, ("pc90p", "pc90n"))) == [
        "xc0sum", "xc135sum", "xc45sum", "xc90sum"]
