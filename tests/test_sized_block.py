import os
import re
import shutil
import subprocess
import sys

import pytest

from bugsizer import cli, design, layout, netlist

from conftest import ROOT

SPEC = ROOT / "specs" / "miller.toml"
PARAMS = ROOT / "specs" / "miller-gmid.toml"
FAULT = ROOT / "tests" / "faults" / "gm5_factor.patch"


def in_folder(tmp_path):
    """A run folder with the tables linked in, so the walk's rppd and cmim runs stay out of build/."""
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    return tmp_path


# NEARBY SPECIFICATIONS
@pytest.mark.parametrize("gbw", ["8 MHz", "12 MHz"])
def test_walk_point_is_written_and_drawn(tmp_path, monkeypatch, gbw):
    """The layout generator accepts what the walk gives near the default specification."""
    folder = in_folder(tmp_path)
    specification = folder / "miller.toml"
    specification.write_text(SPEC.read_text().replace('gbw = "10 MHz"', f'gbw = "{gbw}"'))
    monkeypatch.chdir(folder)
    assert cli.main(["size", "miller", "--spec", str(specification), "--model", "gmid", "--params", str(PARAMS),
                     "--out", str(folder / "point")]) == 0
    point = design.load(folder / "point" / "design.toml")
    assert point.mos("M1").fingers <= 24
    names = {path.name for path in netlist.write(folder / "point") + layout.write(folder / "point")}
    assert {"miller.spice", "miller.gds"} <= names


# THE GM5_FACTOR FAULT
def test_fault_patch_prints_a_failed_compensation_rule(tmp_path):
    """The patch applies to a copy of the package, and the copy's walk fails the rule at every corner."""
    folder = in_folder(tmp_path)
    shutil.copytree(ROOT / "bugsizer", folder / "bugsizer")
    for name in ("specs", "signoff"):
        shutil.copytree(ROOT / name, folder / name)
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=folder, check=True)
    run = subprocess.run([sys.executable, "-m", "bugsizer.cli", "size", "miller", "--spec", "specs/miller.toml",
                          "--model", "gmid", "--out", "point"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(folder)})
    assert run.returncode == 0, run.stderr
    failed = re.findall(r"^\| compensation rule \| (\w+) \|.*\| FAILED \|", run.stdout, re.MULTILINE)
    assert len(failed) == 6
    assert (folder / "point" / "design.toml").is_file()
