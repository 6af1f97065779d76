import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# The kit's combined models want the hsa compatibility mode. One thread keeps
# parallel workers from fighting over cores.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# ngspice in batch mode exits with status 0 after most of these, so the log is read too.
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|warning from checkvalid|timestep too small|is not available|no such vector|could not find",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"ondrip__{self.process}_{round(self.temp):03d}C_{volts}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def library_section(models, section):
    """The statements of one section of the combined library, its includes as absolute paths."""
    try:
        text = Path(models).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read the model library {models}: {error}") from error
    lines, inside, closed = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and words[1:] == [section]
            continue
        if keyword == ".endl":
            closed = True
            break
        if keyword == ".param" and len(words) >= 2:
            lines.append(" ".join(words))
        elif keyword == ".include" and len(words) == 2:
            lines.append(f".include {Path(models).parent / words[1].strip(chr(34))}")
        else:
            raise SpiceError(f"{models}:{number}: section {section} holds a statement that is not read: {line.strip()}")
    if not closed:
        raise SpiceError(f"{models} has no complete section {section}")
    if not any(line.startswith(".include") for line in lines):
        raise SpiceError(f"section {section} of {models} includes no model file")
    return lines


def header(corner, root=None, seed=None, library=False):
    """Models of the corner as .include lines from its section of the combined library.

    With a seed, the mismatch section and that seed. With library, one .lib line instead, which
    ngspice takes 6 to 10 s to parse against about 0.5 s for the includes.
    """
    models = Path(root or pdk_root()) / MODELS
    if not models.is_file():
        raise SpiceError(f"no model library at {models}")
    section = corner.process + ("_mm" if seed is not None else "")
    lines = [f".lib {models} {section}"] if library else library_section(models, section)
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Run one batch ngspice session in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name, "-o", log_path.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or result.stderr.strip()[-300:] or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck_path}: {detail}")
    return log


# RAW FILES

def read_raw(path):
    """Read the first plot of a binary ngspice raw file into a dict of arrays, keyed by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read raw file {path}: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    fields, names = {}, []
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1].lower() for entry in lines[index + 1:] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path} has no variable or point count") from error
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise SpiceError(f"{path} lists {len(names)} of {count} variables or holds complex data")

    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise SpiceError(f"{path} ends after {body.size // max(count, 1)} of {points} points")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# PIPE SESSION

class Session:
    """One ngspice process in pipe mode, so that the models load once and later runs follow earlier results.

    Every command is followed by an echo of a marker, and its output is read up to that marker.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.command("echo loaded")

    def command(self, text):
        """Run one command and return its output lines; an error line or a lost process raises."""
        self.count += 1
        marker = f"ondrip_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"ngspice in {self.folder} stopped taking commands: {error}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SpiceError(f"ngspice in {self.folder} ended during: {text[:80]}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        errors = [line.strip() for line in lines if ERROR_LINE.search(line) or "too many args" in line]
        if errors:
            raise SpiceError(f"ngspice in {self.folder} failed on {text[:80]}: {'; '.join(errors[:3])}")
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()
