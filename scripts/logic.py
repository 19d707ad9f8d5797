#!/usr/bin/env python3
"""Logic bench: rx_logic closed around the real-number model in Icarus, one run a case,
and the reset test; prints failures, cases and reset_unknown_outputs."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from kokring import budget, model, sim  # noqa: E402

TOP = "logic_tb"
BENCH = ROOT / "tb" / "logic_tb.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sh"
DEFAULT_FOLDER = ROOT / "build" / "logic"
JOBS = 2
SCAN_BITS = 1024                # 64 words a code in the bench's scans

CASES = ("lock_fast", "lock_slow", "bringup", "no_band", "no_band_fast", "low_range",
         "low_range_no_spare", "no_ref", "no_ref_track",
         "stuck_zero", "stuck_locked", "prbs31", "payload", "scan_edges", "scan_open",
         "scan_open_wide_dac", "scan_loss", "dac_before_start", "loss_at_minus31")
LATENCIES = (("lock_fast", "lock_latency_fast_us"), ("lock_slow", "lock_latency_slow_us"))

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
CASE_LINE = re.compile(r"^case ([a-z][a-z0-9_]*) (pass|fail: \S.*)$")


class LogicError(RuntimeError):
    pass


# LOG PARSING

def parse_figures(text):
    """Every 'name = value' line as a number; a value that is not a finite number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise LogicError(f"garbled figure line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise LogicError(f"figure line {line.strip()!r} is not finite")
        if name in figures:
            raise LogicError(f"{name} printed twice")
        figures[name] = number
    return figures


def count_figure(figures, name):
    if name not in figures:
        raise LogicError(f"no '{name} = N' line")
    value = figures[name]
    if value < 0 or value != int(value):
        raise LogicError(f"{name} = {value} is not a count")
    return int(value)


def parse_case_lines(text):
    """(name, passed, line) for every line that starts with 'case '."""
    cases = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise LogicError(f"garbled case line {line!r}")
        cases.append((match.group(1), match.group(2) == "pass", line))
    return cases


def parse_case_log(text, name=None):
    """Failures, case count, case lines and figures of one bench run. A log that holds no
    failures or cases line, whose case lines disagree with those counts, or that names
    another case raises."""
    figures = parse_figures(text)
    failures = count_figure(figures, "failures")
    cases = count_figure(figures, "cases")
    lines = parse_case_lines(text)
    if len(lines) != cases:
        raise LogicError(f"{len(lines)} case lines against cases = {cases}")
    if name is not None and [case for case, _, _ in lines] != [name]:
        raise LogicError(f"the log of case {name} reports {[case for case, _, _ in lines]}")
    failed = [case for case, passed, _ in lines if not passed]
    if failed and failures == 0:
        raise LogicError(f"case {failed[0]} failed with failures = 0")
    if failures and not failed:
        raise LogicError(f"failures = {failures} with every case passing")
    return {"failures": failures, "cases": cases, "failed": failed,
            "lines": [line for _, _, line in lines], "figures": figures}


# MODEL EYE

def scan_eye(params, bits=SCAN_BITS):
    """Left and right edges (UI from the eye centre) of the model's eye at one expected error in
    bits, from the pulse-response bathtub with the model's random jitter and one sampling instant.
    The bench adds the loop's own spread from the instants it sees at each code."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 2:
        raise LogicError(f"a dwell of {bits!r} bits")
    clean = model.check_params(params)
    ui = clean["ui_s"]
    _, slope = budget.pd_lock(clean["pd_phase_s"], clean["pd_current_a"])
    tub = budget.bathtub(pulse_v=clean["pulse_v"], pulse_dt_s=clean["pulse_dt_s"],
                         sample_even_s=0.0, sample_odd_s=0.0, instants_s=[0.0],
                         kappa_s_per_sqrt_s=0.0, kpd_a_per_ui=slope * ui,
                         kvco_hz_per_v=budget.ring_gain(clean, 0.5 / ui), rz_ohm=clean["rz_ohm"],
                         cz_f=clean["cz_f"], cr_f=clean["cr_f"], ui_s=ui, rj_ui=clean["rj_ui"],
                         threshold_v=clean["sampler_offset_v"], ber=1.0 / bits)
    if tub["closed"]:
        raise LogicError(f"the model's eye is closed at one error in {bits} bits")
    return tub["left_edge_ui"] - 0.5, tub["right_edge_ui"] - 0.5


def parse_reset_log(text):
    return count_figure(parse_figures(text), "reset_unknown_outputs")


def summarise(results):
    """Totals over parsed case logs, in order."""
    return {"failures": sum(result["failures"] for result in results),
            "cases": sum(result["cases"] for result in results),
            "failed": [case for result in results for case in result["failed"]],
            "lines": [line for result in results for line in result["lines"]]}


# BUILD AND RUN

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    slice_model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not slice_model or not BENCH.is_file():
        raise LogicError("rtl/*.sv, model/*.sv or tb/logic_tb.sv missing")
    return rtl + slice_model + [BENCH]


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic.vvp"
    if program.exists():
        program.unlink()
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(program)]
    command += [str(path) for path in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise LogicError(f"iverilog failed:\n{(result.stdout + result.stderr)[-3000:]}")
    return program


def run_case(program, params, folder, name, options=()):
    """One case in folder/cases/name; its parsed log and the CPU seconds it took."""
    work = folder / "cases" / name
    work.mkdir(parents=True, exist_ok=True)
    log = work / "case.log"
    with open(log, "w") as output:
        process = subprocess.Popen([tool("vvp"), "-n", str(program), f"+case={name}",
                                    f"+params={params}", *options], cwd=work, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    text = log.read_text()
    if code != 0:
        raise LogicError(f"case {name} stopped with code {code}, see {log}:\n{text[-2000:]}")
    return parse_case_log(text, name), usage.ru_utime + usage.ru_stime


def run_reset_test(folder):
    work = folder / "reset"
    work.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("bash"), str(RESET_TEST), str(work)], capture_output=True,
                            text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"reset test failed with code {result.returncode}:\n"
                         f"{(result.stdout + result.stderr)[-2000:]}")
    return parse_reset_log(result.stdout)


def run(folder, cases=CASES, jobs=JOBS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = model.load_case()
    params = model.write_params(values, folder / "params.txt")
    left, right = scan_eye(values)
    options = (f"+eye_left_ui={left:.6f}", f"+eye_right_ui={right:.6f}")
    program = build(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda name: run_case(program, params, folder, name, options),
                             cases))
    results = [result for result, _ in runs]
    summary = summarise(results)
    summary["reset_unknown_outputs"] = run_reset_test(folder)
    summary["latencies"] = {figure: results[cases.index(case)]["figures"][figure]
                            for case, figure in LATENCIES
                            if case in cases and figure in results[cases.index(case)]["figures"]}
    summary["cpu_s"] = {name: seconds for name, (_, seconds) in zip(cases, runs)}
    report = [f"{name} {seconds:.1f}" for name, seconds in summary["cpu_s"].items()]
    report.append(f"total {sum(summary['cpu_s'].values()):.1f}")
    (folder / "cpu_s.txt").write_text("\n".join(report) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run this case only (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    try:
        summary = run(folder, tuple(args.case) if args.case else CASES, max(1, args.jobs))
    except (LogicError, model.ModelError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in summary["lines"]:
        print(line)
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"reset_unknown_outputs = {summary['reset_unknown_outputs']}")
    for figure, value in summary["latencies"].items():
        print(f"{figure} = {value:.4f}")
    cpu = sim.cpu_seconds()
    print(f"cpu_min = {cpu / 60:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
