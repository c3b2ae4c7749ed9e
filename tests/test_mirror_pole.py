import hashlib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from bugsizer import corners, design, loop, models, ngspice, verify
from bugsizer.files import locked_corners
from bugsizer.netlist import subcircuits

from conftest import ROOT

POINT = ROOT / "build" / "miller" / "design.toml"
SPEC = ROOT / "specs" / "miller.toml"
SMALL_SIGNAL = ROOT / "tests" / "cases" / "small_signal_miller.spice"
CORNERS = ("tt", "sf_hot")

# BOUNDS
# The loop model puts the mirror pole 9% under the simulated one on the walk's point: the tables give the drain
# of M1 and the gates of M3 and M4 6% more capacitance than the drawn units have, and gm3 2% less. The goal
# of 10% fails the diode's charge partition taken as reciprocal (2 cgd3 off cm in place of cgd3 + cdg3, 20%
# under) and a dropped gate of M3 or M4 (40% to 80% over). A dropped drain of M1 or a partition counted twice
# moves the model to 6% over the simulated pole, inside the goal; tests/test_corners.py holds each term of cm.
POLE_GOAL = 0.10
CAPACITANCE_BOUND = 0.02


# DESIGN POINT AND MODEL
@dataclass
class Walked:
    point: design.Design
    netlist: Path
    model: object
    sizes: dict


def walk_point():
    """The gm/ID walk's point of specs/miller.toml in build/miller, refused with the reason if it is not."""
    if not POINT.is_file():
        raise FileNotFoundError(f"{POINT} is missing: run make design netlist first")
    data = tomllib.loads(POINT.read_text())
    header = data.get("design", {})
    digest = hashlib.sha256(SPEC.read_bytes()).hexdigest()
    if header.get("model") != "gmid" or header.get("spec_sha256") != digest:
        raise ValueError(f"{POINT} is not the gm/ID walk's point of {SPEC} (model {header.get('model')!r}): "
                         "run make design netlist")
    netlist = POINT.parent / "miller.spice"
    if not netlist.is_file() or netlist.stat().st_mtime < POINT.stat().st_mtime:
        raise FileNotFoundError(f"{netlist} is missing or older than {POINT}: run make netlist")
    return data, design.load(POINT), netlist


@pytest.fixture(scope="module")
def walked():
    data, point, netlist = walk_point()
    params = tomllib.loads((ROOT / data["design"]["params"]).read_text())
    params["tables"] = str(ROOT / params.get("tables", "build/tables"))
    model = models.build("gmid", params)
    current = point.currents
    half = current["i0_ua"] * 1e-6 / 2
    flows = {"M1": half, "M2": half, "M3": half, "M4": half, "M5": current["i5_ua"] * 1e-6,
             "M6": current["i5_ua"] * 1e-6, "M7": current["i0_ua"] * 1e-6, "M8": current["ibias_ua"] * 1e-6}
    sizes = {role: (point.mos(role).w_um, point.mos(role).l_um, flow) for role, flow in flows.items()}
    return Walked(point, netlist, model, sizes)


def modelled(walked, corner):
    """The loop model's elements at a corner, held to the mirror pole that the walk wrote."""
    predicted = walked.point.predictions[corner]
    parts = corners.elements(walked.model.bias(walked.sizes, corner), predicted["cc_pf"] * 1e-12,
                             predicted["rc_ohm"])
    pole = loop.figures(parts, walked.point.loads[-1]).mirror_pole_hz
    if pole != pytest.approx(predicted["mirror_pole_mhz"] * 1e6, rel=1e-4):
        raise ValueError(f"the model gives a mirror pole of {pole / 1e6:.4f} MHz at {corner} where {POINT} has "
                         f"{predicted['mirror_pole_mhz']} MHz: the point was sized from other tables")
    return parts


@pytest.fixture(scope="module")
def simulated(walked, tmp_path_factory):
    runs = {}

    def measure(corner):
        if corner not in runs:
            runs[corner] = verify.mirror_pole(walked.netlist, corner, tmp_path_factory.mktemp(f"mirror_{corner}"))
        return runs[corner]
    return measure


# MODEL AGAINST SIMULATION
@pytest.mark.parametrize("corner", CORNERS)
def test_mirror_pole_against_the_simulation(walked, simulated, corner):
    parts = modelled(walked, corner)
    pole = parts.gm3 / (2 * math.pi * parts.cm)
    found = simulated(corner)
    print(f"{corner}: mirror pole modelled {pole / 1e6:.2f} MHz (gm3 {parts.gm3 * 1e3:.4f} mS, cm "
          f"{parts.cm * 1e15:.1f} fF), simulated {found.pole_hz / 1e6:.2f} MHz (g {found.conductance * 1e3:.4f} mS, "
          f"C {found.capacitance * 1e15:.1f} fF, misfit {found.misfit:.2%}), error {pole / found.pole_hz - 1:+.1%}")
    assert pole == pytest.approx(found.pole_hz, rel=POLE_GOAL)


