"""Shared plumbing of Gielo's benches: corners, model header, cell netlist and ngspice runs.

Inside `signoff run` / `signoff sim` the header and the cell netlist come from signoff
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER).  Outside it (the Makefile's
targets) this module writes the same header for a corner of the locked limits file and joins the
netlists that `make netlist` wrote into build/xschem.  Every failure is an exception that the
caller turns into a clear message and a non-zero exit; no figure comes from a failed run.
"""
import argparse
import contextlib
import contextvars
import fcntl
import os
import random
import re
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gielo.limits.toml"
CELLS = ["pfd", "cp", "lf", "ldo", "vco", "pkdet", "bias", "div2q", "div2", "fbbuf", "tspc8", "outbuf"]
# cells with a layout: simulated from build/extracted (signoff/gielo.toml, [[cell]] layout keys)
DRAWN = ["div2q"]
SPICE_LEVELS = ["coil", "lane_load", "routes", "gielo_pll"]


class BenchError(Exception):
    """A bench that cannot give a figure: bad input, a missing kit or file, a failed simulation."""


class DesignMiss(Exception):
    """The simulations ran, but the design cannot reach the state a later figure needs (no tail code trips,
    no lock point inside the control range): those figures are not printed, so their rows stay unmeasured and
    fail; the figures already printed stand."""


def corners():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def corner_from_make(name, temp):
    """Map the Makefile's CORNER (process or corner name) and TEMP to one locked corner."""
    table = corners()
    valid = ", ".join(f"CORNER={c['process']} TEMP={c['temp']}" for c in table.values())
    if name in table and (temp in (None, "") or _num(temp) == float(table[name]["temp"])):
        return table[name]
    hits = [c for c in table.values() if c["process"] == name
            and (temp in (None, "") or _num(temp) == float(c["temp"]))]
    if temp in (None, "") and len(hits) > 1:
        raise BenchError(f"CORNER={name} needs TEMP; valid: {valid}")
    if len(hits) != 1:
        raise BenchError(f"unknown corner CORNER={name} TEMP={temp}; valid: {valid}"
                         f" (or a name: {', '.join(table)})")
    return hits[0]


def expand(name, temp):
    """The Makefile's CORNER and TEMP as a list of corners: a process given without TEMP (CORNER=ff) means both
    of that process's corners of the locked limits file; a corner's name or a process with TEMP means one."""
    table = corners()
    if name in table and temp in (None, ""):
        return [table[name]]
    hits = [c for c in table.values() if c["process"] == name]
    if temp in (None, "") and hits:
        return hits
    return [corner_from_make(name, temp)]


def _num(text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"TEMP={text} is not a number")


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: Gielo needs the sky130A kit under $PDK_ROOT")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise BenchError(f"no sky130A kit at {pdk}: {combined}/sky130.lib.spice is missing")
    return combined


