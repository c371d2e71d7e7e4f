import re
import subprocess
from pathlib import Path

from . import raw

DONE = "@@done@@"
FAILURES = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|source stepping failed", re.IGNORECASE)


class SessionError(RuntimeError):
    pass


class Session:
    """An ngspice on a pipe, so that one transient can stop, be altered and resume.

    Each block of commands ends with an echo of a marker and the reply is read up
    to it. A dead ngspice or a reported failure raises.
    """

    def __init__(self, deck, folder, log_name):
        self.folder = Path(folder)
        self.name = Path(deck).stem
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.started = False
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
        self.command("delete all", f"stop when time = {stop:.6e}", analysis)
        self.started = True
        return self.now()

    def run_to(self, stop, condition=None):
        """Resume until time = stop, or until condition holds, whichever comes first."""
        if not self.started:
            raise SessionError("the transient has not started")
        lines = ["delete all", f"stop when time = {stop:.6e}"]
        if condition:
            lines.append(f"stop when {condition}")
        self.command(*lines, "resume")
        return self.now()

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

    def vectors(self, names, file_name=None):
        """The named vectors from time zero to now, read back through a raw file."""
        path = self.folder / (file_name or f"{self.name}_part.raw")
        self.command(f"write {path.name} " + " ".join(names))
        return raw.read(path)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.close()
