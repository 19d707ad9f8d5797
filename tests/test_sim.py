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


# SIMULATIONS AT ONCE

@pytest.fixture
def outside(clean):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED", sim.CAP_VARIABLE):
        clean.delenv(name, raising=False)
    return clean


def test_inside_signoff_runs_one_at_a_time(outside, tmp_path):
    outside.setattr(sim, "machine_cores", lambda: 8)
    outside.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    outside.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert sim.simulations(3) == 1
    outside.setenv(sim.CAP_VARIABLE, "4")
    assert sim.simulations(2) == 1


def test_netlist_alone_marks_signoff(outside, tmp_path):
    outside.setattr(sim, "machine_cores", lambda: 8)
    outside.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert sim.simulations(2) == 1


def test_outside_signoff_takes_the_smaller_of_asked_and_cores(outside):
    outside.setattr(sim, "machine_cores", lambda: 8)
    assert sim.simulations(3) == 3
    outside.setattr(sim, "machine_cores", lambda: 2)
    assert sim.simulations(3) == 2
    assert sim.simulations(1) == 1


def test_a_hand_exported_corner_is_not_signoff(outside):
    outside.setattr(sim, "machine_cores", lambda: 8)
    for name in NAMES[:-1]:
        outside.setenv(name, "0")
    exported = {}
    outside.setattr(sim.os.environ, "update", exported.update)
    outside.delenv("SIGNOFF_CORNER")
    sim.export_corner(sim.current_corner("ss_hot"))
    assert exported["SIGNOFF_CORNER"] == "ss_hot"
    for name, value in exported.items():
        outside.setenv(name, value)
    outside.setenv("SIGNOFF_DIR", "/tmp/somewhere")
    assert sim.simulations(2) == 2


def test_cap_lowers_the_pool_and_never_raises_it(outside):
    outside.setattr(sim, "machine_cores", lambda: 8)
    outside.setenv(sim.CAP_VARIABLE, "1")
    assert sim.simulations(3) == 1
    outside.setenv(sim.CAP_VARIABLE, " 6 ")
    assert sim.simulations(3) == 3


@pytest.mark.parametrize("text", ["", "two", "2.5", "0", "-1"])
def test_garbled_cap_fails(outside, text):
    outside.setenv(sim.CAP_VARIABLE, text)
    with pytest.raises(sim.SimError):
        sim.simulations(2)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_empty_signoff_path_fails(outside, name):
    outside.setenv(name, " ")
    with pytest.raises(sim.SimError):
        sim.simulations(2)


@pytest.mark.parametrize("asked", [0, -2, 1.5, "2", None, True])
def test_garbled_request_fails(outside, asked):
    with pytest.raises(sim.SimError):
        sim.simulations(asked)


def test_pool_and_slots_follow_the_count(outside, tmp_path):
    outside.setattr(sim, "machine_cores", lambda: 8)
    with sim.pool(3) as pool:
        assert pool._max_workers == 3
    outside.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with sim.pool(3) as pool:
        assert pool._max_workers == 1
    slots = sim.slots(2)
    assert slots.acquire(blocking=False)
    assert not slots.acquire(blocking=False)


def test_machine_cores_is_positive():
    assert sim.machine_cores() >= 1


# RUN RECORDS

def test_data_rows_takes_the_last_analysis():
    log = "No. of Data Rows : 12\nother\nNo. of Data Rows : 2008\n"
    assert sim.data_rows(log) == 2008


def test_data_rows_missing_fails():
    with pytest.raises(sim.SimError):
        sim.data_rows("Total analysis time (seconds) = 1.0\n")


def test_run_cpu_of_a_folder_never_run_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run_cpu(tmp_path / "never")


