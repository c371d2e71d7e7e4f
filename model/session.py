import os
import re
import subprocess
import threading
import time
from pathlib import Path

from . import raw

DONE = "@@done@@"
FAILURES = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|source stepping failed", re.IGNORECASE)
MET = re.compile(r"condition met: stop\s+(after|when)\b")
FIRST_PAUSE = 1000            # time points before the rate is known
EVENT_ROW = re.compile(r"^\s*([-+]?\d\.\d+e[-+]\d+)((?:\s+\S+)+)\s*$")


class SessionError(RuntimeError):
    pass


# CPU LEDGER
class Ledger:
    """CPU time of each simulator run of this process, by run name, in the order the runs ended."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = []            # (name, simulated s or None, CPU s, wall s)

    def add(self, name, simulated, cpu, wall):
        with self.lock:
            self.runs.append((name, simulated, cpu, wall))

    def lines(self):
        with self.lock:
            runs = list(self.runs)
        found = []
        for name, simulated, cpu, wall in runs:
            span = f"{simulated * 1e9:8.1f} ns simulated, " if simulated is not None else " " * 24
            found.append(f"{name:<24}{span}{cpu:7.1f} s CPU, {wall:7.1f} s wall")
        return found

    def total(self):
        with self.lock:
            return sum(cpu for _, _, cpu, _ in self.runs)


LEDGER = Ledger()


def reap(process, timeout):
    """Wait for a child to end, killing it after timeout seconds, and return its exit code and CPU time, s."""
    end = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > end:
            process.kill()
            pid, status, usage = os.wait4(process.pid, 0)
            break
        time.sleep(0.02)
    # The child is reaped here, so Popen must be told its exit code
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_batch(command, folder, log, name, timeout=None):
    """Run a batch simulator to its end with its output into log, enter its CPU time in the ledger, and return its exit code."""
    clock = time.monotonic()
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    code, cpu = reap(process, timeout if timeout is not None else float("inf"))
    LEDGER.add(name, None, cpu, time.monotonic() - clock)
    return code


class Session:
    """An ngspice on a pipe, so that one transient can stop, be altered and resume.

    Each block of commands ends with an echo of a marker and the reply is read up
    to it. A dead ngspice or a reported failure raises.
    """

    def __init__(self, deck, folder, log_name):
        self.folder = Path(folder)
        self.name = Path(deck).stem
        self.log = open(self.folder / log_name, "w")
        self.clock = time.monotonic()
        self.cpu = float("nan")   # s, once closed
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.started = False
        self.span = None          # simulated time between pauses, None for none
        self.watch = None         # called at each pause; True ends the run there
        self.rate = None          # time points a second of simulated time
        self.command("set num_threads=1", "set norefvalue", "set filetype=binary")

    def command(self, *lines):
        if self.process.poll() is not None:
            raise SessionError(f"ngspice ended with code {self.process.returncode}")
        text = "".join(line + "\n" for line in lines) + f"echo {DONE}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SessionError("ngspice closed its input") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                raise SessionError("ngspice ended before it answered: " + "".join(reply[-5:]))
            if line.strip() == DONE:
                break
            reply.append(line)
        answer = "".join(reply)
        self.log.write(answer)
        self.log.flush()
        failure = FAILURES.search(answer)
        if failure:
            raise SessionError(f"ngspice reported '{failure[0]}': " + answer[-600:])
        return answer

    def start(self, analysis, stop):
        """Start the transient and let it run to time = stop."""
        return self.advance([f"stop when time = {stop:.6e}"], analysis)

    def run_to(self, stop, condition=None):
        """Resume until time = stop, or until condition holds, whichever comes first."""
        if not self.started:
            raise SessionError("the transient has not started")
        return self.advance([f"stop when time = {stop:.6e}"] + ([f"stop when {condition}"] if condition else []), "resume")

    def advance(self, stops, go):
        """Run the analysis command or resume under the given stops.

        With span and watch set, the run also pauses about every span of simulated
        time and calls watch(session); a true answer ends the run there. The pauses
        count time points (stop after), which sets no breakpoint, so the transient
        takes exactly the steps that it would take without them.
        """
        while True:
            pause = []
            if self.span and self.watch:
                start, count = (self.now(), self.points()) if self.started else (0.0, 0)
                pause = [f"stop after {count + self.pause_points(start, count)}"]
            answer = self.command("delete all", *stops, *pause, go)
            self.started, go = True, "resume"
            if not pause or MET.findall(answer) != ["after"]:
                return self.now()
            self.rate = (self.points() - count) / max(self.now() - start, 1e-15)
            if self.watch(self):
                return self.now()

    def pause_points(self, now, count):
        """Time points in about one span, from the rate of the last pause or else of the run so far."""
        if not self.rate and count == 0:
            return FIRST_PAUSE
        rate = self.rate or count / max(now, 1e-15)
        return max(100, int(round(rate * self.span)))

    def points(self):
        reply = self.command("print length(time)")
        answer = [line for line in reply.splitlines() if line.startswith("length(time) = ")]
        try:
            return int(float(answer[-1].split(" = ")[-1]))
        except (ValueError, IndexError):
            raise SessionError(f"no point count in '{reply.strip()}'") from None

    def now(self):
        return self.values(["time"], index=-1)["time"]

    def values(self, names, index):
        """One point of each named vector; index -1 is the latest."""
        found = {}
        for name in names:
            where = f"length({name})-1" if index == -1 else str(index)
            reply = self.command(f"print {name}[{where}]")
            answer = [line for line in reply.splitlines() if line.startswith(f"{name}[") and " = " in line]
            try:
                found[name] = float(answer[-1].split(" = ")[-1])
            except (ValueError, IndexError):
                raise SessionError(f"no value of {name} in '{reply.strip()}'") from None
        return found

    def events(self, names):
        """Latest state of each named XSPICE digital node, as its eprint shows it (0s, 1s, Us and so on)."""
        return last_events(self.command("eprint " + " ".join(names)), names)

    def vectors(self, names, file_name=None):
        """The named vectors from time zero to now, read back through a raw file."""
        path = self.folder / (file_name or f"{self.name}_part.raw")
        self.command(f"write {path.name} " + " ".join(names))
        return raw.read(path)

    def close(self):
        if self.process.poll() is None:
            simulated = None
            try:
                simulated = self.now() if self.started else None
            except SessionError:
                pass
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            _, self.cpu = reap(self.process, 60)
            LEDGER.add(self.name, simulated, self.cpu, time.monotonic() - self.clock)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.close()


def last_events(text, names):
    """The states in the last row of an eprint table of the named nodes, by name."""
    rows = []
    for line in text.splitlines():
        found = EVENT_ROW.match(line)
        if found:
            rows.append(found[2].split())
    if not rows:
        raise SessionError(f"no event rows for {', '.join(names)} in '{text.strip()[-300:]}'")
    if len(rows[-1]) != len(names):
        raise SessionError(f"{len(rows[-1])} states in the last event row, {len(names)} nodes asked for")
    return dict(zip(names, rows[-1]))
