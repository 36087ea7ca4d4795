"""ngspice runs of the model's block decks, and the readers of their output."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_TOKEN = re.compile(r"@(\w+)@")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I)


class SimulationError(RuntimeError):
    """A block run that failed or printed no usable result."""


def fill(template, folder, **fields):
    """Writes the deck template into folder with its @name@ fields filled in, and returns its path."""
    source = DECKS / template
    text = source.read_text()
    fields.setdefault("root", str(ROOT))
    missing = sorted(set(_TOKEN.findall(text)) - set(fields))
    if missing:
        raise KeyError(f"{template} needs the fields {', '.join(missing)}")
    text = _TOKEN.sub(lambda match: str(fields[match[1]]), text)
    deck = Path(folder) / template
    deck.write_text(text)
    return deck


def _start_up_file(folder):
    """Outside signoff, a .spiceinit in the run folder loads the kit's compiled device models."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    models = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def listed(values):
    """A deck's list field: the values separated by spaces."""
    return " ".join(f"{value:g}" for value in values)


def run(deck):
    """Runs one deck in batch mode in its own folder and returns the log's text."""
    deck = Path(deck)
    _start_up_file(deck.parent)
    print(f"model: running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'no message'}")
    return log


def values(text):
    """The 'name = number' lines of a log, as a dictionary. A garbled number fails."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"garbled value in line '{line.strip()}'") from None
    return found


def series(found, prefix, count):
    """The values prefix_1 to prefix_count, in order. A missing one fails."""
    names = [f"{prefix}_{index}" for index in range(1, count + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return np.array([found[name] for name in names])


def read_blocks(path, columns):
    """Reads a wrdata file written in append mode: one block a sweep, each under its own header line.

    Returns a list of arrays of shape (rows, columns). A missing or empty file, a
    row of the wrong width or a field that is not a number fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    blocks, rows = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not _is_number(fields[0]):
            rows = []
            blocks.append(rows)
            continue
        if rows is None or len(fields) != columns:
            raise SimulationError(f"{path.name} line {number}: expected {columns} numbers under a header")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: a field is not a number") from None
    if not blocks or any(len(rows) == 0 for rows in blocks):
        raise SimulationError(f"{path.name} holds no data")
    return [np.array(rows) for rows in blocks]


def sweeps(path, columns, count):
    """read_blocks, and the number of sweeps must be count."""
    blocks = read_blocks(path, columns)
    if len(blocks) != count:
        raise SimulationError(f"{Path(path).name} holds {len(blocks)} sweeps, not {count}")
    return blocks


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
