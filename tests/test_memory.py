import importlib.util
import math
import os
import shlex
import sys
from pathlib import Path

import pytest

from bugsizer import characterise

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("benchmark_memory", ROOT / "doc" / "benchmark_memory.py")
benchmark = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benchmark)

BUGSIZER = Path(sys.executable).parent / "bugsizer"
LIMIT_MB = benchmark.LIMIT_MB


def allocating(megabytes):
    """A Python child that fills a block of the given size, so every page of it is resident."""
    return [sys.executable, "-c", f"block = b'x' * {int(megabytes * 1e6)}"]


def one_after_another(*commands):
    """A Python child that runs the commands in turn and waits for each."""
    script = f"import subprocess\nfor command in {[list(map(str, command)) for command in commands]!r}:\n" \
             "    subprocess.run(command, check=True)\n"
    return [sys.executable, "-c", script]


def measured(command, tmp_path, cwd=None):
    found = benchmark.measure(command, cwd or tmp_path, tmp_path / "command.log")
    print(f"{found.command}: {found.peak_mb:.1f} MB, {found.wall_s:.1f} s")
    return found


# THE MEASUREMENT

def test_peak_of_a_child_that_allocates(tmp_path):
    found = measured(allocating(200), tmp_path)
    assert 200 <= found.peak_mb <= 250
    assert found.wall_s > 0


@pytest.mark.parametrize("megabytes, fails", [(60, False), (100, True)], ids=["inside", "past"])
def test_small_limit(tmp_path, megabytes, fails):
    """Against a limit of 100 MB, a child of 60 MB passes and one of 100 MB (with the interpreter) fails."""
    found = measured(allocating(megabytes), tmp_path)
    assert (benchmark.over(found, limit_mb=100) is not None) == fails


@pytest.mark.parametrize("offset, fails", [(0.0, False), (0.1, True)])
def test_verdict_at_the_limit(offset, fails):
    found = benchmark.Measured("command", LIMIT_MB + offset, 1.0)
    message = benchmark.over(found)
    assert (message is not None) == fails
    if fails:
        assert message == f"command peaked at {LIMIT_MB + offset:.1f} MB, past {LIMIT_MB:g} MB"


@pytest.mark.parametrize("order", [(150, 20), (20, 150)], ids=["large first", "large last"])
def test_greatest_child_whatever_its_order(tmp_path, order):
    found = measured(one_after_another(*map(allocating, order)), tmp_path)
    assert 150 <= found.peak_mb <= 200


def test_missing_command_fails(tmp_path):
    with pytest.raises(benchmark.MeasureError, match="the runner of nokit-command failed: .*No such file"):
        measured(["nokit-command"], tmp_path)


def test_failing_command_fails(tmp_path):
    command = [sys.executable, "-c", "print('half done'); raise SystemExit(3)"]
    with pytest.raises(benchmark.MeasureError, match="exited 3: half done"):
        measured(command, tmp_path)


@pytest.mark.parametrize("runner, message", [
    ("print('exit = 0'); print('peak_kib = lots'); print('wall_s = 1')", "unparsed line .*'peak_kib = lots'"),
    ("print('exit = 0'); print('wall_s = 1')", "printed no peak_kib"),
    ("print('exit = 0'); print('peak_kib = 0'); print('wall_s = 1')", "found no resident memory"),
    ("raise SystemExit('runner broken')", "failed: runner broken"),
])
def test_garbled_runner_output_fails(tmp_path, monkeypatch, runner, message):
    monkeypatch.setattr(benchmark, "RUNNER", runner)
    with pytest.raises(benchmark.MeasureError, match=message):
        measured(allocating(1), tmp_path)


# THE COMMANDS

def test_walk_under_the_budget(tmp_path):
    """The gm/ID walk on the tables of make tables; its passives runs stay in its own folder."""
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    command = [BUGSIZER, "size", "miller", "--spec", ROOT / "specs" / "miller.toml", "--model", "gmid",
               "--params", ROOT / "specs" / "miller-gmid.toml", "--out", tmp_path / "out"]
    found = measured(command, tmp_path)
    assert (tmp_path / "out" / "design.toml").is_file()
    assert benchmark.over(found) is None


def makefile_command():
    """The characterise command of make tables, split into words."""
    lines = [line.strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.strip().startswith("$(BUGSIZER) characterise ")]
    assert len(lines) == 1, lines
    return shlex.split(lines[0])


def test_characterise_slice_under_the_budget(tmp_path):
    """The command of make tables with its plots and fit, on enough lengths to fill its pool.

    The pool takes one worker per core unless the Makefile says otherwise, so the slice takes as
    many runs as there are cores, and its pool is exactly as wide as that of make tables.
    """
    words = makefile_command()
    value = {word: words[index + 1] for index, word in enumerate(words[:-1]) if word.startswith("--")}
    devices, sections = value["--device"].split(","), value["--corners"].split(",")
    lengths = value["--L"].split(",")
    per_length = len(devices) * sum(len(characterise.section_conditions(section)) for section in sections)
    workers = int(value.get("--workers", os.cpu_count()))
    count = math.ceil(workers / per_length)
    assert count <= len(lengths), "the Makefile's lengths give fewer runs than the pool has workers"
    words[words.index("--L") + 1] = ",".join(lengths[:count])
    words[0] = BUGSIZER

    found = measured([*words, "--out", tmp_path / "tables"], tmp_path)
    written = sorted((tmp_path / "tables").glob("*.npy"))
    assert len(written) == count * per_length >= workers
    assert len(list((tmp_path / "tables").glob("*.png"))) == per_length
    assert all((tmp_path / "tables" / f"{device}_mismatch.json").is_file() for device in devices)
    assert benchmark.over(found) is None
