"""Schematic-level check of the hand design point: the large RF and CF
open-loop bench (Opamp Design Process, slide 13) at every corner.

Run from the project root after `make netlist`: python3 specs/hand/openloop.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bugsizer import ngspice  # noqa: E402
from bugsizer.files import locked_corners  # noqa: E402

NETLIST = ROOT / "build" / "miller" / "miller.spice"
WORK = ROOT / "build" / "hand" / "openloop"

DECK = """* open loop, RF 1G and CF 1F, corner {corner}, CL {cload}
{header}.include {netlist}
vdd vdd 0 {vdd}
ibias ibias 0 10u
vin inp 0 dc {half} ac 1
rf out inn 1g
cf inn 0 1
cl out 0 {cload}
xdut inp inn out ibias vdd 0 0 0 0 vdd miller
.control
op
let idd_ua = -1e6*i(vdd)
let tail_v = v(xdut.tail)
print idd_ua
print tail_v
ac dec 40 10 1e9
let gain = db(v(out))
let phase = 180*cph(v(out))/pi
meas ac gain_db find gain at=10
meas ac unity when gain=0
meas ac phase_unity find phase when gain=0
let fu_mhz = unity/1e6
let pm_deg = phase_unity + 180
print fu_mhz
print pm_deg
.endc
.end
"""


def main():
    if not NETLIST.is_file():
        sys.exit(f"{NETLIST} is missing: run make netlist first")
    print("| corner | CL | gain (dB) | unity (MHz) | phase margin (deg) | IDD (uA) | tail (V) |")
    print("|---|---|---|---|---|---|---|")
    for corner in locked_corners().values():
        for cload in ("10p", "1p"):
            deck = DECK.format(corner=corner["name"], cload=cload, netlist=NETLIST,
                               header=ngspice.corner_header(corner),
                               vdd=corner["vdd"], half=corner["vdd"] / 2)
            values = ngspice.figures(ngspice.run(deck, WORK / f"{corner['name']}_{cload}"))
            print(f"| {corner['name']} | {cload}F | {values['gain_db']:.1f} | {values['fu_mhz']:.2f} "
                  f"| {values['pm_deg']:.1f} | {values['idd_ua']:.0f} | {values['tail_v']:.3f} |")


if __name__ == "__main__":
    main()
