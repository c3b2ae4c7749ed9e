import json
import shutil

import numpy as np
import pytest

from bugsizer import cli, design, ngspice, verify

from conftest import HAND_POINT, ROOT, m5_alone

SMALL_SIGNAL = ROOT / "tests" / "cases" / "small_signal_miller.spice"
GBW = verify.QUANTITIES[2]
PM = verify.QUANTITIES[4]


# ERROR COLUMN
@pytest.mark.parametrize("predicted, simulated, expected", [(10.0, 12.0, 0.2), (12.0, 10.0, -1 / 6)])
def test_relative_error_is_simulated_over_predicted(predicted, simulated, expected):
    assert verify.error(GBW, predicted, simulated) == pytest.approx(expected)


@pytest.mark.parametrize("predicted, simulated, expected", [(60.0, 62.5, 2.5), (62.5, 60.0, -2.5)])
def test_absolute_error_is_simulated_minus_predicted(predicted, simulated, expected):
    assert verify.error(PM, predicted, simulated) == pytest.approx(expected)


def test_missing_value_gives_no_error():
    assert verify.error(GBW, None, 12.0) is None
    assert verify.error(GBW, 10.0, None) is None
    assert verify.shown_error(GBW, None) == "none"


# POLE FIT ON A KNOWN RESPONSE
def rational(frequencies, gain=-1e7, poles=(1.2e3, 45e6, 600e6), zero=-70e6, feedthrough=1.4e9):
    s = 1j * frequencies
    return (gain * (1 - s / zero) * (1 - s / feedthrough)
            / ((1 + s / poles[0]) * (1 + s / poles[1]) * (1 + s / poles[2])))


GRID = np.logspace(0, 9, 361)


@pytest.mark.parametrize("zero", [-70e6, 90e6])
def test_fit_finds_known_poles_and_zero(zero):
    found = verify.fit_poles(GRID, rational(GRID, zero=zero))
    assert found.first_hz == pytest.approx(1.2e3, rel=1e-3)
    assert found.second_hz == pytest.approx(45e6, rel=1e-3)
    assert found.third_hz == pytest.approx(600e6, rel=1e-3)
    assert found.zero_hz == pytest.approx(zero, rel=1e-3)
    assert found.misfit_db < 0.01


def test_fit_refuses_a_short_band():
    short = GRID[GRID <= 1e8]
    with pytest.raises(verify.VerifyError, match="must cover"):
        verify.fit_poles(short, rational(short))


def test_fit_refuses_a_nan():
    response = rational(GRID)
    response[100] = np.nan
    with pytest.raises(verify.VerifyError, match="finite"):
        verify.fit_poles(GRID, response)


def test_fit_refuses_unequal_lengths():
    with pytest.raises(verify.VerifyError, match="shape"):
        verify.fit_poles(GRID[:-1], rational(GRID))


@pytest.mark.parametrize("misfit_db, misfit_deg", [(verify.FIT_DB * 1.01, 0.0), (0.0, verify.FIT_DEG * 1.01)])
def test_misfit_just_past_a_limit_fails(misfit_db, misfit_deg):
    poles = verify.Poles(1e3, 4e7, 6e8, -7e7, 1e9, misfit_db, misfit_deg)
    with pytest.raises(verify.VerifyError, match="misses the simulated response"):
        verify.checked_poles(poles)


def test_misfit_just_inside_the_limits_passes():
    poles = verify.Poles(1e3, 4e7, 6e8, -7e7, 1e9, verify.FIT_DB * 0.99, verify.FIT_DEG * 0.99)
    assert verify.checked_poles(poles) is poles


