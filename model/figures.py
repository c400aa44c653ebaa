# Filter figures from the model

import math

import numpy as np
from scipy import optimize

from model import lptv

OFFSET = 50e6


class FigureError(Exception):
    pass


def db(value):
    return 20 * math.log10(abs(value))


def centre(filter_model, fc, offset=OFFSET):
    """Insertion loss at fc and rejection at fc -/+ offset relative to the centre gain."""
    gains = filter_model.gain([fc, fc - offset, fc + offset])
    middle = db(gains[0])
    return {"il_db": -middle, "rej_lo_db": middle - db(gains[1]), "rej_hi_db": middle - db(gains[2])}


def band(filter_model, fc, step=0.2e6, reach=12e6):
    """3 dB width about the peak near fc, the peak's offset from fc, and the band edges.

    The peak is searched within `reach` of fc, and within 0.45 fc when the
    highest point lies at the edge of that grid. Each edge is looked for outward
    from the peak, the search widening up to 0.45 fc, and is then refined
    between the grid points that bracket it. An edge beyond that reach gives
    the width as a lower bound, which the returned `bounded` flag marks.
    """
    def level(frequency):
        return db(filter_model.gain([frequency])[0])

    # Find the peak, widening the search up to 0.45 fc while the highest
    # point lies at the edge of the grid.
    for span, spacing in ((reach, step), (0.45 * fc, 5 * step)):
        grid = fc + np.arange(-span, span + spacing / 2, spacing)
        levels = 20 * np.log10(np.abs(filter_model.gain(grid)))
        best = int(np.argmax(levels))
        if 0 < best < len(grid) - 1:
            break
    else:
        raise FigureError(f"the gain near {fc / 1e6:g} MHz has no peak within {0.45 * fc / 1e6:g} MHz")
    found = optimize.minimize_scalar(lambda f: -level(f), bounds=(grid[best - 1], grid[best + 1]),
                                     method="bounded", options={"xatol": 1e3})
    peak_frequency, peak = found.x, -found.fun
    target = peak - 3.0

    # find each edge outward from the peak, a reach at a time
    edges, bounded = [], False
    for direction in (-1, 1):
        limit = 0.45 * fc
        inner, edge = peak_frequency, None
        for near in np.arange(0, limit, reach):
            far = min(near + reach, limit)
            coarse = peak_frequency + direction * np.arange(near + step, far + step / 2, step)
            levels = 20 * np.log10(np.abs(filter_model.gain(coarse)))
            below = np.flatnonzero(levels < target)
            if len(below):
                index = below[0]
                inner = inner if index == 0 else coarse[index - 1]
                edge = optimize.brentq(lambda f: level(f) - target, inner, coarse[index], xtol=1e3)
                break
            inner = coarse[-1]
        if edge is None:
            edge = peak_frequency + direction * limit
            bounded = True
        edges.append(edge)
    low, high = edges
    return {"bw_mhz": (high - low) / 1e6, "peak_offset_mhz": (peak_frequency - fc) / 1e6,
            "peak_db": peak, "low_hz": low, "high_hz": high, "bounded": bounded}


def noise_figure(filter_model, fc):
    """Noise figure at fc: all output noise over the source's share at fc alone, with its parts."""
    densities = filter_model.noise(fc)
    gain = filter_model.gain([fc])[0] / 2
    principal = 4 * lptv.BOLTZMANN * lptv.REFERENCE_KELVIN * lptv.PORT_OHM * abs(gain) ** 2
    total = sum(densities.values())
    groups = {"source_folded": densities["source"] - principal, "switches": 0.0, "coil": 0.0, "bias": 0.0,
              "routes": 0.0}
    for name, value in densities.items():
        if name.startswith("switch"):
            groups["switches"] += value
        elif name == "coil":
            groups["coil"] += value
        elif name.startswith("feed") or name == "divider":
            groups["bias"] += value
        elif name.startswith("route") or name.startswith("ground"):
            groups["routes"] += value
    if total < principal * (1 - 1e-9):
        raise FigureError("the output noise is below the source's own share")
    shares = {name: value / total for name, value in groups.items()}
    return 10 * math.log10(total / principal), shares
