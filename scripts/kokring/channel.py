"""Channel figures: insertion loss at 4 GHz and the one-UI pulse response
checked against the inverse FFT of S21."""

import sys
from pathlib import Path

import numpy as np

from . import sim

CHANNEL = "bench/channel.sp"
PORT = 50.0
UI = 125e-12
EDGE = 20e-12                   # 10-90 %
RAMP = EDGE / 0.8               # 0-100 % of a linear edge
LOSS_FREQUENCY = 4e9
AC_STEP = 25e6                  # sets the 40 ns IFFT window
AC_STOP = 100e9
PULSE_START = 50e-12
TRAN_STEP = 0.5e-12
TRAN_STOP = 4e-9


class ChannelError(ValueError):
    pass


# PULSE ARITHMETIC

def _vector(name, values, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise ChannelError(f"{name} must be a 1-D array of at least 2 values")
    if not complex_ok and np.iscomplexobj(array):
        raise ChannelError(f"{name} must be real")
    try:
        array = array.astype(complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ChannelError(f"{name} is not numeric") from error
    if not np.all(np.isfinite(array)):
        raise ChannelError(f"{name} holds non-finite values")
    return array


def _uniform_grid(f):
    f = _vector("frequency", f)
    step = f[1] - f[0]
    if f[0] != 0.0 or step <= 0:
        raise ChannelError("frequency grid must start at 0 Hz and rise")
    if np.max(np.abs(np.diff(f) - step)) > 1e-4 * step:
        raise ChannelError("frequency grid is not uniform")
    return f, step


def trapezoid(t, amplitude, width, ramp, start):
    """A pulse with linear edges of length ramp (0-100 %), first rising at
    start, whose 50 % points lie width apart."""
    if width <= ramp or ramp <= 0:
        raise ChannelError("pulse needs 0 < ramp < width")
    t = np.asarray(t, dtype=float)
    rise = np.clip((t - start) / ramp, 0.0, 1.0)
    fall = np.clip((t - start - width) / ramp, 0.0, 1.0)
    return amplitude * (rise - fall)


def trapezoid_spectrum(f, amplitude, width, ramp, start):
    """Fourier transform of trapezoid(): a width-long rectangle convolved
    with a ramp-long unit-area rectangle."""
    if width <= ramp or ramp <= 0:
        raise ChannelError("pulse needs 0 < ramp < width")
    f = np.asarray(f, dtype=float)
    centre = start + (width + ramp) / 2
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * ramp)
            * np.exp(-2j * np.pi * f * centre))


