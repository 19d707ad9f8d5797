"""Sampler benches: the chain of samp_latch, cml2cmos and deser_1to4 as it sits in the slice,
and the samplers' own sampling instants."""

import math
import os

import numpy as np

from kokring import ring, sim
from kokring.driver import prbs7

UI = 125e-12
SETTLE_BITS = 32
CHECK_BITS = 127
TAIL_BITS = 16                    # covers the chain latency of about 7 UI
FIRST_EDGE = 200e-12
RAMP = 100e-12
MAX_STEP = 4e-12
DATA_SWING = 0.25                 # Vppd, CTLE stand-in
DATA_EDGE = 30e-12
SOURCE_OHMS = 300
DELAY_PERIODS = 20                # clock delay run, the bench bias line settles in about 2 ns
MAX_LATENCY_UI = 24               # under half a PRBS7 period, so the search is unambiguous
CELLS = ["samp_latch", "cml2cmos", "deser_1to4", "phase_buf"]


# LEVELS

def upper_cm(vdd):
    """Data common mode at the upper level (0.535 V at 0.665 V)."""
    return vdd - 0.13


def headroom_cm(vdd):
    """Bottom of the upper level, where the stack is tightest."""
    return vdd - 0.145


# STIMULUS

def data_pwl(bits, centre, swing):
    """PWL points of the two sides of an NRZ stream, edges centred on the bit boundaries."""
    level = [centre + swing / 4 * (2 * b - 1) for b in bits]
    points_p, points_n = [(0.0, level[0])], [(0.0, 2 * centre - level[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = FIRST_EDGE + index * UI
        for time, value in ((edge - DATA_EDGE / 2, level[index - 1]),
                            (edge + DATA_EDGE / 2, level[index])):
            points_p.append((time, value))
            points_n.append((time, 2 * centre - value))

    def text(points):
        return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in points)

    return text(points_p), text(points_n)


def measured_drive(corner):
    """The ring stage drive at the corner, from a ring table run there."""
    name = None if os.environ.get("SIGNOFF_CORNER") == corner.name else corner.name
    return ring.stage_drive(ring.table(name, tag="sampler_drive"))


def clock_lines(drive, rise):
    """s0 from a phase_buf lower=1 whose inputs are sines of the ring stage amplitude
    about its common mode through the stage source resistance. The sines run at the
    chain's 4 GHz and cross rising at rise, modulo the period."""
    try:
        amplitude = float(drive["amplitude_v"])
        common = float(drive["common_v"])
        source = float(drive["source_ohms"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"clock drive garbled: {error}") from error
    if not (np.isfinite([amplitude, common, source]).all() and amplitude > 0 and source > 0):
        raise ValueError("clock drive needs a finite positive amplitude and source")
    period = 2 * UI
    phase = (-360.0 * rise / period) % 360.0
    return "\n".join([
        f"Vclockp clocksp 0 sin({common:.5f} {amplitude:.5f} {1 / period:g} 0 0 {phase:.4f})",
        f"Vclockn clocksn 0 sin({common:.5f} {-amplitude:.5f} {1 / period:g} 0 0 {phase:.4f})",
        f"Rclockp clocksp ringp {source:.2f}",
        f"Rclockn clocksn ringn {source:.2f}",
        "xclock ringp ringn s0p s0n vbn vddk 0 phase_buf lower=1"])


def rise_delay(time, source, clock, period=2 * UI, periods=4):
    """Mean delay (s) from each rising zero crossing of source to the next one of
    clock, over the last periods crossings of source that clock follows."""
    starts = ring.crossings(time, source)
    stops = ring.crossings(time, clock)
    delays = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < periods:
        raise ValueError(f"only {len(delays)} clock edges follow the source")
    delays = np.asarray(delays[-periods:])
    if np.ptp(delays) > 0.01 * period:
        raise ValueError("clock delay is not settled")
    return float(np.mean(delays))


RAILS = {"vddl": "Vlatch", "vddc": "Vconv", "vddd": "Vdeser", "vddk": "Vclock"}


def _supplies(vdd, rails):
    """Supplies ramped from zero, and the bias line on the latch rail."""
    lines = [f"{RAILS[rail]} {rail} 0 pwl(0 0 {RAMP * 1e12:g}p {vdd})" for rail in rails]
    lines += [f"Ibias vddl vbn pwl(0 0 {RAMP * 1e12:g}p {{40u/res_scale}})",
              "Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4",
              "Cbias vbn 0 100f                      ; line decoupling, avoids a time-step "
              "failure on vbn at ff_cold"]
    return "\n".join(lines)


def clock_delay(corner, drive, tag=None):
    """Delay (s) from the source sines to s0 through phase_buf, with the chain's
    clock loads: five samp_latch clock pairs and the clock converter."""
    vdd = corner.vdd
    tstop = DELAY_PERIODS * 2 * UI
    data = upper_cm(vdd)
    body = f"""
{_supplies(vdd, ("vddl", "vddc", "vddk"))}
Vdp ctp 0 {data + 0.0625:.4f}
Vdn ctn 0 {data - 0.0625:.4f}
{clock_lines(drive, 0.0)}
x1 ctp ctn s0n s0p q1p q1n vbn vddl 0 samp_latch
x2 q1p q1n s0p s0n q2p q2n vbn vddl 0 samp_latch
x3 ctp ctn s0p s0n q3p q3n vbn vddl 0 samp_latch
x4 q3p q3n s0n s0p q4p q4n vbn vddl 0 samp_latch
x5 q4p q4n s0p s0n q5p q5n vbn vddl 0 samp_latch
xck s0p s0n ck vddc 0 cml2cmos
.tran 1p {tstop * 1e12:.1f}p 0 1p
.control
run
wrdata clock.txt v(clocksp,clocksn) v(s0p,s0n)
.endc
"""
    folder = sim.run_dir(f"sampler/{tag or 'clock_' + corner.name}")
    sim.run(folder, corner, body, cells=CELLS)
    time, columns = sim.read_table(folder / "clock.txt")
    return rise_delay(time, columns[:, 0], columns[:, 1])


def chain_deck(corner, bits, phase_ui, drive, delay, max_step=MAX_STEP):
    """The chain with its clock from a real phase_buf; the source sines lead by delay,
    so that s0 rises on the even bit centres (shifted by phase_ui)."""
    vdd = corner.vdd
    data_p, data_n = data_pwl(bits, upper_cm(vdd), DATA_SWING)
    rise = FIRST_EDGE + 0.5 * UI + phase_ui * UI
    tstop = FIRST_EDGE + len(bits) * UI
    start = FIRST_EDGE + SETTLE_BITS * UI
    return f"""
* SUPPLIES AND BIAS
* Supplies ramp up from zero because the operating point of the flop loops does not converge.
{_supplies(vdd, ("vddl", "vddc", "vddd", "vddk"))}

* CTLE STAND-IN
Vdatap datasp 0 pwl({data_p})
Vdatan datasn 0 pwl({data_n})
Rdatap datasp ctp {SOURCE_OHMS}
Rdatan datasn ctn {SOURCE_OHMS}
Cdetp ctp 0 3f
Cdetn ctn 0 3f

* CLOCK BUFFER
{clock_lines(drive, rise - delay)}

* SAMPLERS
xevenm ctp ctn s0n s0p evmp evmn vbn vddl 0 samp_latch
xevens evmp evmn s0p s0n evp evn vbn vddl 0 samp_latch
xoddm ctp ctn s0p s0n odmp odmn vbn vddl 0 samp_latch
xodds odmp odmn s0n s0p odsp odsn vbn vddl 0 samp_latch
xoddr odsp odsn s0p s0n odp odn vbn vddl 0 samp_latch

* CONVERTERS AND DESERIALISER
xcmoseven evp evn de vddc 0 cml2cmos
xcmosodd odp odn do vddc 0 cml2cmos
xcmosclk s0p s0n ck vddc 0 cml2cmos
xdeser de do ck dout3 dout2 dout1 dout0 clk2g vddd 0 deser_1to4

* LOGIC INPUT LOADS
xload0 0 vddd dout0 load0 INVx1_ASAP7_75t_R
xload1 0 vddd dout1 load1 INVx1_ASAP7_75t_R
xload2 0 vddd dout2 load2 INVx1_ASAP7_75t_R
xload3 0 vddd dout3 load3 INVx1_ASAP7_75t_R
xloadclk 0 vddd clk2g loadclk INVx2_ASAP7_75t_R

.tran 1p {tstop * 1e12:.1f}p 0 {max_step * 1e12:g}p
.control
run
meas tran latch_ma avg i(vlatch) from={start * 1e12:.1f}p to={tstop * 1e12:.1f}p
meas tran conv_ma avg i(vconv) from={start * 1e12:.1f}p to={tstop * 1e12:.1f}p
meas tran deser_ma avg i(vdeser) from={start * 1e12:.1f}p to={tstop * 1e12:.1f}p
let latch_ma = -1000 * latch_ma
let conv_ma = -1000 * conv_ma
let deser_ma = -1000 * deser_ma
echo "latch_ma = $&latch_ma"
echo "conv_ma = $&conv_ma"
echo "deser_ma = $&deser_ma"
wrdata wave.txt v(clk2g) v(dout0) v(dout1) v(dout2) v(dout3) v(evp,evn) v(odp,odn) v(ck) v(de) v(do) v(s0p,s0n)
.endc
"""


# BIT RECOVERY

def falling_edges(time, wave, threshold):
    """Times where wave crosses threshold going down, linearly interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("time and wave must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    above = wave > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - threshold) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def recover_bits(time, clk2g, douts, vdd):
    """Bits read at every falling clk2g edge, dout0 first (earliest in time).

    Returns the read time of every bit and the bits, four per edge."""
    if len(douts) != 4:
        raise ValueError("need dout0 to dout3")
    edges = falling_edges(time, clk2g, vdd / 2)
    if len(edges) == 0:
        raise ValueError("clk2g never falls")
    times, bits = [], []
    for edge in edges:
        for wave in douts:
            wave = np.asarray(wave, float)
            if wave.shape != np.shape(time) or not np.all(np.isfinite(wave)):
                raise ValueError("dout wave garbled")
            times.append(edge)
            bits.append(int(np.interp(edge, time, wave) > vdd / 2))
    return np.array(times), np.array(bits, dtype=int)


def count_errors(sent, received, offset, settle, check):
    """Mismatches between sent[i] and received[i - offset] over the checked bits."""
    first, last = settle - offset, settle + check - offset
    if first < 0 or last > len(received):
        raise ValueError(f"offset {offset} leaves checked bits outside the received stream")
    sent_part = np.asarray(sent[settle:settle + check])
    return int(np.count_nonzero(sent_part != np.asarray(received[first:last])))


def search_latency(sent, received, settle, check, candidates):
    """The candidate offset with the fewest errors; returns (offset, errors, checked)."""
    sent, received = np.asarray(sent), np.asarray(received)
    for name, stream in (("sent", sent), ("received", received)):
        if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
            raise ValueError(f"{name} bits must be a 1-D stream of 0 and 1")
    if settle < 0 or check <= 0 or settle + check > len(sent):
        raise ValueError("checked bits lie outside the sent stream")
    best = None
    for offset in candidates:
        errors = count_errors(sent, received, offset, settle, check)
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise ValueError("no latency candidate")
    return best[0], best[1], check


def causal_offsets(bit_centres, read_times, settle, check, max_latency):
    """Offsets i - j for which every checked bit is read after it was sent and within max_latency."""
    offsets = []
    for offset in range(settle + check - len(read_times), settle + 1):
        reads = read_times[settle - offset:settle + check - offset]
        delay = reads - bit_centres[settle:settle + check]
        if np.all(delay > 0) and np.all(delay < max_latency):
            offsets.append(offset)
    if not offsets:
        raise ValueError("no causal latency within the run")
    return offsets


# BENCHES

def run_chain(corner, phase_ui=0.0, tag=None, drive=None):
    """Errors, bits checked, latency (UI), supply currents (mA) and the measured
    clock phase (UI from the even bit centres) of the chain. Without drive the
    ring stage drive is measured with a ring table at the corner."""
    drive = drive or measured_drive(corner)
    delay = clock_delay(corner, drive)
    bits = prbs7(SETTLE_BITS + CHECK_BITS + TAIL_BITS)
    folder = sim.run_dir(f"sampler/{tag or 'chain_' + corner.name}")
    try:
        log = sim.run(folder, corner, chain_deck(corner, bits, phase_ui, drive, delay),
                      cells=CELLS)
    except sim.SimError:
        # ff_cold stalls at a data crossing with a 4 ps step limit, so retry at 1 ps (three times the CPU)
        log_file = folder / "ngspice.log"
        if not log_file.exists() or "timestep too small" not in log_file.read_text().lower():
            raise
        log = sim.run(folder, corner, chain_deck(corner, bits, phase_ui, drive, delay,
                                                 max_step=1e-12), cells=CELLS)
    figures = evaluate_chain(folder, log, bits, corner.vdd)
    figures["clock_delay_ps"] = 1e12 * delay
    return figures


def evaluate_chain(folder, log, bits, vdd):
    figures = sim.figures(log, ["latch_ma", "conv_ma", "deser_ma"])
    time, columns = sim.read_table(folder / "wave.txt")
    read_times, received = recover_bits(time, columns[:, 0],
                                        [columns[:, k] for k in range(1, 5)], vdd)
    centres = FIRST_EDGE + (np.arange(len(bits)) + 0.5) * UI
    candidates = causal_offsets(centres, read_times, SETTLE_BITS, CHECK_BITS,
                                MAX_LATENCY_UI * UI)
    offset, errors, checked = search_latency(bits, received, SETTLE_BITS, CHECK_BITS, candidates)
    reads = read_times[SETTLE_BITS - offset:SETTLE_BITS + CHECK_BITS - offset]
    latency = float(np.mean(reads - centres[SETTLE_BITS:SETTLE_BITS + CHECK_BITS]) / UI)
    settled = FIRST_EDGE + SETTLE_BITS * UI
    figures.update({"errors": errors, "bits_checked": checked, "latency_ui": latency,
                    "clock_phase_ui": clock_phase(time, columns[:, 10]),
                    "clock_swing_vppd": ring.swing_pp(time, columns[:, 10], settled)})
    return figures


def clock_phase(time, clock, settle=SETTLE_BITS):
    """Mean offset (UI) of the rising zero crossings of s0 from the even bit centres
    after the settling bits."""
    edges = ring.crossings(time, clock)
    edges = edges[edges >= FIRST_EDGE + settle * UI]
    if edges.size < 2:
        raise ValueError("s0 has too few rising edges after settling")
    offset = (edges - FIRST_EDGE - 0.5 * UI) / UI
    offset = (offset + 1) % 2 - 1
    return float(np.mean(offset))


def sampling_window(corner, phases, drive=None):
    """Clock phases (UI from the even eye centre) that give zero errors."""
    drive = drive or measured_drive(corner)
    passed = []
    for phase in phases:
        result = run_chain(corner, phase, tag=f"phase_{corner.name}_{phase:+.3f}", drive=drive)
        if result["errors"] == 0:
            passed.append(phase)
    return passed


OP_NODES = ("x1.tail", "x1.xs", "x1.xh", "qp", "qn", "vbn")
OP_SLACK = 0.1                    # V beyond the rails that an operating point may reach


def op_inside_supply(voltages, vdd, slack=OP_SLACK):
    """Raise where an operating point put a node outside the rails by more than slack,
    which ngspice can report as a solution after gmin stepping."""
    if not voltages:
        raise ValueError("no node voltages from the operating point")
    outside = {name: value for name, value in voltages.items()
               if not math.isfinite(value) or not -slack <= value <= vdd + slack}
    if outside:
        raise ValueError(f"operating point outside the supply: {outside}")


def stack_headroom(corner, clock=None, margins=None):
    """Smallest Vds - vdssat (mV) of the tail, clock pair and data pair of samp_latch.

    The transparent state has the clock on at the s0 levels that phase_buf gives
    (s0_high_v and s0_low_v of ring.stage_drive, measured at the corner when clock is
    None) and the data balanced at the bottom of the upper level, the decision point.
    The hold state has the clock off and the latch regenerated. A dict given as
    margins takes every device's margin (mV), keyed state_device."""
    vdd = corner.vdd
    clock = clock or measured_drive(corner)
    try:
        high, low = float(clock["s0_high_v"]), float(clock["s0_low_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"clock levels garbled: {error}") from error
    if not (np.isfinite([high, low]).all() and 0 < low < high < vdd):
        raise ValueError(f"clock levels {high}, {low} are not inside the supply")
    data, middle = headroom_cm(vdd), (high + low) / 2
    states = {"transparent": (data, data, high, low),
              "hold": (data + 0.0625, data - 0.0625, low, high)}
    devices = {"transparent": {"ntail": ("x1.tail", None), "ncks": ("x1.xs", "x1.tail"),
                               "ndp": ("qn", "x1.xs"), "ndn": ("qp", "x1.xs")},
               "hold": {"ntail": ("x1.tail", None), "nckh": ("x1.xh", "x1.tail")}}
    control = []
    for state, (dp, dn, ckp, ckn) in states.items():
        control += [f"alter vdp dc={dp:.4f}", f"alter vdn dc={dn:.4f}",
                    f"alter vckp dc={ckp:.4f}", f"alter vckn dc={ckn:.4f}", "op"]
        for device, (drain, source) in devices[state].items():
            vds = f"v({drain})" + (f"-v({source})" if source else "")
            control += [f"let margin = 1000*({vds}-@n.x1.{device}[vdssat])",
                        f'echo "{state}_{device} = $&margin"']
        control += [f'echo "{state}_node_{node.replace(".", "_")} = $&v({node})"'
                    for node in OP_NODES]
    body = f"""
Vdd vdd 0 {vdd}
Ibias vdd vbn {{40u/res_scale}}
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4
Vdp dp 0 {data}
Vdn dn 0 {data}
Vckp ckp 0 {middle:.4f}
Vckn ckn 0 {middle:.4f}
* regenerated state for the hold point, qp high
.nodeset v(qp)={vdd} v(qn)={vdd - 0.3:.4f}
x1 dp dn ckp ckn qp qn vbn vdd 0 samp_latch
* The hold point after the transparent one ran off to 1e32 V at ff_cold without node shunts.
.options rshunt=1e12
.control
{chr(10).join(control)}
.endc
"""
    names = [f"{state}_{device}" for state in states for device in devices[state]]
    nodes = [f"{state}_node_{node.replace('.', '_')}" for state in states for node in OP_NODES]
    log = sim.run(sim.run_dir(f"sampler/headroom_{corner.name}"), corner, body,
                  cells=["samp_latch"])
    op_inside_supply(sim.figures(log, nodes), vdd)
    found = sim.figures(log, names)
    if margins is not None:
        margins.update(found)
    return min(found.values())


def measure(corner, drive=None):
    """Chain errors, bits and currents at the corner."""
    chain = run_chain(corner, drive=drive)
    return {"sampler_errors": chain["errors"],
            "sampler_bits_checked": chain["bits_checked"],
            "sampler_latency_ui": chain["latency_ui"],
            "sampler_latch_ma": chain["latch_ma"],
            "sampler_conv_deser_ma": chain["conv_ma"] + chain["deser_ma"]}


# SAMPLING INSTANTS

SWEEP_LEAD = 10                   # periods at the first offset while the bias line settles
COARSE_STEP = 2e-12
COARSE_SPAN = 50e-12
FINE_STEP = 0.25e-12
FINE_SPAN = 2e-12
FINE_LEAD = 8
READ_BEFORE = 15e-12              # decision read this long before the latch tracks again
SWEEP_MAX_STEP = 1e-12
GUESS_DELAY = 30e-12              # phase_buf delay less the data pin delay, centres the sweep


def sweep_pwl(first_rise, offsets, polarity, centre, swing, lead=SWEEP_LEAD):
    """PWL text of the two data sides for an offset sweep.

    Period k of the 4 GHz clock (rising at first_rise + 2kUI at the sources) carries an
    edge at first_rise + 2kUI + offset_k into the bit that the even sampler takes and the
    opposite edge one UI later into the odd sampler's bit, so that each sampler meets one
    edge a clock edge. polarity +1 gives the even sampler rising edges and the odd one
    falling edges, -1 the reverse. The first offset is held for lead periods."""
    if polarity not in (-1, 1):
        raise ValueError("polarity must be +1 or -1")
    offsets = [offsets[0]] * lead + list(offsets)
    level = [centre + polarity * swing / 4 * side for side in (-1, 1)]
    points = [(0.0, level[0])]
    for k, offset in enumerate(offsets):
        for half, (before, after) in enumerate(((level[0], level[1]), (level[1], level[0]))):
            edge = first_rise + 2 * k * UI + half * UI + offset
            if edge - DATA_EDGE / 2 <= points[-1][0]:
                raise ValueError("sweep edges overlap")
            points += [(edge - DATA_EDGE / 2, before), (edge + DATA_EDGE / 2, after)]
    text_p = " ".join(f"{t * 1e12:.4f}p {v:.5f}" for t, v in points)
    text_n = " ".join(f"{t * 1e12:.4f}p {2 * centre - v:.5f}" for t, v in points)
    return text_p, text_n, first_rise + 2 * (len(offsets) + 1) * UI


def sweep_deck(corner, drive, offsets, polarity, lead=SWEEP_LEAD, first_rise=4 * UI,
               max_step=SWEEP_MAX_STEP):
    """The slice's five sampler latches and three converters, the clock from a real
    phase_buf lower=1 on the ring stage drive, and a swept data edge (sweep_pwl)."""
    data_p, data_n, stop = sweep_pwl(first_rise + GUESS_DELAY, offsets, polarity,
                                     upper_cm(corner.vdd), DATA_SWING, lead)
    return f"""
{_supplies(corner.vdd, ("vddl", "vddc", "vddk"))}
Vdatap datasp 0 pwl({data_p})
Vdatan datasn 0 pwl({data_n})
Rdatap datasp ctp {SOURCE_OHMS}
Rdatan datasn ctn {SOURCE_OHMS}
Cdetp ctp 0 3f
Cdetn ctn 0 3f
{clock_lines(drive, first_rise)}
xevenm ctp ctn s0n s0p evmp evmn vbn vddl 0 samp_latch
xevens evmp evmn s0p s0n evp evn vbn vddl 0 samp_latch
xoddm ctp ctn s0p s0n odmp odmn vbn vddl 0 samp_latch
xodds odmp odmn s0n s0p odsp odsn vbn vddl 0 samp_latch
xoddr odsp odsn s0p s0n odp odn vbn vddl 0 samp_latch
xcmoseven evp evn de vddc 0 cml2cmos
xcmosodd odp odn do vddc 0 cml2cmos
xcmosclk s0p s0n ck vddc 0 cml2cmos
.tran 0.5p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p
.control
run
wrdata sweep.txt v(ctp,ctn) v(s0p,s0n) v(evmp,evmn) v(odmp,odmn)
.endc
"""


def edge_samples(time, data, clock, latch, clock_rising, start=0.0, read_before=READ_BEFORE):
    """For every clock crossing of the given direction after start: the data crossing
    nearest it less the clock crossing (s), the latch output at the clock crossing and
    the latch output read_before ahead of the next opposite clock crossing (V)."""
    time = np.asarray(time, float)
    series = [np.asarray(wave, float) for wave in (data, clock, latch)]
    if time.ndim != 1 or any(wave.shape != time.shape for wave in series) or time.size < 3:
        raise ValueError("sweep waves must be 1-D and match the time points")
    if not all(np.all(np.isfinite(wave)) for wave in [time] + series):
        raise ValueError("sweep waves hold non-finite samples")
    data, clock, latch = series
    edges = ring.crossings(time, clock, rising=clock_rising)
    others = ring.crossings(time, clock, rising=not clock_rising)
    arrivals = np.sort(np.concatenate([ring.crossings(time, data, rising=True),
                                       ring.crossings(time, data, rising=False)]))
    if arrivals.size == 0:
        raise ValueError("the data never crosses")
    offsets, at_edge, decided = [], [], []
    for edge in edges[edges > start]:
        later = others[others > edge]
        if later.size == 0 or edge > arrivals[-1] + UI / 2:
            break
        nearest = arrivals[np.argmin(np.abs(arrivals - edge))]
        if abs(nearest - edge) > UI / 2:
            raise ValueError(f"no data edge near the clock edge at {edge:.4e} s")
        offsets.append(nearest - edge)
        at_edge.append(float(np.interp(edge, time, latch)))
        decided.append(float(np.interp(later[0] - read_before, time, latch)))
    if len(offsets) < 3:
        raise ValueError("too few clock edges in the sweep")
    return np.array(offsets), np.array(at_edge), np.array(decided)


def flip_offset(offsets, decisions, new_level):
    """Edge offset (s) at which the decision flips, halfway between the two sweep points
    around the flip. new_level (+1 or -1) is the level after the edge, which an early
    edge must give; a flip the other way, none or several raise."""
    offsets = np.asarray(offsets, float)
    decisions = np.sign(np.asarray(decisions, float))
    if offsets.ndim != 1 or offsets.shape != decisions.shape or offsets.size < 2:
        raise ValueError("offsets and decisions must be 1-D and match")
    if not (np.all(np.isfinite(offsets)) and np.all(decisions != 0)):
        raise ValueError("decisions must be finite and nonzero")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    change = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if change.size != 1:
        raise ValueError(f"the decision flips {change.size} times over the sweep")
    k = int(change[0])
    if decisions[k] != new_level:
        raise ValueError("an early edge gives the old level: wrong clock edge or sign")
    return float(0.5 * (offsets[k] + offsets[k + 1]))


def transition_width(offsets, levels, low=0.1, high=0.9, ends=3):
    """Span of offsets (s) over which a monotonic S-curve moves from low to high of its
    swing, either direction, the end levels taken as the mean of the outermost points."""
    offsets = np.asarray(offsets, float)
    levels = np.asarray(levels, float)
    if offsets.ndim != 1 or offsets.shape != levels.shape or offsets.size < 2 * ends + 2:
        raise ValueError("too few points for a transition")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))):
        raise ValueError("non-finite transition points")
    order = np.argsort(offsets)
    offsets, levels = offsets[order], levels[order]
    first, last = levels[:ends].mean(), levels[-ends:].mean()
    if abs(last - first) < 1e-6:
        raise ValueError("the levels do not move over the sweep")
    if max(np.ptp(levels[:ends]), np.ptp(levels[-ends:])) > 0.05 * abs(last - first):
        raise ValueError("the levels have not settled at the ends of the sweep")
    fraction = (levels - first) / (last - first)
    marks = []
    for mark in (low, high):
        above = np.nonzero(fraction >= mark)[0]
        if above.size == 0 or above[0] == 0:
            raise ValueError("the transition is not inside the sweep")
        k = above[0]
        marks.append(offsets[k - 1] + (mark - fraction[k - 1]) * (offsets[k] - offsets[k - 1])
                     / (fraction[k] - fraction[k - 1]))
    return float(marks[1] - marks[0])


def _sweep_run(corner, drive, offsets, polarity, tag, lead=SWEEP_LEAD, first_rise=4 * UI):
    """Offsets at the pins, latch levels at the clock edge and decisions of both
    samplers over one sweep, each paired with its offset at the sources, and the data's
    10-90% edge time at the pins."""
    folder = sim.run_dir(f"sampler/{tag}")
    sim.run(folder, corner, sweep_deck(corner, drive, offsets, polarity, lead, first_rise),
            cells=CELLS)
    time, columns = sim.read_table(folder / "sweep.txt")
    # the first swept period's s0 rise (even) and fall (odd) come after these
    starts = {"even": first_rise + (2 * lead - 1) * UI, "odd": first_rise + 2 * lead * UI}
    found = {}
    for name, column, rising in (("even", 2, True), ("odd", 3, False)):
        pins, at_edge, decided = edge_samples(time, columns[:, 0], columns[:, 1],
                                              columns[:, column], rising, starts[name])
        count = min(pins.size, len(offsets))
        shift = pins[:count] - np.asarray(offsets[:count])
        if count < len(offsets) - 1 or np.ptp(shift) > 2e-12:
            raise ValueError(f"the {name} sampler's edges do not follow the sweep")
        found[name] = {"pins": pins, "at_edge": at_edge, "decided": decided,
                       "shift": float(np.mean(shift))}
    found["edge_s"] = ring.rise_time(time, polarity * columns[:, 0], starts["even"], 0.1, 0.9)
    return found


def sampling_phase(instants, drive, det_delay_s=None, ui=UI):
    """Sampling instants from the c90 zero crossing at the detector pins, as the model
    takes them: the time from a c90 crossing at the detector pins (the c90 phase_buf
    output, ahead of the detector's own c90 delay stage, where the detector bench
    measures its characteristic) to the next s0 edge at the sampler clock pins, plus the
    sampler's own instant from that edge. The even sampler counts from a falling c90
    crossing to a rising s0 one, the odd one from a rising c90 crossing to a falling s0
    one. The c90-to-s0 times come from the loaded ring of the table at its own frequency
    and are moved to 4 GHz by a quarter of the period change.

    With det_delay_s (sampler input to detector data pins) the instants are also given
    from the data edge at the sampler input for a data edge on the c90 crossing at the
    detector pins (eye_*_s, ideally half a UI), and the ideal sample_*_s is half a UI
    less det_delay_s."""
    try:
        even, odd = float(instants["even_s"]), float(instants["odd_s"])
        rise, fall = float(drive["c90_to_s0_rise_s"]), float(drive["c90_to_s0_fall_s"])
        frequency = float(drive["frequency_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"sampling phase input garbled: {error}") from error
    values = [even, odd, rise, fall, frequency]
    if not all(np.isfinite(v) for v in values) or frequency <= 0:
        raise ValueError("sampling phase needs finite instants and a positive frequency")
    move = (2 * ui - 1 / frequency) / 4
    if not (0 < rise + move < ui and 0 < fall + move < ui):
        raise ValueError("the c90-to-s0 times lie outside one UI")
    result = {"c90_to_s0_rise_s": rise + move, "c90_to_s0_fall_s": fall + move,
              "sample_even_s": rise + move + even, "sample_odd_s": fall + move + odd}
    if det_delay_s is not None:
        delay = float(det_delay_s)
        if not np.isfinite(delay):
            raise ValueError("det_delay_s must be finite")
        result.update(det_delay_s=delay, ideal_s=ui / 2 - delay,
                      eye_even_s=result["sample_even_s"] + delay,
                      eye_odd_s=result["sample_odd_s"] + delay)
    return result


def sampling_instants(corner, drive=None, tag=None):
    """Effective sampling instants (s) of the even sampler (from the rising s0 zero
    crossing at its clock pins) and the odd sampler (from the falling one), at DAC code
    zero, with the clock from a real phase_buf lower=1 on the ring stage drive.

    A 0.25 Vppd data edge with 30 ps ramps is swept across the clock edges, first in 2 ps
    steps over +/-50 ps and then in 0.25 ps steps about the flip, once with the even
    sampler meeting rising edges and once falling ones. Each instant is the mean of the
    rising and falling flips, each flip halfway between the two offsets around it. The
    aperture is the 10-90% span of edge offsets over which the master latch's output at
    the clock crossing moves, less the data's own 10-90% edge time in quadrature.
    sample_even_s and sample_odd_s follow from sampling_phase. Without drive a ring
    table is run for it."""
    drive = drive or measured_drive(corner)
    tag = tag or f"instants_{corner.name}"
    before = _child_cpu()

    def sweep(stage, offsets, lead):
        with sim.pool(2) as pool:
            jobs = {polarity: pool.submit(_sweep_run, corner, drive, list(offsets), polarity,
                                          f"{tag}/{stage}_{'rise' if polarity > 0 else 'fall'}",
                                          lead)
                    for polarity in (1, -1)}
            return {polarity: job.result() for polarity, job in jobs.items()}

    def flips(runs):
        found = {}
        for polarity, run in runs.items():
            for name, sign in (("even", 1), ("odd", -1)):
                edge = "rise" if sign * polarity > 0 else "fall"
                found[(name, edge)] = (flip_offset(run[name]["pins"], run[name]["decided"],
                                                   sign * polarity), run[name]["shift"])
        return found

    coarse = np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP)
    runs = sweep("coarse", coarse, SWEEP_LEAD)
    first = flips(runs)
    widths = [transition_width(run[name]["pins"], run[name]["at_edge"])
              for run in runs.values() for name in ("even", "odd")]
    edge = float(np.mean([run["edge_s"] for run in runs.values()]))

    # the fine sweep covers every flip, in source offsets
    sources = [flip - shift for flip, shift in first.values()]
    centre = 0.5 * (min(sources) + max(sources))
    span = max(FINE_SPAN, 0.5 * (max(sources) - min(sources)) + FINE_SPAN)
    fine = centre + np.arange(-span, span + FINE_STEP / 2, FINE_STEP)
    found = {key: value[0] for key, value in flips(sweep("fine", fine, FINE_LEAD)).items()}

    transition = float(np.mean(widths))
    result = {"even_s": 0.5 * (found[("even", "rise")] + found[("even", "fall")]),
              "odd_s": 0.5 * (found[("odd", "rise")] + found[("odd", "fall")]),
              "even_rise_s": found[("even", "rise")], "even_fall_s": found[("even", "fall")],
              "odd_rise_s": found[("odd", "rise")], "odd_fall_s": found[("odd", "fall")],
              "transition_s": transition, "data_edge_s": edge,
              "aperture_s": float(np.sqrt(max(transition ** 2 - edge ** 2, 0.0))),
              "step_s": FINE_STEP}
    result["skew_s"] = result["odd_s"] - result["even_s"]
    result.update(sampling_phase(result, drive))
    result["cpu_s"] = _child_cpu() - before
    return result


def _child_cpu():
    times = os.times()
    return times.children_user + times.children_system
