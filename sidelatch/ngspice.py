# =============================================================================
# ngspice.py    batch ngspice sessions read by tagged lines
# =============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TAG              = "SLPOINT"
MARK             = "SLMARK"
MAXIMUM_POINTS   = 2000
MAXIMUM_STEPS    = 1000
EXIT_READS       = 10000
DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_KIT      = "sky130A"

# Commands of one step stay below the pipe capacity (64 KiB), so that writing
# them cannot block while ngspice waits for its own output to be read.
MAXIMUM_COMMAND_BYTES = 32768

SPICE_INIT = """\
* =============================================================================
* .spiceinit    one-thread ngspice settings for a sidelatch run
* =============================================================================
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FAILED_MEASURE = re.compile(r"^\s*meas(ure)?\b.*\bfailed\b", re.IGNORECASE)
ERROR_LINE     = re.compile(r"^\s*error\b|\bfailed\b", re.IGNORECASE)
INCLUDE_LINE   = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)", re.IGNORECASE)
CONTROL_LINE   = re.compile(r"^\s*\.control\b", re.IGNORECASE | re.MULTILINE)
PROMPT         = re.compile(r"^\s*ngspice \d+ -> ")
ABORT_LINE     = re.compile(r"no such command|timestep too small|\baborted\b", re.IGNORECASE)
TIMESTEP_LINE  = re.compile(r"timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    """A transient that ngspice stopped with a timestep too small."""


# -----------------------------------------------------------------------------
# Models
# -----------------------------------------------------------------------------

def model_file(kit=DEFAULT_KIT, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"model file {path} not found")
    return path


def model_line(corner, kit=DEFAULT_KIT, pdk_root=None):
    return f".lib {model_file(kit, pdk_root)} {corner}"


def check_included_files(deck, folder):
    for line in deck.splitlines():
        match = INCLUDE_LINE.match(line)
        if match is None:
            continue
        path = Path(match.group(2).strip("'\""))
        if not path.is_absolute():
            path = Path(folder) / path
        if not path.is_file():
            raise SimulationError(f"file {path} named by the deck is missing")


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------

def run(deck, folder, study, points, interval, ngspice="ngspice"):
    """Run one batch session and return {(arc, point): value}."""
    points = list(points)
    if not points:
        raise SimulationError("no points were asked for")
    if len(points) > MAXIMUM_POINTS:
        raise SimulationError(f"{len(points)} points asked for, the limit is {MAXIMUM_POINTS}")

    folder = Path(folder)
    check_included_files(deck, folder)
    binary = shutil.which(ngspice)
    if binary is None:
        raise SimulationError(f"ngspice binary {ngspice!r} not found")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "output.txt").write_text(result.stdout)
    (folder / "errors.txt").write_text(result.stderr)

    if result.returncode != 0:
        last = " | ".join(result.stderr.strip().splitlines()[-3:])
        raise SimulationError(f"ngspice exited with code {result.returncode} in {folder}: {last}")
    return parse(result.stdout, result.stderr, study, points, interval)


# -----------------------------------------------------------------------------
# Pipe session
# -----------------------------------------------------------------------------

class Interactive:
    """One ngspice process in pipe mode, driven a step at a time."""

    def __init__(self, deck, folder, study, ngspice="ngspice", steps=MAXIMUM_STEPS):
        self.deck       = deck
        self.folder     = Path(folder)
        self.study      = study
        self.ngspice    = ngspice
        self.steps      = steps
        self.count      = 0
        self.transcript = []
        self.process    = None

    def __enter__(self):
        if CONTROL_LINE.search(self.deck):
            raise SimulationError(f"deck of {self.folder} holds a .control section")
        check_included_files(self.deck, self.folder)
        binary = shutil.which(self.ngspice)
        if binary is None:
            raise SimulationError(f"ngspice binary {self.ngspice!r} not found")

        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICE_INIT)
        (self.folder / "deck.sp").write_text(self.deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([binary, "-p", "deck.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace")
        try:
            for line in self._exchange([], 0):
                if ERROR_LINE.search(line) or ABORT_LINE.search(line):
                    raise SimulationError(f"ngspice reported an error loading {self.folder / 'deck.sp'}: "
                                          f"{line.strip()}")
        except BaseException:
            self.close()
            raise
        return self

    def __exit__(self, kind, error, trace):
        self.close()
        return False

    def step(self, commands, points, interval):
        """Send the command lines of one step and return {(arc, point): value}."""
        if self.process is None:
            raise SimulationError(f"no ngspice session is open in {self.folder}")
        self.count += 1
        where = f"step {self.count} in {self.folder}"
        if self.count > self.steps:
            raise SimulationError(f"{where}: more than {self.steps} steps")
        lines = self._exchange(commands, self.count)

        try:
            # A transient stopped short fails its measures after it, so it is named first.
            for line in lines:
                if TIMESTEP_LINE.search(line):
                    raise TimestepError(f"ngspice stopped the transient: {line.strip()}")
            for line in lines:
                if FAILED_MEASURE.search(line):
                    raise SimulationError(f"measure failed: {line.strip()}")
            for line in lines:
                if ERROR_LINE.search(line) or ABORT_LINE.search(line):
                    raise SimulationError(f"ngspice reported an error: {line.strip()}")
            tagged = "\n".join(line for line in lines if TAG in line)
            return parse(tagged, "", self.study, points, interval)
        except SimulationError as error:
            raise type(error)(f"{where}: {error}") from None

    def close(self):
        """Quit ngspice, write output.txt and kill the process if it is still there."""
        process, self.process = self.process, None
        if process is None:
            return
        try:
            if process.poll() is None:
                try:
                    process.stdin.write("quit\n")
                    process.stdin.flush()
                except OSError:
                    pass
            try:
                process.stdin.close()
            except OSError:
                pass
            for _ in range(EXIT_READS):
                line = process.stdout.readline()
                if not line:
                    break
                self.transcript.append(line)
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()
            process.stdout.close()
            (self.folder / "output.txt").write_text("".join(self.transcript))

    def _exchange(self, commands, number):
        """Send commands and a marker, and return the lines written before the marker."""
        if isinstance(commands, str):
            commands = commands.splitlines()
        if any(MARK in line for line in commands):
            raise SimulationError(f"step {number} in {self.folder}: a command holds the marker {MARK}")
        marker = f"{MARK} {number}"
        text   = "".join(f"{line}\n" for line in commands) + f"echo {marker}\n"
        size   = len(text.encode())
        if size > MAXIMUM_COMMAND_BYTES:
            raise SimulationError(f"step {number} in {self.folder}: commands of {size} bytes, "
                                  f"the limit is {MAXIMUM_COMMAND_BYTES}")
        sent = {line.strip() for line in text.splitlines()}

        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError:
            pass

        # read up to the marker, less the echoed commands
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                last = " | ".join([entry.strip() for entry in self.transcript if entry.strip()][-5:])
                raise SimulationError(f"ngspice ended before the end of step {number} in {self.folder}: {last}")
            self.transcript.append(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                return lines
            if PROMPT.sub("", line).strip() in sent:
                continue
            lines.append(line)


# -----------------------------------------------------------------------------
# Tagged lines
# -----------------------------------------------------------------------------

def interval_of(interval, arc):
    """Open interval of an arc, from one pair or a mapping of arc to pair."""
    if isinstance(interval, dict):
        if arc not in interval:
            raise SimulationError(f"no interval is given for arc {arc}")
        interval = interval[arc]
    low, high = interval
    if not low < high:
        raise SimulationError(f"interval ({low:g}, {high:g}) of arc {arc} is empty")
    return low, high


def parse(output, errors, study, points, interval):
    """Return one finite value inside its interval for each (arc, point) asked for.

    interval is one (low, high) pair for every arc, or a mapping of arc to pair.
    """
    wanted = list(points)
    if len(set(wanted)) != len(wanted):
        raise SimulationError("a point was asked for twice")
    for arc in {arc for arc, _ in wanted}:
        interval_of(interval, arc)
    lines = output.splitlines()

    values = {}
    for index, line in enumerate(lines):
        if FAILED_MEASURE.search(line):
            following = next((text.strip() for text in lines[index + 1:] if TAG in text), "no tagged line")
            raise SimulationError(f"measure failed before '{following}': {line.strip()}")
        if TAG not in line:
            continue

        fields = line.split()
        if len(fields) != 6 or fields[0] != TAG:
            raise SimulationError(f"garbled tagged line: {line.strip()!r}")
        _, line_study, arc, point, status, text = fields
        if line_study != study:
            raise SimulationError(f"tagged line of study {line_study!r}, expected {study!r}")
        key = (arc, point)
        if key not in wanted:
            raise SimulationError(f"point {arc} {point} was not asked for")
        if key in values:
            raise SimulationError(f"point {arc} {point} is repeated")
        if status != "ok":
            raise SimulationError(f"point {arc} {point} has status {status!r}")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"garbled value {text!r} at point {arc} {point}") from None
        if not math.isfinite(value):
            raise SimulationError(f"non-finite value {text} at point {arc} {point}")
        low, high = interval_of(interval, arc)
        if not low < value < high:
            raise SimulationError(f"value {value:g} at point {arc} {point} is outside ({low:g}, {high:g})")
        values[key] = value

    for line in errors.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported an error: {line.strip()}")

    missing = [key for key in wanted if key not in values]
    if missing:
        names = ", ".join(f"{arc} {point}" for arc, point in missing[:5])
        raise SimulationError(f"{len(missing)} points have no tagged line, first {names}")
    return {key: values[key] for key in wanted}
