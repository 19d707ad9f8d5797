#!/usr/bin/env python3
"""Block benches at the crossed corners, where transistors, supply and passives move apart."""

import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import detector, frontend, latch, loop, ring, sampler, sim

OUT = sim.ROOT / "build" / "crossed"
DOC = sim.ROOT / "doc" / "corners.md"
GENERATOR = "scripts/crossed.py (make crossed)"
NOTES_HEADING = "## Why they miss"


def _corner(name, process, vdd, temp, res_scale, cap_scale):
    return sim.Corner(name, process, vdd, temp,
                      {"res_scale": res_scale, "cap_scale": cap_scale, "wire_scale": 1.0})


CROSSINGS = {corner.name: corner for corner in (
    _corner("ss_fast_rc_cold", "ss", 0.665, -10, 0.8, 0.8),
    _corner("ss_fast_rc_hot", "ss", 0.665, 105, 0.8, 0.8),
    _corner("ff_low_vdd_slow_rc_cold", "ff", 0.665, -10, 1.2, 1.2),
    _corner("ff_low_vdd_slow_rc_hot", "ff", 0.665, 105, 1.2, 1.2),
    _corner("tt_high_r_low_c", "tt", 0.700, 25, 1.2, 0.8),
    _corner("tt_low_r_high_c", "tt", 0.700, 25, 0.8, 1.2),
)}

# SHARED NGSPICE SLOTS
# The benches below run in threads, and the ring table and the detector start threads of
# their own, so every ngspice run takes one of two slots here.
SLOTS = sim.slots(2)


def share_slots():
    run = sim.run
    if getattr(run, "slotted", False):
        return

    def slotted(*args, **kwargs):
        with SLOTS:
            return run(*args, **kwargs)

    slotted.slotted = True
    sim.run = slotted


# ROWS

def load_rows(paths=(sim.LIMITS, sim.CONFIG)):
    """[[spec]] rows of the locked limits and the project's configuration by name, each
    with its bounds, unit and the file it stands in (locked or project)."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        source = "locked" if Path(path).name.endswith(".limits.toml") else "project"
        for spec in data.get("spec", []):
            rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                                  "unit": spec.get("unit", ""), "source": source,
                                  "corners": spec.get("corners")}
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}{unit}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        raise ValueError("row has neither min nor max")
    return " and ".join(parts)


def judge(value, row):
    """True when value meets the row's min and max. A value that is not a finite number,
    or a row without bounds, raises."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {value!r} is not a finite number")
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise ValueError("row has neither min nor max")
    for bound in (low, high):
        if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
            raise ValueError(f"row bound {bound!r} is not a number")
    return (low is None or value >= low) and (high is None or value <= high)


def smallest(parts):
    """Smallest margin over blocks given as block -> (margin, device), as (margin, block,
    device). An empty table or a non-finite margin raises."""
    if not parts:
        raise ValueError("no block margins")
    for block, (margin, _device) in parts.items():
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) \
                or not math.isfinite(margin):
            raise ValueError(f"{block}: margin {margin!r} is not a finite number")
    block = min(parts, key=lambda name: parts[name][0])
    margin, device = parts[block]
    return float(margin), block, device


