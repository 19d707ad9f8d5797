"""Real-number slice model: parameter file, Icarus build and scenario runs."""

import json
import math
import re
import subprocess
from numbers import Integral, Real
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TYPICAL_CASE = ROOT / "tests" / "cases" / "model_tt.json"
TOP = "model_tb"
BANDS = 32                     # the normal range, then the low range (zero where not measured)
RANGE_BANDS = 16
CODES = 32

INTEGERS = ("seed", "fd_fast_sign", "cen_mid")
LISTS = ("pulse_v", "pd_phase_s", "pd_current_a", "pd_voltage_v", "summer_in_v",
         "summer_out_a", "band_freq_hz", "cen_codes", "cen_ratio", "vctrl_points_v",
         "vctrl_ratio")
KEYS = ("ui_s", "vdd_v", "rj_ui", "seed", "pulse_dt_s", "pulse_t0_s", "pulse_v",
        "sampler_offset_v", "det_delay_s", "sample_even_s", "sample_odd_s", "pd_phase_s",
        "pd_current_a", "pd_voltage_v", "fd_current_a", "fd_fast_sign", "summer_rc_s",
        "summer_in_v", "summer_out_a", "summer_tau_s", "dac_lsb_a", "rz_ohm", "cz_f", "cr_f",
        "hold_v", "vctrl_min_v", "vctrl_max_v", "band_freq_hz", "cen_mid", "cen_codes",
        "cen_ratio", "vctrl_mid_v", "vctrl_points_v", "vctrl_ratio")
POSITIVE = ("ui_s", "vdd_v", "pulse_dt_s", "summer_rc_s", "summer_tau_s", "dac_lsb_a", "rz_ohm",
            "cz_f", "cr_f")
RISING = ("pd_phase_s", "summer_in_v", "cen_codes", "vctrl_points_v")
PAIRS = (("pd_phase_s", "pd_current_a"), ("pd_phase_s", "pd_voltage_v"),
         ("summer_in_v", "summer_out_a"), ("cen_codes", "cen_ratio"),
         ("vctrl_points_v", "vctrl_ratio"))

# figures every scenario must print, besides model_assertions_failed and scenario_ui
FIGURES = {
    "train": ("band", "cen", "vctrl_v", "lock_phase_ui", "freq_error_pct", "locked_time_us",
              "state", "fail", "fail_cause", "pd_zero_ui"),
    "lock": ("lock_time_us", "lock_settled", "start_error_pct", "freq_error_pct",
             "final_phase_ui", "declared_lock_us", "fail", "fail_cause"),
    "pullin": ("pullin_ns", "pullin_settled", "start_phase_ui", "lock_phase_ui",
               "final_phase_ui"),
    "segment": ("dac_code", "settle_ui"),
    "sampling": ("samples", "sampling_mean_ui", "sampling_rms_ui", "sampling_pp_ui",
                 "eye_centre_ps", "errors"),
    "sj": ("errors", "bits", "sj_hz", "sj_ui_pp"),
}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
OPTION_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
LOCKED, FAIL = 4, 5


class ModelError(RuntimeError):
    pass


# PARAMETER FILE

