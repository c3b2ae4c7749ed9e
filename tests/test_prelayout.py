import re

import pytest

from bugsizer import cli, prelayout

EXTRACTED = """* miller, extracted by Magic
.subckt miller INP INN OUT IBIAS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
X0 n2 n1 VSS VSS sg13_hv_nmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=2u pre_layout=0
X1 OUT n2 VSS VSS sg13_hv_nmos ad=1.615p pd=8.88u as=1.615p ps=8.88u
+ w=8.5u l=0.8u pre_layout=0
X4 VDD IBIAS OUT VDD sg13_hv_pmos ad=2.04p pd=12.68u w=6u l=1u pre_layout=0
X19 nz n2 VSS rppd l=6.4u w=4u b=0 postsim=1
X117 nz OUT cap_cmim l=57.7u w=57.7u
* pre_layout=0 in a comment stays
Rw0 INN INN_1 11.0
C0 OUT VSS 1.5f
.ends
"""


def as_extracted(tmp_path, core, rc_length=None):
    """The hand core with pre_layout=0 on every MOS, as an extraction writes it."""
    lines = []
    for line in core.read_text().splitlines():
        if re.search(r"\bsg13_hv_[np]mos\b", line) and line.upper().startswith("X"):
            line += " pre_layout=0"
        if rc_length and line.startswith("XRC "):
            line = re.sub(r"\bl=[0-9.]+u", f"l={rc_length}u", line)
        lines.append(line)
    path = tmp_path / "miller.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_only_the_flag_of_each_mos_changes():
    text, changed = prelayout.restore_flag(EXTRACTED)
    assert changed == 3
    before, after = EXTRACTED.splitlines(), text.splitlines()
    differ = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert [new for _, new in differ] == [old.replace("pre_layout=0", "pre_layout=1") for old, _ in differ]
    assert "* pre_layout=0 in a comment stays" in after


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("l=2u pre_layout=0", "l=2u"),
    EXTRACTED.replace("l=1u pre_layout=0", "l=1u pre_layout=1"),
    "* no devices\n.subckt miller INP\nR1 INP 0 1k\n.ends\n",
    "",
])
def test_netlist_not_as_extracted_is_refused(text):
    with pytest.raises(prelayout.CheckError):
        prelayout.restore_flag(text)


def row(name="phase_margin", figure="pm_deg", limit=60.0, loads=("1p", "10p")):
    return prelayout.Row(name, figure, limit, "deg", loads)


@pytest.mark.parametrize("value, met", [(59.99, False), (60.0, True), (60.01, True)])
def test_phase_margin_just_past_the_limit(value, met):
    figures = {("tt", "10p"): {"pm_deg": 70.0}, ("sf_hot", "1p"): {"pm_deg": value}}
    verdict, = prelayout.judge(figures, [row()])
    assert (verdict.worst, verdict.corner, verdict.met) == (value, "sf_hot", met)


@pytest.mark.parametrize("value, met", [(9.99, False), (10.0, True)])
def test_gbw_just_past_the_limit_and_only_at_its_load(value, met):
    figures = {("ss", "10p"): {"gbw_mhz": value}, ("ss", "1p"): {"gbw_mhz": 1.0}}
    verdict, = prelayout.judge(figures, [row("gbw", "gbw_mhz", 10.0, ("10p",))])
    assert (verdict.worst, verdict.met) == (value, met)


@pytest.mark.parametrize("order", [("ss_bcs", "ff_hot"), ("ff_hot", "ss_bcs")])
def test_worst_corner_in_either_order(order):
    figures = {(order[0], "10p"): {"pm_deg": 61.0}, (order[1], "10p"): {"pm_deg": 62.0}}
    verdict, = prelayout.judge(figures, [row()])
    assert (verdict.worst, verdict.corner) == (61.0, order[0])


def test_a_figure_the_bench_did_not_print_fails():
    with pytest.raises(prelayout.CheckError, match="printed no pm_deg"):
        prelayout.judge({("tt", "10p"): {"gbw_mhz": 15.0}}, [row()])


def test_rows_come_from_the_locked_limits():
    gbw, margin = prelayout.rows()
    assert (gbw.figure, gbw.limit, gbw.loads) == ("gbw_mhz", 10, ("10p",))
    assert (margin.figure, margin.limit, margin.loads) == ("pm_deg", 60, ("1p", "10p"))


def test_rows_of_a_case_take_its_load(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "gbw"\nfigure = "loop.gbw_mhz"\nmin = 20\n'
                      'at = {cload = "20p"}\n[[spec]]\nname = "phase_margin"\nfigure = "loop.pm_deg"\nmin = 60\n'
                      'at = {cload = ["1p", "20p"]}\n')
    gbw, margin = prelayout.rows(limits)
    assert (gbw.limit, gbw.loads, margin.loads) == (20, ("20p",), ("1p", "20p"))


def test_limits_without_the_loop_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "gbw"\nfigure = "loop.gbw_mhz"\nmin = 10\n')
    with pytest.raises(prelayout.CheckError):
        prelayout.rows(limits)


def test_missing_netlist_fails(tmp_path, capsys):
    assert cli.main(["prelayout", str(tmp_path / "nothing.spice"), "--out", str(tmp_path / "run")]) == 2
    assert "is missing" in capsys.readouterr().err


def test_core_passes_and_first_rc_misses_the_phase_margin(tmp_path, capsys, hand_core):
    """The hand core with pre_layout=0 restored passes; with the first point's RC (3.8 um) it
    misses the phase margin when hot with bcs passives, as the corner crossings showed."""
    assert cli.main(["prelayout", str(as_extracted(tmp_path, hand_core)), "--out", str(tmp_path / "good")]) == 0
    capsys.readouterr()
    short = tmp_path / "short"
    short.mkdir()
    assert cli.main(["prelayout", str(as_extracted(short, hand_core, rc_length=3.8)), "--out", str(short / "run")]) == 1
    output = capsys.readouterr().out
    assert re.search(r"\| phase_margin \| at least 60 deg \| 5[0-9.]+ deg \| (ss_bcs|ff_hot|sf_hot) ", output)
    assert "pre_layout check FAILED: phase_margin" in output
