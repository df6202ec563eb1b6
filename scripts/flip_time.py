"""Flip time of the ring's stages, from their trigger nodes in the ring_period bench."""

import argparse
import bisect
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_table  # noqa: E402

NODES = ("v(xdut.n0)", "v(xdut.n1)", "v(xdut.n2)")
SUCCESSOR = {0: 2, 2: 1, 1: 0}  # firing order 0, 2, 1

# RAMP AND FLIP
# The ramp slows by about 15 % on its way to the trip, as the capacitance on n grows with its
# voltage, so no line fitted low on the ramp holds near the trip. The flip starts when n has risen
# 5 mV above its tangent at the least slope, the point after which the regeneration steepens it.
# It ends at the lowest point of the reset kick on the node released next, so the kick's recovery
# counts as charge whatever its shape.
CHORD_SPAN = (0.05, 0.15)  # V, the ramp's time across this span sets the chord
CHORDS = 50  # chords in that time
TOP_FROM = 0.3  # V, the least slope is looked for above this
DEPARTURE = 5e-3  # V above the tangent
KICK = 1e-3  # V, least depth of the kick below the node's held level

Ramp = namedtuple("Ramp", "stage low_time depart")


def value_at(time, signal, moment):
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return signal[0]
    if index == len(time):
        return signal[-1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return signal[index - 1] + share * (signal[index] - signal[index - 1])


def first_crossing(time, signal, level, after, rising=True):
    """First crossing of level after the moment given, or None."""
    start = max(bisect.bisect_left(time, after), 1)
    for index in range(start, len(time)):
        before, later = signal[index - 1] - level, signal[index] - level
        if rising and before < 0 <= later or not rising and before > 0 >= later:
            share = before / (before - later)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def departure(time, signal, top, snap, chord):
    """When n leaves the tangent at its least slope between top and snap by DEPARTURE."""
    grid = []
    moment = top
    while moment + chord <= snap:
        grid.append(moment)
        moment += chord
    if len(grid) < 3:
        raise WaveformError(f"no ramp top between {top:.4e} and {snap:.4e} s")
    slopes = [(value_at(time, signal, moment + chord) - value_at(time, signal, moment)) / chord
              for moment in grid]
    least = min(range(len(grid)), key=slopes.__getitem__)
    anchor, slope = grid[least], slopes[least]
    origin = value_at(time, signal, anchor)

    def excess(index):
        return signal[index] - origin - slope * (time[index] - anchor) - DEPARTURE

    start = max(bisect.bisect_right(time, anchor), 1)
    for index in range(start, bisect.bisect_right(time, snap) + 1):
        before, after = excess(index - 1), excess(index)
        if before < 0 <= after:
            share = before / (before - after)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError(f"n does not leave its ramp before {snap:.4e} s")


def find_ramps(time, signal, stage, vdd):
    """Every ramp of one trigger node that runs from 0.05 V to its snap past VDD / 2."""
    ramps = []
    moment = time[0]
    while True:
        low = first_crossing(time, signal, CHORD_SPAN[0], moment)
        if low is None:
            return ramps
        high = first_crossing(time, signal, CHORD_SPAN[1], low)
        top = first_crossing(time, signal, TOP_FROM, low)
        snap = first_crossing(time, signal, vdd / 2, low)
        fall = first_crossing(time, signal, CHORD_SPAN[0], low, rising=False)
        if high is None or top is None or snap is None:
            return ramps
        if fall is not None and fall < snap:
            moment = fall
            continue
        if high <= low:
            raise WaveformError(f"stage {stage} jumps across its chord span at {low:.4e} s")
        chord = (high - low) / CHORDS
        ramps.append(Ramp(stage, low, departure(time, signal, top, snap, chord)))
        moment = snap


def flip_times(time, nodes, vdd, begin, end):
    """(departure, flip) of every stage whose departure lies in [begin, end), by stage."""
    ramps = sorted((ramp for stage, signal in enumerate(nodes) for ramp in find_ramps(time, signal, stage, vdd)),
                   key=lambda ramp: ramp.low_time)
    if not ramps:
        raise WaveformError("no complete ramp on any trigger node")
    flips = {stage: [] for stage in range(len(nodes))}
    for ramp, following in zip(ramps, ramps[1:] + [None]):
        if not begin <= ramp.depart < end:
            continue
        if following is None:
            raise WaveformError(f"no ramp after stage {ramp.stage} departs at {ramp.depart:.4e} s")
        if following.stage != SUCCESSOR[ramp.stage]:
            raise WaveformError(f"stage {following.stage} ramps after stage {ramp.stage}, "
                                f"stage {SUCCESSOR[ramp.stage]} expected")
        if following.low_time <= ramp.depart:
            raise WaveformError(f"stage {following.stage} ramps before stage {ramp.stage} departs")

        signal = nodes[following.stage]
        first = bisect.bisect_left(time, ramp.depart)
        last = bisect.bisect_right(time, following.low_time)
        lowest = min(range(first, last), key=signal.__getitem__, default=None)
        held = value_at(time, signal, ramp.depart)
        if lowest is None or signal[lowest] > held - KICK:
            raise WaveformError(f"no reset kick on stage {following.stage} after stage {ramp.stage} "
                                f"departs at {ramp.depart:.4e} s")
        flips[ramp.stage].append((ramp.depart, time[lowest] - ramp.depart))
    return flips


def window(time, clk, vdd, first_edge, last_edge):
    """The clock's rising edges of those ordinals (from 1, as meas counts them)."""
    edges = crossings(time, clk, vdd / 2)
    if len(edges) < last_edge:
        raise WaveformError(f"{len(edges)} rising clock edges, {last_edge} needed")
    return edges[first_edge - 1], edges[last_edge - 1]


def measure(table, first_edge, last_edge):
    """Largest flip in ns and as a share of the mean period in %, and each stage's largest."""
    time = table[next(iter(table))]
    vdd = table["v(vsup)"][0]
    nodes = [table[name] for name in NODES]
    begin, end = window(time, table["v(clk)"], vdd, first_edge, last_edge)
    periods = last_edge - first_edge
    flips = flip_times(time, nodes, vdd, begin, end)
    for stage, found in flips.items():
        if len(found) != periods:
            raise WaveformError(f"stage {stage} flips {len(found)} times in {periods} periods")
    largest = [max(flip for _, flip in flips[stage]) for stage in sorted(flips)]
    period = (end - begin) / periods
    return max(largest) * 1e9, max(largest) / period * 100, largest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("first_edge", type=int)
    parser.add_argument("last_edge", type=int)
    arguments = parser.parse_args()
    if not 1 <= arguments.first_edge < arguments.last_edge:
        raise WaveformError("the window needs a first edge before its last")

    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "ring_nodes.txt"))
    flip_ns, flip_pct, largest = measure(table, arguments.first_edge, arguments.last_edge)
    print("largest flip of stages 0, 1, 2 in ns: " + ", ".join(f"{flip * 1e9:.1f}" for flip in largest))
    print(f"flip_ns = {flip_ns:.2f}")
    print(f"flip_pct = {flip_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"flip_time: {error}", file=sys.stderr)
        sys.exit(1)
