import argparse
import re
import shlex
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ".venv/bin/python doc/benchmark_memory.py"
LIMIT_MB = 1000.0  # every command, MB of 10^6 bytes
SOURCES = ("Makefile", "pyproject.toml", "bugsizer", "signoff", "specs")  # what the targets read
FIGURES = ("exit", "peak_kib", "wall_s")

# The runner is a fresh interpreter that only starts the command, so RUSAGE_CHILDREN holds the
# command and every process that it waited for, and nothing that ran before. ru_maxrss is the
# largest resident set of any one of them, not their sum.
RUNNER = """
import resource, subprocess, sys, time
with open(sys.argv[1], "w") as log:
    start = time.perf_counter()
    code = subprocess.run(sys.argv[2:], stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.perf_counter() - start
print(f"exit = {code}")
print(f"peak_kib = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss}")
print(f"wall_s = {wall:.3f}")
"""


class MeasureError(RuntimeError):
    """A command that could not be measured, or that failed."""


@dataclass(frozen=True)
class Measured:
    command: str
    peak_mb: float
    wall_s: float


def measure(command, cwd, log):
    """Peak resident memory and wall time of a command, which must exit 0; its output goes to log."""
    command = [str(item) for item in command]
    text = shlex.join(command)
    result = subprocess.run([sys.executable, "-c", RUNNER, str(log), *command], cwd=cwd,
                            capture_output=True, text=True)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise MeasureError(f"the runner of {text} failed: {last}")

    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        if not match:
            raise MeasureError(f"unparsed line from the runner of {text}: {line!r}")
        figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"the runner of {text} printed no {', '.join(missing)}")
    if figures["exit"] != 0:
        tail = Path(log).read_text().strip().splitlines()[-3:] if Path(log).is_file() else []
        raise MeasureError(f"{text} exited {figures['exit']:g}: " + " | ".join(tail))
    if not figures["peak_kib"] > 0:
        raise MeasureError(f"the runner of {text} found no resident memory")
    return Measured(text, figures["peak_kib"] * 1024 / 1e6, figures["wall_s"])


def over(measured, limit_mb=LIMIT_MB):
    """A line naming the command and its peak when that is past the limit, otherwise None."""
    if measured.peak_mb <= limit_mb:
        return None
    return f"{measured.command} peaked at {measured.peak_mb:.1f} MB, past {limit_mb:g} MB"


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES, "doc/benchmark_memory.py"],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def main():
    argparse.ArgumentParser(description="Peak memory and wall time of make tables, design and layout, "
                                        "each in a fresh build folder").parse_args()
    venv = ROOT / ".venv"
    make = ["make", "--no-print-directory", f"VENV={venv}"]
    steps = {
        "make tables": [*make, "tables"],
        "make design": [*make, "design"],
        "make layout": [*make, "layout"],
        "bugsizer layout build/miller": [venv / "bin" / "bugsizer", "layout", "build/miller"],
    }
    revision = commit()

    # The targets run in a scratch folder of links to the sources, so every build folder starts
    # empty and the repository's own build stays as it was. make layout runs the walk again,
    # because design is phony, and the last step times the layout alone on that design point.
    (ROOT / "build").mkdir(exist_ok=True)
    results = {}
    with tempfile.TemporaryDirectory(dir=ROOT / "build", prefix="benchmark_memory_") as scratch:
        for name in SOURCES:
            Path(scratch, name).symlink_to(ROOT / name)
        for label, command in steps.items():
            log = Path(scratch) / f"{label.replace(' ', '_').replace('/', '_')}.log"
            results[label] = measure(command, scratch, log)
            print(f"{label}: {results[label].peak_mb:.1f} MB, {results[label].wall_s:.1f} s", file=sys.stderr)

    failures = [line for line in map(over, results.values()) if line]
    print(f"command = {' '.join([COMMAND, *sys.argv[1:]])}")
    print(f"commit = {revision}")
    print(f"limit_mb = {LIMIT_MB:g}")
    for label, found in results.items():
        slug = re.sub(r"\W+", "_", label).strip("_")
        print(f"{slug}_peak_mb = {found.peak_mb:.1f}")
        print(f"{slug}_wall_s = {found.wall_s:.1f}")
    print(f"misses = {len(failures)}")
    print()
    print("| command | peak resident memory (MB) | wall time (s) |")
    print("|---|---|---|")
    for label, found in results.items():
        print(f"| {label} | {found.peak_mb:.0f} | {found.wall_s:.1f} |")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"benchmark_memory: {error}")
