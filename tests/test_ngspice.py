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
