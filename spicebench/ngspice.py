# ----------------------------------------------------------------------------
# ngspice.py : run ngspice decks and sessions, vet their logs
# ----------------------------------------------------------------------------

import os
import re
import select
import subprocess
import time
from pathlib import Path


class SimulationError(RuntimeError):
    """An ngspice run whose results cannot be used."""


ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"could not find a valid modelname|unknown subckt|^Too (few|many) parameters for subcircuit|"
    r"measure .* failed",
    re.I | re.M)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


# CPU seconds of each finished batch run, by log path
CPU_SECONDS = {}


def reap(process, timeout_s, log):
    """Wait for one run and keep its own CPU time, which stays exact when runs overlap."""
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SimulationError(f"{log.name}: no result within {timeout_s} s")
        time.sleep(0.1)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[str(log.resolve())] = usage.ru_utime + usage.ru_stime
    return process.returncode


def cpu_seconds(folder, name):
    """CPU seconds of the batch run whose log is folder/name.log."""
    log = (Path(folder) / f"{name}.log").resolve()
    if str(log) not in CPU_SECONDS:
        raise SimulationError(f"no finished run logged to {log}")
    return CPU_SECONDS[str(log)]


STATISTICS = {
    "iterations":           re.compile(r"^Total iterations = (\d+)\s*$", re.M),
    "transient_iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.M),
    "accepted_points":      re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M),
    "rejected_points":      re.compile(r"^Rejected timepoints = (\d+)\s*$", re.M),
}


def solver_statistics(text):
    """Newton iterations and time points of one transient run, from `rusage all` in its log.

    Exactly one of each count must be there, because a log with two runs or none
    cannot say which run the figures belong to.
    """
    counts = {}
    for name, pattern in STATISTICS.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise SimulationError(f"{len(found)} counts of {name} in the log, not one")
        counts[name] = int(found[0])
    if counts["transient_iterations"] > counts["iterations"]:
        raise SimulationError("more transient iterations than iterations in all")
    if counts["accepted_points"] == 0 or counts["transient_iterations"] < counts["accepted_points"]:
        raise SimulationError("fewer transient iterations than accepted time points")
    return counts


def run(deck, folder, outputs=(), timeout_s=3600):
    """Run a deck in batch mode in its folder; return the log text and the printed values."""
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")

    # one thread a run, and the caller's start-up file
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        returncode = reap(process, timeout_s, log)
    text = log.read_text(errors="replace")

    errors = log_errors(text)
    if returncode != 0:
        errors.append(f"exit code {returncode}")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            errors.append(f"no output file {name}")
    if errors:
        raise SimulationError(f"{deck.name}: " + "; ".join(errors[:5]) + f" (log {log})")

    values = {}
    for match in VALUE_LINE.finditer(text):
        values[match[1]] = float(match[2])
    return text, values


# ============================================================================
# Interactive session, one circuit kept across reads
# ============================================================================

class Session:
    """One ngspice process in pipe mode, fed commands and read back to a marker.

    A search that must keep one circuit, and so one mismatch draw, across many
    short runs uses this in place of a batch deck. Every command's output is
    written to the log and vetted like a batch log.
    """

    MARK = "@@ready@@"

    def __init__(self, folder, log_name="session.log", timeout_s=3600):
        self.folder = Path(folder)
        self.timeout_s = timeout_s
        self.log = open(self.folder / log_name, "w")
        environment = dict(os.environ)
        environment.setdefault("PDK", "ihp-sg13g2")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.pending = b""

    def command(self, lines):
        """Send command lines and return their output, raising on any error line."""
        lines = [lines] if isinstance(lines, str) else list(lines)
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice left with code {self.process.returncode}")
        try:
            self.process.stdin.write(("\n".join(lines + [f"echo {self.MARK}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice closed its input") from None

        # raw reads, because a buffered reader can hold the marker where select cannot see it
        output = []
        deadline = time.monotonic() + self.timeout_s
        descriptor = self.process.stdout.fileno()
        while True:
            if b"\n" in self.pending:
                line, self.pending = self.pending.split(b"\n", 1)
                line = line.decode(errors="replace")
                if line.strip() == self.MARK:
                    break
                output.append(line + "\n")
                continue
            ready, _, _ = select.select([descriptor], [], [], max(deadline - time.monotonic(), 0))
            if not ready:
                raise SimulationError(f"no answer from ngspice within {self.timeout_s} s "
                                      f"to {lines[0]!r}")
            chunk = os.read(descriptor, 1 << 16)
            if not chunk:
                raise SimulationError(f"ngspice ended during {lines[0]!r} (log {self.log.name})")
            self.pending += chunk
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        errors = log_errors(text)
        if errors:
            raise SimulationError("; ".join(errors[:5]) + f" (log {self.log.name})")
        return text

    def values(self, lines, names):
        """Run commands and return the named values that they printed."""
        text = self.command(lines)
        found = {match[1]: float(match[2]) for match in VALUE_LINE.finditer(text)}
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"ngspice printed no {', '.join(missing)} (log {self.log.name})")
        return {name: found[name] for name in names}

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
