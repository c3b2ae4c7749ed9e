import functools
from pathlib import Path

from . import ngspice


@functools.cache
def rppd_ohm(width, length, section, temp, folder):
    """An rppd body with its heads (ohm) at a resistor section and temperature."""
    name = f"rppd_w{width:g}_l{length:g}_{section}_{temp:g}C"
    deck = (f"* {name}\n.lib cornerRES.lib {section}\n.temp {temp:g}\n"
            f"ir 0 a 1m\nxr a 0 0 rppd w={width:g}u l={length:g}u b=0\n"
            ".control\nop\nlet rc_ohm = v(a) / 1m\nprint rc_ohm\n.endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, Path(folder) / name, "rppd"))
    if "rc_ohm" not in values:
        raise ngspice.NgspiceError(f"the rppd deck of {name} printed no rc_ohm")
    return values["rc_ohm"]


@functools.cache
def cmim_farad(width, length, section, temp, folder):
    """A cmim unit (F) at a capacitor section and temperature, from its AC current at 1 MHz."""
    name = f"cmim_w{width:g}_l{length:g}_{section}_{temp:g}C"
    deck = (f"* {name}\n.lib cornerCAP.lib {section}\n.temp {temp:g}\n"
            f"vtop top 0 dc 0 ac 1\nxc top 0 cap_cmim w={width:g}u l={length:g}u\n"
            ".control\nac lin 1 1meg 1meg\nlet cc_f = abs(imag(i(vtop))) / (2 * pi * 1e6)\nprint cc_f\n"
            ".endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, Path(folder) / name, "cmim"))
    if "cc_f" not in values:
        raise ngspice.NgspiceError(f"the cmim deck of {name} printed no cc_f")
    return values["cc_f"]


@functools.cache
def pmos_unit_ampere(width, length, vsg, vsd, corner, folder):
    """Drain current (A) of one sg13_hv_pmos unit with ng=1 at a VSG and VSD at a locked corner.

    The tables are per unit width of a wide device, and a unit narrower than a few um carries
    several percent more current per width than they give.
    """
    name = f"pmos_w{width:g}_l{length:g}_{vsg:.4f}_{vsd:.4f}_{corner}"
    deck = (f"* {name}\n" + ngspice.corner_header(corner)
            + f"vs s 0 {vsg}\nvd d 0 {vsg - vsd}\nxm d 0 s s sg13_hv_pmos w={width:g}u l={length:g}u ng=1\n"
            ".control\nop\nlet unit_a = i(vd)\nprint unit_a\n.endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, Path(folder) / name, "unit"))
    if "unit_a" not in values:
        raise ngspice.NgspiceError(f"the unit deck of {name} printed no unit_a")
    if not values["unit_a"] > 0:
        raise ngspice.NgspiceError(f"the unit of {name} carries {values['unit_a']:g} A, not a positive current")
    return values["unit_a"]
