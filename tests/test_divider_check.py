#!/usr/bin/env python3
# =============================================================================
# test_divider_check.py  Known-answer tests of divider_check.py
# =============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import divider_check  # noqa: E402
import divider_schedule  # noqa: E402

VDD = 0.7
STEP = 5e-12
EDGE = 10e-12
CHECK = os.path.join(BENCHES, "divider_check.py")


def square(time, rises, falls):
    """Trapezoid waveform with the given 50% rise and fall instants."""
    events = sorted([(when, 1) for when in rises] +
                    [(when, 0) for when in falls])
    values = []
    index = 0
    level = 0.0 if not events or events[0][1] == 1 else VDD
    for when in time:
        while index < len(events) and events[index][0] + 0.5 * EDGE <= when:
            level = VDD if events[index][1] else 0.0
            index += 1
        value = level
        if index < len(events) and abs(when - events[index][0]) < 0.5 * EDGE:
            target = VDD if events[index][1] else 0.0
            fraction = (when - events[index][0]) / EDGE + 0.5
            value = level + fraction * (target - level)
        values.append(value)
    return values


def clock_wave(time, period):
    rises = [(k + 0.5) * period for k in range(int(time[-1] / period) + 1)]
    return square(time, rises, [when + 0.5 * period for when in rises])


