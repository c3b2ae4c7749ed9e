import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer import dac, design, ngspice  # noqa: E402
from bugsizer.files import locked_corners  # noqa: E402


def transfer(netlist, corner, folder):
    """OUT minus INP (mV) of the follower at each trim code, TRIM pins held by sources, no mismatch."""
    table = locked_corners()[corner]
    vdd = table["vdd"]
    lines = [f"* trim transfer at {corner}", ngspice.corner_header(corner).rstrip(),
             f".include {Path(netlist).resolve()}", f"vdd vdd 0 {vdd}", f"ibias ibias 0 {table['params']['ibias']}",
             f"vin inp 0 {vdd / 2}", "xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(dac.BITS)]
    lines.append(".control")
    for code in range(dac.UNITS + 1):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(dac.BITS)]
        lines += ["op", f"let vos{code} = 1000*(v(out) - v(inp))", f"print vos{code}"]
    lines += [".endc", ".end"]
    values = ngspice.figures(ngspice.run("\n".join(lines) + "\n", Path(folder) / corner, name="transfer"))
    missing = [code for code in range(dac.UNITS + 1) if f"vos{code}" not in values]
    if missing:
        raise SystemExit(f"plot_trim: the {corner} sweep printed no offset at codes {missing}")
    return np.array([values[f"vos{code}"] for code in range(dac.UNITS + 1)])


def main(point_path="build/miller/design.toml", netlist="build/miller/miller.spice",
         out="doc/miller_trim_transfer.png"):
    point = design.load(point_path)
    if not point.trim:
        raise SystemExit(f"plot_trim: {point_path} has no trim DAC")
    codes = np.arange(dac.UNITS + 1)
    figure, axis = plt.subplots(figsize=(7, 4.5))
    with tempfile.TemporaryDirectory() as folder:
        for corner in ("tt", "ss", "ff"):
            offsets = transfer(netlist, corner, folder)
            steps = np.diff(offsets)
            print(f"{corner}: offsets {np.round(offsets, 3)} mV, mean step {steps.mean():.4f} mV, "
                  f"least {steps.min():.4f}, greatest {steps.max():.4f}, "
                  f"predicted LSB {point.predictions.get(corner, {}).get('trim_lsb_mv', float('nan')):.4f} mV")
            axis.plot(codes, offsets, "o-", markersize=3, label=f"{corner}, simulated")
    lsb = point.trim["lsb_mv"]
    axis.plot(codes, [dac.offset(int(code), lsb) for code in codes], "k--", linewidth=0.8,
              label=f"walk at tt, LSB {lsb:.3f} mV")
    axis.axvline(point.trim["reset_code"], color="grey", linewidth=0.5)
    axis.set_xlabel("trim code (TRIM3 the MSB)")
    axis.set_ylabel("OUT minus INP in the follower (mV)")
    axis.set_title("Trim DAC transfer without mismatch, reset code 1000 marked")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
