"""Bench runner for the measurement tests.

A bench deck runs as written, with its circuit includes replaced by an ideal
stand-in from tests/cases and its sign-off settings replaced by fixed values.
"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
BENCHES = PROJECT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

# supply the sign-off tool would set
VDD = 1.2

# circuit includes that the stand-in replaces
CIRCUIT_INCLUDE = re.compile(r"^\s*\.include\s+spice/\S+\s*$", re.IGNORECASE)
FIXTURE_INCLUDE = re.compile(r"^(\s*\.include\s+)(benches/channel\.inc)\s*$", re.IGNORECASE)

# figure line as the benches print it
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# any line that a bench echoes, with or without a value
ECHO = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]* =")

# messages by which ngspice reports a failed command or analysis
ERROR = re.compile(
    r"error|aborted|timestep too small|singular matrix|no convergence|"
    r"not available|no such vector",
    re.IGNORECASE,
)


@dataclass
class Run:
    """Figures and messages of one bench run."""

    deck: str
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    log: str = ""

    def figure(self, name):
        """A figure that must be present, as a float."""
        assert name in self.figures, f"{self.deck}: no figure {name}\n{self.log}"
        return self.figures[name]

    def failed(self, name):
        """True when the figure is absent or ngspice reported an error."""
        return name not in self.figures or bool(self.errors)

    def report(self, case):
        shown = ", ".join(f"{k}={v:.6g}" for k, v in self.figures.items())
        print(f"\n  {self.deck} [{case}] {shown}")
        for line in self.errors[:3]:
            print(f"    ngspice: {line}")


def bench_text(deck, standin, params):
    """The deck with the stand-in in place of the circuit."""
    lines = (BENCHES / deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    kept = []
    fixture_found = False
    for line in body:
        if CIRCUIT_INCLUDE.match(line):
            continue
        match = FIXTURE_INCLUDE.match(line)
        if match:
            kept.append(f"{match.group(1)}{BENCHES / 'channel.inc'}")
            fixture_found = True
            continue
        # no include may be left that the stand-in does not cover
        assert not re.match(r"^\s*\.(include|lib)\b", line, re.IGNORECASE), (
            f"{deck}: unexpected include {line!r}"
        )
        kept.append(line)
    assert fixture_found, f"{deck}: fixture include not found"
    settings = [f".param vdd={VDD}"]
    settings += [f".param {name}={value}" for name, value in params.items()]
    settings.append(f".include {CASES / standin}")
    return "\n".join([title, *settings, *kept]) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


@pytest.fixture
def run_bench(tmp_path):
    """Run a deck on a stand-in and return its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    def run(deck, standin, **params):
        path = tmp_path / deck
        path.write_text(bench_text(deck, standin, params))
        result = subprocess.run(
            [ngspice, "-b", path.name],
            cwd=tmp_path,
            capture_output=True,
            text=True,
            timeout=120,
        )
        log = result.stdout + result.stderr
        errors = [
            line.strip()
            for line in log.splitlines()
            if ERROR.search(line) and not ECHO.match(line)
        ]
        if result.returncode != 0:
            errors.append(f"exit status {result.returncode}")
        return Run(deck, parse_figures(result.stdout), errors, log)

    return run


def assert_fails(run, name, plausible=None):
    """A figure from a broken input must be absent, reported, or absurd.

    plausible is the (low, high) range inside which a number could pass for a
    real measurement; a figure outside it cannot mislead a reader.
    """
    if name not in run.figures:
        print(f"    {name} absent, as required")
        return
    if run.errors:
        print(f"    {name} = {run.figures[name]:.6g} with ngspice reporting: {run.errors[0]}")
        return
    value = run.figures[name]
    assert plausible is not None and not (plausible[0] <= value <= plausible[1]), (
        f"{run.deck}: {name} = {value:.6g} from a broken input, with no error reported"
    )
    print(f"    {name} = {value:.6g}, outside any plausible range")


def assert_clean(run):
    """A healthy run reports no ngspice error."""
    assert not run.errors, f"{run.deck}: ngspice reported {run.errors[:5]}\n{run.log}"


def close(value, expected, rel=0.0, abs_=0.0):
    """Relative and absolute tolerance check with a readable message."""
    limit = max(rel * abs(expected), abs_)
    assert math.isfinite(value) and abs(value - expected) <= limit, (
        f"got {value:.6g}, expected {expected:.6g} within {limit:.3g}"
    )
