import fcntl
import math
import os
import re
import subprocess
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

DECK = "deck.sp"
LOG = "ngspice.log"
CIRCUIT = "circuit.sp"

FAILURES = re.compile(
    r"\berror\b|\bfatal\b|timestep too small|simulation(?:s|\(s\))? aborted|no such vector|failed!"
    r"|no such command|no such device",
    re.IGNORECASE)
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


# A whole-filter run takes about 1.2 GB, so the command benches of every
# configuration running at once share a fixed number of ngspice slots,
# taken by lock files, to stay inside the machine's memory
SLOTS = int(os.environ.get("BEGIF_NGSPICE_SLOTS", "6"))
SLOT_FOLDER = Path(os.environ.get("BEGIF_NGSPICE_SLOT_DIR",
                                  Path(tempfile.gettempdir()) / f"begif-ngspice-{os.getuid()}"))
SLOT_POLL = 0.5


class SimulationError(RuntimeError):
    pass


@contextmanager
def slot(count=SLOTS, folder=SLOT_FOLDER):
    if count < 1:
        raise ValueError(f"BEGIF_NGSPICE_SLOTS must be at least 1, got {count}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


class Table(dict):
    """Vectors of one wrdata file by name, the scale first."""

    @property
    def scale(self):
        return next(iter(self.values()))


def run(deck, folder, outputs=()):
    folder = Path(folder)
    if not ONE_THREAD.search(deck):
        raise ValueError("deck has no 'set num_threads=1' line in its control block")
    folder.mkdir(parents=True, exist_ok=True)

    # clear a stale run so that its files can never be read as this one
    for name in (DECK, LOG, *outputs):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck)

    with slot(), open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = (folder / LOG).read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}"
                              f"{_tail(text)}")
    check_log(text, folder)
    return {name: read_wrdata(folder / name) for name in outputs}


class Session:
    """One ngspice process in pipe mode that loads a circuit once and runs
    several analyses on it, each step checked like a batch run.

    A bench that runs many analyses on one circuit changes it by alter
    between them, so the whole filter is parsed once. The session's deck.sp
    holds the circuit and every command sent, as a batch deck."""

    def __init__(self, circuit, folder):
        if re.search(r"^[ \t]*\.control\b", circuit, re.IGNORECASE | re.MULTILINE):
            raise ValueError("a session circuit has no .control block; send its commands by step")
        self.circuit = circuit.rstrip()
        if not re.search(r"^[ \t]*\.end[ \t]*$", self.circuit, re.IGNORECASE | re.MULTILINE):
            raise ValueError("session circuit has no .end line")
        self.folder = Path(folder)
        self.commands = []
        self.steps = 0
        self._process = None
        self._log = None
        self._slot = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in (DECK, LOG, CIRCUIT):
            (self.folder / name).unlink(missing_ok=True)
        (self.folder / CIRCUIT).write_text(self.circuit + "\n")
        self._slot = slot()
        self._slot.__enter__()
        try:
            self._log = open(self.folder / LOG, "w")
            self._process = subprocess.Popen(
                ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
            self.run(["set num_threads=1", f"source {CIRCUIT}"])
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def __exit__(self, *exc):
        try:
            if self._process is not None:
                if self._process.poll() is None:
                    try:
                        self._process.stdin.write("quit\n")
                        self._process.stdin.flush()
                        self._process.wait(timeout=60)
                    except (OSError, subprocess.TimeoutExpired):
                        self._process.kill()
                        self._process.wait()
                self._process = None
            if self._log is not None:
                self._log.close()
                self._log = None
        finally:
            if self._slot is not None:
                self._slot.__exit__(None, None, None)
                self._slot = None
        return False

    def run(self, commands, outputs=()):
        """Send commands, wait until ngspice has done them, check what it
        printed meanwhile and read the wrdata files named in outputs."""
        if self._process is None:
            raise SimulationError("session is not running")
        commands = [command.strip() for command in commands]
        if any(not command or "\n" in command for command in commands):
            raise ValueError("each session command is one non-empty line")
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        self.steps += 1
        marker = f"@@step{self.steps}"
        self.commands += commands
        self._write_deck()

        try:
            for command in commands + [f"echo {marker}"]:
                self._process.stdin.write(command + "\n")
            self._process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"ngspice stopped taking commands in {self.folder}: "
                                  f"{error}") from None
        printed = []
        for line in self._process.stdout:
            self._log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self._log.flush()
            code = self._process.wait()
            raise SimulationError(f"ngspice exited with {code} in {self.folder} before the end "
                                  f"of step {self.steps}{_tail(''.join(printed))}")
        self._log.flush()
        check_log("".join(printed), f"{self.folder}, step {self.steps}")
        return {name: read_wrdata(self.folder / name) for name in outputs}

    def _write_deck(self):
        # the circuit with every command sent but its own source line, as a batch deck
        body = [line for line in self.circuit.splitlines() if line.strip().lower() != ".end"]
        commands = [command for command in self.commands if command != f"source {CIRCUIT}"]
        (self.folder / DECK).write_text("\n".join([*body, ".control", *commands, ".endc",
                                                   ".end", ""]))


def check_log(text, where="log"):
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        shown = "\n  ".join(bad[:10])
        raise SimulationError(f"ngspice reported a failure in {where}:\n  {shown}")


def _tail(text, count=15):
    lines = text.strip().splitlines()[-count:]
    return ("\n  " + "\n  ".join(lines)) if lines else ", empty log"


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, file is truncated")

    lines = [line for line in text.splitlines() if line.strip()]
    names = lines[0].split()
    if len(names) < 2:
        raise ValueError(f"{path}: header '{lines[0].strip()}' names no vector after the scale")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line is numbers, not a header of names "
                         "(wr_vecnames not set?)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header only, no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    data = np.array(rows)

    # a complex vector is written as two neighbouring columns under the same name
    table = Table()
    table[names[0]] = data[:, 0]
    column = 1
    while column < len(names):
        name = names[column]
        if name in table:
            raise ValueError(f"{path}: vector '{name}' appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def vector(table, name, path="wrdata file"):
    if name not in table:
        raise ValueError(f"{path}: no vector '{name}', found {', '.join(table)}")
    return table[name]
