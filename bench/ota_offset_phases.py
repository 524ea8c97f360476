#!/usr/bin/env python3
# Phase sources for bench/ota_offset.sp

import sys

GAP = 2.0
EDGE = 0.3
PERIOD = 100
TRACK_END = 1000
ACCUMULATIONS = 8
HIGH = "{vdd}"
LOW_SHIFT = "{-vdd}"


def pair(lines, name, sources, sources_b, note):
    """Write a line and its complement, each a chain of sources through 100 ohm."""
    lines.append(f"* {note}")
    for suffix, chain in (("", sources), ("_b", sources_b)):
        line = name + suffix
        previous = "0"
        for index, source in enumerate(chain):
            node = f"{line}_s{index}"
            lines.append(f"v{line}{index} {node} {previous} {source}")
            previous = node
        lines.append(f"r{line} {previous} {line} 100")


def high_until(stop, start=0):
    """A line high from start to stop, and its complement."""
    if start > 0:
        rise = f"{start}n 0 {start + EDGE}n {HIGH}"
        fall = f"{start}n {HIGH} {start + EDGE}n 0"
        return (f"pwl(0 0 {rise} {stop}n {HIGH} {stop + EDGE}n 0)",
                f"pwl(0 {HIGH} {fall} {stop}n 0 {stop + EDGE}n {HIGH})")
    return (f"pwl(0 {HIGH} {stop}n {HIGH} {stop + EDGE}n 0)",
            f"pwl(0 0 {stop}n 0 {stop + EDGE}n {HIGH})")


def pulses(start, width, count=None):
    """A pulse train of one period, endless without a count, and its complement."""
    tail = f"{PERIOD}n" if count is None else f"{PERIOD}n {count}"
    return (f"pulse(0 {HIGH} {start}n {EDGE}n {EDGE}n {width}n {tail})",
            f"pulse({HIGH} 0 {start}n {EDGE}n {EDGE}n {width}n {tail})")


def main():
    lines = []
    boost_start = 40
    az_open = TRACK_END - PERIOD / 2 + 0.5
    rst_open = az_open + GAP
    division_width = PERIOD / 2 - 3 * GAP - EDGE
    accumulation_width = PERIOD / 2 - 5 - GAP - EDGE
    phase_width = PERIOD / 2 - GAP - EDGE

    # track: auto-zero, summing nodes and C2's empty state from the start
    az, az_b = high_until(az_open)
    pair(lines, "az", [az], [az_b], "az: auto-zero, opens at the clock's fall in the last track cycle")
    rst, rst_b = high_until(rst_open)
    pair(lines, "rst", [rst], [rst_b], "rst: summing nodes at vsum, opens a gap after az")

    # track: boosted switches once their caps have charged
    trk, trk_b = high_until(TRACK_END + GAP, boost_start)
    pair(lines, "trk", [trk], [trk_b], "trk: inputs and references, opens a gap after the edge")

    # conversion: flip, empty divisions
    hold_at = TRACK_END + 2 * GAP
    pair(lines, "hold", [f"pwl(0 0 {hold_at}n 0 {hold_at + EDGE}n {HIGH})"],
         [f"pwl(0 {HIGH} {hold_at}n {HIGH} {hold_at + EDGE}n 0)"],
         "hold: closes two gaps after the edge")
    c2r, c2r_b = pulses(TRACK_END + GAP, GAP - EDGE, 9)
    pair(lines, "c2r", [c2r], [c2r_b], "c2r: C2's bottom to vcm, from the edge + g to + 2g")
    top, top_b = pulses(TRACK_END + 3 * GAP, division_width, 9)
    pair(lines, "top", [top], [top_b], "top: C2's top to vcm, from the edge + 3g to the clock's fall")
    pair(lines, "tc1", [trk, top], [trk_b, top_b, f"dc {LOW_SHIFT}"], "tc1 = trk or top")
    pair(lines, "sh", ["dc 0"], [f"dc {HIGH}"], "sh: held open, so that C1 keeps its charge")

    # accumulations: all straight, C2 empty in track
    acc, acc_b = pulses(TRACK_END + 55, accumulation_width, ACCUMULATIONS)
    pair(lines, "as", [rst, acc], [rst_b, acc_b, f"dc {LOW_SHIFT}"],
         "as: C2 empty in track, then eight straight accumulations from the fall + 5 ns")
    pair(lines, "ax", ["dc 0"], [f"dc {HIGH}"], "ax: crossed accumulation, never")

    # CMFB: both phases run throughout
    c1, c1_b = pulses(GAP, phase_width)
    pair(lines, "c1", [c1], [c1_b], "c1: CMFB phase 1, clock high less a gap")
    c2, c2_b = pulses(PERIOD / 2 + GAP, phase_width)
    pair(lines, "c2", [c2], [c2_b], "c2: CMFB phase 2, clock low less a gap")

    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
