import pytest

from bugsizer import bench, ngspice
from bugsizer.files import locked_corners

from conftest import ROOT

OFFSET = ROOT / "benches" / "offset.sp"
REGISTER = ROOT / "benches" / "trim_register.inc"
TWO_POLE = ROOT / "tests" / "cases" / "two_pole_amp.spice"
BUILT = ROOT / "build" / "miller" / "miller.spice"
# gm1 r1 gm2 r2 of tests/cases/two_pole_amp.spice with gm1 = 1 mS
GAIN_PER_GM1 = 100e3 * 100e-3 * 1e3


def two_pole(tmp_path, gm1):
    text = TWO_POLE.read_text()
    assert "gm1=1m " in text
    path = tmp_path / "two_pole.spice"
    path.write_text(text.replace("gm1=1m ", f"gm1={gm1:.12g} "))
    return path


def config(tmp_path, register):
    path = tmp_path / "miller.toml"
    path.write_text(f'[spice]\ninclude = ["{register}"]\n')
    return path


def register_copy(tmp_path, old, new):
    text = REGISTER.read_text()
    assert old in text
    path = tmp_path / "register.inc"
    path.write_text(text.replace(old, new))
    return path


def planted(tmp_path, core, millivolts):
    """The core with a source of the given offset in series with INP, inside the subcircuit."""
    lines = core.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt miller ")]
    assert len(header) == 1 and lines[header[0]].split()[2] == "INP"
    words = lines[header[0]].split()
    words[2] = "INP_PIN"
    lines[header[0]] = " ".join(words)
    lines.insert(header[0] + 1, f"vplanted INP INP_PIN dc {millivolts}m")
    path = tmp_path / f"planted_{millivolts}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# LINEAR FOLLOWER
@pytest.mark.parametrize("corner, gm1", [("tt", 1e-3), ("ss", 2e-3)])
def test_gain_error_of_a_linear_follower(tmp_path, corner, gm1):
    """With no offset OUT - INP is -VIN / (1 + A): -0.1650 mV at A = 1e4 and VIN = 1.65 V, and -0.0750 mV at
    A = 2e4 and 1.5 V. The circuit is linear and nothing moves in the transient, so the reading is exact but for
    the digits printed (3e-6 of the figure). The bound of 1e-5 is a fifth of the 5e-5 by which -VIN / A differs."""
    gain = gm1 * GAIN_PER_GM1
    vin = locked_corners()[corner]["vdd"] / 2
    values = bench.run(OFFSET, two_pole(tmp_path, gm1), corner, tmp_path / "run")
    assert values["vos_mv"] == pytest.approx(-1000 * vin / (1 + gain), rel=1e-5)
    assert values["code_at_read"] == 8


@pytest.mark.parametrize("vos_mv, prints", [(-49.5, True), (-50.5, False)])
def test_follower_just_past_50_mv_prints_no_figure(tmp_path, vos_mv, prints):
    """A = VIN / |vos| - 1 puts the gain error of the linear follower on either side of the 50 mV bound."""
    vin = locked_corners()["tt"]["vdd"] / 2
    path = two_pole(tmp_path, (1000 * vin / -vos_mv - 1) / GAIN_PER_GM1)
    if prints:
        assert bench.run(OFFSET, path, "tt", tmp_path / "run")["vos_mv"] == pytest.approx(vos_mv, rel=1e-4)
        return
    with pytest.raises(ngspice.NgspiceError, match="does not follow"):
        bench.run(OFFSET, path, "tt", tmp_path / "run")
    assert "vos_mv" not in ngspice.figures((tmp_path / "run" / "offset.log").read_text())


# CORE
@pytest.fixture(scope="module")
def built_core():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run make netlist first")
    return BUILT


@pytest.mark.parametrize("millivolts", [2, -1])
def test_planted_offset_moves_the_reading(tmp_path, hand_core, millivolts):
    base = bench.run(OFFSET, hand_core, "tt", tmp_path / "base")["vos_mv"]
    moved = bench.run(OFFSET, planted(tmp_path, hand_core, millivolts), "tt", tmp_path / "planted")["vos_mv"]
    assert moved - base == pytest.approx(millivolts, rel=0.01)


@pytest.mark.parametrize("corner, millivolts", [("tt", 2), ("tt", -2), ("ss", 2)])
def test_planted_offset_moves_the_reading_of_the_built_core(tmp_path, built_core, corner, millivolts):
    """The walk's core from build/miller, as the offset row sees it before extraction."""
    base = bench.run(OFFSET, built_core, corner, tmp_path / "base")["vos_mv"]
    moved = bench.run(OFFSET, planted(tmp_path, built_core, millivolts), corner, tmp_path / "planted")["vos_mv"]
    assert moved - base == pytest.approx(millivolts, rel=0.01)


