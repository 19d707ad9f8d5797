"""Corner set-up and ngspice runs for the block and lane benches."""

import fcntl
import hashlib
import os
import shutil
import re
import subprocess
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "kokringcdr.limits.toml"
CONFIG = ROOT / "signoff" / "kokringcdr.toml"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"

# ngspice prints these on a failed or aborted run, sometimes with exit code 0
FATAL = re.compile(
    r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
    r"no convergence|doAnalyses|cannot recover|fatal|segmentation).*$")
BENIGN = re.compile(r"(?i)(unrecognized parameter|ignored|warning)")


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def res_scale(self):
        return float(self.params.get("res_scale", 1.0))

    @property
    def cap_scale(self):
        return float(self.params.get("cap_scale", 1.0))

    @property
    def wire_scale(self):
        return float(self.params.get("wire_scale", 1.0))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return root


def locked_corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]),
                              float(c["temp"]), dict(c.get("params", {})))
            for c in data["corner"]}


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        data = tomllib.load(handle)
    return [cell["name"] for cell in data.get("cell", [])]


def current_corner(name=None, wire_scale=None):
    """The corner from signoff's environment, else the named locked corner."""
    env = os.environ
    if name is None and env.get("SIGNOFF_CORNER"):
        params = {"res_scale": float(env.get("SIGNOFF_RES_SCALE", 1.0)),
                  "cap_scale": float(env.get("SIGNOFF_CAP_SCALE", 1.0)),
                  "wire_scale": float(env.get("SIGNOFF_WIRE_SCALE", 1.0))}
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"],
                      float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                      params)
    corners = locked_corners()
    if (name or "tt") not in corners:
        raise SimError(f"no corner named {name!r} in {LIMITS.name}")
    corner = corners[name or "tt"]
    if wire_scale is not None:
        corner.params["wire_scale"] = float(wire_scale)
    return corner


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# SIMULATIONS AT ONCE
# signoff gives every command bench one core and runs its jobs side by side, so a bench
# inside it runs its decks one after another. By hand, KOKRING_SIMULATIONS caps the pool
# below the machine's cores.
SIGNOFF_MARKERS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
CAP_VARIABLE = "KOKRING_SIMULATIONS"


def inside_signoff():
    """signoff sets the header and netlist paths for a command bench, and nothing else does.
    export_corner sets the corner's variables by hand, so they tell nothing."""
    return any(name in os.environ for name in SIGNOFF_MARKERS)


def machine_cores():
    try:
        cores = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        cores = os.cpu_count()
    return max(1, int(cores or 1))


def simulations(asked):
    """ngspice runs a bench may have going at once: one inside signoff, else up to asked
    on this machine's cores and under KOKRING_SIMULATIONS where it is set."""
    if isinstance(asked, bool) or not isinstance(asked, int) or asked < 1:
        raise SimError(f"a bench must ask for a whole number of simulations, not {asked!r}")
    for name in SIGNOFF_MARKERS:
        if name in os.environ and not os.environ[name].strip():
            raise SimError(f"{name} is set but empty")
    if inside_signoff():
        return 1
    count = min(asked, machine_cores())
    text = os.environ.get(CAP_VARIABLE)
    if text is not None:
        try:
            cap = int(text.strip())
        except ValueError:
            raise SimError(f"{CAP_VARIABLE}={text!r} is not a whole number") from None
        if cap < 1:
            raise SimError(f"{CAP_VARIABLE}={text!r} must be 1 or more")
        count = min(count, cap)
    return count


def pool(asked):
    return ThreadPoolExecutor(max_workers=simulations(asked))


def slots(asked):
    return threading.BoundedSemaphore(simulations(asked))


def export_corner(corner):
    """Outside signoff, hand the corner on to every bench function through signoff's own
    variables, so that a wire scale given on the command line reaches each of them."""
    if os.environ.get("SIGNOFF_CORNER"):
        return
    os.environ.update({
        "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
        "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
        "SIGNOFF_RES_SCALE": f"{corner.res_scale:g}",
        "SIGNOFF_CAP_SCALE": f"{corner.cap_scale:g}",
        "SIGNOFF_WIRE_SCALE": f"{corner.wire_scale:g}"})


