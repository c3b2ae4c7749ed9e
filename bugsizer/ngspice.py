import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from . import kit
from .files import locked_corners

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# A failed run: an error line, or an analysis that ngspice stopped part way and then went on
# with the next command, measuring the part it had and exiting 0. ngspice 45 prints for it
# 'doAnalyses: TRAN:  Timestep too small; time = ...' (or 'doAnalyses: Too many iterations
# without convergence') and then 'tran simulation(s) aborted', with op, dc, ac and so on for tran.
FAILED = re.compile(r"^(error|fatal)|^\s*doanalyses:|^\s*\w+ simulation\(s\) aborted|timestep too small",
                    re.IGNORECASE)

# RUN LIMITS
# Counts: the .spiceinit writes out ngspice's own limits, so that no kit .spiceinit can lift them
# (a deck's own .options still can):
# Newton iterations per solve, itl1 100 for an operating point, itl2 50 for a DC sweep point and
# each gmin or source step, itl4 10 for a transient time point (ngspice raises any of these under
# 100 to 100), and after a failed operating point one adaptive gmin stepping and one adaptive
# source stepping (gminsteps 1, srcsteps 1), which end by their own step rules. A transient ends at
# its stop time, or with 'Timestep too small' once its step falls under the smallest one.
# Bounded only by the wall-clock guard: the count of a transient's time points (ngspice has no
# such limit; itl5 is unsupported), those of the transient it runs for an operating point that
# all else failed, and the turns of a loop in a .control block.
LIMITS = "option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"
# The longest real single run takes under 8 s on one core (the supply bench on cells/miller.spice,
# 5 to 7 s at the locked corners; a characterise table 5 to 6 s): the guard only turns a hang into
# an error.
GUARD_S = 300


class NgspiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def locked(corner):
    """A corner's table: a locked corner by name, or a table given as it is."""
    if isinstance(corner, str):
        table = locked_corners()
        if corner not in table:
            raise NgspiceError(f"unknown corner {corner!r} (the locked corners are {', '.join(table)})")
        corner = table[corner]
    return corner


def sections(corner):
    """Kit sections of the MOS, resistor and capacitor models at a corner (a locked name or a table)."""
    corner = locked(corner)
    process = corner.get("process")
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if process not in PROCESSES:
        raise NgspiceError(f"corner {corner.get('name', '?')!r}: unknown process {process!r} "
                           f"(expected one of {', '.join(PROCESSES)})")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise NgspiceError(f"corner {corner.get('name', '?')!r}: unknown {kind} section {value!r} "
                               f"(expected one of {', '.join(PASSIVES)})")
    return f"mos_{process}", f"res_{res}", f"cap_{cap}"


def corner_header(corner):
    """Model sections and temperature of a corner, as the first lines of a deck."""
    corner = locked(corner)
    mos, res, cap = sections(corner)
    try:
        temp = float(corner["temp"])
    except (KeyError, TypeError, ValueError):
        raise NgspiceError(f"corner {corner.get('name', '?')!r} has no temperature") from None
    return (f".lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n.temp {temp:g}\n")


def write_spiceinit(folder):
    """The kit's .spiceinit beside a deck, held to one thread and to the run limits."""
    text = kit.spiceinit().read_text()
    (Path(folder) / ".spiceinit").write_text(text.rstrip("\n") + f"\nset num_threads=1\n{LIMITS}\n")


def kill_group(process):
    """Kill a run that is still going and every process it started: ngspice leads its own group."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run(deck, folder, name="deck", guard_s=GUARD_S):
    """Run one deck in its own folder, one thread, and return its log.

    A run that fails, stops an analysis part way or is still going after guard_s seconds raises
    NgspiceError; a run past the guard is killed with every process it started.
    """
    if isinstance(guard_s, bool) or not isinstance(guard_s, (int, float)) or not guard_s > 0:
        raise NgspiceError(f"the guard must be a positive number of seconds, not {guard_s!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck, encoding="utf-8")
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError(f"no ngspice on PATH ({os.environ.get('PATH', '')}) for {path}")

    # The command line spicelib's NGspiceSimulator.run would give with no compatibility mode (its
    # default LTspice mode breaks the kit's .lib sections). It is run here so that a hang is
    # stopped with its children: spicelib's time-out kills ngspice alone.
    command = [executable, "-b", "-o", f"{name}.log", "-r", f"{name}.raw", path.name]
    # the kit's .spiceinit reads its paths from PDK
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    for old in (f"{name}.log", f"{name}.out"):
        (folder / old).unlink(missing_ok=True)
    with open(folder / f"{name}.out", "wb") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=guard_s)
        except subprocess.TimeoutExpired:
            code = None
        except BaseException:
            kill_group(process)
            raise
    if code is None:
        kill_group(process)
        raise NgspiceError(f"ngspice ran past its guard of {guard_s:g} s in {folder} and was stopped "
                           f"({path.name} is taken to hang)")

    log_path = folder / f"{name}.log"
    if not log_path.is_file():
        raise NgspiceError(f"ngspice wrote no log in {folder} (exit {code})")
    # a byte that is not UTF-8 is read as a replacement character, not as a failure to read
    log = log_path.read_text(encoding="utf-8", errors="replace")
    text = log + (folder / f"{name}.out").read_text(encoding="utf-8", errors="replace")
    errors = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if code or errors:
        status = f"killed by signal {-code}" if code < 0 else f"exit {code}"
        raise NgspiceError(f"ngspice failed in {folder} ({status}): " + "; ".join(errors[:5]))
    return log


def figures(log):
    """Every 'name = number' line of a log."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled number in {line.strip()!r}") from None
    return values
