"""Benches of the receiver front end (rx_term, ctle, data_shift), the bias block, and the
pulse response at the sampler input with its check against the whole slice."""

import os
import re

import numpy as np

from kokring import channel, driver, loop, ring, sim
from kokring.driver import prbs7

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CELLS = ["rx_term", "ctle", "data_shift", "bias"]
UI = 125e-12
EDGE = 20e-12
SWING = 0.45  # far-end driver, differential peak to peak into 50 ohm a side
SETTLE_BITS = 32
LINE_CURRENT = 40e-6  # a 4-fin diode on a bias line at tt
CHANNEL = sim.ROOT / "bench" / "channel.sp"


# MEASUREMENTS

def driver_pwl(bits, high, low, ui=UI, edge=EDGE, delay=0.0, idle=None):
    """PWL points for an NRZ bit stream with linear edges centred on the bit
    boundaries, bit k starting at delay + k*ui. With idle given, the line
    rests there until the first bit, so the operating point sees no data."""
    if len(bits) == 0:
        raise ValueError("no bits")
    level = [high if bit else low for bit in bits]
    if idle is None:
        points = [(0.0, level[0])]
    else:
        if delay < edge:
            raise ValueError("an idle start needs a delay of at least one edge")
        points = [(0.0, idle), (delay - edge / 2, idle), (delay + edge / 2, level[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = delay + k * ui - edge / 2
            points.append((start, level[k - 1]))
            points.append((start + edge, level[k]))
    points.append((delay + len(bits) * ui, level[-1]))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def boost_figures(freq, gain, at=4e9):
    """DC gain, peak, and boost at `at` over DC from an .ac magnitude (V/V)."""
    freq = np.asarray(freq, float)
    gain = np.abs(np.asarray(gain, float))
    if freq.size < 3 or freq.shape != gain.shape or not np.all(np.diff(freq) > 0):
        raise ValueError("need an increasing frequency sweep with one gain a point")
    if not (freq[0] <= at <= freq[-1]) or freq[0] > at / 100:
        raise ValueError("sweep must start two decades below and reach the boost frequency")
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise ValueError("gain must be positive and finite")
    dc = gain[0]
    top = int(np.argmax(gain))
    level = np.interp(np.log(at), np.log(freq), 20 * np.log10(gain))
    return {"dc_gain": float(dc), "dc_gain_db": float(20 * np.log10(dc)),
            "peak_gain_db": float(20 * np.log10(gain[top])),
            "peak_ghz": float(freq[top] / 1e9),
            "boost_db": float(level - 20 * np.log10(dc))}


def eye_fold(time, volts, bits, ui=UI, skip=SETTLE_BITS, step=1e-12, latency=(0.0, 1e-9),
             threshold=0.0):
    """Eye of a waveform that carries `bits`: height (V), width (UI) and
    amplitude (V, mean one less mean zero at the eye centre).

    Every delay in `latency` is tried, and at each one the bits after `skip`
    are sampled one UI apart. The height is the lowest one less the highest
    zero at the best delay. The width is the span of delays around it over
    which every one stays above `threshold` and every zero below it.
    """
    time = np.asarray(time, float)
    volts = np.asarray(volts, float)
    bits = np.asarray(bits, int)
    if time.size < 2 or time.shape != volts.shape or not np.all(np.diff(time) >= 0):
        raise ValueError("waveform needs increasing time and one value a point")
    if not np.all(np.isfinite(volts)):
        raise ValueError("waveform has non-finite values")
    if not set(np.unique(bits)) <= {0, 1}:
        raise ValueError("bits must be 0 or 1")
    used = np.arange(skip, bits.size)
    ones, zeros = used[bits[used] == 1], used[bits[used] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("need both ones and zeros after the settling bits")
    delays = np.arange(latency[0], latency[1], step)
    if delays.size == 0 or time[-1] < latency[1] + bits.size * ui - ui / 2:
        raise ValueError("waveform is shorter than the bits and the latency range")
    low_one = np.array([np.interp(d + (ones + 0.5) * ui, time, volts).min() for d in delays])
    high_zero = np.array([np.interp(d + (zeros + 0.5) * ui, time, volts).max() for d in delays])
    heights = low_one - high_zero
    best = int(np.argmax(heights))
    amplitude = float(np.interp(delays[best] + (ones + 0.5) * ui, time, volts).mean()
                      - np.interp(delays[best] + (zeros + 0.5) * ui, time, volts).mean())
    if heights[best] <= 0:
        return {"height": 0.0, "width_ui": 0.0, "amplitude": amplitude}
    open_ = (low_one > threshold) & (high_zero < threshold)
    if not open_[best]:
        return {"height": float(heights[best]), "width_ui": 0.0, "amplitude": amplitude}
    left = best
    while left > 0 and open_[left - 1]:
        left -= 1
    right = best
    while right < delays.size - 1 and open_[right + 1]:
        right += 1
    if left == 0 or right == delays.size - 1:
        raise ValueError("eye is open at the edge of the latency range; widen it")
    return {"height": float(heights[best]), "width_ui": (right - left + 1) * step / ui,
            "amplitude": amplitude}


def ir_spread(lines):
    """Largest departure (%) of I*res_scale from its value at tt.

    lines maps a corner name to (current, res_scale); tt must be present."""
    if "tt" not in lines:
        raise ValueError("I*R spread needs the tt corner")
    reference = lines["tt"][0] * lines["tt"][1]
    if reference <= 0:
        raise ValueError("no current at tt")
    return max(abs(current * scale / reference - 1) * 100
               for current, scale in lines.values())


def worst_headroom(margins):
    """Smallest Vds - Vdsat (mV) and the device it belongs to."""
    if not margins:
        raise ValueError("no devices")
    name = min(margins, key=margins.get)
    return margins[name], name


# BENCH PARTS

VBN_STANDIN = """
* vbn stand-in
Ibn vdd_bias vbn {40u/res_scale}
Nbn vbn vbn 0 0 nmos_lvt l=20n nfin=4
"""

# Loads at the sizes the next stages use: two sampler data pairs (96 slvt
# fins a side each) on the CTLE output, and eight detector clock pairs plus
# four mux selects (64 slvt fins a side each) on the data_shift output, whose
# drains sit on the upper pairs' common source.
LOADS = """
* sampler data pairs
Nsp sdp ctp stail 0 nmos_slvt l=20n nfin=4 nf=48
Nsn sdn ctn stail 0 nmos_slvt l=20n nfin=4 nf=48
Rsdp sdp vdd_load {300*res_scale}
Rsdn sdn vdd_load {300*res_scale}
Nst stail vbn 0 0 nmos_lvt l=20n nfin=4 nf=20
* detector clock pairs and selects
Ndp dsource_p dsp dtail 0 nmos_slvt l=20n nfin=4 nf=192
Ndn dsource_n dsn dtail 0 nmos_slvt l=20n nfin=4 nf=192
Vdsp dsource_p 0 0.3
Vdsn dsource_n 0 0.3
Ndt dtail vbn 0 0 nmos_lvt l=20n nfin=4 nf=48
"""

FRONT_END = """
Vdd vdd 0 {vdd}
Vdd_term vdd_term 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_shift vdd_shift 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Xterm padp padn vdd_term 0 rx_term
Xctle padp padn ctp ctn vbn vdd_ctle 0 ctle
Xshift ctp ctn dsp dsn vdd_shift 0 data_shift
"""

STANDIN_CHANNEL = """
* stand-in channel, 7 dB at 4 GHz between 50 ohm ports, pads apart
.subckt standin_channel inp inn outp outn
Xp inp outp standin_side
Xn inn outn standin_side
.ends
.subckt standin_side a b
R1 a 1 1.5
C1 1 0 0.4p
R2 1 2 3
C2 2 0 0.4p
R3 2 3 3
C3 3 0 0.4p
R4 3 4 3
C4 4 0 0.4p
R5 4 5 3
C5 5 0 0.4p
R6 5 6 3
C6 6 0 0.4p
R7 6 b 1.5
.ends
"""


def channel_text():
    """The channel between driver node txp/txn and pads padp/padn, with pads."""
    if CHANNEL.exists():
        return (f".include {CHANNEL}\n"
                "Xchannel txp txn padp padn channel\n"
                "Xpad_txp txp 0 pad\nXpad_txn txn 0 pad\n"
                "Xpad_rxp padp 0 pad\nXpad_rxn padn 0 pad\n"), "channel"
    return (STANDIN_CHANNEL + "Xchannel txp txn padp padn standin_channel\n"
            "Cpad_txp txp 0 150f\nCpad_txn txn 0 150f\n"
            "Cpad_rxp padp 0 150f\nCpad_rxn padn 0 150f\n"), "standin"


def driver_text(bits):
    half = SWING / 2  # open-circuit swing a side, halved by the matched load
    return (f"Vdrvp drvp 0 PWL({driver_pwl(bits, half, -half, delay=UI, idle=0)})\n"
            f"Vdrvn drvn 0 PWL({driver_pwl(bits, -half, half, delay=UI, idle=0)})\n"
            "Rdrvp drvp acp 50\nRdrvn drvn acn 50\n"
            "Cacp acp txp 10n\nCacn acn txn 10n\n")


def _folder(bench, corner):
    return sim.run_dir(f"frontend/{bench}_{corner.name}")


# BENCHES

def ctle_ac(corner_name=None):
    """CTLE small-signal gain into its real load: DC gain (V/V and dB), peak
    gain (dB) and frequency (GHz), boost at 4 GHz over DC (dB), and the
    data_shift output over the CTLE output at 4 GHz and 100 MHz."""
    corner = sim.current_corner(corner_name)
    body = (VBN_STANDIN + LOADS + """
Vdd vdd 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_shift vdd_shift 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_term vdd_term 0 {vdd}
Xterm padp padn vdd_term 0 rx_term
* ideal source coupled in, so that rx_term keeps the input level
Vinp sourcep 0 dc 0 ac 0.5
Vinn sourcen 0 dc 0 ac -0.5
Cinp sourcep padp 1
Cinn sourcen padn 1
Xctle padp padn ctp ctn vbn vdd_ctle 0 ctle
Xshift ctp ctn dsp dsn vdd_shift 0 data_shift
.ac dec 50 10meg 40g
.control
run
wrdata ctle_ac.txt vm(ctp,ctn) vm(dsp,dsn)
.endc
""")
    folder = _folder("ctle_ac", corner)
    sim.run(folder, corner, body, cells=CELLS)
    freq, columns = sim.read_table(folder / "ctle_ac.txt")
    result = boost_figures(freq, columns[:, 0])
    result["shift_gain_4g"] = float(np.interp(4e9, freq, columns[:, 1])
                                    / np.interp(4e9, freq, columns[:, 0]))
    result["shift_gain_100m"] = float(np.interp(1e8, freq, columns[:, 1])
                                      / np.interp(1e8, freq, columns[:, 0]))
    return result


def operating_point(corner_name=None):
    """Levels, block supply currents and CTLE stack margins at the operating point."""
    corner = sim.current_corner(corner_name)
    body = (VBN_STANDIN + LOADS + FRONT_END + """
.control
op
echo "ctle_cm = $&v(ctp)"
echo "ctle_cmn = $&v(ctn)"
echo "shift_cm = $&v(dsp)"
echo "shift_cmn = $&v(dsn)"
echo "term_cm = $&v(padp)"
echo "i_term = $&i(vdd_term)"
echo "i_ctle = $&i(vdd_ctle)"
echo "i_shift = $&i(vdd_shift)"
echo "vdsat_pair_p = $&@n.xctle.nip[vdssat]"
echo "vdsat_pair_n = $&@n.xctle.nin[vdssat]"
echo "vdsat_tail_p = $&@n.xctle.ntp[vdssat]"
echo "vdsat_tail_n = $&@n.xctle.ntn[vdssat]"
echo "node_outp = $&v(ctp)"
echo "node_outn = $&v(ctn)"
echo "node_sp = $&v(xctle.sp)"
echo "node_sn = $&v(xctle.sn)"
.endc
""")
    log = sim.run(_folder("op", corner), corner, body, cells=CELLS)
    names = ["ctle_cm", "ctle_cmn", "shift_cm", "shift_cmn", "term_cm", "i_term",
             "i_ctle", "i_shift", "node_outp", "node_outn", "node_sp", "node_sn"]
    names += [f"vdsat_{device}" for device in ("pair_p", "pair_n", "tail_p", "tail_n")]
    values = sim.figures(log, names)
    margins = {  # pair p drains into outn, so that the stage does not invert
        "pair_p": values["node_outn"] - values["node_sp"] - values["vdsat_pair_p"],
        "pair_n": values["node_outp"] - values["node_sn"] - values["vdsat_pair_n"],
        "tail_p": values["node_sp"] - values["vdsat_tail_p"],
        "tail_n": values["node_sn"] - values["vdsat_tail_n"]}
    margins = {name: value * 1e3 for name, value in margins.items()}
    headroom, device = worst_headroom(margins)
    return {"ctle_cm_v": (values["ctle_cm"] + values["ctle_cmn"]) / 2,
            "shift_cm_v": (values["shift_cm"] + values["shift_cmn"]) / 2,
            "term_cm_v": values["term_cm"],
            "term_ma": -values["i_term"] * 1e3,
            "ctle_ma": -values["i_ctle"] * 1e3,
            "shift_ma": -values["i_shift"] * 1e3,
            "stack_headroom_mv": headroom, "stack_worst": device,
            "tail_headroom_mv": min(margins["tail_p"], margins["tail_n"]),
            "tail_vdsat_mv": values["vdsat_tail_p"] * 1e3,
            "pair_vdsat_mv": values["vdsat_pair_p"] * 1e3,
            "ctle_source_v": values["node_sp"]}


def stack_headroom(corner_name=None):
    """Smallest Vds - Vdsat (mV) over the CTLE tails and input pair."""
    return operating_point(corner_name)["stack_headroom_mv"]


def ctle_eye(corner_name=None, periods=1):
    """PRBS7 at 8 GBd from the far-end driver through the channel into the front end.

    Returns the eye (height in mV differential, width in UI, amplitude in mV)
    at the pads, the CTLE output and the data_shift output, the CTLE
    peak-to-peak swing, and the common modes averaged over the checked bits."""
    corner = sim.current_corner(corner_name)
    bits = prbs7(SETTLE_BITS + 127 * periods)
    channel, kind = channel_text()
    stop = (len(bits) + 10) * UI
    body = (VBN_STANDIN + LOADS + FRONT_END + driver_text(bits) + channel + f"""
.tran 0.5p {stop:.6g} 0 1p
.control
run
wrdata eye.txt v(ctp,ctn) v(dsp,dsn) v(ctp)+v(ctn) v(dsp)+v(dsn) v(padp,padn)
.endc
""")
    folder = _folder("eye", corner)
    sim.run(folder, corner, body, cells=CELLS)
    time, columns = sim.read_table(folder / "eye.txt")
    time = time - UI  # first bit leaves the driver one UI in
    result = {"channel": kind}
    for name, column in (("ctle", 0), ("shift", 1), ("pad", 4)):
        eye = eye_fold(time, columns[:, column], bits)
        result[f"{name}_eye_mv"] = eye["height"] * 1e3
        result[f"{name}_eye_ui"] = eye["width_ui"]
        result[f"{name}_amplitude_mv"] = eye["amplitude"] * 1e3
    checked = time >= SETTLE_BITS * UI
    result.update({
            "ctle_swing_mvpp": float(np.ptp(columns[checked, 0]) * 1e3),
            "ctle_cm_v": float(np.mean(columns[checked, 2]) / 2),
            "shift_cm_v": float(np.mean(columns[checked, 3]) / 2),
            "bits": len(bits) - SETTLE_BITS})
    return result


BIAS = """
Vdd_bias vdd_bias 0 {vdd}
Ibench vdd_bias ibias_in 50u
Xbias ibias_in vbn vbgm vdd_bias 0 bias
* tail gates on the lines, 1200 fins each
Ntails_bn tails_bn vbn 0 0 nmos_lvt l=20n nfin=4 nf=300
Ntails_gm tails_gm vbgm 0 0 nmos_lvt l=20n nfin=4 nf=300
"""
TAIL_DRAINS = """
Vtails_bn tails_bn 0 0.2
Vtails_gm tails_gm 0 0.2
"""


def bias_lines(corner_name=None):
    """Line voltages, the current a 4-fin diode draws from each, and the bias
    block's supply current (bench current included)."""
    corner = sim.current_corner(corner_name)
    body = BIAS + TAIL_DRAINS + """
Nprobe_bn probe_bn vbn 0 0 nmos_lvt l=20n nfin=4
Nprobe_gm probe_gm vbgm 0 0 nmos_lvt l=20n nfin=4
Vprobe_bn probe_bn 0 0
Vprobe_gm probe_gm 0 0
.control
op
let line_bn = v(vbn)
let line_gm = v(vbgm)
alter vprobe_bn dc = $&line_bn
alter vprobe_gm dc = $&line_gm
op
echo "vbn = $&v(vbn)"
echo "vbgm = $&v(vbgm)"
echo "i_vbn = $&i(vprobe_bn)"
echo "i_vbgm = $&i(vprobe_gm)"
echo "i_bias = $&i(vdd_bias)"
echo "gm_vbn = $&@nprobe_bn[gm]"
echo "gm_vbgm = $&@nprobe_gm[gm]"
echo "v_set = $&v(xbias.set)"
echo "v_ref = $&v(xbias.ref)"
echo "v_kick = $&v(xbias.kick)"
.endc
"""
    log = sim.run(_folder("bias", corner), corner, body, cells=CELLS)
    values = sim.figures(log, ["vbn", "vbgm", "i_vbn", "i_vbgm", "i_bias", "v_set",
                               "v_ref", "v_kick", "gm_vbn", "gm_vbgm"])
    return {"vbn_v": values["vbn"], "vbgm_v": values["vbgm"],
            "vbn_diode_ua": -values["i_vbn"] * 1e6, "vbgm_diode_ua": -values["i_vbgm"] * 1e6,
            "vbn_ir_ratio": -values["i_vbn"] * corner.res_scale / LINE_CURRENT,
            "vbgm_ir_ratio": -values["i_vbgm"] * corner.res_scale / LINE_CURRENT,
            "bias_ma": -values["i_bias"] * 1e3,
            "vbgm_gmr_us": values["gm_vbgm"] * corner.res_scale * 1e6,
            "vbn_gmr_us": values["gm_vbn"] * corner.res_scale * 1e6,
            "set_v": values["v_set"], "ref_v": values["v_ref"], "startup_gate_v": values["v_kick"]}


def bias_startup(corner_name=None):
    """Both lines after a 20 ns supply ramp: final values and the time each
    takes to come within 2% of them."""
    corner = sim.current_corner(corner_name)
    body = """
Vdd_bias vdd_bias 0 PWL(0 0 20n {vdd})
Ibench vdd_bias ibias_in PWL(0 0 20n 50u)
Xbias ibias_in vbn vbgm vdd_bias 0 bias
Ntails_bn tails_bn vbn 0 0 nmos_lvt l=20n nfin=4 nf=300
Ntails_gm tails_gm vbgm 0 0 nmos_lvt l=20n nfin=4 nf=300
""" + TAIL_DRAINS + """
.tran 10p 1u 0 100p
.control
run
wrdata bias_startup.txt v(vbn) v(vbgm)
.endc
"""
    folder = _folder("bias_startup", corner)
    sim.run(folder, corner, body, cells=CELLS)
    time, columns = sim.read_table(folder / "bias_startup.txt")
    result = {}
    for name, column in (("vbn", 0), ("vbgm", 1)):
        line = columns[:, column]
        final = float(np.mean(line[time > 0.9e-6]))
        result[f"{name}_v"] = final
        result[f"{name}_settle_ns"] = settle_time(time, line, final, 0.02) * 1e9
    return result


def bias_kickback(corner_name=None, cycles=40):
    """Ripple (mV peak to peak) and mean shift of both lines while 1200 fins
    of tails on each have their drains switched at 4 GHz."""
    corner = sim.current_corner(corner_name)
    stop = 1e-9 + cycles * 250e-12
    body = BIAS + f"""
Vkick kick 0 PULSE(0.1 0.6 1n 20p 20p 105p 250p)
Rtails_bn kick tails_bn 30
Rtails_gm kick tails_gm 30
.tran 1p {stop:.6g} 0 2p
.control
run
wrdata bias_kick.txt v(vbn) v(vbgm)
.endc
"""
    folder = _folder("bias_kick", corner)
    sim.run(folder, corner, body, cells=CELLS)
    time, columns = sim.read_table(folder / "bias_kick.txt")
    quiet = time < 1e-9
    last = time > stop - 10 * 250e-12
    result = {}
    for name, column in (("vbn", 0), ("vbgm", 1)):
        line = columns[:, column]
        result[f"{name}_ripple_mv"] = float(np.ptp(line[last]) * 1e3)
        result[f"{name}_kick_shift_mv"] = float((np.mean(line[last]) - np.mean(line[quiet])) * 1e3)
    return result


def settle_time(time, volts, final, tolerance):
    """Last time the waveform lies outside final*(1 +/- tolerance)."""
    time = np.asarray(time, float)
    volts = np.asarray(volts, float)
    if time.size == 0 or time.shape != volts.shape or final == 0:
        raise ValueError("need a waveform and a nonzero final value")
    outside = np.abs(volts - final) > abs(final) * tolerance
    quiet_from = np.nonzero(outside)[0]
    if quiet_from.size == 0:
        return float(time[0])
    if quiet_from[-1] == time.size - 1:
        raise ValueError("waveform never settles")
    return float(time[quiet_from[-1] + 1])


# CORNER SUMMARY

def corner_figures(corner_name=None):
    """Every front-end and bias figure at one corner, as one flat dict."""
    result = {}
    for prefix, bench in (("op", operating_point), ("ac", ctle_ac), ("eye", ctle_eye),
                          ("bias", bias_lines), ("startup", bias_startup),
                          ("kick", bias_kickback)):
        for name, value in bench(corner_name).items():
            result[f"{prefix}.{name}"] = value
    return result


def bias_spread(corners=CORNERS):
    """vbn I*R spread (%) over the corners against tt, from bias_lines at each."""
    lines = {}
    for name in corners:
        figures = bias_lines(name)
        lines[name] = (figures["vbn_diode_ua"], sim.current_corner(name).res_scale)
    return ir_spread(lines)


def ctle_dc_transfer(corner_name=None, volts=0.05):
    """Differential CTLE output (V) for a DC differential input of `volts`."""
    corner = sim.current_corner(corner_name)
    body = (VBN_STANDIN + LOADS + f"""
Vdd vdd 0 {{vdd}}
Vdd_ctle vdd_ctle 0 {{vdd}}
Vdd_shift vdd_shift 0 {{vdd}}
Vdd_bias vdd_bias 0 {{vdd}}
Vdd_load vdd_load 0 {{vdd}}
* inputs around the rx_term divider level
Vinp padp 0 {{vdd*25/39 + {volts / 2:g}}}
Vinn padn 0 {{vdd*25/39 - {volts / 2:g}}}
Xctle padp padn ctp ctn vbn vdd_ctle 0 ctle
Xshift ctp ctn dsp dsn vdd_shift 0 data_shift
.control
op
let ctle_out = v(ctp) - v(ctn)
echo "ctle_out = $&ctle_out"
.endc
""")
    log = sim.run(_folder("dc", corner), corner, body, cells=CELLS)
    return sim.figures(log, ["ctle_out"])["ctle_out"]


# PULSE RESPONSE

PULSE_START = 100e-12          # first bit boundary at the driver
PULSE_ZEROS = 16               # zeros ahead of the lone one
PULSE_TAIL = 16                # zeros after it
PULSE_DT = UI / 32
PULSE_BEFORE_UI = 2
PULSE_AFTER_UI = 12
# Band and centring code of the ring, held by the filter. The ring only has to run near
# 4 GHz, so that the samplers and detector load the CTLE as they do in the lane.
PULSE_CODES = (7, 16)
# Step limit, relative tolerance and node shunt of each try, as in the lane
PULSE_SETTINGS = ((4e-12, 1e-3, 1e10), (2e-12, 1e-3, 1e10), (4e-12, 1e-4, 1e9),
                  (2e-12, 1e-4, 1e9), (1e-12, 1e-4, 1e9))
CHECK_BITS = 48
CHECK_SKIP = 12                # bits before the superposition is compared


class PulseError(ValueError):
    pass


def _checked_wave(t, wave, name):
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 3:
        raise PulseError(f"{name} needs matching time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))):
        raise PulseError(f"{name} has non-finite samples")
    if np.any(np.diff(t) < 0):
        raise PulseError(f"time of {name} does not rise")
    return t, wave


def symbol_response(t, one, zero, bit_start, ui=UI, dt=PULSE_DT, before_ui=PULSE_BEFORE_UI,
                    after_ui=PULSE_AFTER_UI):
    """Response to symbol +1 from the waves of a lone one and of all zeros on the same
    time points: half their difference, sampled every dt from t0 after the bit's start
    at the driver, 2 UI ahead of the cursor (the peak) and after_ui UI after it.
    Returns t0_s, the samples and the cursor's time after the bit start."""
    t, one = _checked_wave(t, one, "lone-one wave")
    _, zero = _checked_wave(t, zero, "all-zero wave")
    if dt <= 0 or dt > ui / 16:
        raise PulseError("the step must lie in (0, UI/16]")
    grid = np.arange(t[0], t[-1], dt / 4)
    half = np.interp(grid, t, (one - zero) / 2)
    late = grid >= bit_start
    if not np.any(late):
        raise PulseError("the run ends before the bit")
    top, bottom = half[late].max(), half[late].min()
    if top <= 0 or top < abs(bottom):
        raise PulseError("the response to a one is not a positive pulse")
    cursor = float(grid[late][np.argmax(half[late])] - bit_start)
    t0 = np.floor((cursor - before_ui * ui) / dt) * dt
    count = int(np.ceil((before_ui + after_ui) * ui / dt)) + 1
    if bit_start + t0 < t[0] or bit_start + t0 + (count - 1) * dt > t[-1]:
        raise PulseError("the run does not cover the pulse response")
    times = bit_start + t0 + dt * np.arange(count)
    values = np.interp(times, t, (one - zero) / 2)
    return {"t0_s": float(t0), "v": [float(v) for v in values], "cursor_s": cursor}


def stage_delay(t, upstream, downstream, after, ui=UI):
    """Delay (s) of a lone pulse from upstream to downstream: the mean of the delays of
    its rising and its falling zero crossing, the first ones after the time given, so
    that an offset of either wave cancels."""
    t, upstream = _checked_wave(t, upstream, "upstream wave")
    _, downstream = _checked_wave(t, downstream, "downstream wave")
    delays = []
    for direction in (+1, -1):
        first = [crossing for crossing in _crossings(t, upstream, direction) if crossing > after]
        if not first:
            raise PulseError("the upstream wave does not cross after the bit")
        later = [crossing for crossing in _crossings(t, downstream, direction)
                 if crossing > first[0] - ui / 2]
        if not later or abs(later[0] - first[0]) > ui / 2:
            raise PulseError("the downstream wave has no matching crossing")
        delays.append(later[0] - first[0])
    return float(np.mean(delays))


def _crossings(t, wave, direction):
    if direction > 0:
        index = np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.where((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    return t[index] - wave[index] * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])


def superpose(bits, pulse, times, start, ui=UI):
    """Sum of b_k v(t - start - k UI) at times, with b = +1 for a one and -1 for a zero
    and v the response of symbol_response (dict with t0_s, dt_s and v), zero outside
    its span."""
    try:
        t0, dt = float(pulse["t0_s"]), float(pulse["dt_s"])
        values = np.asarray(pulse["v"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise PulseError(f"garbled pulse response: {error}") from error
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or dt <= 0:
        raise PulseError("the pulse response needs finite samples and a positive step")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise PulseError("bits must be a 1-D stream of 0 and 1")
    times = np.asarray(times, dtype=float)
    span = t0 + dt * np.arange(values.size)
    total = np.zeros_like(times)
    for k, bit in enumerate(bits):
        total += (2 * int(bit) - 1) * np.interp(times - start - k * ui, span, values,
                                                left=0.0, right=0.0)
    return total


# PULSE FIXTURE
# The front end with the cells on its outputs: the samplers and the clock converter, and
# the detector cells that take the data. Their phase buffers are driven by sine sources in
# place of the ring, at the frequency, stage swing, common mode and phase of a ring run
# from the slice's start values. The phase must be right to a picosecond or so, because
# the samplers' kickback moves the flat top of the response by a few ps when a clock
# edge meets the lone one's edge. The clock converter on s0 is left out, because its
# unloaded output stops gear at the 4 ps step, and its 12 fins are 3% of the s0 load.
FIXTURE_SLICE_KEEP = ("xbias", "xterm", "xctle", "xshift", "xevenm", "xevens", "xoddm", "xodds",
                      "xoddr")
FIXTURE_DATA_PINS = ("dp", "dn")
FIXTURE_PHASES = {"c0": 0, "c45": 1, "c135": 3}   # ring stage of each detector phase


def _instances(text, subckt):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ms)^\.subckt\s+{subckt}\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise PulseError(f"no {subckt} subcircuit")
    return [line.split() for line in match.group(1).splitlines()
            if line.split() and line.split()[0].lower().startswith("x")]


def fixture_text(slice_text, detector_text, keep=FIXTURE_SLICE_KEEP):
    """Subcircuit pulse_rx (padp padn ibias p0 n0 p1 n1 p3 n3 vdd vss): the slice's
    instances in keep and the detector's instances on the data pins, dp and dn renamed
    dsp and dsn, with phase buffers as in the ring from the stage pins to c0, c45, c135
    and s0."""
    kept = [words for words in _instances(slice_text, "kokringcdr_rx")
            if words[0].lower() in keep]
    missing = set(keep) - {words[0].lower() for words in kept}
    if missing:
        raise PulseError(f"the slice has no instance {', '.join(sorted(missing))}")
    rename = {"dp": "dsp", "dn": "dsn"}
    detector = [[rename.get(word, word) for word in words]
                for words in _instances(detector_text, "detector")
                if set(words[1:]) & set(FIXTURE_DATA_PINS)]
    if not detector:
        raise PulseError("no detector instance takes the data")
    phases = {word[:-1] for words in detector for word in words[1:]
              if re.fullmatch(r"c\d+[pn]", word)}
    unknown = phases - set(FIXTURE_PHASES)
    if unknown:
        raise PulseError(f"detector phase pins {', '.join(sorted(unknown))} have no source")
    lines = [".subckt pulse_rx padp padn ibias p0 n0 p1 n1 p3 n3 vdd vss"]
    lines += [" ".join(words) for words in kept + detector]
    lines.append("* PHASE BUFFERS")
    lines += [f"xb{phase[1:]} p{stage} n{stage} {phase}p {phase}n vbn vdd vss phase_buf"
              for phase, stage in FIXTURE_PHASES.items() if phase in phases]
    lines += ["xbs0 p0 n0 s0p s0n vbn vdd vss phase_buf lower=1", ".ends pulse_rx"]
    return "\n".join(lines)


def ring_sources(frequency_hz, amplitude_v, common_v, advance_s=0.0):
    """Sine sources on the ring stage nodes p0, n0, p1, n1, p3 and n3, stage k lagging by
    45k degrees and p0 at its top at time -advance_s."""
    values = (frequency_hz, amplitude_v, common_v)
    if not all(np.isfinite(v) and v > 0 for v in values) or not np.isfinite(advance_s):
        raise PulseError("ring sources need a positive frequency, swing and common mode")
    lines = []
    for stage in (0, 1, 3):
        for side, turn in (("p", 0), ("n", 180)):
            phase = (90 - 45 * stage + turn + 360 * frequency_hz * advance_s) % 360
            lines.append(f"vring_{side}{stage} {side}{stage} 0 SIN({common_v:.6g} "
                         f"{amplitude_v:.6g} {frequency_hz:.9g} 0 0 {phase:.6g})")
    return lines


def _slice_lines(name, corner, codes, bits, start):
    """Driver, pads, channel and one slice (instance x<name>) with its ring started
    running, vctrl held, the DAC at zero and the FD off."""
    band, cen = codes
    tx, pad = (f"tx_{name}p", f"tx_{name}n"), (f"pad_{name}p", f"pad_{name}n")
    drive = driver.driver_text(bits, UI, start, 0.0, nodes=tx, prefix=f"drv_{name}")
    outputs = " ".join(f"{pin}_{name}" for pin in ("dout3", "dout2", "dout1", "dout0", "clk2g"))
    lines = [drive.text.strip(),
             channel.link_text(source=tx, sink=pad, prefix=f"ch_{name}").strip(),
             f"ibench_{name} vdd ibias_{name} 50u",
             f"x{name} {pad[0]} {pad[1]} ibias_{name} range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 "
             f"dac_s dac4 dac3 dac2 dac1 dac0 hold fd_en {outputs} vdd 0 kokringcdr_rx"]
    lines += [f".ic v(x{name}.xring.{node})={volts:.5f}"
              for node, volts in ring._start_values(corner.vdd, band).items()]
    return lines


def _controls(corner, codes):
    band, cen = codes
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd:g}"]
    lines.append(f"vrange range 0 {vdd * ((band >> 4) & 1):g}")
    for index in range(4):
        lines.append(f"vb{index} b{index} 0 {vdd * ((band >> index) & 1):g}")
    for index in range(5):
        lines.append(f"vcen{index} cen{index} 0 {vdd * ((cen >> index) & 1):g}")
    lines += [f"v{name} {name} 0 0" for name in
              ("dac_s", "dac4", "dac3", "dac2", "dac1", "dac0", "fd_en")]
    lines.append(f"vhold hold 0 {vdd:g}")
    return lines


SLICE_INCLUDES = ("bench/channel.sp", "spice/detector.sp", "spice/ring.sp",
                  "spice/kokringcdr_rx.sp")
FIXTURE_CELLS = ["bias", "rx_term", "ctle", "data_shift", "samp_latch", "det_latch", "pd_latch", "det_mux",
                 "det_buf", "phase_buf"]


def _slice_run(folder, corner, body, stop, saves, includes=None, cells=None):
    """Run a deck of whole slices (or of the cells given), again at the next setting where
    one stops on a time step; returns the time and the saved columns."""
    includes = includes if includes is not None else sim.level_includes(*SLICE_INCLUDES)
    for index, (step, reltol, shunt) in enumerate(PULSE_SETTINGS):
        text = includes + "\n".join(body + [
            # The kit flops of the deserialiser stall the operating point without node
            # shunts, and trapezoidal integration stops on the bias pin at ff_cold.
            f".options rshunt={shunt:g} method=gear reltol={reltol:g}",
            f".tran 1p {stop:.6g} 0 {step:g}",
            ".control", "run", "wrdata wave.txt " + " ".join(saves), ".endc"])
        try:
            sim.run(folder, corner, text, title="* kokringcdr pulse", cells=cells)
        except sim.SimError:
            log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").exists() else ""
            if index == len(PULSE_SETTINGS) - 1 or "timestep too small" not in log.lower():
                raise
            continue
        time, columns = sim.read_table(folder / "wave.txt")
        if columns.shape[1] != len(saves):
            raise sim.SimError(f"wave.txt has {columns.shape[1]} signals, not {len(saves)}")
        if time[-1] < 0.99 * stop:
            raise sim.SimError(f"the run in {folder} stopped at {time[-1]:g} s")
        return time, columns
    raise sim.SimError("no setting left")


def _cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def _fixture_lines(name, bits, start):
    """Driver, pads, channel and one pulse fixture (instance x<name>)."""
    tx, pad = (f"tx_{name}p", f"tx_{name}n"), (f"pad_{name}p", f"pad_{name}n")
    drive = driver.driver_text(bits, UI, start, 0.0, nodes=tx, prefix=f"drv_{name}")
    return [drive.text.strip(),
            channel.link_text(source=tx, sink=pad, prefix=f"ch_{name}").strip(),
            f"ibench_{name} vdd ibias_{name} 50u",
            f"x{name} {pad[0]} {pad[1]} ibias_{name} p0 n0 p1 n1 p3 n3 vdd 0 pulse_rx"]


def pulse_response(corner_name=None, codes=PULSE_CODES, tag="pulse"):
    """Response at the sampler input (ctp - ctn) to symbol +1 from the bench driver,
    through pads, channel, the front end and the cells on its outputs (see fixture_text).

    Two fixtures run side by side in one deck, one sent a lone one after 16 zeros and the
    other all zeros, and half the difference of their CTLE outputs is the response.
    v holds it every dt_s from t0_s after the bit's start at the driver (the 50% point
    of its edge), 2 UI ahead of the cursor to 12 UI after it. det_delay_s is the delay
    of data_shift, from the CTLE output to the detector data pins, from the lone one's
    crossings in the same run.

    The phase sources take the frequency, swing, common mode and start lag of a ring point
    in the table's fixture at codes and the filter's held vctrl, where the slice's ring
    runs with hold high. Times in s, volts in V, CPU time in s."""
    corner = sim.current_corner(corner_name)
    before = _cpu_seconds()
    held = loop.held_voltage(corner, tag=f"{tag}_held")
    clock = ring.point(corner.name, codes[0], codes[1], held, tag=f"{tag}_ring")
    bits = {"one": [0] * PULSE_ZEROS + [1] + [0] * PULSE_TAIL,
            "zero": [0] * (PULSE_ZEROS + 1 + PULSE_TAIL)}
    body = [fixture_text((sim.ROOT / "spice" / "kokringcdr_rx.sp").read_text(),
                         (sim.ROOT / "spice" / "detector.sp").read_text()),
            f"vsupply vdd 0 {corner.vdd:g}"]
    body += ring_sources(clock["freq"], clock["amplitude_v"], clock["common_v"],
                         -clock["lag_s"])
    for name, stream in bits.items():
        body += _fixture_lines(name, stream, PULSE_START)
    stop = PULSE_START + len(bits["one"]) * UI
    saves = ["v(xone.ctp,xone.ctn)", "v(xzero.ctp,xzero.ctn)", "v(xone.dsp,xone.dsn)",
             "v(xzero.dsp,xzero.dsn)"]
    folder = sim.run_dir(f"frontend/{tag}_{corner.name}")
    time, columns = _slice_run(folder, corner, body, stop, saves,
                               includes=sim.level_includes("bench/channel.sp"),
                               cells=FIXTURE_CELLS)

    bit_start = PULSE_START + PULSE_ZEROS * UI
    response = symbol_response(time, columns[:, 0], columns[:, 1], bit_start)
    delay = stage_delay(time, columns[:, 0], columns[:, 2], bit_start)
    shifted = symbol_response(time, columns[:, 2], columns[:, 3], bit_start)
    return {"ui_s": UI, "dt_s": PULSE_DT, "t0_s": response["t0_s"], "v": response["v"],
            "cursor_s": response["cursor_s"], "peak_v": float(max(response["v"])),
            "det_delay_s": delay, "shift_peak_v": float(max(shifted["v"])),
            "codes": list(codes), "cpu_s": _cpu_seconds() - before}


def eye_at(times, wave, bits, start, phase, skip, ui=UI):
    """Eye height (V) of wave sampled phase after each bit's start, over the bits after
    skip: the lowest one less the highest zero."""
    bits = np.asarray(bits)
    keep = np.arange(skip, bits.size)
    samples = np.interp(start + keep * ui + phase, times, wave)
    ones, zeros = samples[bits[keep] == 1], samples[bits[keep] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise PulseError("the checked bits need both ones and zeros")
    return float(ones.min() - zeros.max())


def pulse_check(corner_name=None, pulse=None, count=CHECK_BITS, tag="pulse_check"):
    """The CTLE output of a PRBS7 stretch against the sum of the pulse response over its
    bits, after the first CHECK_SKIP bits. Gives the largest and rms gap over every
    time point and the largest gap at the cursor instants (V), each also as a percentage
    of the simulated eye height at the cursor, and the data_shift delay over every edge."""
    corner = sim.current_corner(corner_name)
    pulse = pulse or pulse_response(corner_name)
    before = _cpu_seconds()
    bits = prbs7(count)
    codes = tuple(pulse.get("codes", PULSE_CODES))
    body = _controls(corner, codes) + _slice_lines("rx", corner, codes, bits, PULSE_START)
    stop = PULSE_START + (count + 2) * UI
    folder = sim.run_dir(f"frontend/{tag}_{corner.name}")
    time, columns = _slice_run(folder, corner, body, stop,
                               ["v(xrx.ctp,xrx.ctn)", "v(xrx.dsp,xrx.dsn)"])
    model = superpose(bits, pulse, time, PULSE_START)
    first = PULSE_START + CHECK_SKIP * UI + pulse["cursor_s"] - UI / 2
    last = PULSE_START + count * UI
    window = (time >= first) & (time <= last)
    gap = columns[window, 0] - model[window]
    centres = PULSE_START + np.arange(CHECK_SKIP, count) * UI + pulse["cursor_s"]
    at_centres = np.interp(centres, time, columns[:, 0]) - np.interp(centres, time, model)
    height = eye_at(time, columns[:, 0], bits, PULSE_START, pulse["cursor_s"], CHECK_SKIP)
    model_height = eye_at(time, model, bits, PULSE_START, pulse["cursor_s"], CHECK_SKIP)
    edges_ct = _crossings(time, columns[:, 0], +1).tolist() + _crossings(time, columns[:, 0], -1).tolist()
    edges_ds = np.sort(_crossings(time, columns[:, 1], +1).tolist()
                       + _crossings(time, columns[:, 1], -1).tolist())
    delays = [edges_ds[np.argmin(np.abs(edges_ds - edge - pulse["det_delay_s"]))] - edge
              for edge in edges_ct if edge > first]
    return {"gap_max_v": float(np.max(np.abs(gap))),
            "gap_rms_v": float(np.sqrt(np.mean(gap ** 2))),
            "gap_centres_max_v": float(np.max(np.abs(at_centres))),
            "eye_height_v": height, "model_eye_height_v": model_height,
            "gap_max_pct": 100 * float(np.max(np.abs(gap))) / height,
            "gap_centres_pct": 100 * float(np.max(np.abs(at_centres))) / height,
            "det_delay_edges_s": float(np.mean(delays)), "bits": count - CHECK_SKIP,
            "cpu_s": _cpu_seconds() - before}