def header_text(corner):
    """signoff's header where it gave one, else the same lines for standalone runs."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path and os.environ.get("SIGNOFF_CORNER") == corner.name:
        return Path(path).read_text()
    model = f"{pdk_root()}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm"
    lines = [f"* {corner.name}", f".include {model}", ".option seed=1",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in
              {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale,
               "wire_scale": corner.wire_scale}.items()]
    return "\n".join(lines) + "\n"


KIT_CELL = re.compile(r"\b(\w+_ASAP7_75t_[RLS]+)\b")


def kit_cells(text):
    """Definitions of the kit standard cells that text instantiates, with
    the parasitic subcircuits they call, from the kit's SPICE netlists."""
    wanted = set(KIT_CELL.findall("\n".join(
        line for line in text.splitlines()
        if line.strip().lower().startswith("x"))))
    if not wanted:
        return ""
    blocks = {}
    for flavour in sorted({name.rsplit("_", 1)[1] for name in wanted}):
        source = Path(pdk_root()) / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
        name, lines = None, []
        text = re.sub(r"\n\+", " ", source.read_text())
        for line in text.splitlines():
            if re.match(r"(?i)m\w* ", line):
                # OSDI devices take the N prefix, and W follows from nfin
                line = "N" + re.sub(r"(?i)\s+w=\S+", "", line)
            head = line.split()
            if head and head[0].lower() == ".subckt":
                name, lines = head[1], [line]
            elif name is not None:
                lines.append(line)
                if head and head[0].lower() == ".ends":
                    blocks[name] = "\n".join(lines)
                    name = None
    done, todo = [], sorted(wanted)
    while todo:
        name = todo.pop()
        if name in done:
            continue
        if name not in blocks:
            raise SimError(f"kit cell {name} not found")
        done.append(name)
        for line in blocks[name].splitlines():
            if line.strip().lower().startswith("x"):
                parts = [p for p in line.split() if "=" not in p and not p.startswith("$")]
                if parts[-1] in blocks:
                    todo.append(parts[-1])
    return "\n".join(blocks[name] for name in reversed(done))


def netlist_text(cells=None):
    """The leaf cells: signoff's netlist where it gave one, else spice/<cell>.sp
    for the cells named (all leaf cells by default)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    parts = []
    for cell in (leaf_cells() if cells is None else cells):
        source = ROOT / "spice" / f"{cell}.sp"
        if not source.exists():
            raise SimError(f"leaf cell {cell} has no file {source}")
        parts.append(source.read_text())
    text = "\n".join(parts)
    return kit_cells(text) + "\n" + text


def level_includes(*names):
    """.include lines for the levels above the leaves and the bench parts."""
    lines = []
    for name in names:
        path = ROOT / name
        if not path.exists():
            raise SimError(f"missing {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_dir(tag):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    path = base / tag
    path.mkdir(parents=True, exist_ok=True)
    return path


def prepare(folder, corner, deck_body, title, cells=None):
    """Write header, leaf netlist and deck into folder; return the deck path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(corner))
    (folder / "cells.spice").write_text(netlist_text(cells))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {OSDI.replace('$PDK_ROOT', pdk_root())}\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n.include header.spice\n.include cells.spice\n"
                    f"{deck_body}\n.end\n")
    return deck


def check_log(log, folder):
    for line in log.splitlines():
        if FATAL.search(line) and not BENIGN.search(line):
            raise SimError(f"ngspice in {folder}: {line.strip()}")


RUN_CPU = {}            # CPU seconds of every ngspice run, by folder, retries added
_RUN_CPU_LOCK = threading.Lock()


def _record_cpu(folder, seconds):
    with _RUN_CPU_LOCK:
        RUN_CPU[str(folder)] = RUN_CPU.get(str(folder), 0.0) + seconds


def run(folder, corner, deck_body, title="* kokringcdr bench", cells=None):
    """Run one ngspice deck in its own folder; return the log text. A deck that a bench
    has already run to the letter, with the same included files, takes that run's output
    instead (kept runs)."""
    deck = prepare(folder, corner, deck_body, title, cells)
    folder = deck.parent
    key = run_key(folder)
    with _kept_lock(key):
        log = _restore(key, folder)
        if log is not None:
            _record_cpu(folder, 0.0)
            return log
        before = _stamps(folder)
        code, out, err, seconds = _ngspice(deck)
        _record_cpu(folder, seconds)
        log = out + err
        (folder / "ngspice.log").write_text(log)
        if code != 0:
            raise SimError(f"ngspice exit {code} in {folder}")
        check_log(log, folder)
        _keep(key, folder, before)
    return log