def response_from_transfer(f, transfer, spectrum, t, time_step=0.25e-12):
    """Time response at t of a system with the given transfer function to an
    input with the given spectrum, both sampled on a uniform grid from 0 Hz.
    The response is periodic in 1/df, so t must lie inside one period."""
    f, step = _uniform_grid(f)
    transfer = _vector("transfer", transfer, complex_ok=True)
    spectrum = _vector("spectrum", spectrum, complex_ok=True)
    if transfer.size != f.size or spectrum.size != f.size:
        raise ChannelError("frequency, transfer and spectrum differ in length")
    t = _vector("time", t)
    period = 1.0 / step
    if t.min() < 0 or t.max() >= period:
        raise ChannelError("times fall outside the IFFT window")

    points = max(2 * (f.size - 1), int(np.ceil(period / time_step)))
    points += points % 2
    half = np.zeros(points // 2 + 1, dtype=complex)
    half[:f.size] = transfer * spectrum
    dt = period / points
    wave = np.fft.irfft(half, points) * points / period
    grid = np.arange(points) * dt
    return np.interp(t, grid, wave)


def pulse_gap_percent(simulated, reference):
    """Largest gap between two responses on the same time points, as a
    percentage of the reference peak."""
    simulated = _vector("simulated response", simulated)
    reference = _vector("reference response", reference)
    if simulated.size != reference.size:
        raise ChannelError("responses differ in length")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ChannelError("reference response is flat")
    return 100.0 * np.max(np.abs(simulated - reference)) / peak


def loss_db(f, s21, at):
    """Insertion loss in dB at a frequency that lies on the grid."""
    f = _vector("frequency", f)
    s21 = _vector("S21", s21, complex_ok=True)
    if s21.size != f.size:
        raise ChannelError("frequency and S21 differ in length")
    index = int(np.argmin(np.abs(f - at)))
    if abs(f[index] - at) > 1e-6 * at:
        raise ChannelError(f"{at:g} Hz is not on the frequency grid")
    if s21[index] == 0:
        raise ChannelError("S21 is zero")
    return -20.0 * np.log10(np.abs(s21[index]))


def _load(path, columns, what):
    """The rows of a wrdata file, which must hold exactly the given columns."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ChannelError(f"no data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"garbled data in {path}") from error
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ChannelError(f"{path} is not {what}")
    return data


def read_ac(path):
    """Frequency and complex values of one vector written by wrdata after .ac."""
    data = _load(path, 3, "one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    """Time and values of one vector written by wrdata after a transient."""
    data = _load(path, 2, "one real vector")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelError(f"time in {path} does not rise")
    return data[:, 0], data[:, 1]


# BENCH

def link_text(source=("drvp", "drvn"), sink=("padp", "padn"), ground="0",
              prefix="ch"):
    """Instances of pad, channel and pad from the driver nodes to the
    receiver pins."""
    if len(set(source + sink)) != 4:
        raise ChannelError("driver and receiver nodes must be four distinct nets")
    return "\n".join([
        f"X{prefix}_padsp {source[0]} {ground} pad",
        f"X{prefix}_padsn {source[1]} {ground} pad",
        f"X{prefix} {source[0]} {source[1]} {sink[0]} {sink[1]} channel",
        f"X{prefix}_padrp {sink[0]} {ground} pad",
        f"X{prefix}_padrn {sink[1]} {ground} pad",
    ]) + "\n"


def pulse_corners():
    times = [0.0, PULSE_START, PULSE_START + RAMP, PULSE_START + UI,
             PULSE_START + UI + RAMP]
    return [(t, float(trapezoid(t, 1.0, UI, RAMP, PULSE_START))) for t in times]


def deck_body():
    """Line p driven from a 50 ohm source into a 50 ohm load; line n is
    terminated at both ends. The pads are left out."""
    pwl = " ".join(f"{t:.4e} {v:g}" for t, v in pulse_corners())
    return f"""{sim.level_includes(CHANNEL).strip()}

Vsrc src 0 DC 0 AC 1 PWL({pwl})
Rsrc src inp {PORT:g}
Rinn inn 0 {PORT:g}
Xchannel inp inn outp outn channel
Routp outp 0 {PORT:g}
Routn outn 0 {PORT:g}

.control
ac lin {int(round(AC_STOP / AC_STEP)) + 1} 0 {AC_STOP:g}
wrdata ac.txt v(outp)
tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}
linearize v(outp)
wrdata tran.txt v(outp)
.endc
"""


def analyse(folder):
    """Figures from the wrdata files of one run."""
    folder = Path(folder)
    f, ratio = read_ac(folder / "ac.txt")
    s21 = 2.0 * ratio
    t, simulated = read_tran(folder / "tran.txt")
    if t[-1] < TRAN_STOP * 0.99:
        raise ChannelError("transient stopped early")

    spectrum = trapezoid_spectrum(f, 1.0, UI, RAMP, PULSE_START)
    reference = response_from_transfer(f, ratio, spectrum, t)
    centre = PULSE_START + (UI + RAMP) / 2
    return {
        "channel_loss_db": float(loss_db(f, s21, LOSS_FREQUENCY)),
        "channel_pulse_error_pct": float(pulse_gap_percent(simulated, reference)),
        "channel_delay_ps": float((t[np.argmax(simulated)] - centre) * 1e12),
    }, {"f": f, "s21": s21, "t": t, "simulated": simulated,
        "reference": reference}


def simulate(corner=None):
    """Run the channel bench at a corner; return its folder."""
    if not isinstance(corner, sim.Corner):
        corner = sim.current_corner(corner)
    folder = sim.run_dir(f"channel/{corner.name}")
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    sim.run(folder, corner, deck_body(), title="* channel loss and pulse",
            cells=[])
    return folder


def measure(corner=None):
    """Channel figures at a corner. The channel keeps its values at every
    corner, so other corners only confirm the tt figures."""
    figures, _ = analyse(simulate(corner))
    return figures


def main(argv):
    import resource
    corner = argv[1] if len(argv) > 1 else None
    figures = measure(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    main(sys.argv)
