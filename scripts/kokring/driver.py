"""Far-end bench driver: PRBS7 data as a seeded, jittered differential PWL
behind 50 ohm per side and AC coupling."""

from dataclasses import dataclass

import numpy as np

UI = 125e-12
SWING = 0.45                    # Vppd into a matched load
RISE = 20e-12                   # 10-90 %
SOURCE_RESISTANCE = 50.0
COUPLING = 100e-9
JITTER_RMS_UI = 0.01
SEED = 1


class DriverError(ValueError):
    pass


def _lfsr(n, seed, order, tap, name):
    """n bits of a Fibonacci LFSR x^order + x^tap + 1 from a nonzero seed."""
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise DriverError("bit count must be a non-negative integer")
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 2 ** order:
        raise DriverError(f"{name} seed must be an integer from 1 to {2 ** order - 1}")
    state, mask = int(seed), 2 ** order - 1
    bits = []
    for _ in range(n):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit seed."""
    return _lfsr(n, seed, 7, 6, "PRBS7")


def prbs31(n, seed=0x12345678):
    """n bits of PRBS31 (x^31 + x^28 + 1) from a nonzero 31-bit seed."""
    return _lfsr(n, seed, 31, 28, "PRBS31")


@dataclass
class Drive:
    text: str
    bits: list
    ideal_edges: np.ndarray     # 50 % crossings without jitter, one per transition
    edges: np.ndarray           # the same crossings as driven
    start: float                # boundary before the first bit
    ui: float


def driver_text(bits, ui=UI, start=100e-12, jitter_rms_ui=JITTER_RMS_UI,
                seed=SEED, nodes=("drvp", "drvn"), common_mode=0.0,
                swing=SWING, rise=RISE, ground="0", prefix="drv"):
    """SPICE text of the differential driver and its edge times.

    Bit k occupies start + k*ui to start + (k+1)*ui. Before start both sides
    sit at common_mode, so the coupling capacitors charge to the data mean
    and the first bit arrives through a half-size step. Every bit boundary
    gets a Gaussian time offset of jitter_rms_ui, drawn in boundary order
    from numpy's default generator with the given seed. Edges are linear
    ramps of rise / 0.8 (0-100 %), so rise is the 10-90 % time.
    common_mode only sets the source side, because the far end takes its
    DC level from the receiver termination through the channel.
    """
    bits = _bits(bits)
    for name, value in (("ui", ui), ("swing", swing), ("rise", rise)):
        if not np.isfinite(value) or value <= 0:
            raise DriverError(f"{name} must be positive")
    if not np.isfinite(jitter_rms_ui) or jitter_rms_ui < 0:
        raise DriverError("jitter must be zero or positive")
    if not np.isfinite(common_mode):
        raise DriverError("common mode must be finite")
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise DriverError("seed must be a non-negative integer")
    nodes = tuple(nodes)
    if (len(nodes) != 2 or len(set(nodes + (ground,))) != 3
            or any(not isinstance(n, str) or not n or n.split() != [n]
                   for n in nodes + (ground,))):
        raise DriverError("need two distinct output nodes apart from ground")
    ramp = rise / 0.8
    sigma = jitter_rms_ui * ui
    if ramp + 12 * sigma >= ui:
        raise DriverError("edges of adjacent bits would overlap")
    if start - ramp / 2 - 6 * sigma <= 0:
        raise DriverError("start leaves no room for the first edge")

    rng = np.random.default_rng(seed)
    boundaries = start + ui * np.arange(len(bits)) + rng.normal(0.0, sigma, len(bits))
    levels = np.where(np.array(bits) == 1, 1.0, -1.0)

    # differential level on each side of every ramp, mid-level before the first
    times, values = [0.0], [0.0]
    for k, level in enumerate(levels):
        before = values[-1]
        if k > 0 and level == before:
            continue
        times += [boundaries[k] - ramp / 2, boundaries[k] + ramp / 2]
        values += [before, level]
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise DriverError("jitter draw reordered two edges")
    values = np.array(values)

    amplitude = swing / 2       # open-circuit per side, twice the matched swing
    text = ["* DRIVER"]
    for side, sign, node in (("p", 1.0, nodes[0]), ("n", -1.0, nodes[1])):
        source, middle = f"{prefix}_s{side}", f"{prefix}_m{side}"
        points = [f"+ {t:.9e} {common_mode + sign * amplitude * v:.6f}"
                  for t, v in zip(times, values)]
        points[-1] += " )"
        text.append(f"V{prefix}{side} {source} {ground} PWL(")
        text += points
        text.append(f"R{prefix}{side} {source} {middle} {SOURCE_RESISTANCE:g}")
        text.append(f"C{prefix}{side} {middle} {node} {COUPLING:g}")

    change = np.flatnonzero(np.diff(levels) != 0) + 1
    return Drive(text="\n".join(text) + "\n", bits=bits,
                 ideal_edges=start + ui * change, edges=boundaries[change],
                 start=start, ui=ui)


def _bits(bits):
    try:
        bits = list(bits)
    except TypeError as error:
        raise DriverError("bits must be a sequence of 0 and 1") from error
    if not bits or any(not isinstance(b, (int, np.integer)) or b not in (0, 1)
                       for b in bits):
        raise DriverError("bits must be a non-empty sequence of 0 and 1")
    return [int(b) for b in bits]


def spice(bits, ui=UI, start=100e-12, jitter_rms_ui=JITTER_RMS_UI, seed=SEED,
          nodes=("drvp", "drvn"), common_mode=0.0):
    """Driver text and the ideal edge times, for decks that need no more."""
    drive = driver_text(bits, ui, start, jitter_rms_ui, seed, nodes, common_mode)
    return drive.text, drive.ideal_edges