def test_bode_file_garbled(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text("1 2 3\n4 5 six\n")
    with pytest.raises(verify.VerifyError):
        verify.read_bode(path)
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_bode(tmp_path / "none.txt")


# POLE FIT ON THE SMALL-SIGNAL CORE, A SECOND PATH
def exact_poles(values, cload=10e-12):
    """Poles and the zero of v(OUT) / i(N2) of tests/cases/small_signal_miller.spice, by its nodal matrix.

    Nodes N2, NZ and OUT; each entry of G + s C is a polynomial in s, so the poles are the roots of
    the determinant and the zero the roots of the cofactor of the N2 row and OUT column.
    """
    v = values
    conductance = np.array([[v["g2"] + 1 / v["rc"], -1 / v["rc"], 0.0],
                            [-1 / v["rc"], 1 / v["rc"], 0.0],
                            [v["gm5"], 0.0, v["go"]]])
    capacitance = np.array([[v["c1"] + v["cgd5"], 0.0, -v["cgd5"]],
                            [0.0, v["cc"], -v["cc"]],
                            [-v["cgd5"], -v["cc"], v["cc"] + v["cgd5"] + v["c2"] + cload]])
    matrix = [[np.poly1d([capacitance[row, column], conductance[row, column]]) for column in range(3)]
              for row in range(3)]

    def determinant(rows):
        if len(rows) == 1:
            return rows[0][0]
        total = np.poly1d([0.0])
        for column in range(len(rows)):
            minor = [row[:column] + row[column + 1:] for row in rows[1:]]
            total = total + (-1) ** column * rows[0][column] * determinant(minor)
        return total

    poles = sorted(-root.real / (2 * np.pi) for root in determinant(matrix).roots)
    cofactor = determinant([row[:2] for row in matrix[1:]])
    zeros = [root.real / (2 * np.pi) for root in cofactor.roots]
    # the compensation zero is the one nearer the GBW; the other is the far feedthrough
    return poles, min(zeros, key=abs)


def test_fit_against_the_small_signal_core(tmp_path):
    values = dict(gm5=3.5e-3, g2=10e-6, go=30e-6, c1=0.6e-12, c2=0.5e-12, cgd5=60e-15, cc=10e-12, rc=430.0)
    poles, zero = exact_poles(values)
    log = ngspice.run(verify.transimpedance_deck(SMALL_SIGNAL, "tt"), tmp_path, name="transimpedance")
    assert ngspice.figures(log)["transimpedance_done"] == 1
    found = verify.fit_poles(*verify.read_bode(tmp_path / "transimpedance.txt"))
    print(f"exact poles {[f'{pole:.5g}' for pole in poles]} Hz, zero {zero:.5g} Hz; fit {found}")
    assert found.second_hz == pytest.approx(poles[1], rel=0.01)
    assert found.zero_hz == pytest.approx(zero, rel=0.01)
    assert zero < 0  # RC above 1/gm5 puts the zero in the left half-plane


# OPERATING POINT, A SECOND PATH
def test_gm5_against_m5_alone(hand_core, tmp_path):
    point = design.load(HAND_POINT)
    log = ngspice.run(verify.operating_deck(point, hand_core, "tt"), tmp_path / "verify", name="operating")
    values = verify.need(ngspice.figures(log), ("gm1_ms", "gm5_ms"), "the operating point")
    alone = ngspice.figures(ngspice.run(m5_alone(point, "tt", "hand point"), tmp_path / "alone"))
    print(f"gm5 in the follower {values['gm5_ms']:.4f} mS, alone {alone['gm5_ms']:.4f} mS; gm1 {values['gm1_ms']:.4f}")
    assert values["gm5_ms"] == pytest.approx(alone["gm5_ms"], rel=0.03)
    assert 0.5 < values["gm1_ms"] < 2.0


# PREDICTIONS
def test_predictions_fall_back_to_the_walk():
    point = design.Design(HAND_POINT, {}, {}, {}, {"walk": {"gbw_mhz": 10.0}, "ss": {"gbw_mhz": 9.0}})
    assert verify.predictions_for(point, "ss") == ({"gbw_mhz": 9.0}, "ss")
    assert verify.predictions_for(point, "tt") == ({"gbw_mhz": 10.0}, "walk")
    with pytest.raises(verify.VerifyError, match="no prediction"):
        verify.predictions_for(design.Design(HAND_POINT, {}, {}, {}, {}), "tt")


# COMMAND LINE
@pytest.fixture
def point_folder(tmp_path):
    folder = tmp_path / "point"
    folder.mkdir()
    shutil.copyfile(HAND_POINT, folder / "design.toml")
    return folder


def test_unknown_corner_is_refused(point_folder, capsys):
    assert cli.main(["verify", str(point_folder), "--corners", "nokit", "--extracted", ""]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_missing_design_point_is_refused(tmp_path, capsys):
    assert cli.main(["verify", str(tmp_path), "--corners", "tt", "--extracted", ""]) == 2
    assert "design.toml is missing" in capsys.readouterr().err


def test_one_sample_is_refused(point_folder, capsys):
    assert cli.main(["verify", str(point_folder), "--corners", "tt", "--mc", "1", "--extracted", ""]) == 2
    assert "--mc" in capsys.readouterr().err


def test_failed_bench_and_sample_exit_non_zero(point_folder, tmp_path, monkeypatch, capsys):
    """A missing slew bench and one mismatch sample whose deck fails: both reported, exit 1, nothing zeroed."""
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", benches)
    (benches / "slew.sp").unlink()
    monkeypatch.setattr(verify, "BENCHES", benches)
    deck = verify.offset_deck

    def broken(netlist_path, seed):
        text = deck(netlist_path, seed)
        return text.replace("xdut inp out out", "xdut inp out out nonode") if seed == 12 else text

    monkeypatch.setattr(verify, "offset_deck", broken)
    code = cli.main(["verify", str(point_folder), "--corners", "tt", "--mc", "3", "--seed", "11", "--workers", "2",
                     "--extracted", ""])
    captured = capsys.readouterr()
    assert code == 1
    assert "tt slew" in captured.err and "mc 12" in captured.err
    report = json.loads((point_folder / "verify.json").read_text())
    assert report["corners"]["tt"]["rows"]["sr_vus"]["simulated"] is None
    assert report["offset"]["ran"] == 2
    assert "| slew rate, CL 10 pF | V/us |" in captured.out and "FAILED" in captured.out
    assert report["corners"]["tt"]["rows"]["gbw_mhz"]["simulated"] > 5


# WHICH NETLIST
def test_extracted_netlist_newer_than_the_point_is_used(point_folder, tmp_path):
    import os
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* extracted\n")
    point_time = (point_folder / "design.toml").stat().st_mtime
    os.utime(extracted, (point_time + 10, point_time + 10))
    messages = []
    _, schematic, used, kind = verify.netlists(point_folder, extracted, messages.append)
    assert (kind, used) == ("extracted", extracted)
    assert schematic == point_folder / "miller.spice" and schematic.is_file()
    assert "extracted netlist" in messages[-1]


def test_extracted_netlist_older_than_the_point_is_not_used(point_folder, tmp_path):
    import os
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* extracted\n")
    point_time = (point_folder / "design.toml").stat().st_mtime
    os.utime(extracted, (point_time - 10, point_time - 10))
    messages = []
    _, schematic, used, kind = verify.netlists(point_folder, extracted, messages.append)
    assert (kind, used) == ("schematic", schematic)
    assert "older than" in messages[-1]


def test_schematic_older_than_the_point_is_written_again(point_folder):
    import os
    messages = []
    verify.netlists(point_folder, None, messages.append)
    schematic = point_folder / "miller.spice"
    point_time = (point_folder / "design.toml").stat().st_mtime
    os.utime(schematic, (point_time - 10, point_time - 10))
    messages.clear()
    verify.netlists(point_folder, None, messages.append)
    assert any(message.startswith("wrote") for message in messages)
    assert schematic.stat().st_mtime >= point_time


@pytest.mark.parametrize("reset, shown", [(0.3018, "| offset mean | mV | 0.3018 | 0.25 | |"), (None, "| offset mean | mV | 0 | 0.25 | |")])
def test_offset_mean_predicted_at_the_reset_code(reset, shown):
    offset = {"samples": 40, "seeds": [11, 50], "ran": 40, "sigma_mv": 0.6, "mean_mv": 0.25, "predicted_mv": 0.73,
              "error": 0.6 / 0.73 - 1}
    if reset is not None:
        offset["predicted_mean_mv"] = reset
    assert shown in verify.offset_table({"offset": offset}).splitlines()


# THE POINT'S LOADS
def recorded_loads(monkeypatch, point, tmp_path):
    """Each bench of verify's jobs at tt with its CL, the benches themselves not run."""
    asked = {}

    def fake(bench_path, netlist, corner, folder, **params):
        asked.setdefault(bench_path.stem, []).append(params.get("cload"))
        return {"gbw_mhz": 10.0 if params.get("cload") != "1p" else 11.0, "pm_deg": 70.0, "gain_db": 80.0,
                "sr_vus": 9.0}

    monkeypatch.setattr(verify.bench, "run", fake)
    jobs = verify.jobs_for(point, HAND_POINT, HAND_POINT, "tt", tmp_path)
    figures = {}
    for name in [name for name in jobs if name.startswith("loop") or name in ("open loop", "slew")]:
        figures.update(jobs[name]())
    return asked, sorted(name for name in jobs if name.startswith("loop")), figures


def test_benches_take_the_loads_of_the_point(monkeypatch, tmp_path):
    point = design.Design(HAND_POINT, {}, {}, {}, loads=(1e-12, 20e-12))
    asked, loops, figures = recorded_loads(monkeypatch, point, tmp_path)
    assert loops == ["loop, CL 1pF", "loop, CL 20pF"]
    assert sorted(asked["loop"]) == ["1p", "20p"] and asked["openloop"] == ["20p"] and asked["slew"] == ["20p"]
    assert (figures["gbw_mhz"], figures["gbw_1p_mhz"]) == (10.0, 11.0)
    labels = verify.labels(point.loads)
    assert verify.QUANTITIES[2].label.format(**labels) == "GBW, CL 20 pF"


def test_one_load_serves_both_rows(monkeypatch, tmp_path):
    point = design.Design(HAND_POINT, {}, {}, {}, loads=(1e-12,))
    asked, loops, figures = recorded_loads(monkeypatch, point, tmp_path)
    assert loops == ["loop, CL 1pF"] and asked["loop"] == ["1p"]
    assert figures["gbw_mhz"] == figures["gbw_1p_mhz"] == 11.0
