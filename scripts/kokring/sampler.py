"""Sampler chain bench: samp_latch, cml2cmos and deser_1to4 as they sit in the slice."""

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


def stack_headroom(corner, clock=None):
    """Smallest Vds - vdssat (mV) of the tail, clock pair and data pair of samp_latch.

    The transparent state has the clock on at the s0 levels that phase_buf gives
    (s0_high_v and s0_low_v of ring.stage_drive, measured at the corner when clock is
    None) and the data balanced at the bottom of the upper level, the decision point.
    The hold state has the clock off and the latch regenerated."""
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
.control
{chr(10).join(control)}
.endc
"""
    names = [f"{state}_{device}" for state in states for device in devices[state]]
    log = sim.run(sim.run_dir(f"sampler/headroom_{corner.name}"), corner, body,
                  cells=["samp_latch"])
    return min(sim.figures(log, names).values())


def measure(corner, drive=None):
    """Chain errors, bits and currents at the corner."""
    chain = run_chain(corner, drive=drive)
    return {"sampler_errors": chain["errors"],
            "sampler_bits_checked": chain["bits_checked"],
            "sampler_latency_ui": chain["latency_ui"],
            "sampler_latch_ma": chain["latch_ma"],
            "sampler_conv_deser_ma": chain["conv_ma"] + chain["deser_ma"]}
