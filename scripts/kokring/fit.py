"""Parameters of the real-number model, fitted from the block benches at one corner."""

import math
import os
import resource

import numpy as np

from . import detector, frontend, loop, ring, sampler, sim

UI = 125e-12
RJ_UI = 0.01
SEED = 1
# The mismatch bench does not exist yet, so the model's samplers have no offset.
SAMPLER_OFFSET_V = 0.0

KEYS = ("ui_s", "vdd_v", "rj_ui", "seed", "pulse_dt_s", "pulse_t0_s", "pulse_v",
        "sampler_offset_v", "det_delay_s", "sample_even_s", "sample_odd_s",
        "pd_phase_s", "pd_current_a", "pd_voltage_v", "fd_current_a", "fd_fast_sign",
        "summer_rc_s", "summer_in_v", "summer_out_a", "summer_tau_s",
        "dac_lsb_a", "rz_ohm", "cz_f", "cr_f", "hold_v", "vctrl_min_v", "vctrl_max_v",
        "band_freq_hz", "cen_mid", "cen_codes", "cen_ratio", "vctrl_mid_v",
        "vctrl_points_v", "vctrl_ratio")

SUMMER_KEYS = [(pd, fd) for pd in (1, -1) for fd in (1, 0, -1)]
SIGN_NAMES = {1: "pos", 0: "zero", -1: "neg"}


class FitError(ValueError):
    pass


# CHECKS

def _section(inputs, name):
    if not isinstance(inputs, dict):
        raise FitError("model inputs must be a dict")
    part = inputs.get(name)
    if not isinstance(part, dict):
        raise FitError(f"model inputs lack the {name} section")
    return part