# FIGURES SHOWN, BY BLOCK
# (figure, description, unit, row)
FIGURES = {
    "frontend": [
        ("dc_gain_db", "CTLE DC gain", "dB", None),
        ("boost_db", "CTLE boost at 4 GHz over DC", "dB", None),
        ("peak_ghz", "CTLE peak", "GHz", None),
        ("ctle_cm_v", "CTLE output common mode", "V", None),
        ("vbn_v", "vbn", "V", None),
        ("vbn_diode_ua", "current of a 4-fin diode on vbn", "uA", None),
        ("stack_headroom_mv", "CTLE stack Vds - Vdsat", "mV", "stack_headroom"),
        ("tail_headroom_mv", "CTLE tail Vds - Vdsat", "mV", "tail_headroom"),
    ],
    "ring": [
        ("band_low_ghz", "band 0 at the middle code", "GHz", None),
        ("band_high_ghz", "band 15 at the middle code", "GHz", None),
        ("low_band_low_ghz", "low-range band 0 at the middle code", "GHz", None),
        ("low_band_high_ghz", "low-range band 15 at the middle code", "GHz", None),
        ("bracket_band", "band that brackets 4 GHz, 16 to 31 in the low range", "", None),
        ("band_margin", "spare bands on the nearer side", "", "ring_band_margin"),
        ("reach_ghz", "nearest to 4 GHz at the end band, code and vctrl", "GHz", None),
        ("longer_bands", "bands run again for 3 ns", "", None),
        ("unsettled_bands", "bands without a settled period after 3 ns", "", None),
        ("drive_band_ghz", "band nearest 4 GHz, which drives the other benches", "GHz", None),
        ("phase_swing_min_vppd", "smallest buffered phase swing, every band", "Vppd",
         "phase_swing"),
        ("stack_headroom_mv", "ring, centring DAC and phase buffer Vds - Vdsat", "mV",
         "stack_headroom"),
        ("tail_headroom_mv", "ring tails Vds - Vdsat", "mV", "tail_headroom"),
    ],
    "detector": [
        ("pd_linear_ps", "PD linear region, 0.25 Vppd with 30 ps edges", "ps", "pd_linear"),
        ("pd_lock_delay_pins_ps", "PD zero at the pins, alternating data", "ps", None),
        ("pd_slope_mv_per_ps", "PD slope", "mV/ps", None),
        ("fd_dc_p3_mv", "FD output, ring 3% fast", "mV", None),
        ("fd_dc_m3_mv", "FD output, ring 3% slow", "mV", None),
        ("fd_dc_p6_mv", "FD output, ring 6% fast", "mV", None),
        ("fd_dc_m6_mv", "FD output, ring 6% slow", "mV", None),
        ("fd_opposite_3pct", "FD signs opposite at +/-3%", "", "fd_sign_3pct"),
        ("fd_opposite_6pct", "FD signs opposite at +/-6%", "", "fd_sign_6pct"),
        ("fd_lock_abs_mv", "FD output at lock, magnitude", "mV", "fd_zero_at_lock"),
        ("stack_headroom_mv", "detector stack Vds - Vdsat", "mV", "stack_headroom"),
    ],
    "latches": [
        ("latch_hold_leak_pct", "largest hold leak", "%", "latch_hold_leak"),
        ("latch_drive_pd_mv", "smallest PD latch clock drive", "mV", None),
        ("tail_headroom_mv", "detector tails Vds - Vdsat", "mV", "tail_headroom"),
    ],
    "loop": [
        ("summer_pd_350mv_ua", "summer PD current at vctrl 0.35 V", "uA", None),
        ("summer_fd_350mv_ua", "summer FD current at vctrl 0.35 V", "uA", None),
        ("summer_zero_350mv_ua", "summer offset with the FD at zero", "uA", None),
        ("dac_full_scale_ua", "offset DAC full scale, larger side", "uA", None),
        ("dac_inl_lsb", "offset DAC INL", "LSB", None),
        ("dac_monotonic", "offset DAC monotonic", "", None),
        ("stack_headroom_mv", "summer and DAC Vds - Vdsat", "mV", "stack_headroom"),
        ("tail_headroom_mv", "summer and DAC tails Vds - Vdsat", "mV", "tail_headroom"),
    ],
    "sampler": [
        ("errors", "PRBS7 errors through samplers, converters and deserialiser", "",
         "prbs_every_corner"),
        ("bits_checked", "bits checked", "", "prbs_bits"),
        ("latency_ui", "latency to the deserialiser outputs", "UI", None),
        ("clock_delay_ps", "s0 delay through phase_buf", "ps", None),
        ("clock_swing_vppd", "s0 swing", "Vppd", None),
        ("stack_headroom_mv", "samp_latch Vds - Vdsat", "mV", "stack_headroom"),
        ("tail_headroom_mv", "samp_latch tail Vds - Vdsat", "mV", "tail_headroom"),
    ],
    "slice": [
        ("stack_headroom_mv", "smallest stack Vds - Vdsat, every block", "mV",
         "stack_headroom"),
        ("tail_headroom_mv", "smallest tail Vds - Vdsat, every block", "mV", "tail_headroom"),
    ],
}
TITLES = {"frontend": "front end", "ring": "ring", "detector": "detector",
          "latches": "detector latches", "loop": "loop", "sampler": "sampler and deserialiser",
          "slice": "slice"}
