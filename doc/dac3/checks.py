#!/usr/bin/env python3
"""Each kind of figure of the DAC's benches against a second simulation or a second calculation, at tt.

Usage: checks.py RUN EXTRA SAMPLES [RST]. RUN is the output folder of signoff run (build/signoff/dac3_sky130), EXTRA
and SAMPLES those of the nominal and the Monte Carlo runs of doc/dac3/run_checks.sh. The table goes to RST, or to
standard output; the status is 1 when a check fails.
"""
import math
import sys
from pathlib import Path

from mudbrick.benches import BAND, spec_context
from mudbrick.kit import Kit
from mudbrick.sim import SimError, mean_between
from mudbrick.sim import read_run as read_figures
from mudbrick.sim import read_trace

ELEMENTS = 7

# Runs and traces are read as mudbrick sim reads them, so one error serves both
CheckError = SimError


def run_log(folder, bench, point):
    """The one run.log of a bench at a point (tt_temp_27, or tt_temp_27.0 from signoff sim --at) under a folder."""
    names = {point, point.replace("_sample", ".0_sample") if "_sample" in point else f"{point}.0"}
    found = [path for name in sorted(names) for path in Path(folder).glob(f"spec/{bench}/{name}/run.log")]
    if len(found) != 1:
        raise CheckError(f"{len(found)} runs of {bench} at {point} under {folder}")
    return found[0]


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"figures {', '.join(missing)} are missing")
    return [figures[name] for name in names]


# MISMATCH
def pooled_sigma_pct(sources, sinks):
    """Pooled sigma of the unit currents about their own polarity's mean, in %, with n - 2 degrees of freedom."""
    squares = 0.0
    for currents in (sources, sinks):
        mean = sum(currents) / len(currents)
        squares += sum((current / mean - 1) ** 2 for current in currents)
    return 100 * math.sqrt(squares / (len(sources) + len(sinks) - 2))


def unit_currents(figures):
    return (need(figures, *[f"ip{k}_ua" for k in range(ELEMENTS)]),
            need(figures, *[f"in{k}_ua" for k in range(ELEMENTS)]))


def largest_difference(first, second):
    """Largest relative difference between the unit currents of two runs."""
    pairs = zip(sum(unit_currents(first), []), sum(unit_currents(second), []))
    return max(abs(a / b - 1) for a, b in pairs)


# SETTLING
def settle_from_trace(rows, step, band):
    """Settling (ns) of both outputs after one step, from the falling edge to the last entry into the band.

    Written apart from the bench's measures: the last point outside the band, and the crossing after it by linear
    interpolation. A current still outside the band at the window's end settles in the whole window.
    """
    times = [1e9 * row[0] for row in rows]
    found = []
    for column, sign in ((1, 1), (2, -1)):
        values = [sign * row[column] for row in rows]
        before = mean_between(times, values, step["edge_ns"] - 30, step["edge_ns"] - 5)
        final = mean_between(times, values, step["next_ns"] - 30, step["next_ns"] - 5)
        limit = band * abs(final - before)
        window = [(time, abs(value - final) - limit) for time, value in zip(times, values)
                  if step["edge_ns"] <= time <= step["end_ns"]]
        if len(window) < 2:
            raise CheckError(f"the trace holds too few points after the edge at {step['edge_ns']} ns")
        if window[-1][1] > 0:
            found.append(step["end_ns"] - step["edge_ns"])
            continue
        last = max(index for index, (_, miss) in enumerate(window) if miss > 0)
        (t0, m0), (t1, m1) = window[last], window[last + 1]
        found.append(t0 + (t1 - t0) * m0 / (m0 - m1) - step["edge_ns"])
    return found


# TABLE
def ratio_row(name, figure, second, low, high):
    """Passes when figure / second lies in [low, high]."""
    if second == 0:
        raise CheckError(f"{name}: the second value is 0")
    ratio = figure / second
    return {"name": name, "figure": figure, "second": second, "test": f"{ratio:.4f} in [{low:g}, {high:g}]",
            "passed": low <= ratio <= high}


def difference_row(name, figure, second, tolerance):
    """Passes when the two differ by tolerance or less."""
    difference = figure - second
    return {"name": name, "figure": figure, "second": second, "test": f"{difference:+.3g} within {tolerance:g}",
            "passed": abs(difference) <= tolerance}