def test_run_records_its_own_cpu_and_exit_code(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 200000 ]; do i=$((i+1)); done\n"
                      "echo 'No. of Data Rows : 7'\necho note >&2\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{sim.os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n.end\n")
    code, out, err, seconds = sim._ngspice(deck)
    assert code == 0 and "Data Rows : 7" in out and err == "note\n"
    assert seconds > 0.01
    script.write_text("#!/bin/sh\nexit 3\n")
    code, _out, _err, seconds = sim._ngspice(deck)
    assert code == 3 and seconds < 0.5


@pytest.fixture
def kept(tmp_path, clean, monkeypatch):
    """Kept runs in a store of their own, with ngspice replaced by a counter that writes
    one data file whose text follows the deck."""
    monkeypatch.setattr(sim, "KEPT", tmp_path / "kept")
    calls = []

    def fake(deck, code=0):
        calls.append(deck.parent)
        text = deck.read_text()
        (deck.parent / "out.txt").write_text(f"{len(text)}\n")
        return fake.code, "No. of Data Rows : 3\n", "", 1.5

    fake.code = 0
    monkeypatch.setattr(sim, "_ngspice", fake)
    return calls, fake


def test_a_deck_run_again_is_taken_from_the_kept_run(tmp_path, kept):
    calls, _fake = kept
    corner = sim.current_corner("tt")
    first = sim.run(tmp_path / "a", corner, "V1 a 0 1", cells=["ring_cell"])
    second = sim.run(tmp_path / "b", corner, "V1 a 0 1", cells=["ring_cell"])
    assert calls == [tmp_path / "a"]
    assert first == second
    assert (tmp_path / "b" / "out.txt").read_text() == (tmp_path / "a" / "out.txt").read_text()
    assert sim.run_cpu(tmp_path / "a") == 1.5 and sim.run_cpu(tmp_path / "b") == 0.0
    sim.run(tmp_path / "c", corner, "V1 a 0 2", cells=["ring_cell"])
    assert calls == [tmp_path / "a", tmp_path / "c"]


def test_an_edited_include_runs_the_deck_again(tmp_path, kept):
    calls, _fake = kept
    corner = sim.current_corner("tt")
    part = tmp_path / "part.sp"
    part.write_text("R1 a 0 1k\n")
    sim.run(tmp_path / "a", corner, f".include {part}", cells=["ring_cell"])
    part.write_text("R1 a 0 2k\n")
    sim.run(tmp_path / "b", corner, f".include {part}", cells=["ring_cell"])
    assert calls == [tmp_path / "a", tmp_path / "b"]


def test_a_failed_run_is_not_kept(tmp_path, kept):
    calls, fake = kept
    corner = sim.current_corner("tt")
    fake.code = 1
    with pytest.raises(sim.SimError):
        sim.run(tmp_path / "a", corner, "V1 a 0 1", cells=["ring_cell"])
    fake.code = 0
    sim.run(tmp_path / "b", corner, "V1 a 0 1", cells=["ring_cell"])
    assert calls == [tmp_path / "a", tmp_path / "b"]


def test_a_kept_run_missing_a_file_fails(tmp_path, kept):
    corner = sim.current_corner("tt")
    sim.run(tmp_path / "a", corner, "V1 a 0 1", cells=["ring_cell"])
    [store] = [p for p in sim.KEPT.iterdir() if p.is_dir()]
    (store / "out.txt").unlink()
    with pytest.raises(sim.SimError):
        sim.run(tmp_path / "b", corner, "V1 a 0 1", cells=["ring_cell"])


def test_comment_lines_leave_the_key_alone(tmp_path):
    for name, head in (("a", "* The cells of bench lane"), ("b", "* The cells of bench blocks")):
        folder = tmp_path / name
        folder.mkdir()
        for input_name in sim.INPUTS:
            (folder / input_name).write_text(f"{head}\nR1 a 0 1k\n")
    assert sim.run_key(tmp_path / "a") == sim.run_key(tmp_path / "b")
    (tmp_path / "b" / "cells.spice").write_text("* The cells of bench blocks\nR1 a 0 2k\n")
    assert sim.run_key(tmp_path / "a") != sim.run_key(tmp_path / "b")
