"""ngspice decks and a pool of one-thread workers, each in its own run folder."""

import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# ngspice prints these on a deck it could not run, while it may still exit 0
FATAL_PATTERNS = [
    r"^\s*Error[: ]", r"^\s*ERROR", r"Fatal error", r"timestep too small", r"singular matrix",
    r"simulation\(s\) aborted", r"could not find a valid modelname", r"unknown subckt",
    r"no such vector", r"measure.*failed", r"Unknown model type",
]


class SpiceError(RuntimeError):
    pass


def corner_header(corner, netlist):
    """Models, temperature and netlist of one corner."""
    process = corner["process"]
    if process not in MODEL_SECTIONS:
        raise SpiceError(f"corner {corner['name']}: no MOS model section for process {process!r}")
    netlist = Path(netlist).resolve()
    return "\n".join([
        f".lib cornerMOSlv.lib {MODEL_SECTIONS[process]}",
        f".temp {corner['temp']}",
        f".include {netlist}",
    ]) + "\n"


def check_log(text):
    for line in text.splitlines():
        for pattern in FATAL_PATTERNS:
            if re.search(pattern, line, re.IGNORECASE):
                return line.strip()
    return None


def read_columns(path, names):
    """wrdata output with a single time scale: time, then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise SpiceError(f"{path}: expected {len(names) + 1} columns and some rows, "
                         f"found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: holds a value that is not a number")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def process_seconds(pid):
    """Core-seconds (user and system) that a running child has used so far."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def reap(process):
    """Wait for a child and return its exit code and its core-seconds (user and system)."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


class Runner:
    """Runs decks with `set num_threads=1`, one run folder a worker. Every ngspice process's
    core-seconds are charged to the kind of measurement that the calling thread names with
    `measuring`, so that a characterisation can say where its time goes."""

    def __init__(self, work, workers, ngspice="ngspice"):
        self.work = Path(work)
        self.workers = max(1, int(workers))
        self.ngspice = ngspice
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.work / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(SPICEINIT, folder / ".spiceinit")
            self.folders.put(folder)
        self.env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.runs = 0
        self.costs = {}
        self.lock = threading.Lock()
        self.local = threading.local()

        self.sessions = {}

    def measuring(self, kind):
        """Names the kind of measurement that this thread's next runs serve."""
        self.local.kind = kind

    def charge(self, seconds, runs, processes=1, kind=None):
        kind = kind or getattr(self.local, "kind", "other")
        with self.lock:
            entry = self.costs.setdefault(kind, {"core_s": 0.0, "processes": 0, "runs": 0})
            entry["core_s"] += seconds
            entry["processes"] += processes
            entry["runs"] += runs

    def session_run(self, body, names, sources, tran, alters=()):
        """One transient in the calling worker's session, which holds `body` loaded: a worker
        keeps one ngspice process for as long as the circuit stays the same, so the models and
        the cell are loaded once a worker and circuit rather than once a run."""
        folder = self.folders.get()
        try:
            session = self.sessions.get(folder)
            if session is not None and session.body != body:
                session.close()
                session = None
            if session is None:
                session = Session(self, body, names, folder=folder)
                self.sessions[folder] = session
            elif session.names != names:
                raise SpiceError("a session's vectors differ for the same circuit")
            return session.run(sources, tran, alters)
        except BaseException:
            # a failed session is not used again
            broken = self.sessions.pop(folder, None)
            if broken is not None:
                broken.close()
            raise
        finally:
            self.folders.put(folder)

    def close_sessions(self):
        """Ends every worker's session, charging what its quitting took."""
        for folder in list(self.sessions):
            self.sessions.pop(folder).close()

    def run(self, body, names, tran, title="jetsam characterisation run"):
        """Run one transient and return its columns; `body` holds the circuit and sources."""
        folder = self.folders.get()
        try:
            out = folder / "out.txt"
            if out.exists():
                out.unlink()
            vectors = " ".join(f"v({name})" if not name.startswith("i(") else name for name in names)
            deck = "\n".join([
                title,
                body.rstrip(),
                ".control",
                "set num_threads=1",
                "set wr_singlescale",
                "set wr_vecnames",
                f"tran {tran}",
                f"wrdata out.txt {vectors}",
                ".endc",
                ".end",
                "",
            ])
            (folder / "deck.sp").write_text(deck)
            with open(folder / "deck.log", "w") as log_file:
                process = subprocess.Popen([self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.env,
                                           stdout=log_file, stderr=subprocess.STDOUT)
                returncode, seconds = reap(process)
            self.runs += 1
            self.charge(seconds, 1)
            log = (folder / "deck.log").read_text()
            fatal = check_log(log)
            if returncode != 0 or fatal:
                reason = fatal or f"exit status {returncode}"
                raise SpiceError(f"ngspice rejected or failed the deck in {folder}: {reason}")
            return read_columns(out, names)
        finally:
            self.folders.put(folder)

    def map(self, function, items):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(function, items))