def _number(part, key, where, positive=False):
    if key not in part:
        raise FitError(f"{where} lacks {key}")
    value = part[key]
    if isinstance(value, bool):
        raise FitError(f"{where}.{key} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise FitError(f"{where}.{key} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise FitError(f"{where}.{key} is not finite")
    if positive and value <= 0:
        raise FitError(f"{where}.{key} must be positive, got {value:g}")
    return value


def _vector(values, name, minimum=2, rising=False):
    if isinstance(values, (str, bytes, dict)) or values is None:
        raise FitError(f"{name} must be a list of numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name} must hold {minimum} values or more")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds non-finite values")
    if rising and np.any(np.diff(array) <= 0):
        raise FitError(f"{name} must rise")
    return array


def _corner(corner):
    if corner is None or isinstance(corner, str):
        return sim.current_corner(corner)
    if not all(hasattr(corner, key) for key in ("name", "vdd", "res_scale", "cap_scale")):
        raise FitError(f"not a corner: {corner!r}")
    return corner


# PARTS

PD_POINTS = 5


def pd_characteristic(part):
    """Phase (s, c90 crossing minus data edge at the pins, rising) and summer
    current into vctrl (A) of the fixed-phase PD curve in PRBS7 traffic, passed on
    as measured. Each point is averaged over a whole PRBS7 period at one phase,
    because short windows of a walking-phase sweep read false zeros and several
    times the gain where the PD latches hold their level through long runs."""
    phase = _vector(part.get("pd_fixed_phase_s"), "detector.pd_fixed_phase_s", PD_POINTS,
                    rising=True)
    current = _vector(part.get("pd_fixed_current_a"), "detector.pd_fixed_current_a",
                      PD_POINTS)
    if current.size != phase.size:
        raise FitError(f"the PD curve holds {phase.size} phases and {current.size} currents")
    return phase, current


FD_STEPS = (3, 6)


def fd_step_set(steps):
    """The FD steps (%) that a fit's detector runs were made at: 6, with or without 3."""
    try:
        steps = tuple(sorted(steps))
    except TypeError as error:
        raise FitError(f"FD steps {steps!r} are not a list of percentages") from error
    if steps not in ((6,), (3, 6)):
        raise FitError(f"the fit takes the FD at 6%, with or without 3%, not at {steps}")
    return steps


def fd_fast_sign(part, steps=FD_STEPS):
    """Sign of the FD output with the ring 6% fast. The model's FD is odd in
    the frequency error, so an FD that pushes the same way at both signs of
    error at any of steps (%) cannot be fitted and raises."""
    steps = fd_step_set(steps)
    values = {f"{side}{step}": _number(part, f"fd_dc_{side}{step}_mv", "detector")
              for step in steps for side in ("p", "m")}
    for step in steps:
        fast, slow = values[f"p{step}"], values[f"m{step}"]
        if fast * slow >= 0:
            raise FitError(f"the FD gives {fast:.3g} mV at +{step}% and {slow:.3g} mV at "
                           f"-{step}%, not opposite signs")
    return 1 if values["p6"] > 0 else -1


def summer_states(part, vctrl_mv):
    """The summer's six input states at one vctrl point, keyed (pd, fd)."""
    states = {}
    for pd_sign, fd_sign in SUMMER_KEYS:
        key = f"summer_pd{SIGN_NAMES[pd_sign]}_fd{SIGN_NAMES[fd_sign]}_{vctrl_mv}mv_ua"
        states[(pd_sign, fd_sign)] = _number(part, key, "summer")
    return states


def fd_current(part, vctrl_v):
    """Summer current into vctrl (A) for a full positive FD input, signed."""
    split = loop.summer_split(summer_states(part, int(round(vctrl_v * 1e3))))
    if split["fd"] == 0:
        raise FitError("the summer gives no FD current")
    return split["fd"] * 1e-6


def dac_lsb(part):
    """DAC current per LSB (A), positive when s = 1 sources current."""
    try:
        return loop.dac_linearity(*loop.dac_transfer(part))["lsb"] * 1e-6
    except ValueError as error:
        raise FitError(f"DAC sweep: {error}") from error


def pd_voltage(part, phase):
    """Mean PD differential output (V) of the fixed-phase sweep in PRBS7 traffic,
    on the phases of the model's PD table."""
    fixed = _vector(part.get("pd_fixed_phase_s"), "detector.pd_fixed_phase_s", 8, rising=True)
    volts = _vector(part.get("pd_fixed_voltage_v"), "detector.pd_fixed_voltage_v", 8)
    if volts.size != fixed.size:
        raise FitError(f"the fixed-phase sweep holds {fixed.size} phases and "
                       f"{volts.size} voltages")
    slack = 1e-3 * (fixed[-1] - fixed[0])
    if phase[0] < fixed[0] - slack or phase[-1] > fixed[-1] + slack:
        raise FitError("the PD table reaches beyond the fixed-phase sweep")
    return np.interp(phase, fixed, volts)


def summer_model(detector_part, summer, phase, corner, text=None):
    """The summer as built: the PD output voltage against phase, the input
    filter's differential time constant, the static transfer from PD input
    (V) to output current (A), and the lag of the mirrors behind it.

    The step bench drives the summer through STEP_SOURCE_OHM a side with a
    full-swing flip, and the preamp's output crosses zero when the filter has
    charged ln 2 of the way, so that share of the measured mean delay belongs to
    the filter and the rest is the lag of the pairs and mirrors."""
    corner = _corner(corner)
    volts = pd_voltage(detector_part, phase)
    drive = _vector(summer.get("summer_pd_transfer_v"), "summer.summer_pd_transfer_v", 5,
                    rising=True)
    output = _vector(summer.get("summer_pd_transfer_a"), "summer.summer_pd_transfer_a", 5)
    if output.size != drive.size:
        raise FitError(f"the summer transfer holds {drive.size} inputs and {output.size} currents")
    if not output[0] < 0 < output[-1]:
        raise FitError("the summer transfer does not run from sinking to sourcing")
    try:
        rin, cin = loop.summer_input_values(sim.netlist_text(["summer"]) if text is None else text)
    except ValueError as error:
        raise FitError(f"summer netlist: {error}") from error
    rc = 2 * rin * corner.res_scale * cin * corner.cap_scale
    step_rc = 2 * (rin + loop.STEP_SOURCE_OHM) * corner.res_scale * cin * corner.cap_scale
    tau = _number(summer, "summer_tau_ps", "summer", positive=True) * 1e-12
    mirror = tau - math.log(2) * step_rc
    if mirror <= 0:
        raise FitError(f"the summer's measured lag {tau * 1e12:.0f} ps is shorter than its "
                       f"input filter allows ({math.log(2) * step_rc * 1e12:.0f} ps)")
    return {"pd_voltage_v": volts.tolist(), "summer_rc_s": rc, "summer_in_v": drive.tolist(),
            "summer_out_a": output.tolist(), "summer_tau_s": mirror}


def ring_curves(table):
    """Band table, centring and vctrl curves of a ring table, the last two as
    ratios to their middle point. The band table holds the normal range and then the
    low range, whose 16 entries are zero where the table did not measure it. A table of
    some bands alone (ring.near_table, whose bands lists them) gives band_freq_hz as a
    dict by band. Keys may be strings, as a table read back from JSON has them."""
    if not isinstance(table, dict):
        raise FitError("the ring table must be a dict")
    if "bands" in table:
        band_freq = near_bands(table)
    else:
        bands = _vector(table.get("band_freq"), "ring_table.band_freq", ring.BANDS, rising=True)
        if bands.size != ring.BANDS or np.any(bands <= 0):
            raise FitError(f"the band table must hold {ring.BANDS} positive frequencies")
        low = table.get("low_band_freq") or []
        if len(low):
            low = _vector(low, "ring_table.low_band_freq", ring.BANDS, rising=True)
            if low.size != ring.BANDS or np.any(low <= 0):
                raise FitError(f"the low range must hold {ring.BANDS} positive frequencies")
        else:
            low = np.zeros(ring.BANDS)
        band_freq = bands.tolist() + low.tolist()
    try:
        cen = {int(code): float(f) for code, f in table["cen_freq"].items()}
        vct = {round(float(v), 6): float(f) for v, f in table["vctrl_freq"].items()}
        cen_mid = int(table["cen_mid"])
        vctrl_mid = round(float(table["vctrl_mid"]), 6)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise FitError(f"garbled ring table: {error}") from error

    codes = sorted(cen)
    cen_freq = _vector([cen[c] for c in codes], "ring_table.cen_freq", 2)
    if cen_mid not in cen or codes[0] < 0 or codes[-1] >= ring.CODES:
        raise FitError("the centring sweep must hold the middle code, all within the DAC")
    if np.any(cen_freq <= 0):
        raise FitError("ring_table.cen_freq holds a non-positive frequency")

    volts = sorted(vct)
    vctrl_freq = _vector([vct[v] for v in volts], "ring_table.vctrl_freq", 2, rising=True)
    if vctrl_mid not in vct or vctrl_freq[0] <= 0:
        raise FitError("the vctrl sweep must hold the middle point and positive frequencies")
    return {"band_freq_hz": band_freq, "cen_mid": cen_mid, "cen_codes": codes,
            "cen_ratio": (cen_freq / cen[cen_mid]).tolist(), "vctrl_mid_v": vctrl_mid,
            "vctrl_points_v": volts, "vctrl_ratio": (vctrl_freq / vct[vctrl_mid]).tolist(),
            "vctrl_min_v": volts[0], "vctrl_max_v": volts[-1]}


def near_bands(table):
    """Frequency by band of a table of adjacent bands that rise with the band code."""
    try:
        bands = [int(band) for band in table["bands"]]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"garbled band list: {error}") from error
    freq = _vector(table.get("band_freq"), "ring_table.band_freq", 2, rising=True)
    if len(bands) != freq.size or bands != list(range(bands[0], bands[0] + len(bands))):
        raise FitError("the bands run must be adjacent and match their frequencies")
    if bands[0] < 0 or bands[-1] >= ring.BANDS or np.any(freq <= 0):
        raise FitError("a band run lies outside the band code or has no frequency")
    return dict(zip(bands, freq.tolist()))