ERRORS = {"stack_headroom_mv": "stack_error", "tail_headroom_mv": "tail_error",
          "bracket_band": "bracket_error", "band_margin": "bracket_error",
          "reach_ghz": "reach_error", "phase_swing_min_vppd": "phase_swing_error",
          "low_band_low_ghz": "low_range_error", "low_band_high_ghz": "low_range_error"}
# shown only where they were measured, or where their bench failed
OPTIONAL = {"reach_ghz", "low_band_low_ghz", "low_band_high_ghz"}
STACK_BLOCKS = ("frontend", "ring", "detector", "loop", "sampler")
TAIL_BLOCKS = ("frontend", "ring", "latches", "loop", "sampler")


# BENCHES

def _frontend(_corner, _found):
    figures = {}
    figures.update(frontend.ctle_ac(None))
    figures.update(frontend.operating_point(None))
    figures.update(frontend.bias_lines(None))
    figures["stack_device"] = figures.pop("stack_worst")
    figures["tail_device"] = "xctle tail"
    return figures


def bracket(freqs, bands=ring.BANDS, target=ring.F_TARGET):
    """Band that brackets target and its spare bands on the nearer side, from the band
    frequencies that settled (band -> Hz, codes from bands on in the low range), as
    ring.bracket_band takes it: the nearer in ratio of two adjacent bands on either side,
    in the low range where normal band 0 runs above target or would be kept, and the spare
    bands counted within that range. Raises when every band of the range searched lies on
    one side, when a band of the bracketing pair did not settle, or when the low range is
    needed and did not run."""
    if not freqs:
        raise ValueError("no band settled")
    for band, value in freqs.items():
        if not (0 <= band < 2 * bands) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"band {band} frequency {value!r} is not usable")
    normal = {band: value for band, value in freqs.items() if band < bands}
    low = {band - bands: value for band, value in freqs.items() if band >= bands}
    if not low_range_needed(normal, target):
        return _bracket_range(normal, bands, target, "normal range")
    if not low:
        raise ValueError("normal band 0 leaves the search to the low range, which did not run")
    band, margin = _bracket_range(low, bands, target, "low range")
    return bands + band, margin


def low_range_needed(normal, target=ring.F_TARGET):
    """Whether the band search goes on into the low range, from the normal bands that
    settled (band -> Hz); False where band 0 or band 1 did not settle."""
    if 0 not in normal or 1 not in normal:
        return False
    return ring.needs_low_range([normal[0], normal[1]], target)


def _bracket_range(freqs, bands, target, name):
    if not freqs:
        raise ValueError(f"no band of the {name} settled")
    values = [freqs.get(band) for band in range(bands)]
    known = sorted(freqs)
    if any(freqs[a] >= freqs[b] for a, b in zip(known, known[1:])):
        raise ValueError("band frequencies do not rise with the band code")
    if freqs[known[0]] > target and known[0] == 0:
        raise ValueError(f"every band of the {name} is above {target / 1e9:g} GHz")
    if freqs[known[-1]] <= target and known[-1] == bands - 1:
        raise ValueError(f"every band of the {name} is below {target / 1e9:g} GHz")
    for low in range(bands - 1):
        high = low + 1
        if values[low] is not None and values[high] is not None \
                and values[low] <= target < values[high]:
            band = low if target / values[low] <= values[high] / target else high
            return band, min(band, bands - 1 - band)
    raise ValueError(f"the bands of the {name} about {target / 1e9:g} GHz did not settle")


# A band far below 4 GHz runs too few periods in the table's 1.5 ns, and one far above can
# still drift at its end, so such bands run once more over LONG_STOP and are measured after
# LONG_SETTLE.
LONG_STOP = 3e-9
LONG_SETTLE = 1e-9