def write_header(corner, path):
    """The same model header that signoff writes for this corner."""
    k = kit_dir()
    p = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rc = {"nom": "typical"}
    rfile = f"res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}"
    lines = [f"* {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {k}/continuous/parameters_fet_{p}.spice",
             f".include {k}/continuous/parameters_res_{res}.spice",
             f".include {k}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {k}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {k}/corners/{p}.spice",
              f".include {k}/corners/{p}/specialized_cells.spice",
              f".include {k}/rescap/{rfile}.spice",
              f".include {k}/rescap/{rfile}__lin.spice",
              ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    Path(path).write_text("\n".join(lines) + "\n")


def kit_cells(text):
    """The subcircuits of sky130_fd_sc_hd that a netlist instantiates, from the kit's own SPICE."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M))
    if not used:
        return ""
    lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not lib.is_file():
        raise BenchError(f"{lib} is missing: the kit's standard cells are needed")
    out, keep = [], False
    for line in lib.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            keep = line.split()[1] in used
        if keep:
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    missing = used - {l.split()[1] for l in out if l.lower().startswith(".subckt")}
    if missing:
        raise BenchError(f"kit cells not found in {lib}: {sorted(missing)}")
    return "\n".join(out)


def write_netlist(path, cells=CELLS):
    """Join the xschem netlists of the leaf cells (made by `make netlist`) and the kit cells they use."""
    parts = ["* Gielo leaf cells, netlisted from xschem/ by make netlist; div2q extracted from its layout"]
    for c in cells:
        f = ROOT / "build" / "xschem" / f"{c}.spice"
        if c in DRAWN:
            # a drawn block is simulated from its extracted netlist, as signoff/gielo.toml's keys make signoff do
            f = ROOT / "build" / "pex" / f"{c}.spice"
            if not f.is_file():
                raise BenchError(f"{f} is missing: run make extracted (draws and extracts {c})")
        elif not f.is_file():
            raise BenchError(f"{f} is missing: run make netlist")
        parts.append(f.read_text())
    parts.append(kit_cells("\n".join(parts)))
    Path(path).write_text("\n".join(parts) + "\n")


class Setup:
    """Where a bench runs and what it includes, inside signoff or from the Makefile."""

    def __init__(self, folder=None, corner=None):
        if os.environ.get("SIGNOFF_DIR"):
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            name = os.environ.get("SIGNOFF_CORNER", "")
            self.corner = corners().get(name)
            if self.corner is None:
                raise BenchError(f"SIGNOFF_CORNER={name} is no corner of the limits file")
        else:
            if corner is None:
                raise BenchError("no corner given")
            self.corner = corner
            self.dir = Path(folder or ROOT / "build" / "runs" / corner["name"])
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.netlist = self.dir / "cells.spice"
            write_header(corner, self.header)
            write_netlist(self.netlist)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(self.corner["vdd"])
        self.name = self.corner["name"]

    def provision(self, folder):
        """A run folder with the corner's header, the cells and the SPICE levels, by the names decks include."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        for name, src in (("header.spice", self.header), ("cells.spice", self.netlist)):
            dst = folder / name
            if dst.resolve() != Path(src).resolve():
                dst.unlink(missing_ok=True)
                dst.symlink_to(Path(src).resolve())
        for lvl in SPICE_LEVELS:
            src = ROOT / "spice" / f"{lvl}.spice"
            if not src.is_file():
                raise BenchError(f"{src} is missing")
            dst = folder / f"{lvl}.spice"
            dst.unlink(missing_ok=True)
            dst.symlink_to(src)
        return folder


def bench_setup(bench, description):
    """The corner's Setup of a short bench: signoff's run folder under signoff, else build/BENCH/CORNER from
    --corner and --temp."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default=None)
    a = ap.parse_args()
    corner = None if os.environ.get("SIGNOFF_DIR") else corner_from_make(a.corner, a.temp)
    return Setup(corner=corner, folder=None if corner is None else ROOT / "build" / bench / corner["name"])


def print_time(bench, t0, c0):
    """A bench's wall and CPU time since t0 and os.times() c0, its own and its children's."""
    print(f"{bench}_wall_s = {time.time() - t0:.4g}")
    print(f"{bench}_cpu_s = {sum(os.times()[:4]) - sum(c0[:4]):.4g}")


def deck(name, **params):
    """A bench deck of sim/ with its `.param NAME=value` lines set (each named parameter must be there)."""
    path = ROOT / "sim" / name
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    text = path.read_text()
    for k, v in params.items():
        pat = re.compile(rf"^\.param\s+{k}\s*=.*$", re.M | re.I)
        if not pat.search(text):
            raise BenchError(f"{path} has no line '.param {k}=...'")
        text = pat.sub(f".param {k}={v}", text, count=1)
    return text


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s.*)?$")
BAD = re.compile(r"(error|cannot|could not|failed|aborted|singular|timestep too small|"
                 r"no convergence|unknown|undefined)", re.I)


# hang guard of every ngspice run and model process.  A run's length is set by its stop time, steps and samples;
# this only ends a hung process, and lies past CI's own stop so that a loaded machine never trips it
HANG_S = 7200

# The sign-off runs every bench, corner and fault side by side.  Unbounded, their ngspice runs outnumbered the
# cores (load 19 on 8 cores in the clean-clone run of 14141bb), and a run's CPU grew with it: a pump-charge deck
# took 9.7 CPU s alone, 8.9 s eight at once and 12.8 s sixteen at once (14.5 s in that sign-off).  So every
# ngspice run of the project holds one of as many slots as this process may use cores, a lock file each in one
# folder that every bench, corner and fault copy shares; the lock goes with the process that holds it.
SLOTS = Path(tempfile.gettempdir()) / f"gielo-ngspice-slots-{os.getuid()}"


@contextlib.contextmanager
def core_slot():
    """Hold one of the machine's core slots (see SLOTS) while the block runs; wait while all are held."""
    n = len(os.sched_getaffinity(0))
    SLOTS.mkdir(mode=0o700, parents=True, exist_ok=True)
    while True:
        for k in random.sample(range(n), n):
            fd = os.open(SLOTS / f"slot{k}", os.O_RDWR | os.O_CREAT, 0o600)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            try:
                yield k
            finally:
                fcntl.flock(fd, fcntl.LOCK_UN)
                os.close(fd)
            return
        time.sleep(0.05 + 0.1 * random.random())


CPU_RUNS = []          # (folder, deck name, CPU s) of every ngspice run of this process
RUNS = []              # (deck, wall s, CPU s) of the same runs, in the order they ended
CPU_LOCK = threading.Lock()
STAGE = contextvars.ContextVar("gielo_stage", default="")
STAGE_CPU = {}         # CPU s of this process's ngspice runs by the stage that ran them


def stage_cpu(name=None):
    """CPU seconds of the ngspice runs of a stage (default: the calling thread's own)."""
    with CPU_LOCK:
        return STAGE_CPU.get(STAGE.get() if name is None else name, 0.0)


def carry_stage():
    """Make every thread pool carry its submitter's stage, so that a stage's runs in its own pools count as its
    own.  ThreadPoolExecutor starts each job in a bare context otherwise."""
    from concurrent.futures import ThreadPoolExecutor
    if getattr(ThreadPoolExecutor.submit, "carries_stage", False):
        return
    plain = ThreadPoolExecutor.submit

    def submit(self, fn, /, *args, **kwargs):
        return plain(self, contextvars.copy_context().run, fn, *args, **kwargs)
    submit.carries_stage = True
    ThreadPoolExecutor.submit = submit


def cpu_under(*folders):
    """CPU seconds of this process's ngspice runs in these folders or below them."""
    roots = [Path(f).resolve() for f in folders]
    with CPU_LOCK:
        return sum(c for f, _, c in CPU_RUNS if any(f == r or r in f.parents for r in roots))


def run_ngspice(deck_text, folder, name, allow_failed_meas=()):
    """Run one deck in its own folder, one thread; return {figure: value} of its 'name = number' lines.

    Raises BenchError on any ngspice error, a failed measure, a missing log or a hang past HANG_S."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    out, err = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with core_slot():
        try:
            with open(out, "w") as fo, open(err, "w") as fe:
                proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=fo, stderr=fe)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH")

        # wait4, not wait: its rusage gives this run's own CPU time while other threads run theirs
        t0 = time.time()
        timer = threading.Timer(HANG_S, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            expired = not timer.is_alive()
            timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU_RUNS.append((folder.resolve(), name, cpu))
        RUNS.append((str(deck), time.time() - t0, cpu))
        STAGE_CPU[STAGE.get()] = STAGE_CPU.get(STAGE.get(), 0.0) + cpu
    stdout, stderr = out.read_text(errors="replace"), err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    log.write_text(stdout + "\n--- stderr ---\n" + stderr + f"\n--- cpu_s {cpu:.2f} ---\n")
    if expired:
        raise BenchError(f"{deck}: ngspice ran past the hang guard, {HANG_S} s")
    proc.stdout, proc.stderr = stdout, stderr
    text = proc.stdout + proc.stderr
    errs = []
    for line in text.splitlines():
        low = line.lower()
        if "meas" in low and "failed" in low:
            if not any(a in low for a in allow_failed_meas):
                errs.append(line)
        elif low.startswith("error") or " error" in low[:12] or "fatal" in low \
                or "timestep too small" in low or "could not find" in low:
            errs.append(line)
    if proc.returncode != 0:
        errs.append(f"ngspice exit code {proc.returncode}")
    if errs:
        raise BenchError(f"{deck} failed (log {log}):\n  " + "\n  ".join(errs[:8]))
    figs = {}
    for line in proc.stdout.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def rtl_bench(name, testbench):
    """The run folder of a bench on the logic's RTL ($SIGNOFF_DIR under signoff, else build/NAME), the RTL's
    files and the testbench: (folder, [rtl files], testbench path)."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise BenchError("SIGNOFF_NETLIST is not set or missing")
        # signoff asks every command bench to read its netlist; a bench on the RTL needs nothing from it
        Path(netlist).read_bytes()
    else:
        folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    tb = ROOT / "tb" / testbench
    if not rtl or not tb.is_file():
        raise BenchError(f"missing sources: rtl/*.sv ({len(rtl)} files) or {tb}")
    return folder, rtl, tb


def run_tool(cmd, cwd, log, timeout, env=None):
    """A tool's run with its output kept in log; a time-out, a missing tool or a non-zero exit is a BenchError.
    Returns its stdout."""
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} ran past {timeout} s (log {log})")
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]} is not on PATH")
    Path(log).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        tail = "\n  ".join((p.stdout + p.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{' '.join(str(c) for c in cmd[:3])} failed with exit code {p.returncode} "
                         f"(log {log}):\n  {tail}")
    return p.stdout


def main_guard(fn):
    """Run a bench's main; turn any failure into one clear line and exit code 1.

    Under signoff the run folder also gets bench.status ('ok' or the error), which .ci/run reads so that a
    failed simulation fails CI even where its row is still pending."""
    status = Path(os.environ["SIGNOFF_DIR"]) / "bench.status" if os.environ.get("SIGNOFF_DIR") else None
    # the status is the bench's own: a script that the bench runs as a child (the logic's build, the model check,
    # the real-number loop) inherits GIELO_BENCH_OWNER and leaves the file to its parent, which alone knows
    # whether the whole bench finished
    if os.environ.get("GIELO_BENCH_OWNER"):
        status = None
    else:
        os.environ["GIELO_BENCH_OWNER"] = str(os.getpid())
    try:
        fn()
    except DesignMiss as e:
        print(f"# not measured, a design miss: {e}", flush=True)
        if status:
            status.write_text("ok\n")
        return
    except BenchError as e:
        msg = f"error: {e}"
    except Exception as e:          # a crash is a failed bench too, never a figure
        msg = f"error: {type(e).__name__}: {e}"
    else:
        if status:
            status.write_text("ok\n")
        return
    print(msg, file=sys.stderr)
    if status:
        status.write_text(msg + "\n")
    sys.exit(1)


if __name__ == "__main__":
    # `python3 sim/gielo_sim.py corners CORNER [TEMP]`: the corner names the Makefile's targets run, one a line
    if len(sys.argv) >= 3 and sys.argv[1] == "corners":
        try:
            for c in expand(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None):
                print(c["name"])
        except BenchError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(1)
    else:
        print("usage: gielo_sim.py corners CORNER [TEMP]", file=sys.stderr)
        sys.exit(2)
