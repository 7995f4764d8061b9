"""One interactive ngspice session, driven line by line through its pipe mode.

Command benches keep a single session for the trim search and the transient
that follows, so that a mismatch sample keeps its draw.
"""

import os
import re
import subprocess
from pathlib import Path

_VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eEinfa]+)\s*$")
_FAILURE = re.compile(
    r"(^error|\berror:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unknown subckt|could not find|can't find|not found|undefined)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Session:
    def __init__(self, workdir, log_name="ngspice.log"):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.log = open(self.workdir / log_name, "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.workdir, env=environment, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        # ngspice evaluates the models on two threads unless told, whatever OMP_NUM_THREADS says
        self.command("set num_threads=1")

    def command(self, line, allow=()):
        """Run one control line and return what ngspice printed for it."""
        self.count += 1
        marker = f"@@micobal{self.count}@@"
        self.log.write(f"> {line}\n")
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.flush()
                raise SimulationError(f"ngspice ended during '{line}'; see {self.log.name}")
            text = text.rstrip("\n")
            if text.strip() == marker:
                break
            if text.startswith("ngspice ") and "->" in text:
                continue
            output.append(text)
            self.log.write(text + "\n")
        self.log.flush()
        for text in output:
            if _FAILURE.search(text) and not any(pattern in text for pattern in allow):
                raise SimulationError(f"ngspice failed during '{line}': {text.strip()}")
        return output

    def source(self, deck):
        return self.command(f"source {deck}")

    def values(self, *expressions):
        """Print expressions at a scalar point (an operating point, a meas) as floats."""
        result = {}
        for expression in expressions:
            lines = self.command(f"print {expression}")
            numbers = [m.group(2) for m in map(_VALUE.match, lines) if m]
            if len(numbers) != 1:
                raise SimulationError(f"could not read '{expression}' from {lines!r}")
            result[expression] = float(numbers[0])
        return result

    def many(self, expressions):
        """Several scalar vectors in one print, as {expression: float}."""
        lines = self.command("print " + " ".join(expressions))
        found = {}
        for match in filter(None, map(_VALUE.match, lines)):
            found[match.group(1).lower()] = float(match.group(2))
        missing = [e for e in expressions if e.lower() not in found]
        if missing:
            raise SimulationError(f"could not read {missing[:3]} from the print")
        return {e: found[e.lower()] for e in expressions}

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
