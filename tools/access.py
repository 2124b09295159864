#!/usr/bin/env python3
"""Read access time of the finbrak macro: word line rising to valid data on every output.

Data counts as valid from the last time an output was on the other side of half the
supply from the level it holds when the sequencer latches it.
"""

import argparse
import sys

import numpy as np

from rawfile import RawError, read_raw


class AccessError(RawError):
    pass


def rising_edges(time, values, level):
    above = values > level
    steps = np.nonzero(above[1:] & ~above[:-1])[0]
    share = (level - values[steps]) / (values[steps + 1] - values[steps])
    return time[steps] + share * (time[steps + 1] - time[steps])


def settle_time(time, values, start, latch, level):
    """Time after `start` from which the signal stays on the side of `level` that it holds at `latch`."""
    final = np.interp(latch, time, values) > level
    inside = (time > start) & (time < latch)
    window_time = np.concatenate(([start], time[inside], [latch]))
    window = np.interp(window_time, time, values) > level
    wrong = np.nonzero(window != final)[0]
    if not len(wrong):
        return start
    last = wrong[-1]  # the crossing lies between this sample and the next
    low, high = np.interp(window_time[last:last + 2], time, values)
    share = (level - low) / (high - low)
    return window_time[last] + share * (window_time[last + 1] - window_time[last])


def access(time, nodes, word_lines, outputs, latch_delay, supply):
    def node(name):
        if name not in nodes:
            raise AccessError(f"node {name} is not in the run")
        return nodes[name]

    level = 0.5 * np.median(node(supply))
    results = []
    for word_line in word_lines:
        edges = rising_edges(time, node(word_line), level)
        if not len(edges):
            raise AccessError(f"word line {word_line} never rises")
        for edge in edges:
            latch = edge + latch_delay
            if latch > time[-1]:
                raise AccessError(f"the run ends before the latch of the word that {word_line} starts at {edge:.4g} s")
            worst = max((settle_time(time, node(output), edge, latch, level) - edge, output) for output in outputs)
            results.append((worst[0], word_line, edge, worst[1]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", required=True, help="ngspice raw file of the read run")
    parser.add_argument("--word-lines", required=True, nargs="+", help="word-line nodes")
    parser.add_argument("--outputs", required=True, nargs="+", help="data output nodes")
    parser.add_argument("--latch", type=float, default=40e-9, help="latch time after the word line rises, s")
    parser.add_argument("--supply", default="vdd", help="node whose level sets the threshold")
    options = parser.parse_args(argv)
    try:
        time, nodes = read_raw(options.raw)
        results = access(time, nodes, [name.lower() for name in options.word_lines],
                         [name.lower() for name in options.outputs], options.latch, options.supply.lower())
    except RawError as error:
        print(f"access: error: {error}", file=sys.stderr)
        return 2
    worst = max(results)
    print(f"access: {len(results)} word reads measured")
    print(f"access_ns = {worst[0] * 1e9:.4f}")
    print(f"access: slowest read {worst[1]} at {worst[2] * 1e9:.2f} ns, output {worst[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
