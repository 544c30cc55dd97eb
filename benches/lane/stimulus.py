"""PAM4 bench driver waveforms"""

from pathlib import Path

import numpy as np

from model.prbs import LEVEL_VOLTS, check_levels

UI = 500e-12
EDGE = 60e-12


def driver_waveforms(levels, vcm, ui=UI, edge=EDGE, start=0.0, idle=False):
    """Return PWL times and open-circuit p and n voltages for level indices.

    The edge into symbol k ramps linearly over edge (0 to 100 %) from
    start + k * ui, and the first symbol is held from time zero. With idle,
    both sides sit at vcm until start, so that board capacitors charged at
    the operating point hold no level's offset.
    """
    levels = check_levels(levels)
    if levels.size == 0:
        raise ValueError("no symbols to drive")

    # Swing each side by the matched-load level, for twice that open circuit
    return side_waveforms(LEVEL_VOLTS[levels], vcm, ui, edge, start, idle)


def side_waveforms(side, vcm, ui=UI, edge=EDGE, start=0.0, idle=False):
    """Return PWL times and open-circuit p and n voltages for per-symbol volts.

    side[k] is the matched-load differential level of symbol k (a PAM4
    level, or 0 for an idle symbol that holds both sides at vcm).
    """
    side = np.asarray(side, dtype=float)
    if side.ndim != 1 or side.size == 0 or not np.isfinite(side).all():
        raise ValueError("side volts must be a non-empty, finite 1-D sequence")
    for name, value in (("vcm", vcm), ("ui", ui), ("edge", edge), ("start", start)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if not 0 < edge < ui:
        raise ValueError(f"edge must lie between 0 and ui, got {edge!r}")
    if start < 0:
        raise ValueError(f"start must not be negative, got {start!r}")
    if idle and start <= 0:
        raise ValueError("an idle lead-in needs a positive start")

    # Hold the first symbol, then ramp at each change of level
    times = [0.0, start, start + edge] if idle else [0.0]
    values = [0.0, 0.0, side[0]] if idle else [side[0]]
    for k in range(1, side.size):
        if side[k] != side[k - 1]:
            edge_start = start + k * ui
            times += [edge_start, edge_start + edge]
            values += [side[k - 1], side[k]]
    end = start + side.size * ui
    if end > times[-1]:
        times.append(end)
        values.append(side[-1])

    times = np.array(times)
    values = np.array(values)
    return times, vcm + values, vcm - values


def pwl_points(times, volts, least=1):
    """TIMES and VOLTS as arrays, checked as the points of a PWL of LEAST points or more."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < least:
        raise ValueError(f"times and volts must be equal 1-D arrays of {least} points or more")
    if not (np.isfinite(times).all() and np.isfinite(volts).all()):
        raise ValueError("PWL points must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("PWL times must increase strictly")
    return times, volts


def pwl_element(name, plus, minus, times, volts):
    """Return an ngspice voltage source line with a PWL, one point per line."""
    times, volts = pwl_points(times, volts)
    lines = [f"{name} {plus} {minus} PWL("]
    lines += [f"+ {t:.12g} {v:.9g}" for t, v in zip(times, volts)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def pwl_source(name, plus, minus, times, volts):
    """Return an ngspice behavioural voltage source that follows the same PWL points as a function of time.

    A PWL voltage source makes every corner a breakpoint, and ngspice then cuts its step to a tenth and takes about
    four steps to grow it back, so a PRBS run spent about a fifth of its steps on the driver's edges. The behavioural
    source sets no breakpoint, and its corners fall within the channel's response.
    """
    times, volts = pwl_points(times, volts, least=2)
    lines = [f"{name} {plus} {minus} v = pwl(time,"]
    points = [f"{t:.12g}, {v:.9g}" for t, v in zip(times, volts)]
    lines += [f"+ {point}," for point in points[:-1]]
    lines.append(f"+ {points[-1]})")
    return "\n".join(lines) + "\n"


def driver_elements(levels, vcm, ui=UI, edge=EDGE, start=0.0,
                    names=("Vdrvp", "Vdrvn"), nodes=("drvp", "drvn"), ground="0", idle=False):
    """Return the p and n source lines, ready to be included in a deck."""
    times, vp, vn = driver_waveforms(levels, vcm, ui, edge, start, idle)
    return (pwl_element(names[0], nodes[0], ground, times, vp),
            pwl_element(names[1], nodes[1], ground, times, vn))


def write_driver(path_p, path_n, levels, vcm, ui=UI, edge=EDGE, start=0.0,
                 names=("Vdrvp", "Vdrvn"), nodes=("drvp", "drvn"), ground="0"):
    """Write the p and n source lines to two files for .include."""
    text_p, text_n = driver_elements(levels, vcm, ui, edge, start, names, nodes, ground)
    Path(path_p).write_text(text_p)
    Path(path_n).write_text(text_n)
    return Path(path_p), Path(path_n)
