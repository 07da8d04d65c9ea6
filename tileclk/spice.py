"""Deck writing and ngspice runs for the command benches."""

import contextlib
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run, as signoff reads its own logs
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


# Set by limit_runs, where a bench shares the machine
_slots = None


def limit_runs(count):
    """Let at most count ngspice runs of this process go at a time, whatever its thread pools ask for."""
    global _slots
    if count < 1:
        raise ValueError(f"a limit of {count} runs")
    _slots = threading.BoundedSemaphore(count)


def slot():
    """Held while one ngspice process runs."""
    return _slots if _slots is not None else contextlib.nullcontext()


class SimulationError(RuntimeError):
    """A run that failed; cpu holds the CPU seconds it spent, which still count."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def corner():
    """The corner signoff hands a command bench, as a dict of floats and names."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED") or "",
            "params": {name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                       for name in ("res_scale", "cap_scale", "wire_scale")},
        }
    except KeyError as missing:
        raise SimulationError(f"not started by signoff: {missing} is unset") from None


def preamble(where, top=False):
    """The include lines every deck starts with, after its title line."""
    lines = [f".include {where['header']}", f".include {where['netlist']}"]
    if top:
        lines.append(f".include {ROOT / 'spice' / 'tileclk.sp'}")
    return "\n".join(lines) + "\n"


def run(deck, name, folder, outputs=(), tstop=None, progress=None, nice=0):
    """Run one deck in batch mode and return (log text, CPU seconds).

    Raises SimulationError on a non-zero exit, an error line in the log, a missing
    output file, or a waveform that stops short of tstop (ASAP7 runs can abort with
    exit code 0). With progress, every log line that starts with "progress" is handed
    to it as the run goes. A run with a positive nice yields the processor to runs that
    a bench waits on.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # The CPU time comes from this child's own resource usage, so runs in parallel threads
    # of one bench each count their own.
    with slot():
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   preexec_fn=(lambda: os.nice(nice)) if nice > 0 else None)
        lines = []
        with process.stdout:
            for raw in process.stdout:
                line = raw.decode(errors="replace")
                lines.append(line)
                # ngspice ends its "Reference value" status with carriage returns, so a progress
                # echo that follows it arrives on the same line
                for part in line.split("\r"):
                    if progress and part.startswith("progress"):
                        progress(part.strip())
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = "".join(lines)
    log.write_text(text)

    if returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {returncode}; see {log}", cpu)
    found = ERROR.search(text)
    if found:
        raise SimulationError(f"{path}: '{found.group(0).strip()}'; see {log}", cpu)
    for output in outputs:
        data = folder / output
        if not data.exists() or data.stat().st_size == 0:
            raise SimulationError(f"{path}: no {output} was written; see {log}", cpu)
        if tstop is not None:
            last = read_wrdata(data)[0][-1]
            if last < tstop * (1 - 1e-5):
                raise SimulationError(f"{path}: {output} ends at {last:.4g} s, short of {tstop:.4g} s; see {log}",
                                      cpu)
    return text, cpu


def read_wrdata(path):
    """Columns of an ngspice wrdata file as arrays: time, then one array a vector.

    wrdata writes a scale column before every vector; the first is kept as time.
    """
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise SimulationError(f"{path}: missing or empty wrdata file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable wrdata file ({error})") from None
    if table.shape[0] < 2 or table.shape[1] < 2 or table.shape[1] % 2:
        raise SimulationError(f"{path}: wrdata table of shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: wrdata table holds NaN or Inf")

    # wrdata prints time to about nine digits, so two steps just after a breakpoint can print the
    # same time. Keep the later of each such pair; a time that goes backwards is an error.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: time goes backwards")
    table = table[np.append(step > 0, True)]
    return [table[:, 0]] + [table[:, column] for column in range(1, table.shape[1], 2)]


def measures(text, names):
    """Values of .meas results named in names, from a log. A failed or missing measure raises."""
    values = {}
    for name in names:
        found = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not found or re.search(rf"^\s*{re.escape(name)}\b.*failed", text, re.M | re.I):
            raise SimulationError(f"measure {name} found nothing")
        values[name] = float(found.group(1))
    return values


def child_cpu():
    """User and system CPU seconds of every child process waited for so far."""
    times = os.times()
    return times.children_user + times.children_system


class CpuLog:
    """Sums the CPU time of every ngspice run of a bench; nice is the priority its runs take."""

    def __init__(self):
        self.seconds = 0.0
        self.started = time.time()
        self.lock = threading.Lock()
        self.nice = 0

    def add(self, seconds):
        with self.lock:
            self.seconds += seconds

    def line(self):
        return f"cpu_s = {self.seconds:.1f}"