# OPERATING POINT, A SECOND PATH
def node_devices(netlist_path, node="N1"):
    """Every MOS instance with a terminal on a net of the core: its name under xdut and its terminals there."""
    cells = subcircuits(netlist_path)
    if "miller" not in cells:
        raise ValueError(f"{netlist_path} holds no subcircuit miller")

    found = []

    def walk(cell, prefix, net):
        for words in cells[cell]["lines"]:
            nets = [word for word in words[1:] if "=" not in word]
            kind = nets.pop()
            if kind in cells:
                ports = cells[kind]["ports"]
                if net in nets:
                    walk(kind, f"{prefix}{words[0].lower()}.", ports[nets.index(net)])
            elif kind.startswith("sg13_hv_") and net in nets[:4]:
                found.append((f"{prefix}{words[0].lower()}.n{kind}", [terminal for terminal, name in zip("dgsb", nets)
                                                                      if name == net]))
    walk("miller", "xdut.", node)
    if not found:
        raise ValueError(f"no MOS instance of {netlist_path} has a terminal on {node}")
    return found


OVERLAPS = (("g", "s", "cgsol"), ("g", "d", "cgdol"), ("g", "b", "lp_cgbov"), ("s", "b", "cjs"), ("d", "b", "cjd"))


def operating_capacitance(values, terminals):
    """A device's capacitance from its terminals on a node to every other terminal held at AC ground.

    PSP gives the intrinsic charge derivatives with cxy = -dQx/dVy off the diagonal, so the block of the
    node's terminals is summed with those signs; an overlap or junction counts once when one of its two
    terminals lies on the node.
    """
    total = sum(values[f"c{x}{y}"] * (1 if x == y else -1) for x in terminals for y in terminals)
    for first, second, name in OVERLAPS:
        if (first in terminals) != (second in terminals):
            total += values[name]
    return total


def node_deck(netlist_path, corner, devices):
    table = locked_corners()[corner]
    names = sorted({f"c{x}{y}" for x in "dgsb" for y in "dgsb"} | {name for _, _, name in OVERLAPS})
    lines = [f"let op{index}_{name} = @n.{path}[{name}]\nprint op{index}_{name}"
             for index, (path, _) in enumerate(devices) for name in names]
    return (f"* N1 capacitances of the operating point at {corner}\n" + ngspice.corner_header(corner)
            + f".include {Path(netlist_path).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\nvin inp 0 {table['vdd'] / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n.control\nop\n"
            + "\n".join(lines) + "\n.endc\n.end\n"), names


@pytest.mark.parametrize("corner", CORNERS)
def test_node_capacitance_two_paths(walked, simulated, tmp_path, corner):
    """N1's capacitance summed from the operating point of every device on it, against the fitted one."""
    devices = node_devices(walked.netlist)
    deck, names = node_deck(walked.netlist, corner, devices)
    values = ngspice.figures(ngspice.run(deck, tmp_path, name="node"))
    missing = [f"op{index}_{name}" for index in range(len(devices)) for name in names
               if f"op{index}_{name}" not in values]
    if missing:
        raise ngspice.NgspiceError(f"the deck printed no {', '.join(missing[:5])}")
    total = sum(operating_capacitance({name: values[f"op{index}_{name}"] for name in names}, terminals)
                for index, (_, terminals) in enumerate(devices))
    found = simulated(corner)
    parts = modelled(walked, corner)
    print(f"{corner}: N1 {len(devices)} devices, operating point {total * 1e15:.1f} fF, fit {found.capacitance * 1e15:.1f} fF, "
          f"loop model's cm {parts.cm * 1e15:.1f} fF")
    assert total == pytest.approx(found.capacitance, rel=CAPACITANCE_BOUND)


def test_node_devices_of_the_core(walked):
    devices = dict((path, "".join(terminals)) for path, terminals in node_devices(walked.netlist))
    units = {role: walked.point.mos(role).units for role in ("M1", "M3", "M4")}
    kinds = {"xpair.xm1": "d", "xmirror.xm3": "dg", "xmirror.xm4": "g"}
    for cell, terminals in kinds.items():
        found = [path for path in devices if path.startswith(f"xdut.{cell}_")]
        assert len(found) == units[cell.split(".x")[1].upper()]
        assert {devices[path] for path in found} == {terminals}
    assert {devices[path] for path in devices if ".xtrim." in path} == {"d"}


