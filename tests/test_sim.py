import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import sim  # noqa: E402

NAMES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_SCALE", "SIGNOFF_HEADER")


@pytest.fixture
def clean(monkeypatch):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_exported_corner_reaches_every_bench(clean):
    sim.export_corner(sim.current_corner("ss_cold", wire_scale=2))
    corner = sim.current_corner()
    assert (corner.name, corner.process) == ("ss_cold", "ss")
    assert corner.vdd == pytest.approx(0.665)
    assert corner.temp == pytest.approx(-10)
    assert corner.res_scale == pytest.approx(1.2)
    assert corner.wire_scale == pytest.approx(2.0)
    header = sim.header_text(corner)
    assert ".param wire_scale=2" in header
    assert "7nm_SS.pm" in header


def test_signoff_corner_is_left_as_it_is(clean):
    clean.setenv("SIGNOFF_CORNER", "ff_hot")
    clean.setenv("SIGNOFF_PROCESS", "ff")
    clean.setenv("SIGNOFF_VDD", "0.735")
    clean.setenv("SIGNOFF_TEMP", "105")
    sim.export_corner(sim.current_corner("tt"))
    assert sim.current_corner().name == "ff_hot"


def test_unknown_corner_fails(clean):
    with pytest.raises(sim.SimError):
        sim.current_corner("nokit_corner")