def checks(run, extra, samples, steps, band, point="tt_temp_27", sample="tt_temp_0.0_sample_1"):
    rows = []

    # A sample's sigma from its printed currents, and the cells of the bench against the whole dac3
    figures = read_figures(run_log(samples, "mismatch", sample))
    rows.append(ratio_row("mismatch: unit_sigma_pct of one sample against the sigma of its 14 printed currents",
                          *need(figures, "unit_sigma_pct"), pooled_sigma_pct(*unit_currents(figures)), 0.9999, 1.0001))
    core = read_figures(run_log(extra, "mismatch", point))
    whole = read_figures(run_log(extra, "mismatch_dac3", point))
    rows.append(difference_row("mismatch: largest difference (%) of the 14 nominal currents, dac3_core with dac3_bias "
                               "against dac3 through its latches", 100 * largest_difference(core, whole), 0.0, 0.01))

    # Large-signal figures against small-signal ones of dac3_checks
    small = read_figures(run_log(extra, "dac3_checks", point))
    swing = read_figures(run_log(run, "swing", point))
    supply = read_figures(run_log(run, "supply", point))
    ripple = read_figures(run_log(run, "ripple", point))
    for side in "pn":
        rows.append(ratio_row(f"swing: change_pct of element 0, {side} side, against its output conductance times 0.4 V",
                              *need(swing, f"{side}0_change_pct"), *need(small, f"{side}0_change_ac_pct"), 0.75, 1.33))
    for side in ("p", "n", "diff"):
        rows.append(ratio_row(f"supply: {side}_pct_per_v against the small-signal supply gain at 1 Hz",
                              *need(supply, f"{side}_pct_per_v"), *need(small, f"{side}_dc_pct_per_v"), 0.8, 1.25))
    for side in ("p", "n", "diff"):
        rows.append(ratio_row(f"ripple: {side}_pct_per_v, clk running, against the small-signal gain at 1 MHz, clk "
                              "stopped", *need(ripple, f"{side}_pct_per_v"), *need(small, f"{side}_ac_pct_per_v"),
                              0.8, 1.25))

    # Settling of every element recomputed from the trace
    log = run_log(run, "settling", point)
    settling = read_figures(log)
    trace = read_trace(log.parent / "settling.txt")
    for step in steps:
        element = step["element"]
        recomputed = settle_from_trace(trace, step, band)
        for side, value in zip("pn", recomputed):
            rows.append(difference_row(f"settling: {side}{element}_ns against the trace", *need(settling, f"{side}{element}_ns"),
                                       value, 0.5))

    # Static figures against the bias bench and the supply bench
    static = read_figures(run_log(run, "static", point))
    bias = read_figures(run_log(run, "bias", point))
    rows.append(ratio_row("static: idd_ua against the generator and seven source units of the bias bench (dac_ua)",
                          *need(static, "idd_ua"), *need(bias, "dac_ua"), 0.97, 1.03))
    rows.append(ratio_row("static: ifs_ua against the full-scale current of the supply bench (ip_ua)",
                          *need(static, "ifs_ua"), *need(supply, "ip_ua"), 0.995, 1.005))
    return rows


def rst(rows, source):
    lines = [f".. Written by doc/dac3/checks.py from {source}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Check", "     - Figure", "     - Second value", "     - Test", "     - Result"]
    for row in rows:
        lines += [f"   * - {row['name']}", f"     - {row['figure']:.6g}", f"     - {row['second']:.6g}",
                  f"     - {row['test']}", f"     - {'passed' if row['passed'] else 'failed'}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    values = spec_context(Kit.load("sky130"), ELEMENTS)
    try:
        rows = checks(argv[1], argv[2], argv[3], values["steps"], BAND)
    except CheckError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    text = rst(rows, f"{argv[1]}, {argv[2]} and {argv[3]}")
    if len(argv) == 5:
        Path(argv[4]).write_text(text)
    else:
        sys.stdout.write(text)
    failed = [row["name"] for row in rows if not row["passed"]]
    for name in failed:
        print(f"checks: failed: {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
