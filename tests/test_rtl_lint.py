import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "tb" / "reset_test.sh"
TOP = "rx_logic"
TIMEOUT_S = 300
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")
BASH = shutil.which("bash") or "/bin/bash"


class LintError(AssertionError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LintError(f"{name} is not on PATH")
    return path


def sources(folder):
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise LintError(f"no SystemVerilog sources in {folder}")
    return [str(f) for f in files]


def compile_rtl(folder, out):
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(out / "rtl.vvp"),
                             *sources(folder)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", text, re.IGNORECASE):
        raise LintError(f"iverilog failed ({result.returncode}):\n{text}")
    return text


def lint_rtl(folder, out):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP,
                             "--Mdir", str(out / "verilator"), *sources(folder)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"%(Error|Warning)", text):
        raise LintError(f"verilator failed ({result.returncode}):\n{text}")
    return text


def reset_test(out, rtl=None, env=None):
    args = [BASH, str(RESET_TEST), str(out)] + ([str(rtl)] if rtl is not None else [])
    result = subprocess.run(args, capture_output=True, text=True, timeout=TIMEOUT_S, env=env)
    lines = [m.group(1) for m in map(RESET_LINE.match, result.stdout.splitlines()) if m]
    return result, lines


def write_top(folder, body):
    folder.mkdir()
    (folder / "rx_logic.sv").write_text(STUB_PORTS + body + "\nendmodule\n")
    return folder


STUB_PORTS = """module rx_logic (
  input  logic ref_clk, input logic rst_n, input logic clk2g, input logic [3:0] dout,
  input  logic reg_wr, input logic reg_rd, input logic [7:0] reg_addr, input logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata, output logic [4:0] band, output logic [4:0] cen,
  output logic dac_s, output logic [4:0] dac, output logic hold, output logic fd_en,
  output logic word_clk, output logic [15:0] word, output logic locked, output logic fail,
  output logic [2:0] fail_cause
);
"""

STUB_QUIET = """
  assign {band, cen, dac_s, dac, hold, fd_en, word_clk, word, locked, fail} = '0;
"""


# THE DESIGN

def test_rtl_compiles_with_icarus(tmp_path):
    compile_rtl(RTL, tmp_path)


def test_rtl_lints_clean_with_verilator(tmp_path):
    lint_rtl(RTL, tmp_path)


def test_reset_leaves_no_unknown_output(tmp_path):
    result, lines = reset_test(tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert lines == ["0"], result.stdout
    assert not list(RESET_TEST.parent.glob("*.vvp"))


# THE CHECKS THEMSELVES

def test_lint_rejects_a_width_slip(tmp_path):
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "rx_logic.sv").write_text(
        "module rx_logic (input logic [3:0] a, output logic [1:0] y);\n"
        "  assign y = a;\n"
        "endmodule\n")
    compile_rtl(bad, tmp_path)
    with pytest.raises(LintError, match="WIDTH"):
        lint_rtl(bad, tmp_path)


def test_compile_rejects_a_syntax_error(tmp_path):
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "rx_logic.sv").write_text("module rx_logic (input logic a);\n  assign = a;\nendmodule\n")
    with pytest.raises(LintError):
        compile_rtl(bad, tmp_path)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(LintError, match="no SystemVerilog"):
        compile_rtl(tmp_path, tmp_path)


def test_reset_test_counts_every_unknown_bit(tmp_path):
    # fail_cause left undriven (3 bits of Z) and the read port fed straight from the unknown bus (32 bits of X)
    stub = write_top(tmp_path / "stub", STUB_QUIET + "  assign reg_rdata = reg_wdata;\n")
    result, lines = reset_test(tmp_path / "run", stub)
    assert result.returncode == 0, result.stderr
    assert lines == ["35"], result.stdout


def test_reset_test_takes_the_worst_sample(tmp_path):
    # word stays unknown until 62 ns, 11 reference cycles after the release, so only the early samples see it
    body = STUB_QUIET.replace("word, ", "") + """  assign fail_cause = '0;
  assign reg_rdata = '0;
  initial begin
    word = 'x;
    #62ns word = '0;
  end
"""
    result, lines = reset_test(tmp_path / "run", write_top(tmp_path / "stub", body))
    assert result.returncode == 0, result.stderr
    assert lines == ["16"], result.stdout


def test_reset_test_fails_on_a_compile_error(tmp_path):
    stub = write_top(tmp_path / "stub", "  assign = 1;\n")
    result, lines = reset_test(tmp_path / "run", stub)
    assert result.returncode != 0
    assert lines == []


def test_reset_test_fails_without_icarus(tmp_path):
    # a PATH that has the shell tools of the runner and neither iverilog nor vvp
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("bash", "dirname", "mkdir", "grep", "tee"):
        os.symlink(shutil.which(name), bin_dir / name)
    env = dict(os.environ, PATH=str(bin_dir))
    result, lines = reset_test(tmp_path / "run", env=env)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert lines == []
