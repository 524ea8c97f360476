#!/usr/bin/env python3
# Phase sources for bench/ota_offset.sp

import sys

GAP = 2.0
SKEW = 1.0
EDGE = 0.3
BOOST_START = 40
PERIOD = 100
TRACK_END = 600
SECOND_TRACK = 500
CYCLES = 9
ACCUMULATIONS = 8
HIGH = "{vdd}"


def line(lines, name, spans, note):
    """Write a line high over each (start, stop) span, and its complement, each through 100 ohm."""
    lines.append(f"* {note}")
    for suffix, (low, high) in (("", ("0", HIGH)), ("_b", (HIGH, "0"))):
        points = [f"0 {high if spans[0][0] <= 0 else low}"]
        for start, stop in spans:
            if start > 0:
                points += [f"{start:g}n {low}", f"{start + EDGE:g}n {high}"]
            points += [f"{stop:g}n {high}", f"{stop + EDGE:g}n {low}"]
        lines.append(f"v{name}{suffix} {name}{suffix}_s 0 pwl({' '.join(points)})")
        lines.append(f"r{name}{suffix} {name}{suffix}_s {name}{suffix} 100")


def main():
    lines = []
    half = PERIOD / 2
    conversion_length = CYCLES * PERIOD
    starts = [TRACK_END, TRACK_END + conversion_length + SECOND_TRACK]

    # Start the first track at 40 ns, as clkgen starts it after a wake: rst and as are low in
    # power-down, so the booster on as charges its Cb before it first closes. With as closed from
    # time zero, C2's bottoms were left off vcm in conversion A's track.
    track_starts = [BOOST_START, TRACK_END + conversion_length]

    # track: auto-zero, reset, then inputs and references, a gap apart; each ends in that order
    az = [(t, s) for t, s in zip(track_starts, starts)]
    rst = [(t + GAP, s + GAP) for t, s in zip(track_starts, starts)]
    trk = [(t + GAP, s + 2 * GAP) for t, s in zip(track_starts, starts)]
    line(lines, "az", az, "az: auto-zero, opens at the edge that ends track")
    line(lines, "rst", rst, "rst: summing nodes at vsum, opens a gap after az")
    line(lines, "trk", trk, "trk: inputs and references, opens a gap after rst")

    # conversions: flip, then a division in every clock-high and an accumulation in every clock-low
    line(lines, "hold", [(s + 3 * GAP, s + conversion_length) for s in starts],
         "hold: closes three gaps after the edge, opens as the conversion ends")
    rises = [s + k * PERIOD for s in starts for k in range(CYCLES)]
    line(lines, "c2r", [(r + GAP + SKEW, r + 2 * GAP + SKEW - EDGE) for r in rises],
         "c2r: C2 reset, from the edge + g to + 2g, skewed as clkgen skews it so that as opens first")
    line(lines, "top", [(r + 3 * GAP, r + half - EDGE) for r in rises],
         "top: C2's top to vsum, from the edge + 3g to the clock's fall")
    line(lines, "sh", [(r + 4 * GAP, r + half + GAP) for r in rises],
         "sh: C1 and C2 bottoms joined, from the edge + 4g to the fall + g")
    line(lines, "tc1", sorted(trk + [(r + 3 * GAP, r + half - EDGE) for r in rises]),
         "tc1 = trk or top")

    # accumulations: crossed and straight by turns, A starting crossed and B straight, so that the
    # residue stays within 0.5 V as in a conversion and the steps' part cancels between A and B;
    # C2 on the summing node (as) in track
    accumulate = [[(s + k * PERIOD + half + 5, s + (k + 1) * PERIOD - GAP - EDGE)
                   for k in range(ACCUMULATIONS)] for s in starts]
    straight = [span for n, steps in enumerate(accumulate) for k, span in enumerate(steps)
                if (k + n) % 2 == 1]
    crossed = [span for n, steps in enumerate(accumulate) for k, span in enumerate(steps)
               if (k + n) % 2 == 0]
    line(lines, "as", sorted(rst + straight),
         "as: C2 on the summing node in track, then the straight accumulations")
    line(lines, "ax", crossed, "ax: the crossed accumulations, A's 1, 3, 5, 7 and B's 2, 4, 6, 8")

    # CMFB: both phases run throughout
    end = starts[1] + conversion_length + PERIOD
    cycles = range(int(end // PERIOD))
    line(lines, "c1", [(k * PERIOD + 2 * GAP, (k + 1) * PERIOD - half + GAP - EDGE) for k in cycles],
         "c1: CMFB phase 1, the clock's high phase less a gap, a gap late")
    line(lines, "c2", [(k * PERIOD + half + 2 * GAP, (k + 1) * PERIOD + GAP - EDGE) for k in cycles],
         "c2: CMFB phase 2, the clock's low phase less a gap, a gap late")

    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