# KEPT RUNS
# At one corner the lane fits its model from decks that the blocks bench runs word for word
# (the ring table, the detector's traffic points), and signoff runs both side by side. A run
# that passed is kept under the hash of every file ngspice reads for it, and a bench that
# asks for the same deck waits on the first one's lock and takes its output. A failed run
# is never kept.
KEPT = ROOT / "build" / "kept_runs"
INPUTS = (".spiceinit", "header.spice", "cells.spice", "deck.sp")
INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+(\S+)")


def run_key(folder):
    """Hash of a prepared run folder's inputs and of every file they include, found by
    path and read whole less their comment lines, so that an edited cell or model file
    gives a new key."""
    folder = Path(folder)
    digest = hashlib.sha256()
    seen = set()

    def add(path, name):
        digest.update(name.encode() + b"\0")
        try:
            text = path.read_bytes()
        except OSError:
            digest.update(b"missing\0")
            return
        # signoff heads each bench's netlist with its own comment line
        kept_lines = [line for line in text.split(b"\n") if not line.lstrip().startswith(b"*")]
        digest.update(hashlib.sha256(b"\n".join(kept_lines)).digest())
        for target in INCLUDE.findall(text.decode(errors="replace")):
            target = target.strip("'\"")
            child = (path.parent / target).resolve()
            if child not in seen:
                seen.add(child)
                add(child, target)

    for name in INPUTS:
        add(folder / name, name)
    return digest.hexdigest()


class _kept_lock:
    def __init__(self, key):
        KEPT.mkdir(parents=True, exist_ok=True)
        self.path = KEPT / f"{key}.lock"

    def __enter__(self):
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        return False


def _stamps(folder):
    return {p.name: (p.stat().st_mtime_ns, p.stat().st_size)
            for p in Path(folder).iterdir() if p.is_file()}


def _keep(key, folder, before):
    """Copy the files that the run wrote or changed, with ngspice's log, to the store."""
    after = _stamps(folder)
    names = sorted(name for name, stamp in after.items()
                   if name not in INPUTS and before.get(name) != stamp)
    if "ngspice.log" not in names:
        raise SimError(f"no ngspice log to keep in {folder}")
    staging = KEPT / f"{key}.part"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for name in names:
        shutil.copy2(Path(folder) / name, staging / name)
    (staging / "manifest").write_text("\n".join(names) + "\n")
    shutil.rmtree(KEPT / key, ignore_errors=True)
    staging.rename(KEPT / key)


def _restore(key, folder):
    """The kept run's log, with its files copied into folder, or None where none is kept.
    A kept run that lacks a file of its manifest is an error."""
    store = KEPT / key
    manifest = store / "manifest"
    if not manifest.exists():
        return None
    names = manifest.read_text().split()
    missing = [name for name in names if not (store / name).is_file()]
    if missing or "ngspice.log" not in names:
        raise SimError(f"kept run {key} lacks {missing or ['ngspice.log']}")
    for name in names:
        shutil.copy2(store / name, Path(folder) / name)
    return (store / "ngspice.log").read_text()


def _ngspice(deck):
    """Exit code, output, error output and CPU seconds of one batch run of deck. The child
    is reaped with wait4, which gives its own CPU even while other runs go on in threads."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=err, env=_env())
        try:
            _pid, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        texts = out.read(), err.read()
    return process.returncode, *texts, usage.ru_utime + usage.ru_stime


def run_cpu(folder):
    """CPU seconds of the ngspice runs made in folder, or an error where none ran."""
    with _RUN_CPU_LOCK:
        seconds = RUN_CPU.get(str(Path(folder)))
    if seconds is None:
        raise SimError(f"no ngspice run recorded in {folder}")
    return seconds


def data_rows(log):
    """Time points that ngspice kept in its last analysis of log."""
    rows = re.findall(r"(?m)^No\. of Data Rows\s*:\s*(\d+)\s*$", log)
    if not rows:
        raise SimError("the log gives no count of data rows")
    return int(rows[-1])


def _env():
    env = dict(os.environ)
    env["HOME"] = env.get("HOME") or "/tmp"
    env["OMP_NUM_THREADS"] = "1"
    return env


def figures(log, names):
    """Values printed as 'name = number' by echo or print; every name must appear."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if not match:
            raise SimError(f"no value printed for {name}")
        found[name] = float(match[-1])
    return found


def read_table(path):
    """Columns of a wrdata file: x1 y1 x2 y2 ...; returns x and the y columns."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise SimError(f"non-finite values in {path}")
    return data[:, 0], data[:, 1::2]
