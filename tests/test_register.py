import pytest

from bugsizer import ngspice
from bugsizer.files import locked_corners

from conftest import ROOT

REGISTER = ROOT / "benches" / "trim_register.inc"
RESET_CODE = 0b1000
LEVEL_MV = 3

# One slot per microsecond: data changes at the start, the clock rises at 0.5 us, TRIM is read at 0.9 us
SLOT_US = 1.0
EDGE_US = 0.5
READ_US = 0.9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}u {level}" for time, level in points) + ")"


def data_source(bit, codes, vdd):
    """Data line of one bit that holds codes[n] during slot n, stepping 1 ns after each slot starts."""
    points = []
    for slot, code in enumerate(codes):
        level = vdd if code >> bit & 1 else 0
        points += [(slot * SLOT_US + 0.001, level), ((slot + 1) * SLOT_US, level)]
    return f"vd{bit} d{bit} 0 {pwl([(0, points[0][1])] + points)}\n"


def register_deck(vdd, codes, reset, edges, include=REGISTER, title="register"):
    """The register alone, data codes[n] in slot n, RESET high where reset(slot) is true and a clock
    edge in the slots of edges, and each TRIM pin read at the end of every slot."""
    slots = len(codes)
    reset_points = []
    for slot in range(slots):
        level = vdd if reset(slot) else 0
        reset_points += [(slot * SLOT_US + 0.002, level), ((slot + 1) * SLOT_US, level)]
    clock_points = [(0, 0)]
    for slot in edges:
        start = slot * SLOT_US + EDGE_US
        clock_points += [(start, 0), (start + 0.001, vdd), (start + 0.2, vdd), (start + 0.201, 0)]
    reads = "".join(f"meas tran trim{bit}_at{slot} find v(trim{bit}) at = {slot * SLOT_US + READ_US:.4f}u\n"
                    for slot in range(slots) for bit in range(4))
    return (f"* {title}\n.param vdd={vdd}\n.include {include}\n"
            f"vclk clk 0 {pwl(clock_points)}\n"
            f"vreset reset 0 {pwl([(0, reset_points[0][1])] + reset_points)}\n"
            + "".join(data_source(bit, codes, vdd) for bit in range(4))
            + "xreg clk reset d0 d1 d2 d3 trim0 trim1 trim2 trim3 trim_register\n"
            f".control\nop\nprint v(trim0) v(trim1) v(trim2) v(trim3)\ntran 2n {slots * SLOT_US}u\n{reads}.endc\n.end\n")


def code_of(levels, vdd):
    """The code from the four TRIM levels in volts, each within LEVEL_MV of 0 or of VDD."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level) * 1000 <= LEVEL_MV:
            continue
        if abs(level - vdd) * 1000 > LEVEL_MV:
            raise AssertionError(f"TRIM{bit} at {level} V, not within {LEVEL_MV} mV of 0 or of {vdd} V")
        code |= 1 << bit
    return code


def read_codes(values, slots, vdd):
    return [code_of([values[f"trim{bit}_at{slot}"] for bit in range(4)], vdd) for slot in range(slots)]


def run(deck, folder):
    return ngspice.figures(ngspice.run(deck, folder, name="register"))


# LEVELS
@pytest.mark.parametrize("levels, code", [((0, 0, 0, 3.3), 0b1000), ((3.3, 0, 3.3, 0.002), 0b0101),
                                          ((0.0029, 3.2971, 0, 0), 0b0010)])
def test_code_of_levels_within_a_few_millivolts(levels, code):
    assert code_of(levels, 3.3) == code


@pytest.mark.parametrize("levels", [(0.0031, 0, 0, 3.3), (0, 0, 0, 3.2969), (0, 1.65, 0, 3.3)])
def test_code_of_levels_just_past_a_few_millivolts_fails(levels):
    with pytest.raises(AssertionError, match="not within 3 mV"):
        code_of(levels, 3.3)


# LOADS AND RESET
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_code_loads_at_the_corner_level(tmp_path, corner):
    """Reset in slot 0, then the 16 codes counted up, one edge each (every bit falls and rises), then
    reset again in slot 17 with data 0111 and no edge."""
    vdd = locked_corners()[corner]["vdd"]
    codes = [0b0111] + list(range(16)) + [0b0111]
    values = run(register_deck(vdd, codes, lambda slot: slot in (0, 17), range(1, 17)), tmp_path)
    assert read_codes(values, len(codes), vdd) == [RESET_CODE] + list(range(16)) + [RESET_CODE]


@pytest.mark.parametrize("reset_high", [True, False])
def test_operating_point_gives_the_reset_code(tmp_path, reset_high):
    """Under RESET, and without it too, because the initial states are the reset code. Data 0111 is the
    opposite of 1000 in every bit."""
    vdd = locked_corners()["tt"]["vdd"]
    log = ngspice.run(register_deck(vdd, [0b0111], lambda slot: reset_high, []), tmp_path, name="register")
    levels = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(trim")]
    assert len(levels) == 4 and code_of(levels, vdd) == RESET_CODE
    assert read_codes(ngspice.figures(log), 1, vdd) == [RESET_CODE]


def test_reset_wins_over_a_load(tmp_path):
    """d_dff's set and reset are asynchronous and override the clock. An edge under RESET with data 0111
    (every bit the opposite of 1000) keeps 1000, the code holds after RESET falls, and the next edge loads."""
    vdd = locked_corners()["tt"]["vdd"]
    values = run(register_deck(vdd, [0b0111] * 3, lambda slot: slot == 0, [0, 2]), tmp_path)
    assert read_codes(values, 3, vdd) == [RESET_CODE, RESET_CODE, 0b0111]


def test_edge_without_reset_loads_the_data(tmp_path):
    vdd = locked_corners()["tt"]["vdd"]
    values = run(register_deck(vdd, [0b0110, 0b1001], lambda slot: False, [0, 1]), tmp_path)
    assert read_codes(values, 2, vdd) == [0b0110, 0b1001]


# UNRUNNABLE REGISTERS
def test_missing_register_include_fails(tmp_path):
    deck = register_deck(3.3, [0], lambda slot: True, [], include=tmp_path / "nothing.inc")
    with pytest.raises(ngspice.NgspiceError, match="Could not find include file .*nothing.inc"):
        ngspice.run(deck, tmp_path, name="register")


def test_garbled_register_fails(tmp_path):
    garbled = tmp_path / "garbled.inc"
    text = REGISTER.read_text()
    assert "trim_set d_dff(" in text
    garbled.write_text(text.replace("trim_set d_dff(", "trim_set d_dflipflop("))
    with pytest.raises(ngspice.NgspiceError, match="Error on line"):
        ngspice.run(register_deck(3.3, [0], lambda slot: True, [], include=garbled), tmp_path, name="register")
