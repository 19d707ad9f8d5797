"""Benches of the receiver front end (rx_term, ctle, data_shift) and the bias block."""

import numpy as np

from kokring import sim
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