def _band_sweep(corner, folder, points, tstop=ring.T_STOP):
    half = (len(points) + 1) // 2
    with sim.pool(2) as pool:
        jobs = [pool.submit(ring._point_waves, Path(folder) / f"part{index}", corner, part,
                            ring.TABLE_SAVES, tstop)
                for index, part in enumerate((points[:half], points[half:])) if part]
        return [wave for job in jobs for wave in job.result()]


def _ring(corner, found):
    """Every band at the middle code and vctrl 0.35 V in the table's fixture, and the low
    range's where the band search would go on into it. A band whose period has not settled
    in the run keeps its phase swings, and only the band search loses it."""
    folder = sim.run_dir(f"ring/crossed_{corner.name}")
    freqs, swings, unsettled, measured, still = {}, {}, {}, {}, {}

    def evaluate(runs, settle):
        for (band, _code, _vctrl), (t, y, _setting) in runs:
            unsettled.pop(band, None)
            still.pop(band, None)
            waves = {ring._node(save): y[:, index]
                     for index, save in enumerate(ring.TABLE_SAVES)}
            try:
                swings[band] = {phase: ring.swing_pp(t, waves[f"{phase}p"] - waves[f"{phase}n"],
                                                     settle)
                                for phase in ring.PHASES}
            except ring.RingError as error:
                still[band] = str(error)
            try:
                measured[band] = ring.point_figures(t, waves, settle)
                freqs[band] = measured[band]["freq"]
            except ring.RingError as error:
                unsettled[band] = str(error)

    def sweep(bands, where):
        points = [(band, ring.CEN_MID, ring.VCTRL_MID) for band in bands]
        evaluate(zip(points, _band_sweep(corner, where, points)), ring.T_SETTLE)
        longer = sorted((set(unsettled) | set(still)) & set(bands))
        if longer:
            again = [(band, ring.CEN_MID, ring.VCTRL_MID) for band in longer]
            evaluate(zip(again, _band_sweep(corner, where / "longer", again, LONG_STOP)),
                     LONG_SETTLE)
        return longer

    longer = sweep(range(ring.BANDS), folder)
    low_range = low_range_needed(freqs)
    if low_range:
        longer += sweep(range(ring.LOW_RANGE, ring.LOW_RANGE + ring.BANDS), folder / "low")
    if not freqs:
        raise ring.RingError("no band settled")

    searched = [band for band in freqs if (band >= ring.LOW_RANGE) == low_range] or list(freqs)
    chosen = min(searched, key=lambda band: abs(math.log(freqs[band] / ring.F_TARGET)))
    drive = {key: float(measured[chosen][key]) for key in ring.DRIVE_KEYS
             if key in measured[chosen]}
    drive.update(source_ohms=ring.load_ohms(corner.res_scale), frequency_hz=freqs[chosen])
    found["drive"] = ring.stage_drive({"drive": drive})

    figures = {"band_freq_ghz": {band: value / 1e9 for band, value in freqs.items()},
               "drive_band": chosen, "drive_band_ghz": freqs[chosen] / 1e9,
               "unsettled_bands": sorted(unsettled), "unsettled": unsettled,
               "longer_bands": longer}
    if still:
        figures["phase_swing_error"] = "; ".join(f"band {band}: {error}"
                                                 for band, error in sorted(still.items()))
    else:
        swing, phase, (band, _code, _vctrl) = ring.weakest_phase(
            [{"band": band, "cen": ring.CEN_MID, "vctrl": ring.VCTRL_MID, "swing": swing}
             for band, swing in swings.items()])
        figures.update(phase_swing_min_vppd=swing, phase_swing_phase=phase,
                       phase_swing_band=band)
    if 0 in freqs:
        figures["band_low_ghz"] = freqs[0] / 1e9
    if ring.BANDS - 1 in freqs:
        figures["band_high_ghz"] = freqs[ring.BANDS - 1] / 1e9
    if ring.LOW_RANGE in freqs:
        figures["low_band_low_ghz"] = freqs[ring.LOW_RANGE] / 1e9
    if ring.LOW_RANGE + ring.BANDS - 1 in freqs:
        figures["low_band_high_ghz"] = freqs[ring.LOW_RANGE + ring.BANDS - 1] / 1e9
    try:
        figures["bracket_band"], figures["band_margin"] = bracket(freqs)
    except ValueError as error:
        figures["bracket_error"] = str(error)
        try:
            figures.update(_reach(corner, freqs))
        except (ring.RingError, sim.SimError) as error:
            figures["reach_error"] = str(error)

    headroom = ring.stack_headroom(None, tag="crossed_headroom")
    figures["stack_headroom_mv"] = headroom["headroom_mv"]
    figures["stack_device"] = headroom["device"]
    figures["tail_headroom_mv"], figures["tail_device"] = latch.block_tails(
        "ring", {device: 1e3 * value for point in headroom["points"]
                 for device, value in point["margins"].items()})
    return figures