def _number(key, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{key}: {value!r} is not a number")
    if integer and not isinstance(value, Integral):
        if not (isinstance(value, float) and value.is_integer()):
            raise ValueError(f"{key}: {value!r} is not an integer")
    if not math.isfinite(float(value)):
        raise ValueError(f"{key}: {value!r} is not finite")
    return int(value) if integer else float(value)


def check_params(params):
    """The parameter set with every value checked, as plain floats, ints and lists.
    Raises ValueError on a missing or unknown key, a non-number, a length or an order."""
    if not isinstance(params, dict):
        raise ValueError("the parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    unknown = sorted(set(params) - set(KEYS))
    if missing or unknown:
        raise ValueError(f"missing parameters {missing}, unknown parameters {unknown}")
    clean = {}
    for key in KEYS:
        value = params[key]
        if key in LISTS:
            if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
                raise ValueError(f"{key}: {value!r} is not a list")
            if len(value) < 2:
                raise ValueError(f"{key}: a list needs two values or more")
            clean[key] = [_number(f"{key}[{k}]", v) for k, v in enumerate(value)]
        else:
            clean[key] = _number(key, value, integer=key in INTEGERS)
    for key in POSITIVE:
        if clean[key] <= 0:
            raise ValueError(f"{key} must be positive")
    if clean["rj_ui"] < 0:
        raise ValueError("rj_ui must not be negative")
    if abs(clean["det_delay_s"]) >= clean["ui_s"]:
        raise ValueError("det_delay_s must lie within one UI")
    bands = clean["band_freq_hz"]
    if len(bands) != BANDS or min(bands[:RANGE_BANDS]) <= 0:
        raise ValueError(f"band_freq_hz needs {BANDS} values, the first {RANGE_BANDS} positive")
    low = bands[RANGE_BANDS:]
    if any(value != 0 for value in low) and min(low) <= 0:
        raise ValueError("the low range of band_freq_hz must be all positive or all zero")
    for first, second in PAIRS:
        if len(clean[first]) != len(clean[second]):
            raise ValueError(f"{first} and {second} differ in length")
    for key in RISING:
        if np.any(np.diff(clean[key]) <= 0):
            raise ValueError(f"{key} must rise")
    if clean["fd_fast_sign"] not in (1, -1):
        raise ValueError("fd_fast_sign must be 1 or -1")
    if clean["vctrl_min_v"] >= clean["vctrl_max_v"]:
        raise ValueError("vctrl_min_v must lie below vctrl_max_v")
    if not clean["summer_out_a"][0] < 0 < clean["summer_out_a"][-1]:
        raise ValueError("summer_out_a must run from sinking to sourcing")
    return clean


def write_params(params, path):
    """One line a key: name, count, values."""
    clean = check_params(params)
    lines = []
    for key in KEYS:
        values = clean[key] if key in LISTS else [clean[key]]
        text = " ".join(str(v) if isinstance(v, int) else format(v, ".17g") for v in values)
        lines.append(f"{key} {len(values)} {text}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def load_case(path=TYPICAL_CASE):
    data = json.loads(Path(path).read_text())
    if "params" not in data:
        raise ValueError(f"{path} holds no params")
    return check_params(data["params"])


# RING TABLE, AS THE MODEL INTERPOLATES IT

def _table(x, points, values):
    """Piecewise linear, extended linearly beyond both ends."""
    points = np.asarray(points, float)
    values = np.asarray(values, float)
    k = int(np.clip(np.searchsorted(points, x) - 1, 0, len(points) - 2))
    return values[k] + (x - points[k]) * (values[k + 1] - values[k]) / (points[k + 1] - points[k])


def ring_frequency(params, band, cen, vctrl):
    if not 0 <= band < BANDS or params["band_freq_hz"][band] <= 0:
        raise ModelError(f"band {band} was not measured")
    cen_ratio = (_table(cen, params["cen_codes"], params["cen_ratio"])
                 / _table(params["cen_mid"], params["cen_codes"], params["cen_ratio"]))
    vctrl_ratio = (_table(vctrl, params["vctrl_points_v"], params["vctrl_ratio"])
                   / _table(params["vctrl_mid_v"], params["vctrl_points_v"],
                            params["vctrl_ratio"]))
    return params["band_freq_hz"][band] * cen_ratio * vctrl_ratio


def target_hz(params):
    return 0.5 / params["ui_s"]


def searched_bands(params):
    """Bands of the range that the band search keeps: the low range where normal band 0 at
    the middle code and vctrl runs above the target or would be kept, else the normal range."""
    bands = params["band_freq_hz"]
    target = target_hz(params)
    low = bands[0] > target or (bands[1] > target and target / bands[0] <= bands[1] / target)
    if low and min(bands[RANGE_BANDS:]) <= 0:
        raise ModelError("normal band 0 leaves the search to the low range, which was not measured")
    return range(RANGE_BANDS, BANDS) if low else range(RANGE_BANDS)


def codes_for(params, ratio, vctrl=None, beyond=False, bands=None):
    """Band and centring code whose frequency at vctrl (hold_v by default) lies nearest
    ratio times the target, or with beyond, nearest among those at least that far off,
    within the range that the band search keeps, or over the bands given."""
    vctrl = params["hold_v"] if vctrl is None else vctrl
    wanted = ratio * target_hz(params)
    choices = []
    for band in (searched_bands(params) if bands is None else bands):
        for cen in range(CODES):
            frequency = ring_frequency(params, band, cen, vctrl)
            if beyond and (frequency - wanted) * (wanted - target_hz(params)) < 0:
                continue
            choices.append((abs(math.log(frequency / wanted)), band, cen))
    if not choices:
        raise ModelError(f"no codes put the ring {ratio:g} times the target at {vctrl:g} V")
    _, band, cen = min(choices)
    return band, cen


def vctrl_for(params, band, cen, steps=60):
    """vctrl that puts the ring on the target at the given codes, by bisection."""
    low, high = params["vctrl_min_v"], params["vctrl_max_v"]
    error = lambda v: ring_frequency(params, band, cen, v) - target_hz(params)  # noqa: E731
    if error(low) > 0 or error(high) < 0:
        raise ModelError(f"band {band} code {cen} cannot reach the target within the vctrl range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if error(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def pd_zero_ui(params):
    phase = np.asarray(params["pd_phase_s"])
    current = np.asarray(params["pd_current_a"])
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    if rising.size == 0:
        raise ValueError("the PD current never rises through zero")
    k = rising[0]
    zero = phase[k] - current[k] * (phase[k + 1] - phase[k]) / (current[k + 1] - current[k])
    return zero / params["ui_s"]


# BUILD AND RUN

def sources():
    found = (sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
             + [ROOT / "tb" / "model_tb.sv"])
    missing = [str(path) for path in found if not path.is_file()]
    if missing or not (ROOT / "rtl" / "rx_logic.sv").is_file():
        raise ModelError(f"model sources missing: {missing or ['rtl/rx_logic.sv']}")
    return found


def build(folder):
    """Compile the logic, the model and the harness once into folder/model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + [str(p) for p in sources()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("iverilog is not on PATH") from error
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed:\n{(result.stdout + result.stderr)[-3000:]}")
    return target


def parse_figures(text):
    """name = number lines; any other line holding '=' is garbled."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ModelError(f"garbled line in the model output: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"garbled line in the model output: {line!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"non-finite figure in the model output: {line!r}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def _plusarg(name, value):
    if not OPTION_NAME.match(name):
        raise ValueError(f"bad option name {name!r}")
    if value is True:
        return f"+{name}"
    if isinstance(value, float):
        return f"+{name}={value:.17g}"
    return f"+{name}={value}"


def run(scenario, params, folder, tag=None, allow_assertions=False, **options):
    """Run one scenario in folder/<tag or scenario>; returns its printed figures.
    Options become plusargs (True for a bare flag, None or False to leave one out)."""
    work = Path(folder) / (tag or scenario)
    work.mkdir(parents=True, exist_ok=True)
    write_params(params, work / "params.txt")
    return run_file(scenario, work / "params.txt", folder, tag, allow_assertions, **options)


def run_file(scenario, params_file, folder, tag=None, allow_assertions=False, **options):
    """As run, with the parameter file already written."""
    if scenario not in FIGURES:
        raise ValueError(f"unknown scenario {scenario!r}")
    folder = Path(folder)
    program = folder / "model.vvp"
    # A build left in a kept run folder by older sources would read a stale parameter set.
    if not program.is_file() or program.stat().st_mtime < max(
            path.stat().st_mtime for path in sources()):
        build(folder)
    work = folder / (tag or scenario)
    work.mkdir(parents=True, exist_ok=True)
    arguments = [f"+scenario={scenario}", f"+params={Path(params_file).resolve()}"]
    arguments += [_plusarg(name, value) for name, value in options.items()
                  if value is not None and value is not False]
    try:
        result = subprocess.run(["vvp", "-n", str(program)] + arguments, cwd=work,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("vvp is not on PATH") from error
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{scenario} run failed with code {result.returncode}:\n"
                         f"{(result.stdout + result.stderr)[-3000:]}")
    figures = parse_figures(result.stdout)
    wanted = FIGURES[scenario] + ("model_assertions_failed", "scenario_ui")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ModelError(f"{scenario} printed no {', '.join(missing)}")
    if figures["model_assertions_failed"] > 0 and not allow_assertions:
        raise ModelError(f"{scenario}: {int(figures['model_assertions_failed'])} model assertions "
                         f"failed, see {work / 'vvp.log'}")
    figures["folder"] = str(work)
    return figures


# SCENARIOS

def train(params, folder, limit_ui=240000, allow_assertions=False):
    """Whole bring-up with PRBS7; the trace is written to <folder>/train/trace.txt."""
    figures = run("train", params, folder, allow_assertions=allow_assertions,
                  limit_ui=int(limit_ui), trace="trace.txt")
    if figures["state"] not in (LOCKED, FAIL):
        raise ModelError(f"bring-up ended in state {int(figures['state'])} within {limit_ui} UI")
    figures["trace"] = str(Path(figures["folder"]) / "trace.txt")
    return figures


def lock_time(params, folder, offset_pct, after_ui=40000, direct=False, allow_assertions=False):
    """Lock time (us) from hold release with the codes overridden so that the ring starts
    at least offset_pct off the target at hold_v, over a run of after_ui UI from release."""
    band, cen = codes_for(params, 1 + offset_pct / 100, beyond=True)
    tag = f"lock_{'p' if offset_pct >= 0 else 'm'}{abs(offset_pct):g}".replace(".", "p")
    figures = run("lock", params, folder, tag=tag, allow_assertions=allow_assertions, band=band,
                  cen=cen, after_ui=int(after_ui), direct=direct)
    figures.update(band=band, cen=cen)
    return figures


def locked_start(params, band=None, cen=None, vctrl=None):
    """Codes nearest the target at vctrl_mid_v and the vctrl that puts them on it."""
    if band is None or cen is None:
        band, cen = codes_for(params, 1.0, params["vctrl_mid_v"])
    if vctrl is None:
        vctrl = vctrl_for(params, band, cen)
    return band, cen, vctrl


def pull_in(params, folder, band=None, cen=None, vctrl=None, offset_ui=0.15,
            lock_phase_ui=None, run_ui=2048, average_edges=4):
    """Time (ns) for the phase to stay within 0.05 UI of the lock phase after a first
    edge offset_ui off it, ring on frequency, FD off. The phase at an edge is the
    mean over it and the average_edges - 1 edges before it.

    The lock phase is where the loop itself settles in the pattern: a first run
    started on lock_phase_ui (the PD's zero when None) gives the mean phase over
    its last 32 edges, and the timed run starts offset_ui from that mean."""
    band, cen, vctrl = locked_start(params, band, cen, vctrl)
    start = pd_zero_ui(params) if lock_phase_ui is None else lock_phase_ui
    common = dict(band=band, cen=cen, start_vctrl=float(vctrl), run_ui=int(run_ui),
                  average_edges=int(average_edges))
    first = run("pullin", params, folder, tag="pullin_settle", start_phase_ui=float(start),
                lock_phase_ui=float(start), **common)
    settled = float(first["final_phase_ui"])
    figures = run("pullin", params, folder, start_phase_ui=settled + float(offset_ui),
                  lock_phase_ui=settled, **common)
    figures["settle_start_phase_ui"] = float(start)
    return figures


def _bit_text(bits):
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0 or not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return "".join("1" if v else "0" for v in values) + "\n"


def segment(params, folder, bits, windows, dac_code, settle_ui, band=None, cen=None,
            vctrl=None, phase_ui=None, wave=None, tag="segment"):
    """Bits (a sequence or a file) with DAC code zero for settle_ui, then dac_code; the
    mean phase (UI) over each (start, stop) window in UI, and optionally the
    sampler-input waveform over wave = (first bit, bit count) as an (N, 2) array."""
    if not 1 <= len(windows) <= 4:
        raise ValueError("one to four windows")
    band, cen, vctrl = locked_start(params, band, cen, vctrl)
    phase = pd_zero_ui(params) if phase_ui is None else phase_ui
    work = Path(folder) / tag
    work.mkdir(parents=True, exist_ok=True)
    if isinstance(bits, (str, Path)):
        bit_file = Path(bits).resolve()
    else:
        bit_file = work / "bits.txt"
        bit_file.write_text(_bit_text(bits))
    options = dict(band=band, cen=cen, start_vctrl=float(vctrl), start_phase_ui=float(phase),
                   source="file", bits=str(bit_file), settle_ui=int(settle_ui),
                   dac_code=int(dac_code))
    for k, (start, stop) in enumerate(windows):
        options[f"window{k}_start"] = int(start)
        options[f"window{k}_stop"] = int(stop)
    if wave is not None:
        options.update(wave="wave.txt", wave_first=int(wave[0]), wave_count=int(wave[1]))
    figures = run("segment", params, folder, tag=tag, **options)
    figures["phase_windows_ui"] = [figures[f"phase_window{k}_ui"] for k in range(len(windows))]
    if wave is not None:
        table = np.loadtxt(work / "wave.txt", ndmin=2)
        if table.shape != (int(wave[1]) * CODES, 2):
            raise ModelError(f"waveform holds {table.shape[0]} points, "
                             f"expected {int(wave[1]) * CODES}")
        figures["wave"] = table
    return figures


def sampling(params, folder, bits, band=None, cen=None, vctrl=None, phase_ui=None,
             settle_ui=1024):
    """Sampling instants against the ideal eye centre (UI) over a count of bits, locked
    on PRBS7, as an array with the printed figures."""
    band, cen, vctrl = locked_start(params, band, cen, vctrl)
    phase = pd_zero_ui(params) if phase_ui is None else phase_ui
    figures = run("sampling", params, folder, band=band, cen=cen, start_vctrl=float(vctrl),
                  start_phase_ui=float(phase), settle_ui=int(settle_ui), count=int(bits),
                  samples="samples.txt")
    table = np.loadtxt(Path(figures["folder"]) / "samples.txt", ndmin=2)
    if table.shape[0] != int(bits) or table.shape[1] != 3:
        raise ModelError(f"{table.shape[0]} sampling instants written, {int(bits)} asked for")
    figures["offsets_ui"] = table[:, 2]
    return figures


def jitter_tolerance(params, folder, freq_hz, low_ui_pp=0.1, high_ui_pp=6.4, steps=5,
                     band=None, cen=None, vctrl=None, phase_ui=None):
    """Largest sinusoidal jitter (UIpp) at freq_hz that leaves no error, by bisection on
    the amplitude. Each run settles over two jitter periods (at least 2048 UI) and counts
    four periods (at least 8192 bits)."""
    band, cen, vctrl = locked_start(params, band, cen, vctrl)
    phase = pd_zero_ui(params) if phase_ui is None else phase_ui
    period_ui = 1.0 / (freq_hz * params["ui_s"])
    settle = max(2048, int(2 * period_ui))
    count = max(8192, int(4 * period_ui))
    runs = []

    def errors(amplitude):
        figures = run("sj", params, folder, tag=f"sj_{len(runs)}", band=band, cen=cen,
                      start_vctrl=float(vctrl), start_phase_ui=float(phase),
                      sj_hz=float(freq_hz), sj_ui_pp=float(amplitude), settle_ui=settle,
                      count=count)
        runs.append((amplitude, int(figures["errors"]), int(figures["bits"])))
        return figures["errors"]

    if errors(low_ui_pp) > 0:
        return {"sj_tolerance_ui_pp": 0.0, "bracketed": False, "runs": runs}
    if errors(high_ui_pp) == 0:
        return {"sj_tolerance_ui_pp": high_ui_pp, "bracketed": False, "runs": runs}
    low, high = low_ui_pp, high_ui_pp
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if errors(middle) > 0:
            high = middle
        else:
            low = middle
    return {"sj_tolerance_ui_pp": low, "bracketed": True, "runs": runs}
