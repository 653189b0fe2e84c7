#!/usr/bin/env python3
# Generates the source mismatch tables in doc/sizing/README.md by running the
# ngspice Monte Carlo decks for every size, corner and drain voltage listed there.
# Usage: PDK_ROOT=... python3 run_probe.py [RUNDIR] [--jobs 4] [--seeds 10]
#        python3 run_probe.py --deck nmos 6 6 > source_mc.spice

import argparse
import concurrent.futures
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

SIZES = (4, 5, 6, 7, 8, 9)
UNEVEN = ((8, 6), (6, 8))  # series x parallel; the layout needs an even number of chains for mirrored halves
LIMIT_PERCENT = 0.35
AVDD = 1.8
IUNIT = "2u"
COPIES = 20
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICE = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
LABEL = {"nmos": "nMOS", "pmos": "pMOS"}
ROLE = {"nmos": "current sink", "pmos": "current source"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def render_deck(polarity, series, corner, temp, vds, seed, pdk_root, copies=COPIES, parallel=None):
    device = DEVICE[polarity]
    parallel = parallel or series
    lines = [
        f"{LABEL[polarity]} {ROLE[polarity]} composite, {series} x {parallel} units of W=4 L=2",
        "* Runs as written once PDK_ROOT is set, from a folder whose .spiceinit sets "
        "ngbehavior=hsa, ng_nomodcheck and num_threads=1",
        "* Other sizes and the pMOS deck: run_probe.py --deck POLARITY SERIES PARALLEL",
        f".lib {pdk_root}/{LIBRARY} {corner}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param avdd={AVDD} iunit={IUNIT} vds={vds}",
        "",
        f"* COMPOSITE, {parallel} CHAINS OF {series} UNITS",
        ".subckt source d g s b",
    ]
    for chain in range(1, parallel + 1):
        if chain > 1:
            lines.append("")
        nodes = ["d"] + [f"c{chain}n{unit}" for unit in range(1, series)] + ["s"]
        for unit in range(1, series + 1):
            lines.append(f"XMc{chain}u{unit} {nodes[unit - 1]} g {nodes[unit]} b {device} W=4 L=2 nf=1")
    lines += [".ends source", "", "* SUPPLIES", "Vavdd avdd 0 {avdd}"]

    if polarity == "nmos":
        rail = "0"
        lines += ["Vdrain drain 0 {vds}", "", "* BIAS REPLICA", "Iref avdd g {iunit}", "Xreplica g g 0 0 source"]
    else:
        rail = "avdd"
        lines += ["Vdrain drain 0 {avdd-vds}", "", "* BIAS REPLICA", "Iref g 0 {iunit}", "Xreplica g g avdd avdd source"]

    lines += ["", "* COPIES"]
    for copy in range(1, copies + 1):
        lines.append(f"Xcopy{copy} d{copy} g {rail} {rail} source")
        if polarity == "nmos":
            lines.append(f"Vsense{copy} drain d{copy} 0")
        else:
            lines.append(f"Vsense{copy} d{copy} drain 0")

    sensed = " ".join(f"i(Vsense{copy})" for copy in range(1, copies + 1))
    lines += ["", ".control", "op", "set numdgt=12", "print v(g)", f"print {sensed}", ".endc", ".end", ""]
    return "\n".join(lines)


def case_name(case):
    return "{polarity}_s{series}_p{parallel}_{corner}_t{temp}_vds{vds}".format(**case)


def case(polarity, series, parallel=None, corner="ss_mm", temp=0, vds=0.5):
    return dict(polarity=polarity, series=series, parallel=parallel or series, corner=corner, temp=temp, vds=vds)


def run_one(rundir, case, seed, pdk_root, tag=""):
    folder = os.path.join(rundir, case_name(case) + tag)
    os.makedirs(folder, exist_ok=True)

    # Replace .spiceinit atomically because runs of one case share the folder, and an ngspice
    # that reads a half-written file silently drops the hsa mode and draws different values.
    scratch = os.path.join(folder, f".spiceinit.seed{seed}")
    with open(scratch, "w") as handle:
        handle.write(SPICEINIT)
    os.replace(scratch, os.path.join(folder, ".spiceinit"))

    deck = os.path.join(folder, f"seed{seed}.spice")
    with open(deck, "w") as handle:
        handle.write(render_deck(case["polarity"], case["series"], case["corner"],
                                 case["temp"], case["vds"], seed, pdk_root, parallel=case["parallel"]))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    elapsed = time.monotonic() - start
    with open(os.path.join(folder, f"seed{seed}.log"), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    try:
        gate, currents = read_run(result.stdout, result.stderr, result.returncode)
    except RuntimeError as error:
        raise RuntimeError(f"{deck}: {error}") from None
    return {"seed": seed, "gate": gate, "currents": currents, "seconds": elapsed}


def read_run(stdout, stderr, returncode, copies=COPIES):
    """The gate voltage and the copy currents of one run's output. Anything doubtful raises RuntimeError."""
    problems = run_problems(stdout, stderr, returncode)
    values = {}
    for match in re.finditer(rf"^\s*(v\(g\)|i\(vsense\d+\))\s*=\s*(\S+)\s*$", stdout, re.IGNORECASE | re.MULTILINE):
        if not re.fullmatch(NUMBER, match.group(2)):
            problems.append(f"unreadable value {match.group(0).strip()}")
            continue
        values[match.group(1).lower()] = float(match.group(2))
    gate = values.get("v(g)")
    currents = [values.get(f"i(vsense{copy})") for copy in range(1, copies + 1)]
    if gate is None or not math.isfinite(gate):
        problems.append("missing v(g)")
    if any(current is None or not math.isfinite(current) or current <= 0 for current in currents):
        problems.append("missing or non-positive copy current")
    if problems:
        raise RuntimeError("; ".join(problems[:5]))
    return gate, currents


def summarize(case, runs):
    per_run = []
    normalised = []
    for run in runs:
        mean = statistics.fmean(run["currents"])
        per_run.append(statistics.stdev(run["currents"]) / mean)
        normalised += [current / mean for current in run["currents"]]
    return dict(case,
                units=case["series"] * case["parallel"],
                runs=len(runs),
                draws=len(normalised),
                sigma_rms=100 * math.sqrt(statistics.fmean([sigma ** 2 for sigma in per_run])),
                sigma_pooled=100 * statistics.stdev(normalised),
                gate=statistics.fmean([run["gate"] for run in runs]),
                mean_current=1e6 * statistics.fmean([statistics.fmean(run["currents"]) for run in runs]),
                seconds_max=max(run["seconds"] for run in runs))


def run_cases(rundir, cases, seeds, pdk_root, jobs):
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, case in enumerate(cases):
            for seed in range(1, seeds + 1):
                futures[pool.submit(run_one, rundir, case, seed, pdk_root)] = index
        runs = {index: [] for index in range(len(cases))}
        for future in concurrent.futures.as_completed(futures):
            runs[futures[future]].append(future.result())
    summaries = []
    for index, case in enumerate(cases):
        runs[index].sort(key=lambda run: run["seed"])
        check_draws(case, runs[index])
        summaries.append(summarize(case, runs[index]))
    return summaries, runs


def check_draws(case, runs):
    for run in runs:
        if len(set(run["currents"])) != len(run["currents"]):
            raise RuntimeError(f"{case_name(case)} seed {run['seed']}: copies share a draw")
    if len({tuple(run["currents"]) for run in runs}) != len(runs):
        raise RuntimeError(f"{case_name(case)}: two seeds gave the same draws")


def check_repeat(rundir, case, pdk_root, first):
    again = run_one(rundir, case, first["seed"], pdk_root, tag="_repeat")
    if again["currents"] != first["currents"] or again["gate"] != first["gate"]:
        raise RuntimeError(f"{case_name(case)} seed {first['seed']} does not repeat")


def upper(row):
    """The RMS spread plus one standard error, from the degrees of freedom left after each run's own mean."""
    freedom = row["draws"] - row["runs"]
    return row["sigma_rms"] * (1 + 1 / math.sqrt(2 * freedom))


def choose(rows, limit=LIMIT_PERCENT):
    """The row with the fewest units that meets the limit by one standard error, with an even number of chains."""
    passing = [row for row in rows if upper(row) <= limit and row["parallel"] % 2 == 0]
    if not passing:
        return None
    return min(passing, key=lambda row: (row["units"], row["sigma_rms"]))


# HAND ESTIMATE
# Per-unit threshold mismatch from the kit's model card: sw_mm_vth0 / sqrt(l w), and for the nMOS the card
# scales its whole offset by the geometry factor in the delvto line of sky130_fd_pr__nfet_01v8.
def sigma_vt(polarity, pdk_root, width=4.0, length=2.0):
    card = open(os.path.join(pdk_root, "sky130A/libs.tech/combined/continuous/models_global.spice")).read()
    name = {"nmos": "nfet", "pmos": "pfet"}[polarity]
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}_01v8\s*=\s*({NUMBER})", card)
    if not match:
        raise RuntimeError(f"no sw_mm_vth0 for the {name} in the model card")
    sigma = float(match.group(1)) / math.sqrt(width * length)
    if polarity == "nmos":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def render_gm_deck(polarity, series, parallel, pdk_root):
    """The composite as a diode at 2 uA and at 2.02 uA without mismatch; the gate step gives gm/Id."""
    deck = render_deck(polarity, series, "ss", 0, 0.5, 1, pdk_root, copies=0, parallel=parallel)
    source = "iref"
    control = [f"dc {source} 2e-6 2.02e-6 0.02e-6", "let step = abs(v(g)[1] - v(g)[0])", "set numdgt=12", "print step"]
    return deck.replace(".control\nop\nset numdgt=12\nprint v(g)\nprint \n", ".control\n" + "\n".join(control) + "\n")


def read_step(stdout, stderr, returncode):
    problems = run_problems(stdout, stderr, returncode)
    match = re.search(rf"^\s*step\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    if not match or not re.fullmatch(NUMBER, match.group(1)) or float(match.group(1)) <= 0:
        problems.append("missing or unreadable gate step")
    if problems:
        raise RuntimeError("; ".join(problems[:5]))
    return float(match.group(1))


def hand_estimate(rundir, row, pdk_root):
    folder = os.path.join(rundir, "gm_" + case_name(row))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "gm.spice"), "w") as handle:
        handle.write(render_gm_deck(row["polarity"], row["series"], row["parallel"], pdk_root))
    result = subprocess.run(["ngspice", "-b", "gm.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "gm.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    gm_over_id = math.log(1.01) / read_step(result.stdout, result.stderr, result.returncode)
    vt = sigma_vt(row["polarity"], pdk_root)
    return {"gm_over_id": gm_over_id, "sigma_vt_mv": 1000 * vt,
            "sigma_hand": 100 * gm_over_id * vt / math.sqrt(row["units"])}


def table(rows, title):
    out = [f"{title}", "",
           "| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | gate (V) | mean current (uA) |",
           "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        out.append(f"| {row['series']} x {row['parallel']} | {row['units']} | {row['sigma_rms']:.3f} | "
                   f"{row['sigma_pooled']:.3f} | {row['draws']} | {row['gate']:.4f} | {row['mean_current']:.3f} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", nargs="?", default=os.path.join(tempfile.gettempdir(), "mcprobe"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--deck", nargs="+", metavar="POLARITY SERIES [PARALLEL]")
    args = parser.parse_args()

    if args.deck:
        polarity, series = args.deck[0], int(args.deck[1])
        parallel = int(args.deck[2]) if len(args.deck) > 2 else series
        sys.stdout.write(render_deck(polarity, series, "ss_mm", 0, 0.5, 1, "$PDK_ROOT", parallel=parallel))
        return

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    rundir = os.path.abspath(args.rundir)
    os.makedirs(rundir, exist_ok=True)

    # MAIN SWEEP AND CORNER COMPARISON
    cases = [case(polarity, series) for polarity in DEVICE for series in SIZES]
    cases += [case(polarity, series, parallel) for polarity in DEVICE for series, parallel in UNEVEN]
    cases += [case(polarity, 6, corner="tt_mm", temp=27) for polarity in DEVICE]
    summaries, runs = run_cases(rundir, cases, args.seeds, pdk_root, args.jobs)

    # SEED REPEATABILITY
    for polarity in DEVICE:
        index = cases.index(case(polarity, SIZES[0]))
        check_repeat(rundir, cases[index], pdk_root, runs[index][0])

    # CHOSEN SIZE, DRAIN VOLTAGE CHECK AND HAND ESTIMATE
    chosen = {}
    for polarity in DEVICE:
        rows = [row for row in summaries if row["polarity"] == polarity and row["corner"] == "ss_mm"]
        chosen[polarity] = choose(rows)
        if chosen[polarity] is None:
            raise RuntimeError(f"no probed {polarity} size meets {LIMIT_PERCENT} % by one standard error")
    vds_cases = [case(polarity, chosen[polarity]["series"], chosen[polarity]["parallel"], vds=0.3) for polarity in DEVICE]
    summaries += run_cases(rundir, vds_cases, args.seeds, pdk_root, args.jobs)[0]
    hand = {polarity: hand_estimate(rundir, chosen[polarity], pdk_root) for polarity in DEVICE}

    with open(os.path.join(rundir, "summary.json"), "w") as handle:
        json.dump({"chosen": {key: case_name(row) for key, row in chosen.items()}, "rows": summaries, "hand": hand},
                  handle, indent=1)

    report = []
    for polarity in DEVICE:
        rows = [row for row in summaries if row["polarity"] == polarity]
        main_rows = [row for row in rows if row["corner"] == "ss_mm" and row["vds"] == 0.5]
        other_rows = [row for row in rows if row not in main_rows]
        report.append(table(main_rows, f"{LABEL[polarity]}, ss_mm, 0 C, |VDS| = 0.5 V"))
        report.append("")
        for row in other_rows:
            report.append(f"{LABEL[polarity]} {row['series']} x {row['parallel']} {row['corner']} {row['temp']} C "
                          f"|VDS| = {row['vds']} V: sigma RMS {row['sigma_rms']:.3f} %, pooled "
                          f"{row['sigma_pooled']:.3f} %, gate {row['gate']:.4f} V, "
                          f"mean {row['mean_current']:.3f} uA, {row['draws']} draws")
        square = [row for row in main_rows if row["series"] == row["parallel"]]
        scale = (sum(row["sigma_rms"] / row["series"] for row in square) / sum(row["series"] ** -2 for row in square))
        report.append(f"{LABEL[polarity]} fit sigma = k / s over the square ss_mm rows: k = {scale:.3f} %, "
                      + ", ".join(f"{series} x {series} {scale / series:.3f} %" for series in SIZES))
        best, estimate = chosen[polarity], hand[polarity]
        report.append(f"{LABEL[polarity]} smallest size within {LIMIT_PERCENT} % by one standard error, with an even "
                      f"chain count: {best['series']} x {best['parallel']} ({best['units']} units, {best['sigma_rms']:.3f} %, "
                      f"{upper(best):.3f} % with one standard error)")
        report.append(f"{LABEL[polarity]} hand estimate for {best['series']} x {best['parallel']}: gm/Id "
                      f"{estimate['gm_over_id']:.2f} /V, sigma VT of a unit {estimate['sigma_vt_mv']:.3f} mV, "
                      f"sigma {estimate['sigma_hand']:.3f} %, Monte Carlo over hand {best['sigma_rms'] / estimate['sigma_hand']:.2f}")
        report.append("")
    slowest = max(summaries, key=lambda row: row["seconds_max"])
    report.append(f"slowest ngspice run: {case_name(slowest)}, {slowest['seconds_max']:.1f} s")
    text = "\n".join(report)
    with open(os.path.join(rundir, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