def pulse_shape(part):
    """Pulse response at the sampler input as the model steps it."""
    ui = _number(part, "ui_s", "pulse", positive=True)
    if abs(ui - UI) > 1e-3 * UI:
        raise FitError(f"the pulse response was taken at a UI of {ui:g} s")
    step = _number(part, "dt_s", "pulse", positive=True)
    if step > UI / 4:
        raise FitError(f"the pulse response step {step:g} s is too coarse")
    values = _vector(part.get("v"), "pulse.v", int(math.ceil(3 * UI / step)))
    if not np.max(np.abs(values)) > 0:
        raise FitError("the pulse response is flat")
    return {"pulse_dt_s": step, "pulse_t0_s": _number(part, "t0_s", "pulse"),
            "pulse_v": values.tolist(),
            "det_delay_s": _number(part, "det_delay_s", "pulse")}


# FIT

def parameters(inputs, corner):
    """Every model parameter at the corner (SI units), from the inputs that
    model_inputs collects. Only ui_s, rj_ui, seed and sampler_offset_v are
    set rather than measured."""
    corner = _corner(corner)
    table = inputs.get("ring_table") if isinstance(inputs, dict) else None
    curves = ring_curves(table)
    detector_part = _section(inputs, "detector")
    summer = _section(inputs, "summer")
    filter_part = _section(inputs, "filter")
    sampling = _section(inputs, "sampling")

    phase, current = pd_characteristic(detector_part)
    hold = _number(filter_part, "hold_v", "filter")
    if not curves["vctrl_min_v"] <= hold <= curves["vctrl_max_v"]:
        raise FitError(f"the held vctrl {hold:g} V lies outside the measured vctrl sweep")
    tau = _number(summer, "summer_tau_ps", "summer", positive=True) * 1e-12
    instants = {key: _number(sampling, key, "sampling") for key in
                ("sample_even_s", "sample_odd_s")}
    for key, value in instants.items():
        if abs(value) >= 2 * UI:
            raise FitError(f"sampling.{key} = {value:g} s lies beyond a ring period")

    params = {"ui_s": UI, "vdd_v": float(corner.vdd), "rj_ui": RJ_UI, "seed": SEED,
              "sampler_offset_v": SAMPLER_OFFSET_V}
    params.update(pulse_shape(_section(inputs, "pulse")))
    params.update(instants)
    params.update(pd_phase_s=phase.tolist(), pd_current_a=current.tolist(),
                  fd_current_a=fd_current(summer, curves["vctrl_mid_v"]),
                  fd_fast_sign=fd_fast_sign(detector_part, inputs.get("fd_steps", FD_STEPS)),
                  summer_tau_s=tau,
                  dac_lsb_a=dac_lsb(_section(inputs, "dac")),
                  rz_ohm=_number(filter_part, "rz_ohm", "filter", positive=True),
                  cz_f=_number(filter_part, "cz_f", "filter", positive=True),
                  cr_f=_number(filter_part, "cr_f", "filter", positive=True),
                  hold_v=hold)
    params.update(curves)
    params.update(summer_model(detector_part, summer, phase, corner))
    if set(params) != set(KEYS):
        raise FitError(f"parameter set differs from the model's: {sorted(set(params) ^ set(KEYS))}")
    return {key: params[key] for key in KEYS}


