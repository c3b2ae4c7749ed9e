"""Wall time of the full characterisation beside one plain ngspice sweep of the same grid.

Run from the project root: .venv/bin/python doc/benchmark_characterise.py [--workers 2]
"""
import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer import characterise, mismatch, ngspice, tables  # noqa: E402

COMMAND = ["characterise", "--device", "sg13_hv_nmos,sg13_hv_pmos", "--L", "0.45,1,2,4",
           "--corners", "mos_tt,mos_ss,mos_ff,mos_sf"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
        # PLAIN SWEEP, the grid of one table with no checks or storage
        (temp, supply), = characterise.section_conditions("mos_tt")
        text, _ = characterise.deck("sg13_hv_nmos", 1.0, "mos_tt", temp, supply, characterise.Grid())
        folder = Path(scratch) / "plain"
        folder.mkdir()
        ngspice.write_spiceinit(folder)
        (folder / "plain.sp").write_text(text)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        start = time.perf_counter()
        subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        plain = time.perf_counter() - start

        # FULL COMMAND
        start = time.perf_counter()
        subprocess.run([str(ROOT / ".venv" / "bin" / "bugsizer"), *COMMAND, "--out", f"{scratch}/tables",
                        "--workers", str(args.workers)], check=True, stdout=subprocess.DEVNULL)
        full = time.perf_counter() - start
        runs = len(list(Path(scratch, "tables").glob(tables.PATTERN))) + 2 * len(mismatch.GEOMETRIES)

    print(f"command = bugsizer {' '.join(COMMAND)} --workers {args.workers}")
    print(f"full_s = {full:.1f}")
    print(f"ngspice_runs = {runs}")
    print(f"plain_sweep_s = {plain:.1f}")
    print(f"ratio = {full / plain:.1f}")


if __name__ == "__main__":
    main()
