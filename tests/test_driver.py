import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import driver  # noqa: E402
from kokring.driver import DriverError  # noqa: E402

UI = 125e-12


def pwl(text, source):
    """Time and value pairs of one PWL source in the driver text."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines)
                 if line.startswith(f"{source} ") and line.endswith("PWL("))
    numbers = []
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        numbers += [float(x) for x in line[1:].replace(")", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def crossings(times, values, level):
    """Times at which a piecewise-linear wave passes level."""
    found = []
    for k in range(len(times) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a * b < 0:
            found.append(times[k] + (times[k + 1] - times[k]) * a / (a - b))
    return np.array(found)


# PRBS7

def test_prbs7_period_and_balance():
    bits = driver.prbs7(3 * 127, seed=0x5A)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[k:k + 127] for k in range(1, 127))


def test_prbs7_sequence_from_all_ones():
    # x^7 + x^6 + 1 from 1111111 shifts out six zeros, then a one
    assert driver.prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_longest_runs():
    bits = "".join(map(str, driver.prbs7(127 * 2)))
    assert "1" * 7 in bits and "1" * 8 not in bits
    assert "0" * 6 in bits and "0" * 7 not in bits


def test_prbs7_bad_seed_raises():
    for seed in (0, 128, -1, 1.5):
        with pytest.raises(DriverError):
            driver.prbs7(10, seed=seed)
    with pytest.raises(DriverError):
        driver.prbs7(-1)


# PWL

def test_swing_levels_and_common_mode():
    drive = driver.driver_text([1, 0, 1], common_mode=0.3, jitter_rms_ui=0)
    _, high = pwl(drive.text, "Vdrvp")
    _, low = pwl(drive.text, "Vdrvn")
    assert high.max() == pytest.approx(0.3 + 0.225)
    assert high.min() == pytest.approx(0.3 - 0.225)
    assert np.allclose(high + low, 0.6)
    assert high[0] == low[0] == pytest.approx(0.3)


def test_edges_and_rise_time_without_jitter():
    bits = [0, 0, 1, 1, 1, 0, 1, 0]
    drive = driver.driver_text(bits, start=200e-12, jitter_rms_ui=0)
    expected = 200e-12 + UI * np.array([2, 5, 6, 7])
    assert np.allclose(drive.ideal_edges, expected)
    assert np.allclose(drive.edges, expected)

    times, values = pwl(drive.text, "Vdrvp")
    mid = crossings(times, values, 0.0)
    # the half-size step out of the mid-level before start does not count
    assert np.allclose(mid[mid > drive.start], expected, atol=1e-16)
    rising = crossings(times, values, -0.225 + 0.1 * 0.45)
    top = crossings(times, values, -0.225 + 0.9 * 0.45)
    first = np.flatnonzero(rising > 300e-12)[0]
    assert top[np.flatnonzero(top > rising[first])[0]] - rising[first] == pytest.approx(20e-12)


def test_edge_polarity():
    drive = driver.driver_text([1, 0], start=100e-12, jitter_rms_ui=0)
    times, values = pwl(drive.text, "Vdrvp")
    assert values[np.searchsorted(times, 150e-12)] > 0
    assert values[-1] < 0


def test_jitter_rms_and_seed():
    bits = driver.prbs7(127 * 40, seed=3)
    drive = driver.driver_text(bits, jitter_rms_ui=0.01, seed=11)
    assert len(drive.edges) > 2000
    times, values = pwl(drive.text, "Vdrvp")
    driven = crossings(times, values, 0.0)
    driven = driven[driven > drive.start + 10e-12]
    assert np.allclose(driven, drive.edges, atol=1e-16)
    offsets = (drive.edges - drive.ideal_edges) / UI
    assert np.sqrt(np.mean(offsets ** 2)) == pytest.approx(0.01, rel=0.1)
    assert abs(np.mean(offsets)) < 0.002

    again = driver.driver_text(bits, jitter_rms_ui=0.01, seed=11)
    other = driver.driver_text(bits, jitter_rms_ui=0.01, seed=12)
    assert again.text == drive.text
    assert other.text != drive.text
    assert np.allclose(other.ideal_edges, drive.ideal_edges)


def test_bad_arguments_raise():
    for bits in ([], [0, 2], [0.5, 1], "01x", None):
        with pytest.raises(DriverError):
            driver.driver_text(bits)
    bad = [dict(ui=0), dict(swing=-0.45), dict(rise=float("nan")),
           dict(jitter_rms_ui=-0.01), dict(jitter_rms_ui=0.2),
           dict(start=5e-12), dict(seed=-1), dict(nodes=("a", "a")),
           dict(nodes=("a",)), dict(nodes=("a", "0")), dict(nodes=("a b", "c")),
           dict(rise=110e-12)]
    for arguments in bad:
        with pytest.raises(DriverError):
            driver.driver_text([0, 1], **arguments)


def test_short_form_matches():
    bits = driver.prbs7(40, seed=9)
    text, edges = driver.spice(bits, UI, 150e-12, 0.01, 5, ("txp", "txn"))
    full = driver.driver_text(bits, UI, 150e-12, 0.01, 5, ("txp", "txn"))
    assert text == full.text
    assert np.array_equal(edges, full.ideal_edges)
    assert "Cdrvp drv_mp txp 1e-07" in text


# INTO A MATCHED LOAD

def test_matched_load_swing_in_ngspice(tmp_path):
    bits = [0] * 6 + [1] * 6 + [0] * 6
    drive = driver.driver_text(bits, jitter_rms_ui=0, nodes=("outp", "outn"))
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* driver into a matched load
{drive.text}
Vcm cm 0 0.45
Rloadp outp cm 50
Rloadn outn cm 50
.control
tran 1p 2.5n
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran high avg diff from=1.4n to=1.55n
meas tran low avg diff from=2.15n to=2.3n
meas tran centre avg common from=0.1n to=2.4n
echo "swing = $&high $&low $&centre"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    match = re.search(r"swing = (\S+) (\S+) (\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    high, low, centre = map(float, match.groups())
    assert high == pytest.approx(0.225, rel=0.01)
    assert low == pytest.approx(-0.225, rel=0.01)
    assert centre == pytest.approx(0.45, abs=0.005)


def test_prbs31_recurrence_and_seed():
    bits = driver.prbs31(400)
    assert set(bits) == {0, 1}
    assert all(bits[k] == bits[k - 31] ^ bits[k - 28] for k in range(31, 400))
    assert driver.prbs31(64, seed=1) != driver.prbs31(64, seed=2)
    for n, seed in ((-1, 1), (4, 0), (4, 2 ** 31)):
        with pytest.raises(ValueError):
            driver.prbs31(n, seed)