# BENCH RUNS

def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _has(part, keys):
    return isinstance(part, dict) and all(key in part for key in keys)


DETECTOR_KEYS = ("pd_fixed_phase_s", "pd_fixed_current_a")


def model_inputs(corner=None, drive=None, known=None, with_noise=True, fd_steps=FD_STEPS):
    """Bench results that the fit needs at the corner, running only what
    known does not already hold. The detector's FD runs are made at +/- each of
    fd_steps (%): the fit reads the sign at 6%, and 3% only checks that sign.

    known takes the results that the blocks bench has collected in the same
    run, under its own names: ring_table (ring.table), pd (detector.bench) and
    loop (the summer, step and loop figures), and may also hold pulse,
    sampling and phase_noise. The detector runs at the design ratio alone, without
    the pattern zeros. The model's parameters take nothing from the ring's phase noise,
    which only the jitter budget reads, so with_noise false leaves it out (phase_noise
    None).
    Returns the inputs of parameters() with the CPU seconds spent here."""
    corner = _corner(corner)
    steps = fd_step_set(fd_steps)
    name = None if os.environ.get("SIGNOFF_CORNER") == corner.name else corner.name
    known = dict(known or {})
    before = _cpu_seconds()
    parts = {}

    def timed(label, function, *args, **kwargs):
        start = _cpu_seconds()
        try:
            return function(*args, **kwargs)
        finally:
            parts[label] = parts.get(label, 0.0) + _cpu_seconds() - start

    table = known.get("ring_table") or timed("ring_table", ring.table, name)

    def stage_drive():
        return ring.stage_drive(table) if drive is None else drive

    pd = known.get("pd")
    wanted = DETECTOR_KEYS + tuple(f"fd_dc_{side}{step}_mv" for step in steps
                                   for side in ("p", "m"))
    if not _has(pd, wanted):
        pd = timed("detector", detector.model_bench, name, stage_drive(), fd_steps=steps)

    found = known.get("loop") or {}
    summer = {key: value for key, value in found.items() if key.startswith("summer_")}
    vctrl_mv = int(round(float(table["vctrl_mid"]) * 1e3))
    states = [f"summer_pd{SIGN_NAMES[pd_sign]}_fd{SIGN_NAMES[fd_sign]}_{vctrl_mv}mv_ua"
              for pd_sign, fd_sign in SUMMER_KEYS]
    if not _has(summer, states):
        summer.update(timed("summer", loop.summer_currents, corner))
    if "summer_tau_ps" not in summer:
        summer.update(timed("summer_step", loop.summer_step, corner))
    if not _has(summer, ("summer_pd_transfer_v", "summer_pd_transfer_a")):
        levels, currents, _ = timed("summer_transfer", loop.summer_transfer, corner,
                                    loop.pd_common_mode(corner), 121, tag="summer_pd_transfer")
        summer.update(summer_pd_transfer_v=levels.tolist(),
                      summer_pd_transfer_a=(currents * 1e-6).tolist())
    dac = found.get("dac_currents_ua") or timed("dac", loop.dac_currents, corner)

    filter_part = timed("filter", loop.filter_scaled, corner)
    filter_part["hold_v"] = timed("filter", loop.held_voltage, corner)

    pulse = known.get("pulse") or timed("pulse", frontend.pulse_response, name)
    sampling = known.get("sampling") or timed("sampling", sampler.sampling_instants, corner,
                                              stage_drive())
    noise = known.get("phase_noise")
    if noise is None and with_noise:
        noise = timed("phase_noise", ring.phase_noise, name, tab=table)

    return {"corner": corner.name, "ring_table": table, "detector": pd, "fd_steps": steps,
            "summer": summer, "dac": dac, "filter": filter_part, "pulse": pulse,
            "sampling": sampling, "phase_noise": noise, "cpu_s": _cpu_seconds() - before,
            "cpu_parts_s": parts}


# TYPICAL CASE

def write_case(path, corner_name="tt"):
    """Fit the model at a corner from fresh bench runs and write it as a parameter
    set for the logic bench and the tests."""
    import json
    from pathlib import Path
    corner = sim.current_corner(corner_name)
    # the logic bench's low_range case needs the low range, which a table at tt would skip
    table = ring.table(corner.name, every_range=True)
    params = parameters(model_inputs(corner, known={"ring_table": table}), corner)
    source = (f"scripts/model_case.py: the model fitted at {corner.name} "
              "from its block benches (fit.model_inputs and fit.parameters)")
    Path(path).write_text(json.dumps({"generated_by": source, "params": params}, indent=1) + "\n")
    return params