def test_node_devices_refuses_a_netlist_without_the_core(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(ValueError, match="no subcircuit miller"):
        node_devices(path)


# MEASUREMENT ON KNOWN CIRCUITS
def test_mirror_pole_of_the_small_signal_core(tmp_path):
    """N1 of tests/cases/small_signal_miller.spice is gm3 + g1 beside cm: 0.561 mS and 0.5 pF, 178.6 MHz."""
    conductance, capacitance = 0.55e-3 + 11e-6, 0.5e-12
    found = verify.mirror_pole(SMALL_SIGNAL, "tt", tmp_path)
    print(f"fit {found}")
    assert found.conductance == pytest.approx(conductance, rel=0.01)
    assert found.capacitance == pytest.approx(capacitance, rel=0.01)
    assert found.pole_hz == pytest.approx(conductance / (2 * math.pi * capacitance), rel=0.01)


def test_missing_print_fails(tmp_path, monkeypatch):
    deck = verify.mirror_deck
    monkeypatch.setattr(verify, "mirror_deck", lambda *args: deck(*args).replace("echo mirror_done = 1\n", ""))
    with pytest.raises(verify.VerifyError, match="printed no mirror_done"):
        verify.mirror_pole(SMALL_SIGNAL, "tt", tmp_path)


def rc(frequencies, conductance=1e-3, capacitance=1e-12):
    return 1 / (conductance + 2j * np.pi * frequencies * capacitance)


GRID = np.logspace(3, 10, 281)  # the deck's sweep, 40 points a decade


def test_fit_returns_a_known_pole():
    found = verify.node_pole(GRID, rc(GRID))
    assert found.conductance == pytest.approx(1e-3, rel=1e-6)
    assert found.capacitance == pytest.approx(1e-12, rel=1e-6)
    assert found.pole_hz == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=1e-6)
    assert found.misfit < 1e-9


def pole_at(index):
    """An RC whose -3 dB point falls on GRID[index] and not on the point before it."""
    return rc(GRID, capacitance=1e-3 * 1.03 / (2 * math.pi * GRID[index]))


@pytest.mark.parametrize("index, fails", [(40, False), (39, True)])
def test_sweep_starts_a_decade_under_the_pole(index, fails):
    if fails:
        with pytest.raises(verify.VerifyError, match="less than a decade under"):
            verify.node_pole(GRID, pole_at(index))
    else:
        assert verify.node_pole(GRID, pole_at(index)).pole_hz == pytest.approx(GRID[index] / 1.03, rel=1e-6)


@pytest.mark.parametrize("index, fails", [(len(GRID) - 21, False), (len(GRID) - 20, True)])
def test_decade_ends_inside_the_sweep(index, fails):
    if fails:
        with pytest.raises(verify.VerifyError, match="runs past the sweep's end"):
            verify.node_pole(GRID, pole_at(index))
    else:
        assert verify.node_pole(GRID, pole_at(index)).pole_hz == pytest.approx(GRID[index] / 1.03, rel=1e-6)


def test_flat_impedance_is_refused():
    with pytest.raises(verify.VerifyError, match="never falls 3 dB"):
        verify.node_pole(GRID, np.full(len(GRID), 1e3 + 0j))


def test_sparse_sweep_is_refused():
    sparse = np.logspace(3, 10, 71)
    with pytest.raises(verify.VerifyError, match="fewer than"):
        verify.node_pole(sparse, rc(sparse))


def test_two_poles_fail_the_misfit():
    response = rc(GRID) / (1 + 2j * np.pi * GRID / 159e6)
    with pytest.raises(verify.VerifyError, match="misses the node's admittance"):
        verify.checked_node(verify.node_pole(GRID, response))


@pytest.mark.parametrize("misfit, fails", [(verify.NODE_FIT * 1.01, True), (verify.NODE_FIT * 0.99, False)])
def test_misfit_at_its_limit(misfit, fails):
    found = verify.NodePole(1e-3, 1e-12, 159e6, misfit)
    if fails:
        with pytest.raises(verify.VerifyError, match="misses the node's admittance"):
            verify.checked_node(found)
    else:
        assert verify.checked_node(found) is found


def test_bad_response_is_refused():
    response = rc(GRID)
    with pytest.raises(verify.VerifyError, match="shape"):
        verify.node_pole(GRID[:-1], response)
    response[10] = np.nan
    with pytest.raises(verify.VerifyError, match="finite"):
        verify.node_pole(GRID, response)
    with pytest.raises(verify.VerifyError, match="rising"):
        verify.node_pole(GRID[::-1], rc(GRID[::-1]))


def test_impedance_file_garbled_or_missing(tmp_path):
    path = tmp_path / "mirror.txt"
    path.write_text("1e3 1e3 1e3 -1\n2e3 1e3 2e3 minus\n")
    with pytest.raises(verify.VerifyError):
        verify.read_impedance(path)
    path.write_text("1e3 1e3 1e3 -1\n2e3 1e3 3e3 -2\n")
    with pytest.raises(verify.VerifyError, match="four columns"):
        verify.read_impedance(path)
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_impedance(tmp_path / "none.txt")