def make_run(period, schedule, scale_s, extra_period=None, glitch=None,
             runt=None, margins=(60e-12, 90e-12)):
    """Columns of a synthetic divider run. extra_period = (cycle, periods)
    stretches one divided cycle; glitch and runt place one pulse on out."""
    first = 20 * period
    ratios = [4 * m + scale_s * s for m, s in schedule]
    if extra_period:
        ratios[extra_period[0]] += extra_period[1]
    edges = [first]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * period)
    stop = edges[-1] + 5 * period
    time = [k * STEP for k in range(int(stop / STEP))]

    clock = clock_wave(time, period)
    div = square(time, edges, [edge + 2 * period for edge in edges])

    bits = {}
    for name, shift, use_m in (("v(m2)", 2, True), ("v(m1)", 1, True),
                               ("v(m0)", 0, True), ("v(s1)", 1, False),
                               ("v(s0)", 0, False)):
        rises, falls = [], []
        values = [((m if use_m else s * scale_s) >> shift) & 1
                  for m, s in schedule]
        if values[0]:
            rises.append(-1.0)
        for k in range(1, len(values)):
            if values[k] != values[k - 1]:
                (rises if values[k] else falls).append(edges[k - 1] + 150e-12)
        bits[name] = square(time, rises, falls)

    # one prescaler cycle from the preset state comes before the first edge
    out_rises, out_falls = [first - 4 * period], [first - 2 * period]
    for start, ratio in zip(edges, ratios):
        position = start
        for cycle in range(ratio // 4):
            length = 5 if cycle < ratio - 4 * (ratio // 4) else 4
            out_rises.append(position)
            out_falls.append(position + (length - 2) * period)
            position += length * period
    if glitch is not None:
        out_falls.append(glitch)
        out_rises.append(glitch + 0.4 * period)
    out = square(time, sorted(out_rises), sorted(out_falls))
    if runt is not None:
        for k, when in enumerate(time):
            if runt <= when < runt + 3 * STEP:
                out[k] = 0.62 * VDD if out[k] > 0.5 * VDD else 0.38 * VDD

    moves = [edges[1] + period, edges[3] + period]
    move = square(time, moves, [when + 2 * period for when in moves])
    window_opens = [moves[0] + margins[0], moves[1] + margins[1]]
    window_n = [VDD - value for value in square(
        time, window_opens, [when + 0.5 * period for when in window_opens])]

    columns = {"time": time, "v(clk)": clock, "v(prescaled)": out,
               "v(div)": div, "v(xselect.move)": move,
               "v(xselect.window_n)": window_n}
    columns.update(bits)
    return columns


def write_run(path, columns):
    names = ["time"] + [name for name in divider_check.SIGNALS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join("%.6e" % value for value in row) + "\n")


def run_check(folder):
    result = subprocess.run([sys.executable, CHECK], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


SCHEDULE_5G = divider_schedule.SCHEDULE
SCHEDULE_9G = divider_schedule.SCHEDULE[:6]


class DividerCheckTest(unittest.TestCase):

    def run_pair(self, five=None, nine=None):
        folder = tempfile.mkdtemp()
        write_run(os.path.join(folder, "divider_5g.dat"),
                  five or make_run(200e-12, SCHEDULE_5G, 1))
        write_run(os.path.join(folder, "divider_9g.dat"),
                  nine or make_run(111.111e-12, SCHEDULE_9G, 0))
        return folder, run_check(folder)

    def test_clean_runs_pass(self):
        _, (code, figures) = self.run_pair()
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 0)
        self.assertEqual(figures["count_errors_9g"], 0)
        self.assertEqual(figures["stimulus_errors_5g"], 0)
        self.assertEqual(figures["cycles_checked"], 18)
        self.assertEqual(figures["glitches"], 0)
        self.assertAlmostEqual(figures["min_pulse_tin"], 2.0, delta=0.05)

    def test_one_period_too_many_is_one_error(self):
        five = make_run(200e-12, SCHEDULE_5G, 1, extra_period=(4, 1))
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 1)
        self.assertEqual(figures["count_errors_9g"], 0)

    def test_one_period_too_few_is_one_error(self):
        nine = make_run(111.111e-12, SCHEDULE_9G, 0, extra_period=(2, -1))
        _, (code, figures) = self.run_pair(nine=nine)
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 0)
        self.assertEqual(figures["count_errors_9g"], 1)

    def test_halved_clock_is_caught(self):
        five = make_run(200e-12, SCHEDULE_5G, 1)
        five["v(clk)"] = clock_wave(five["time"], 100e-12)
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 12)

    def test_stalled_divider_counts_missing_cycles(self):
        five = make_run(200e-12, SCHEDULE_5G, 1)
        cut = len(five["time"]) // 2
        five["v(div)"] = five["v(div)"][:cut] + [0.0] * (len(five["time"]) - cut)
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertGreaterEqual(figures["count_errors_5g"], 5)

    def test_schedule_without_coverage_fails(self):
        five = make_run(200e-12, [(5, 0)] * 12, 1)
        _, (code, _) = self.run_pair(five=five)
        self.assertNotEqual(code, 0)

    def test_early_input_change_is_a_stimulus_error(self):
        five = make_run(200e-12, SCHEDULE_5G, 1)
        five["v(m0)"] = [VDD - value if 4.05e-9 < when < 4.2e-9 else value
                         for when, value in zip(five["time"], five["v(m0)"])]
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["stimulus_errors_5g"], 1)

    def test_input_settling_before_the_first_edge_is_accepted(self):
        five = make_run(200e-12, SCHEDULE_5G, 1)
        five["v(m2)"] = [min(value, VDD * when / 1e-9)
                         for when, value in zip(five["time"], five["v(m2)"])]
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["stimulus_errors_5g"], 0)

    def test_narrow_pulse_is_a_glitch(self):
        five = make_run(200e-12, SCHEDULE_5G, 1, glitch=20e-12 * 200 + 50e-12)
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertGreaterEqual(figures["glitches"], 1)
        self.assertLess(figures["min_pulse_tin"], 1.0)

    def test_runt_is_a_glitch(self):
        five = make_run(200e-12, SCHEDULE_5G, 1, runt=20 * 200e-12 + 300e-12)
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["glitches"], 1)

    def test_margin_is_the_least_in_either_order(self):
        for margins in ((60e-12, 90e-12), (90e-12, 60e-12)):
            five = make_run(200e-12, SCHEDULE_5G, 1, margins=margins)
            _, (code, figures) = self.run_pair(five=five)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["swallow_margin_ps"], 60.0,
                                   delta=1.0)

    def test_repeated_time_point_keeps_the_last_sample(self):
        # the first sample at the repeated time is all zeros, so keeping it
        # would cut a runt into the prescaler output, which is high there
        folder, _ = self.run_pair()
        path = os.path.join(folder, "divider_5g.dat")
        with open(path) as handle:
            lines = handle.readlines()
        row = next(k for k in range(500, len(lines))
                   if float(lines[k].split()[2]) > 0.99 * VDD)
        fields = lines[row].split()
        lines.insert(row, " ".join([fields[0]] + ["0"] * (len(fields) - 1)) + "\n")
        with open(path, "w") as handle:
            handle.writelines(lines)
        code, figures = run_check(folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 0)
        self.assertEqual(figures["glitches"], 0)

        columns = divider_check.read_columns(path)
        self.assertEqual(len(columns["time"]), len(lines) - 2)
        self.assertEqual(columns["v(prescaled)"][row - 1], float(fields[2]))

    def test_time_running_backwards_fails(self):
        folder, _ = self.run_pair()
        path = os.path.join(folder, "divider_9g.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[300], lines[301] = lines[301], lines[300]
        with open(path, "w") as handle:
            handle.writelines(lines)
        code, _ = run_check(folder)
        self.assertNotEqual(code, 0)

    def test_divided_edge_before_the_prescaler_runs_is_ignored(self):
        five = make_run(200e-12, SCHEDULE_5G, 1)
        five["v(div)"] = [VDD if 20e-12 < when < 200e-12 else value
                          for when, value in zip(five["time"], five["v(div)"])]
        _, (code, figures) = self.run_pair(five=five)
        self.assertEqual(code, 0)
        self.assertEqual(figures["count_errors_5g"], 0)
        self.assertEqual(figures["cycles_checked"], 18)

    def test_missing_file_fails(self):
        folder, _ = self.run_pair()
        os.remove(os.path.join(folder, "divider_9g.dat"))
        code, _ = run_check(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        folder, _ = self.run_pair()
        path = os.path.join(folder, "divider_5g.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[500] = "1.0e-9 garbage\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        code, _ = run_check(folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
