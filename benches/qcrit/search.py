import numpy as np

LOWEST = 1e-15  # C, the least charge struck
HIGHEST = 1e-12  # C, the greatest charge struck
STEPS = 8
TOP = 2 ** STEPS  # grid index of HIGHEST


class SearchError(Exception):
    def __init__(self, target, text):
        super().__init__(text)
        self.target = target


def charge(index):
    """The charge at a grid index, where the grid holds TOP + 1 charges spaced
    evenly on a log scale from LOWEST (index 0) to HIGHEST (index TOP)."""
    return LOWEST * (HIGHEST / LOWEST) ** (index / TOP)


def bisect(flips, high):
    """The least grid index that flips, known to lie at or below high, which
    flips. From high = TOP this takes exactly STEPS probes, and one more at
    LOWEST where every probe flipped."""
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if flips(middle):
            high = middle
        else:
            low = middle
    if low == 0 and flips(0):
        return 0
    return high


def least(targets, flips):
    """(least grid index, the target it was found in) over the targets, or
    (None, None) where none flips at HIGHEST. flips(target, index, purpose)
    runs one probe. The first target is run at HIGHEST and bisected; each
    other is run once at the least index found so far and bisected only if it
    flips there."""
    best, weakest = TOP, None
    for target in targets:
        if not flips(target, best, "screen"):
            continue
        found = bisect(lambda index: flips(target, index, "bisect"), best)
        if found == 0:
            raise SearchError(target, f"flips at the least charge, {LOWEST * 1e15:g} fC")
        if weakest is None or found < best:
            best, weakest = found, target
    return (best, weakest) if weakest is not None else (None, None)


# FLIP DECISION
def beyond(volts, level, vdd):
    """Whether a voltage lies on the other side of VDD/2 from a logic level."""
    return volts < vdd / 2 if level else volts > vdd / 2


def flipped(levels, waves, vdd, holds_state):
    """Whether a strike upset the cell. A state-holding cell is upset when a
    stored net ends the window on the other side of VDD/2, and a
    combinational one when an output crosses VDD/2 at any time."""
    for net, level in levels.items():
        wave = np.asarray(waves[net], float)
        if beyond(wave[-1], level, vdd) if holds_state else beyond(wave, level, vdd).any():
            return True
    return False


def margin(levels, waves, vdd):
    """The least distance, in V, of any watched net from VDD/2 on its held
    side over the window; negative where one crossed."""
    return min(float(np.min((np.asarray(waves[net], float) - vdd / 2) * (1 if level else -1)))
               for net, level in levels.items())