class Session:
    """One ngspice process in pipe mode over a worker's folder.

    The circuit is loaded once and each run alters the input sources and loads and runs a
    transient again, which saves the model loading of a fresh process. Every transient starts
    from its own operating point, and the characteriser's runs set the flip-flop's state with
    a clock pulse before they measure, so a run does not depend on the runs before it in the
    same process (tests/test_char_ngspice.py runs one after others and alone)."""

    MARK = "jetsam_session_done"

    def __init__(self, runner, body, names, title="jetsam characterisation session", folder=None):
        import subprocess as sp
        self.runner = runner
        self.body = body
        self.names = names
        # a session on a folder that the caller holds leaves that folder to the caller
        self.owned = folder is None
        self.folder = runner.folders.get() if folder is None else folder
        self.process = None
        self.runs = 0
        self.seconds = 0.0
        try:
            deck = "\n".join([title, body.rstrip(), ".end", ""])
            (self.folder / "session.sp").write_text(deck)
            self.log = open(self.folder / "session.log", "w")
            self.process = sp.Popen([runner.ngspice, "-p", "session.sp"], cwd=self.folder, env=runner.env,
                                    stdin=sp.PIPE, stdout=sp.PIPE, stderr=sp.STDOUT, text=True, bufsize=1)
            self.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
            self.seconds = process_seconds(self.process.pid)
            runner.charge(self.seconds, 0, processes=1, kind="start-up")
        except BaseException:
            self.close()
            raise

    def command(self, lines):
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice in {self.folder} ended early")
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SpiceError(f"ngspice in {self.folder} ended while running: {' / '.join(lines)}")
            if line.strip() == self.MARK:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        # pipe mode echoes each command after its prompt, so only ngspice's own lines are read
        own = "\n".join(line for line in output if " -> " not in line)
        fatal = check_log(own)
        if fatal:
            raise SpiceError(f"ngspice rejected or failed a session run in {self.folder}: {fatal}")
        return text

    def run(self, sources, tran, alters=()):
        """Set each source's PWL points and each (device, value) of `alters`, run the transient
        and return its columns."""
        out = self.folder / "out.txt"
        if out.exists():
            out.unlink()
        lines = [f"alter @{name}[pwl] = [ {points} ]" for name, points in sources.items()]
        lines += [f"alter {device} = {value}" for device, value in alters]
        vectors = " ".join(f"v({name})" if not name.startswith("i(") else name for name in self.names)
        lines += [f"tran {tran}", f"wrdata out.txt {vectors}", "destroy all"]
        self.command(lines)
        self.runner.runs += 1
        self.runs += 1
        now = process_seconds(self.process.pid)
        self.runner.charge(now - self.seconds, 1, processes=0)
        self.seconds = now
        return read_columns(out, self.names)

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            # quit ends the process at once; a process that hangs is killed, and counted all the same
            timer = threading.Timer(30, self.process.kill)
            timer.start()
            try:
                _, seconds = reap(self.process)
            finally:
                timer.cancel()
            self.runner.charge(max(seconds - self.seconds, 0.0), 0, processes=0, kind="start-up")
        if getattr(self, "log", None):
            self.log.close()
        if self.owned and self.folder is not None:
            self.runner.folders.put(self.folder)
        self.folder = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