def _reach(corner, freqs):
    """Where no band brackets 4 GHz, the end band at both ends of the centring code with
    vctrl at the end of its sweep that moves the ring towards 4 GHz, and the frequency
    nearest 4 GHz among them."""
    above = min(freqs.values()) > ring.F_TARGET
    band = (ring.LOW_RANGE if ring.LOW_RANGE in freqs else 0) if above else ring.BANDS - 1
    vctrl = min(ring.VCTRL_SWEEP) if above else max(ring.VCTRL_SWEEP)
    points = [(band, code, vctrl) for code in (0, ring.CODES - 1)]
    folder = sim.run_dir(f"ring/crossed_reach_{corner.name}")
    reached = []
    for (band, code, vctrl), (t, y, _setting) in zip(points, _band_sweep(corner, folder, points)):
        wave = y[:, ring.TABLE_SAVES.index("v(xring.p0)")] - y[:, ring.TABLE_SAVES.index("v(xring.n0)")]
        reached.append((ring.frequency(t, wave), code))
    frequency, code = min(reached, key=lambda item: abs(math.log(item[0] / ring.F_TARGET)))
    return {"reach_ghz": frequency / 1e9, "reach_band": band, "reach_code": code,
            "reach_vctrl": vctrl}


def _detector_feed(corner, found):
    found["feed"] = detector._feed_run(corner, detector.check_drive(found["drive"]))
    return found["feed"]


def _detector_pd(corner, found):
    drive = detector.check_drive(found["drive"])
    figures = detector.pd_linear(None, drive, feed=found["feed"], fixed=False)
    figures.update({"stack_headroom_mv": detector.stack_headroom(None)["stack_headroom_mv"],
                    "stack_device": ""})
    return {key: value for key, value in figures.items() if not isinstance(value, list)}


def _detector_fd(corner, found):
    drive = detector.check_drive(found["drive"])
    figures = detector.fd_dc(None, drive, feed=found["feed"])
    for step in (3, 6):
        fast, slow = figures[f"fd_dc_p{step}_mv"], figures[f"fd_dc_m{step}_mv"]
        figures[f"fd_opposite_{step}pct"] = int(fast * slow < 0)
    figures["fd_lock_abs_mv"] = abs(figures["fd_dc_lock_mv"])
    return figures


def _latches(_corner, found):
    figures = latch.measure(None, drive=found["drive"], tag="crossed")
    figures["tail_headroom_mv"] = figures.pop("detector_tail_headroom_mv")
    figures["tail_device"] = figures.pop("detector_tail_device")
    return figures


def _loop(corner, _found):
    figures = dict(loop.summer_currents(corner))
    operating = loop.stack_operating(corner)
    margin, device = loop.headroom(operating)
    figures.update({"stack_headroom_mv": 1e3 * margin, "stack_device": device})
    figures["tail_headroom_mv"], figures["tail_device"] = latch.block_tails(
        "loop", {name: 1e3 * (abs(vds) - abs(vdsat)) for name, (vds, vdsat) in operating.items()})
    dac = loop.dac_figures(corner)
    dac["dac_full_scale_ua"] = max(abs(dac["dac_full_scale_pos_ua"]),
                                   abs(dac["dac_full_scale_neg_ua"]))
    figures.update(dac)
    return figures


