#!/usr/bin/env python3
# =============================================================================
# divider_schedule.py  Writes the m and s stimulus sources of divider.sp
# =============================================================================
"""Prints the PWL sources for m2..m0 and s1 s0 of benches/divider.sp.

Every breakpoint is an expression in the deck's parameters, so the same
sources serve both runs: tin is the input period, first is the time of the
first divided edge, hold is how long after a divided edge the inputs change,
and sw scales S (sw = 0 turns every cycle into N = 4M).
"""

import sys

# (M, S) per divided cycle, in order. Covers N = 12 to 16, 19, 20, 22, 23,
# the back-to-back run 15, 16, 12, 23, 19, and 0 to 3 swallows in a row.
SCHEDULE = [
    (5, 0), (3, 3), (4, 0), (3, 0), (5, 3), (4, 3),
    (3, 1), (3, 2), (5, 2), (5, 0), (3, 0), (5, 3),
]

EDGE = "20p"


def bit(value, index):
    return (value >> index) & 1


def level(on, scaled):
    if not on:
        return "0"
    return "{sw*vdd}" if scaled else "{vdd}"


def source(name, node, values, scaled):
    """One PWL source holding values[k] from just after edge k to edge k+1."""
    points = [("0", level(values[0], scaled))]
    for k in range(1, len(values)):
        # values[k] follows the edge that loaded values[k - 1]
        m_sum = sum(m for m, _ in SCHEDULE[:k - 1])
        s_sum = sum(s for _, s in SCHEDULE[:k - 1])
        if values[k] == values[k - 1]:
            continue
        at = "first+hold+(%d+sw*%d)*tin" % (4 * m_sum, s_sum)
        points.append(("{%s}" % at, level(values[k - 1], scaled)))
        points.append(("{%s+%s}" % (at, EDGE), level(values[k], scaled)))
    lines = ["%s %s 0 pwl(" % (name, node)]
    lines += ["+ %s %s" % point for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def main():
    if any(s > m or not 3 <= m <= 5 or not 0 <= s <= 3 for m, s in SCHEDULE):
        sys.exit("schedule holds an (M, S) pair outside the divider's range")
    # The first divided edge loads the values that stand from t = 0.
    values_m = [m for m, _ in SCHEDULE]
    values_s = [s for _, s in SCHEDULE]
    for index in (2, 1, 0):
        print(source("Vm%d" % index, "m%d_src" % index,
                     [bit(m, index) for m in values_m], False))
    for index in (1, 0):
        print(source("Vs%d" % index, "s%d_src" % index,
                     [bit(s, index) for s in values_s], True))
    print("* cycles %d, 4*sum(M) %d, sum(S) %d" % (
        len(SCHEDULE), 4 * sum(m for m, _ in SCHEDULE),
        sum(s for _, s in SCHEDULE)))


if __name__ == "__main__":
    main()