def test_reading_against_an_operating_point_without_the_register(tmp_path, hand_core):
    """Second simulation: the follower's operating point at tight tolerances, TRIM tied to the reset code."""
    table = locked_corners()["tt"]
    deck = ("* offset at the operating point\n" + ngspice.corner_header("tt")
            + ".option reltol=1e-7 vntol=1e-10 abstol=1e-15\n"
            f".include {hand_core}\nvdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\n"
            f"vin inp 0 {table['vdd'] / 2}\nxdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n"
            ".control\nop\nlet vos_mv = 1000 * (v(out) - v(inp))\nprint vos_mv\n.endc\n.end\n")
    expected = ngspice.figures(ngspice.run(deck, tmp_path / "op"))["vos_mv"]
    assert bench.run(OFFSET, hand_core, "tt", tmp_path / "run")["vos_mv"] == pytest.approx(expected, abs=1e-4)


# REGISTER AND DECK THAT CAN'T RUN
@pytest.mark.parametrize("scale, prints", [(1.001, True), (1.0015, False)])
def test_register_code_just_past_its_bound(tmp_path, scale, prints):
    """TRIM3 high at VDD times scale reads code 8 times scale, 8.008 and 8.012 against a bound of 0.01."""
    register = register_copy(tmp_path, "out_high={vhigh}", f"out_high={{vhigh*{scale}}}")
    if prints:
        assert "vos_mv" in bench.run(OFFSET, TWO_POLE, "tt", tmp_path / "run", config(tmp_path, register))
        return
    with pytest.raises(ngspice.NgspiceError, match="not at its reset code"):
        bench.run(OFFSET, TWO_POLE, "tt", tmp_path / "run", config(tmp_path, register))


def test_register_resetting_to_another_code_fails(tmp_path):
    register = register_copy(tmp_path, "abit3 data3 clk_bit reset_bit null", "abit3 data3 clk_bit null reset_bit")
    with pytest.raises(ngspice.NgspiceError, match="reads 0 and not 8"):
        bench.run(OFFSET, TWO_POLE, "tt", tmp_path / "run", config(tmp_path, register))
    assert "vos_mv" not in ngspice.figures((tmp_path / "run" / "offset.log").read_text())


def test_register_loaded_away_from_the_reset_code_fails(tmp_path):
    """A clock edge after RESET falls loads data 1001, so the code at the read is 9."""
    deck = OFFSET.read_text()
    old = "xreg 0 reset 0 0 0 0 trim0"
    assert old in deck
    loaded = tmp_path / "offset.sp"
    loaded.write_text(deck.replace(old, "vclk clk 0 pwl(0 0 1u 0 1.01u {vdd})\n"
                                        "xreg clk reset vdd 0 0 vdd trim0"))
    with pytest.raises(ngspice.NgspiceError, match="reads 9 and not 8"):
        bench.run(loaded, TWO_POLE, "tt", tmp_path / "run")
    assert "vos_mv" not in ngspice.figures((tmp_path / "run" / "offset.log").read_text())


def test_missing_register_include_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="nothing.inc is missing"):
        bench.deck(OFFSET, TWO_POLE, "tt", config(tmp_path, tmp_path / "nothing.inc"))


def test_configuration_without_the_register_fails(tmp_path):
    path = tmp_path / "miller.toml"
    path.write_text("")
    with pytest.raises(ngspice.NgspiceError):
        bench.run(OFFSET, TWO_POLE, "tt", tmp_path / "run", path)


@pytest.mark.parametrize("text", ["[spice\ninclude = 1\n", "[spice]\ninclude = 1\n", "spice = 2\n"])
def test_garbled_configuration_fails(tmp_path, text):
    path = tmp_path / "miller.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.deck(OFFSET, TWO_POLE, "tt", path)


def test_garbled_register_fails(tmp_path):
    register = register_copy(tmp_path, "aout [state0", "aout state0 [")
    with pytest.raises(ngspice.NgspiceError):
        bench.run(OFFSET, TWO_POLE, "tt", tmp_path / "run", config(tmp_path, register))


def test_deck_without_its_core_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no core\n")
    with pytest.raises(ngspice.NgspiceError):
        bench.run(OFFSET, empty, "tt", tmp_path / "run")