def _sampler(corner, found):
    margins = {}
    figures = {"stack_headroom_mv": sampler.stack_headroom(corner, found["drive"],
                                                           margins=margins)}
    figures["stack_device"] = min(margins, key=margins.get)
    figures["tail_headroom_mv"], figures["tail_device"] = latch.block_tails("sampler", margins)
    figures.update(sampler.run_chain(corner, tag=f"crossed_chain_{corner.name}",
                                     drive=found["drive"]))
    return figures


def environment(corner):
    return {"SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
            "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
            "SIGNOFF_RES_SCALE": f"{corner.res_scale:g}",
            "SIGNOFF_CAP_SCALE": f"{corner.cap_scale:g}",
            "SIGNOFF_WIRE_SCALE": f"{corner.wire_scale:g}"}


def select(corner, base):
    """Point every bench at the crossing through signoff's variables, in a run folder
    of its own. A header or netlist that signoff handed over belongs to a locked corner,
    so both are dropped."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        os.environ.pop(name, None)
    os.environ.update(environment(corner))
    os.environ["SIGNOFF_DIR"] = str(Path(base) / corner.name)
    seen = sim.current_corner()
    if (seen.name, seen.process, seen.vdd, seen.temp, seen.res_scale, seen.cap_scale,
            seen.wire_scale) != (corner.name, corner.process, corner.vdd, corner.temp,
                                 corner.res_scale, corner.cap_scale, corner.wire_scale):
        raise sim.SimError(f"the benches would not see {corner.name}")


def run_crossing(corner, base):
    select(corner, base)
    began = sim.cpu_seconds()
    found, blocks = {}, {}

    def bench(block, function):
        try:
            return function(corner, found)
        except Exception as error:
            traceback.print_exc()
            blocks[block] = {"error": f"{type(error).__name__}: {error}"}
            return None

    for block, function in (("frontend", _frontend), ("ring", _ring)):
        figures = bench(block, function)
        if figures is not None:
            blocks[block] = {"figures": figures}
    jobs = [("loop", _loop)]
    if "drive" not in found:
        for block in ("detector", "latches", "sampler"):
            blocks[block] = {"error": "no ring drive, the ring bench failed"}
    else:
        jobs += [("sampler", _sampler), ("latches", _latches)]
        if bench("detector", _detector_feed) is not None:
            jobs += [("detector_pd", _detector_pd), ("detector_fd", _detector_fd)]

    with sim.pool(3) as pool:
        results = {block: pool.submit(bench, block, function) for block, function in jobs}
        results = {block: job.result() for block, job in results.items()}
    if "detector_pd" in results:
        parts = [results.pop("detector_pd"), results.pop("detector_fd")]
        failed = [blocks.pop(name)["error"] for name in ("detector_pd", "detector_fd")
                  if name in blocks]
        if failed:
            blocks["detector"] = {"error": "; ".join(failed)}
        else:
            blocks["detector"] = {"figures": {**parts[0], **parts[1]}}
    for block, figures in results.items():
        if figures is not None:
            blocks[block] = {"figures": figures}
    blocks["slice"] = slice_figures(blocks)
    return {"crossing": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "res_scale": corner.res_scale, "cap_scale": corner.cap_scale,
            "wire_scale": corner.wire_scale, "blocks": blocks,
            "cpu_min": (sim.cpu_seconds() - began) / 60}


def slice_figures(blocks):
    figures = {}
    for key, names in (("stack", STACK_BLOCKS), ("tail", TAIL_BLOCKS)):
        missing = [name for name in names if "figures" not in blocks.get(name, {})]
        if missing:
            figures[f"{key}_error"] = f"not measured in {', '.join(missing)}"
            continue
        parts = {name: (blocks[name]["figures"][f"{key}_headroom_mv"],
                        blocks[name]["figures"].get(f"{key}_device", ""))
                 for name in names}
        figures[f"{key}_headroom_mv"], figures[f"{key}_block"], figures[f"{key}_device"] = \
            smallest(parts)
    return {"figures": figures}


# JUDGING

def judged_rows(record, rows):
    """Every shown figure of a crossing with its row, limit and verdict: met, missed, or
    not measured where the bench failed (which counts as missed)."""
    lines = []
    for block, shown in FIGURES.items():
        entry = record["blocks"].get(block, {"error": "not run"})
        for key, text, unit, row_name in shown:
            value = entry.get("figures", {}).get(key)
            line = {"block": block, "figure": key, "text": text, "unit": unit,
                    "value": value, "row": row_name}
            stored = entry.get("figures", {})
            if value is None and key in OPTIONAL and "error" not in entry \
                    and ERRORS[key] not in stored:
                continue
            if value is None:
                line["error"] = entry.get("error") or stored.get(ERRORS.get(key, "")) \
                    or "not measured"
                # a block that stopped is listed under the crossing's table, so only a
                # figure that failed on its own carries its reason into the table
                line["own_error"] = "error" not in entry
            if row_name is not None:
                row = rows[row_name]
                line["limit"] = limit_text(row)
                line["source"] = row["source"]
                if value is None:
                    line["verdict"] = "not measured"
                else:
                    try:
                        line["verdict"] = "met" if judge(value, row) else "missed"
                    except ValueError as error:
                        line["verdict"] = "not measured"
                        line["error"] = str(error)
            lines.append(line)
    return lines


# DOCUMENT

def _value_text(line):
    value = line["value"]
    if value is None:
        return f"failed ({line['error']})" if line.get("own_error") else "failed"
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, list):
        return ", ".join(str(item) for item in value) or "none"
    if isinstance(value, int) or (isinstance(value, float) and value.is_integer()
                                  and abs(value) < 1e6 and line["unit"] == ""):
        return f"{int(value)}"
    if isinstance(value, float):
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"
    return str(value)


def run_name(records):
    """The commits and dates of the runs, with the crossings of each where there are several."""
    runs = {}
    for record in records:
        runs.setdefault((record["commit"], record["date"][:10]), []).append(record["crossing"])
    if len(runs) == 1:
        (commit, date), = runs
        return f"commit {commit} ({date})"
    return " and ".join(f"commit {commit} ({date}: {', '.join(names)})"
                        for (commit, date), names in runs.items())


def document(records, rows, notes=""):
    by_name = {record["crossing"]: record for record in records}
    text = [
        "# Crossed corners",
        "",
        f"This file is generated by {GENERATOR} from the runs on "
        f"{run_name(records) if records else 'no commit'}. The notes at its end are kept "
        "when it is regenerated.",
        "",
        "The locked corners move the resistors and capacitors with the process. The "
        "crossings below hold the specification's other combinations: slow transistors "
        "with fast passives, fast transistors at the low supply with slow passives, and "
        "the passives against each other at tt. Wire loads stay at their nominal value. "
        "Every block runs its shortest bench once at each crossing (schematic), and each "
        "figure with a row is judged against it. The `pd_linear` row is held at the slow "
        "corners in the locked set, and here at every crossing. The samplers' chain is "
        "judged against the lane's PRBS rows, although it runs from an ideal CTLE stand-in "
        "(0.25 Vppd, 30 ps edges) rather than through the channel.",
        "",
        "| crossing | process | vdd (V) | temp (C) | res_scale | cap_scale "
        "| judged figures missed | CPU (min) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    judged = {}
    for name, corner in CROSSINGS.items():
        record = by_name.get(name)
        if record is None:
            text.append(f"| {name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | "
                        f"{corner.res_scale:g} | {corner.cap_scale:g} | not run | |")
            continue
        lines = judged_rows(record, rows)
        judged[name] = lines
        misses = sum(1 for line in lines if line.get("verdict") in ("missed", "not measured"))
        total = sum(1 for line in lines if "verdict" in line)
        text.append(f"| {name} | {record['process']} | {record['vdd']:g} | {record['temp']:g} | "
                    f"{record['res_scale']:g} | {record['cap_scale']:g} | {misses} of {total} | "
                    f"{record['cpu_min']:.1f} |")
    text += ["", "Rows marked locked are the specification's, from the locked limits; rows "
             "marked project are the project's own. The rows that need the PD curve in "
             "traffic, the model or the lane (dac_to_pd_ratio, loop_damping, "
             "loop_phase_margin, pd_pattern_spread, sampling_centre, the FD pull and every "
             "lane and model row) are not run at the crossings.", ""]

    for name, lines in judged.items():
        record = by_name[name]
        text += [f"## {name}", "",
                 f"Process {record['process']}, {record['vdd']:g} V, {record['temp']:g} C, "
                 f"res_scale {record['res_scale']:g}, cap_scale {record['cap_scale']:g} "
                 f"({record['cpu_min']:.1f} CPU minutes).", "",
                 "| block | figure | value | row | limit | result |",
                 "|---|---|---|---|---|---|"]
        for line in lines:
            unit = f" ({line['unit']})" if line["unit"] else ""
            row = f"{line['row']} ({line['source']})" if line["row"] else ""
            text.append(f"| {TITLES[line['block']]} | {line['text']}{unit} | "
                        f"{_value_text(line)} | {row} | {line.get('limit', '')} | "
                        f"{line.get('verdict', '')} |")
        devices = []
        worst = record["blocks"].get("slice", {}).get("figures", {})
        for key in ("stack", "tail"):
            if f"{key}_block" in worst:
                device = f" ({worst[f'{key}_device']})" if worst[f"{key}_device"] else ""
                devices.append(f"the {key} row by the {TITLES[worst[f'{key}_block']]}{device}")
        failures = [f"{TITLES.get(block, block)}: {entry['error']}"
                    for block, entry in record["blocks"].items() if "error" in entry]
        if devices:
            text += ["", f"The smallest margins are set for {' and '.join(devices)}."]
        if failures:
            text += ["", "Benches that stopped:", ""] + [f"- {failure}" for failure in failures]
        text.append("")

    missed = [(name, line) for name, lines in judged.items() for line in lines
              if line.get("verdict") in ("missed", "not measured")]
    text += ["## Missed rows", ""]
    if missed:
        text += ["| crossing | block | figure | value | limit |", "|---|---|---|---|---|"]
        for name, line in missed:
            unit = f" ({line['unit']})" if line["unit"] else ""
            text.append(f"| {name} | {TITLES[line['block']]} | {line['row']}{unit} | "
                        f"{_value_text(line)} | {line['limit']} |")
    else:
        text.append("Every judged figure meets its row.")
    text.append("")
    if notes:
        text += [notes.rstrip(), ""]
    return "\n".join(text)


def kept_notes(path=DOC):
    """The hand-written section at the end of the document, from its heading on."""
    if not Path(path).exists():
        return ""
    text = Path(path).read_text()
    index = text.find(NOTES_HEADING)
    return text[index:] if index >= 0 else ""


def commit():
    root = sim.ROOT
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "scripts", "bench"],
                             cwd=root, capture_output=True, text=True, check=True).stdout
    return head + (" with local changes" if changed.strip() else "")


def load_records(folder=OUT):
    records = []
    for name in CROSSINGS:
        path = Path(folder) / f"{name}.json"
        if path.exists():
            records.append(json.loads(path.read_text()))
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CROSSINGS),
                        help="run one crossing; the document takes the others from earlier runs")
    parser.add_argument("--document-only", action="store_true",
                        help="regenerate the document from the stored figures")
    args = parser.parse_args()
    rows = load_rows()
    share_slots()
    OUT.mkdir(parents=True, exist_ok=True)
    base = Path(os.environ.get("SIGNOFF_DIR") or OUT / "runs")
    names = [] if args.document_only else [args.corner] if args.corner else list(CROSSINGS)
    run = {"commit": commit(), "date": datetime.datetime.now().isoformat(timespec="seconds")}
    for name in names:
        record = {**run_crossing(CROSSINGS[name], base), **run}
        (OUT / f"{name}.json").write_text(json.dumps(record, indent=1, default=float))
        print(f"{name} cpu_min = {record['cpu_min']:.2f}", flush=True)
    records = load_records()
    DOC.write_text(document(records, rows, kept_notes()))
    missed = [(record["crossing"], line) for record in records
              for line in judged_rows(record, rows)
              if line.get("verdict") in ("missed", "not measured")]
    for name, line in missed:
        print(f"{name}: {line['block']} {line['row']} = {_value_text(line)} "
              f"({line['verdict']}, {line['limit']})", file=sys.stderr)
    if missed or len(records) < len(CROSSINGS):
        sys.exit(1)


if __name__ == "__main__":
    main()
