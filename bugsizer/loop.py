import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

GRID_HZ = np.logspace(0, 10, 1001)  # 1 Hz to 10 GHz, 100 points a decade
LOW_PHASE_DEG = 45                  # at 1 Hz, so a dominant pole under 1 Hz is refused


class LoopError(ValueError):
    """A loop that the model can't judge, with the reason."""


@dataclass(frozen=True)
class Elements:
    gm1: float    # S, each pair device
    gm3: float    # S, mirror diode M3 (M4 the same)
    gm5: float    # S
    g1: float     # S, other conductance at N1 (gds1 + gds3)
    g2: float     # S, at N2 (gds2 + gds4)
    go: float     # S, at OUT (gds5 + gds6)
    cm: float     # F, N1 to ground (M3 and M4 gates, M1 and M3 drains, the diode's partition)
    c1: float     # F, N2 to ground (M5 gate to source and bulk, M2 and M4 drains)
    c2: float     # F, OUT to ground from the second stage, without the load
    cgd5: float   # F, N2 to OUT
    cc: float     # F
    rc: float     # ohm, may be 0
    cdg1: float   # F, M1's drain current from its gate, INN into N1
    cdg4: float   # F, M4's drain current from its gate, N1 into N2
    cin: float    # F, M1's gates on OUT through INN in the follower
    gm6: float    # S, second-stage source
    cgd6: float   # F, OUT into IBIAS
    cdg6: float   # F, M6's drain current from its gate, IBIAS into OUT
    gbias: float  # S, IBIAS to AC ground (gm8 + gds8)
    cbias: float  # F, IBIAS to AC ground with OUT held


@dataclass(frozen=True)
class Figures:
    gbw_hz: float            # last falling 0 dB crossing
    pm_deg: float
    dc_gain_db: float
    second_pole_hz: float
    zero_hz: float           # positive in the right half-plane, negative in the left
    mirror_pole_hz: float
    crossover_factor: float  # gbw_hz over gm1 / (2 pi cc)


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise LoopError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LoopError(f"{name} must be finite, not {value!r}")
    return value


def _check(elements, cload):
    if not isinstance(elements, Elements):
        raise LoopError(f"elements must be loop.Elements, not {type(elements).__name__}")
    for field in fields(Elements):
        value = _real(getattr(elements, field.name), field.name)
        if field.name == "rc" and value < 0:
            raise LoopError(f"rc must not be negative, not {value!r}")
        if field.name != "rc" and value <= 0:
            raise LoopError(f"{field.name} must be positive, not {value!r}")
    if _real(cload, "cload") <= 0:
        raise LoopError(f"cload must be positive, not {cload!r}")


def _response(elements, cload, frequencies):
    e = elements
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)

    # N1, NZ and IBIAS solved out: the mirror doublet with M1's and M4's feedforward, CC in series
    # with RC beside Cgd5, and the bias line that OUT moves through Cgd6
    mirror = (e.gm3 - s * e.cdg4) / (e.gm3 + e.g1 + s * e.cm)
    first = e.gm1 / 2 + (e.gm1 / 2 - s * e.cdg1) * mirror
    bridge = s * e.cc / (1 + s * e.cc * e.rc) + s * e.cgd5
    bias = (e.gm6 - s * e.cdg6) * s * e.cgd6 / (e.gbias + s * e.cbias)

    # N2 and OUT
    n2 = e.g2 + s * e.c1 + bridge
    out = e.go + bias + s * (e.c2 + e.cin + cload) + bridge
    return first * (e.gm5 - bridge) / (n2 * out + bridge * (e.gm5 - bridge))


def loop_gain(elements, cload, frequencies):
    """T(j 2 pi f) of the unity-gain follower, v(OUT) / (v(INP) - v(INN)) of the core.

    The nodal solution at N1, N2, NZ, OUT and IBIAS with the pair's tail at AC ground: each
    pair device drives gm1 times half the differential input into its drain, M1 less s cdg1
    times it, M3 and M4 mirror N1 into N2 with M4's drain current gm3 - s cdg4 times v(N1),
    and RC and CC in series lie beside Cgd5 between N2 and OUT. The gates of M1 load OUT
    with cin, because INN is OUT in the follower. OUT drives IBIAS through Cgd6 against gbias
    and cbias, and M6 returns gm6 - s cdg6 times v(IBIAS) to OUT. N1, NZ and IBIAS are
    eliminated exactly, which leaves a two-node system solved in closed form per frequency.
    """
    _check(elements, cload)
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise LoopError("frequencies must be finite and not negative")
    return _response(elements, float(cload), frequencies)


def figures(elements, cload):
    """GBW, phase margin, DC gain and the poles and zero of the loop at a load.

    The response is sampled on GRID_HZ (1 Hz to 10 GHz, 100 points a decade), which only
    brackets the crossings and carries the unwrapped phase. The last falling 0 dB crossing
    is then solved on the exact response, and the phase there is the phase of the grid
    point below it plus the small exact step to the crossing. The phase is unwrapped from
    1 Hz, where it must lie within LOW_PHASE_DEG of 0 deg.

    The poles and the zero are the textbook closed forms, which leave Cgd5 out. The second
    pole is gm5 CC / (C1 C2' + CC (C1 + C2')) with C2' = c2 + cload, the zero of RC and CC
    is 1 / (CC (1/gm5 - RC)), infinite when RC equals 1/gm5, and the mirror pole is gm3/cm,
    its zero lying at twice it.
    """
    _check(elements, cload)
    e, cload = elements, float(cload)

    # DC GAIN
    dc = abs(_response(e, cload, 0.0))
    dc_db = 20 * math.log10(dc)
    if dc <= 1:
        raise LoopError(f"DC loop gain is {dc_db:.2f} dB, not above 0 dB")

    # PHASE FROM 1 HZ
    response = _response(e, cload, GRID_HZ)
    phase = np.unwrap(np.angle(response))
    low = math.degrees(phase[0])
    if abs(low) > LOW_PHASE_DEG:
        raise LoopError(f"loop phase at {GRID_HZ[0]:g} Hz is {low:.1f} deg, not within "
                        f"{LOW_PHASE_DEG} deg of 0 deg")

    # LAST FALLING CROSSING
    above = np.abs(response) > 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if above[-1] or falls.size == 0:
        raise LoopError(f"no last falling 0 dB crossing between {GRID_HZ[0]:g} Hz and {GRID_HZ[-1] / 1e9:g} GHz")
    index = falls[-1]
    low_hz, high_hz = GRID_HZ[index], GRID_HZ[index + 1]
    gbw = brentq(lambda frequency: abs(_response(e, cload, frequency)) - 1, low_hz, high_hz,
                 xtol=1e-9 * low_hz, rtol=1e-12)
    step = np.angle(_response(e, cload, gbw) / response[index])
    margin = 180 + math.degrees(phase[index] + step)

    # CLOSED FORMS
    c2 = e.c2 + cload
    second = e.gm5 * e.cc / (2 * math.pi * (e.c1 * c2 + e.cc * (e.c1 + c2)))
    offset = 1 / e.gm5 - e.rc
    zero = math.inf if offset == 0 else 1 / (2 * math.pi * e.cc * offset)
    return Figures(gbw_hz=float(gbw), pm_deg=margin, dc_gain_db=dc_db, second_pole_hz=second,
                   zero_hz=zero, mirror_pole_hz=e.gm3 / (2 * math.pi * e.cm),
                   crossover_factor=float(gbw) * 2 * math.pi * e.cc / e.gm1)
