import math
import os
import re
import time
from pathlib import Path

import pytest

from bugsizer import ngspice


def test_figures_reads_name_value_lines_only():
    log = "gm1_ms = 1.075e+00\nNo. of Data Rows : 1\ngain_db = -3\nnoise = nan\nv(out) = 1.2\n"
    assert ngspice.figures(log) == {"gm1_ms": 1.075, "gain_db": -3.0}


def test_divider_against_hand_value(tmp_path):
    deck = "* divider\nv1 a 0 3\nr1 a b 2k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert ngspice.figures(ngspice.run(deck, tmp_path))["vb"] == pytest.approx(1.0, rel=1e-6)


def test_broken_deck_fails(tmp_path):
    deck = "* broken\nv1 a 0 3\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, tmp_path)


def test_unknown_corner():
    with pytest.raises(ngspice.NgspiceError, match="unknown corner 'nokit'"):
        ngspice.corner_header("nokit")


@pytest.mark.parametrize("corner, lines", [
    ("tt", ["mos_tt", "res_typ", "cap_typ", ".temp 27"]),
    ("ss", ["mos_ss", "res_wcs", "cap_wcs", ".temp 125"]),
    ("sf_hot", ["mos_sf", "res_bcs", "cap_bcs", ".temp 125"]),
])
def test_header_follows_the_locked_corner(corner, lines):
    header = ngspice.corner_header(corner).splitlines()
    assert [line.split()[-1] for line in header[:3]] == lines[:3]
    assert header[3] == lines[3]


@pytest.mark.parametrize("change", [{"process": "nokit"}, {"res": "nokit"}, {"cap": "nokit"}])
def test_header_refuses_an_unknown_section(change):
    corner = {"name": "crossing", "process": "ss", "temp": -40, "res": "wcs", "cap": "wcs", **change}
    with pytest.raises(ngspice.NgspiceError, match="unknown"):
        ngspice.corner_header(corner)


def test_header_of_a_crossing_given_as_a_table():
    corner = {"name": "cold", "process": "fs", "temp": -40, "res": "wcs", "cap": "bcs"}
    assert ngspice.corner_header(corner) == (".lib cornerMOShv.lib mos_fs\n.lib cornerRES.lib res_wcs\n"
                                             ".lib cornerCAP.lib cap_bcs\n.temp -40\n")


# FAILED RUNS
# B1 has no solution after 1.5 us: the transient stops there with "Timestep too small" and ngspice still
# measures the part it has and exits 0.
ABORTED_TRANSIENT = """* aborted transient
v1 in 0 dc 0 pulse(0 1 1u 1n 1n 1u 2u)
r1 in a 1k
b1 a 0 i = time > 1.5u ? (v(a) > 0.5 ? 1 : -1) : v(a)/1k
.control
tran 1n 10u
meas tran va_max max v(a)
print va_max
.endc
.end
"""

# The same kind of source once VIN passes 0.5 V: the DC sweep stops at 0.6 V.
ABORTED_SWEEP = """* aborted dc sweep
v1 in 0 dc 0
r1 in a 1k
b1 a 0 i = v(in) > 0.5 ? (v(a) > 0.25 ? 1 : -1) : v(a)/1k
.control
dc v1 0 1 0.1
meas dc va_max max v(a)
print va_max
.endc
.end
"""


@pytest.mark.parametrize("deck, analysis", [(ABORTED_TRANSIENT, "tran"), (ABORTED_SWEEP, "dc")])
def test_aborted_analysis_fails(tmp_path, deck, analysis):
    with pytest.raises(ngspice.NgspiceError, match=rf"Timestep too small.*{analysis} simulation\(s\) aborted"):
        ngspice.run(deck, tmp_path)


def test_transient_to_its_end_passes(tmp_path):
    """An RC step of 1 us against 1 - 1/e at one time constant: a good transient trips nothing."""
    deck = ("* rc step\nv1 in 0 dc 0 pulse(0 1 0 1n 1n 1 2)\nr1 in a 1k\nc1 a 0 1n\n.control\n"
            "tran 1n 5u\nmeas tran va_tau find v(a) at = 1.001u\nprint va_tau\n.endc\n.end\n")
    assert ngspice.figures(ngspice.run(deck, tmp_path))["va_tau"] == pytest.approx(1 - math.exp(-1), abs=2e-3)


def newton(power):
    """One node whose Newton error shrinks by 1 - 1/power an iteration, with gmin and source stepping and
    the transient operating point off: 88 iterations at power 23, 109 at 31, against the limit of 100."""
    return (f"* newton count\nb1 a 0 i = pwr(v(a) - 1, {power})\n.control\noptran 1 0 0 0 0 0\nop\n"
            "let va = v(a)\nprint va\n.endc\n.end\n")


def test_spiceinit_ends_with_the_run_limits(tmp_path):
    ngspice.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-2:] == ["set num_threads=1", ngspice.LIMITS]


def test_newton_count_under_the_limit_passes(tmp_path):
    assert ngspice.figures(ngspice.run(newton(23), tmp_path))["va"] == pytest.approx(1, abs=0.03)


def test_newton_count_just_past_the_limit_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="Too many iterations without convergence"):
        ngspice.run(newton(31), tmp_path)


def left_running(folder):
    """Processes that still work in a folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")) == folder:
                found.append(int(entry.name))
        except OSError:
            pass
    return found


@pytest.mark.parametrize("control", [
    "let n = 0\nwhile n >= 0\nlet n = n + 1\nend",
    # a child of ngspice that hangs
    "shell sleep 600",
])
def test_hung_run_is_stopped(tmp_path, control):
    deck = f"* hangs\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{control}\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match=rf"ran past its guard of 2 s in {re.escape(str(tmp_path))}"):
        ngspice.run(deck, tmp_path, guard_s=2)
    # SIGKILL lands at once, but a child may show for a moment before it is gone
    deadline = time.monotonic() + 2
    while left_running(tmp_path.resolve()) and time.monotonic() < deadline:
        time.sleep(0.05)
    assert left_running(tmp_path.resolve()) == []


@pytest.mark.parametrize("guard", [0, -1, None, True, "2"])
def test_guard_that_is_not_a_time(tmp_path, guard):
    with pytest.raises(ngspice.NgspiceError, match="positive number of seconds"):
        ngspice.run("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path, guard_s=guard)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    with pytest.raises(ngspice.NgspiceError, match="no ngspice on PATH"):
        ngspice.run("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path / "run")


def test_ngspice_that_writes_no_log(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ngspice.NgspiceError, match="wrote no log"):
        ngspice.run("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("line, error", [("caf\\\\351", None), ("Error:caf\\\\351", "Error:caf\ufffd")])
def test_output_that_is_not_text(tmp_path, line, error):
    """A byte that is not UTF-8 in the log is read as a replacement character, and an error line still counts."""
    deck = (f"* not text\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell printf '{line}\\\\n'\nlet va = v(a)\n"
            "print va\n.endc\n.end\n")
    if error:
        with pytest.raises(ngspice.NgspiceError, match=error):
            ngspice.run(deck, tmp_path)
    else:
        assert ngspice.figures(ngspice.run(deck, tmp_path))["va"] == 1


def test_garbled_number_is_not_skipped():
    with pytest.raises(ValueError, match="gain_db = 1.2.3"):
        ngspice.figures("gm1_ms = 1.075e+00\ngain_db = 1.2.3\n")
