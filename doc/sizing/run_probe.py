#!/usr/bin/env python3
# Generates the source mismatch and saturation tables in doc/sizing/README.md by running the
# ngspice decks for every size, corner and drain voltage listed there.
# Usage: PDK_ROOT=... python3 run_probe.py [RUNDIR] [--jobs 3] [--seeds 10] [--set squares|chains]
#        python3 run_probe.py --deck nmos 6 6 > source_mc.spice

import argparse
import concurrent.futures
import importlib.util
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

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

SIZES = (4, 5, 6, 7, 8, 9)
UNEVEN = ((8, 6), (6, 8))  # series x parallel; the layout needs an even number of chains for mirrored halves
CHAINS = ((10, 2), (12, 2), (8, 4), (16, 2), (8, 6))
SWEEP = (0.3, 0.5, 0.6)  # drain voltage magnitudes beside the bench's own, V
SATURATION_POINTS = (("ff", 0), ("ss", 0))  # the first is the highest-current point and decides the choice
BENCH_RUNS = ROOT / "doc" / "bias" / "runs" / "bias_extracted.txt"
LIMIT_PERCENT = 0.35
AVDD = 1.8
IUNIT = "2u"
COPIES = 20
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICE = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
LABEL = {"nmos": "nMOS", "pmos": "pMOS"}
ROLE = {"nmos": "current sink", "pmos": "current source"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def hand_line(polarity, best, estimate):
    """The report's line comparing the chosen size's Monte Carlo spread with its hand estimate."""
    return (f"{LABEL[polarity]} hand estimate for {best['series']} x {best['parallel']}: gm/Id "
            f"{estimate['gm_over_id']:.2f} /V, sigma VT of a unit {estimate['sigma_vt_mv']:.3f} mV, "
            f"sigma {estimate['sigma_hand']:.3f} %, Monte Carlo over hand {best['sigma_rms'] / estimate['sigma_hand']:.2f}")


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


def choose(rows, limit=LIMIT_PERCENT, margins=None):
    """The row with the fewest units that meets the limit by one standard error, with an even number of chains.

    With margins ({(series, parallel): VDS - Vdsat in mV}), a row must also be saturated, and a row with no
    margin fails rather than being passed over.
    """
    if margins is not None:
        missing = [f"{row['series']} x {row['parallel']}" for row in rows if (row["series"], row["parallel"]) not in margins]
        if missing:
            raise RuntimeError(f"no saturation margin for {', '.join(missing)}")
    passing = [row for row in rows if upper(row) <= limit and row["parallel"] % 2 == 0
               and (margins is None or margins[(row["series"], row["parallel"])] > 0)]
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


# SATURATION AT THE DRAIN VOLTAGE OF THE BIAS STUDY
def render_saturation_deck(polarity, series, parallel, corner, temp, drains, pdk_root, iunit=IUNIT):
    """Copies of one composite without mismatch, each with its drain at its own voltage magnitude from the rail."""
    deck = render_deck(polarity, series, corner, temp, drains[0], 1, pdk_root, copies=0, parallel=parallel)
    deck = deck[:deck.index("\n* COPIES")].replace(f"iunit={IUNIT}", f"iunit={iunit}")
    lines = [line for line in deck.splitlines() if not line.startswith("Vdrain ")]
    device, rail = DEVICE[polarity], "0" if polarity == "nmos" else "avdd"

    lines += ["", "* COPIES, ONE PER DRAIN VOLTAGE"]
    for copy, vds in enumerate(drains, start=1):
        level = f"{vds}" if polarity == "nmos" else f"{{avdd-{vds}}}"
        lines += [f"Vdrain{copy} d{copy} 0 {level}", f"Xcopy{copy} d{copy} g {rail} {rail} source"]

    lines += ["", ".control", "op", "set numdgt=12"]
    for copy in range(1, len(drains) + 1):
        unit = f"@m.xcopy{copy}.xmc1u1.m{device}"
        lines += [f"let current{copy} = abs(i(vdrain{copy}))", f"let vds{copy} = abs({unit}[vds])",
                  f"let vdsat{copy} = abs({unit}[vdsat])", f"print current{copy} vds{copy} vdsat{copy}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_saturation(stdout, stderr, returncode, copies):
    """Current, and VDS and Vdsat of the drain-side unit, of every copy. Anything doubtful raises RuntimeError."""
    problems = run_problems(stdout, stderr, returncode)
    values = {}
    for match in re.finditer(r"^\s*(current\d+|vds\d+|vdsat\d+)\s*=\s*(\S+)\s*$", stdout, re.MULTILINE):
        if not re.fullmatch(NUMBER, match.group(2)):
            problems.append(f"unreadable value {match.group(0).strip()}")
            continue
        values[match.group(1)] = float(match.group(2))
    result = []
    for copy in range(1, copies + 1):
        found = {name: values.get(f"{name}{copy}") for name in ("current", "vds", "vdsat")}
        if any(value is None or not math.isfinite(value) or value <= 0 for value in found.values()):
            problems.append(f"missing or non-positive value of copy {copy}")
        result.append(found)
    if problems:
        raise RuntimeError("; ".join(problems[:5]))
    return result


def saturation(rundir, polarity, series, parallel, corner, temp, vds, pdk_root, iunit=IUNIT):
    """VDS - Vdsat of the drain-side unit at vds, and the current there against the sweep voltages."""
    drains = (vds,) + SWEEP
    folder = os.path.join(rundir, f"sat_{polarity}_s{series}_p{parallel}_{corner}_t{temp}_i{iunit}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "sat.spice"), "w") as handle:
        handle.write(render_saturation_deck(polarity, series, parallel, corner, temp, drains, pdk_root, iunit))
    result = subprocess.run(["ngspice", "-b", "sat.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "sat.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    try:
        copies = read_saturation(result.stdout, result.stderr, result.returncode, len(drains))
    except RuntimeError as error:
        raise RuntimeError(f"{folder}: {error}") from None
    return margins_and_losses(dict(polarity=polarity, series=series, parallel=parallel, corner=corner, temp=temp,
                                   iunit=iunit, vds=vds), drains, copies)


def margins_and_losses(row, drains, copies):
    """Margin in mV at every drain voltage, and the current lost at the first against each of the others in %."""
    row = dict(row, current_ua=1e6 * copies[0]["current"],
               margin_mv=1000 * (copies[0]["vds"] - copies[0]["vdsat"]),
               vdsat=copies[0]["vdsat"], unit_vds=copies[0]["vds"])
    for vds, copy in zip(drains[1:], copies[1:]):
        row[f"loss_{vds}"] = 100 * (1 - copies[0]["current"] / copy["current"])
        row[f"margin_{vds}"] = 1000 * (copy["vds"] - copy["vdsat"])
    return row


def recorded_figure(text, figure, corner, temp):
    """One figure of the bias bench at one point, from the lines that signoff sim printed."""
    match = re.search(rf"^bias {corner} temp={float(temp):.1f}: (.*)$", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the bias runs hold no point {corner}, {temp} C")
    items = dict(item.partition("=")[::2] for item in match.group(1).split(", "))
    value = items.get(figure)
    if value is None or not re.fullmatch(NUMBER, value):
        raise RuntimeError(f"the bias runs hold no {figure} at {corner}, {temp} C")
    return float(value)


def bench_drains(build, rundir, pdk_root, corner, temp):
    """M1's VSD at vcm, and the stand-in's source VSD and sink VDS at each swing end, on the compiled schematic."""
    spec = importlib.util.spec_from_file_location("hand_check", ROOT / "doc" / "bias" / "hand_check.py")
    hand_check = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(hand_check)

    netlist, deck = Path(build) / "dac3_bias.spice", Path(build) / "bias.spice"
    for path in (netlist, deck):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make compile")
    text = deck.read_text()
    control = text.index(".control")
    lines = [text[:control].replace("\n", f"\n.include corner.spice\n.include {netlist.resolve()}\n", 1),
             ".control", "op", "let m1_vsd = v(avdd) - v(xdut.p1)", "print m1_vsd"]
    names = ["m1_vsd"]
    for index, shift in enumerate((0.2, -0.2)):
        lines += [f"alter vp dc = {shift}", f"alter vn dc = {shift}", "op",
                  f"let source_vsd{index} = v(avdd) - v(psrc)", f"let sink_vds{index} = v(nsrc)",
                  f"print source_vsd{index} sink_vds{index}"]
        names += [f"source_vsd{index}", f"sink_vds{index}"]
    lines += [".endc", ".end", ""]

    corner_text = hand_check.load_probe().model_lines(pdk_root, corner, {"tt": "typ", "ss": "high", "ff": "low"}[corner])
    try:
        output = hand_check.ngspice(Path(rundir) / f"bench_{corner}_t{temp}", "\n".join(lines), corner_text, temp)
        got = hand_check.values(output, names)
    except hand_check.CheckError as error:
        raise RuntimeError(str(error)) from None
    return {"m1_vsd": got["m1_vsd"], "source_vsd": [got["source_vsd0"], got["source_vsd1"]],
            "sink_vds": [got["sink_vds0"], got["sink_vds1"]]}


def table(rows, title):
    out = [f"{title}", "",
           "| size (s x p) | units | sigma RMS (%) | sigma pooled (%) | draws | gate (V) | mean current (uA) |",
           "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        out.append(f"| {row['series']} x {row['parallel']} | {row['units']} | {row['sigma_rms']:.3f} | "
                   f"{row['sigma_pooled']:.3f} | {row['draws']} | {row['gate']:.4f} | {row['mean_current']:.3f} |")
    return "\n".join(out)


def run_squares(rundir, seeds, pdk_root, jobs):
    # MAIN SWEEP AND CORNER COMPARISON
    cases = [case(polarity, series) for polarity in DEVICE for series in SIZES]
    cases += [case(polarity, series, parallel) for polarity in DEVICE for series, parallel in UNEVEN]
    cases += [case(polarity, 6, corner="tt_mm", temp=27) for polarity in DEVICE]
    summaries, runs = run_cases(rundir, cases, seeds, pdk_root, jobs)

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
    summaries += run_cases(rundir, vds_cases, seeds, pdk_root, jobs)[0]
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
        report.append(hand_line(polarity, best, estimate))
        report.append("")
    slowest = max(summaries, key=lambda row: row["seconds_max"])
    report.append(f"slowest ngspice run: {case_name(slowest)}, {slowest['seconds_max']:.1f} s")
    return "\n".join(report)


def run_chains(rundir, seeds, pdk_root, jobs, build):
    # SPREAD OF THE LONG CHAINS
    cases = [case(polarity, series, parallel) for polarity in DEVICE for series, parallel in CHAINS]
    summaries = run_cases(rundir, cases, seeds, pdk_root, jobs)[0]

    # DRAIN VOLTAGES OF THE BIAS STUDY
    # M1's VSD is the recorded figure of the extracted cell; the sink's VDS is recorded nowhere, so it is
    # read from the bias bench on the schematic, the least of the two swing ends.
    recorded = BENCH_RUNS.read_text()
    points = {}
    for corner, temp in SATURATION_POINTS:
        bench = bench_drains(build, rundir, pdk_root, corner, temp)
        points[(corner, temp)] = dict(bench, corner=corner, temp=temp,
                                      m1_vsd_recorded=recorded_figure(recorded, "m1_vsd", corner, temp),
                                      iunit_pmos=recorded_figure(recorded, "iunit_p_ua", corner, temp),
                                      iunit_nmos=recorded_figure(recorded, "iunit_n_ua", corner, temp))
        points[(corner, temp)]["pmos"] = round(points[(corner, temp)]["m1_vsd_recorded"], 3)
        points[(corner, temp)]["nmos"] = round(min(bench["sink_vds"]), 3)

    # SATURATION OF EVERY CANDIDATE
    # At 2 uA at every point, and at the bench's own unit current at the highest-current point
    work = []
    for polarity in DEVICE:
        for series, parallel in CHAINS:
            for index, (corner, temp) in enumerate(SATURATION_POINTS):
                point = points[(corner, temp)]
                work.append((polarity, series, parallel, corner, temp, point[polarity], IUNIT))
                if index == 0:
                    work.append((polarity, series, parallel, corner, temp, point[polarity],
                                 f"{point['iunit_' + polarity]:.4f}u"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        checks = list(pool.map(lambda item: saturation(rundir, *item[:6], pdk_root, item[6]), work))

    # CHOICE, AND SPREAD AT THE BENCH'S DRAIN VOLTAGE
    deciding = SATURATION_POINTS[0]
    chosen = {}
    for polarity in DEVICE:
        margins = {(check["series"], check["parallel"]): check["margin_mv"] for check in checks
                   if check["polarity"] == polarity and (check["corner"], check["temp"]) == deciding
                   and check["iunit"] == IUNIT}
        rows = [row for row in summaries if row["polarity"] == polarity]
        chosen[polarity] = choose(rows, margins=margins)
        if chosen[polarity] is None:
            raise RuntimeError(f"no probed {polarity} size meets {LIMIT_PERCENT} % by one standard error in saturation")
    low = points[("ss", 0)]
    vds_cases = [case(polarity, chosen[polarity]["series"], chosen[polarity]["parallel"], vds=low[polarity])
                 for polarity in DEVICE]
    summaries += run_cases(rundir, vds_cases, seeds, pdk_root, jobs)[0]
    hand = {polarity: hand_estimate(rundir, chosen[polarity], pdk_root) for polarity in DEVICE}

    with open(os.path.join(rundir, "summary.json"), "w") as handle:
        json.dump({"chosen": {key: case_name(row) for key, row in chosen.items()}, "rows": summaries, "hand": hand,
                   "points": list(points.values()), "saturation": checks}, handle, indent=1)

    # REPORT
    report = []
    for point in points.values():
        report.append(f"bias bench at {point['corner']} {point['temp']} C: M1 VSD {point['m1_vsd']:.4f} V on the "
                      f"schematic, {point['m1_vsd_recorded']:.4f} V recorded on the extracted cell; stand-in source VSD "
                      + " / ".join(f"{value:.4f}" for value in point["source_vsd"]) + " V, sink VDS "
                      + " / ".join(f"{value:.4f}" for value in point["sink_vds"]) + " V at vcm + 200 / - 200 mV; "
                      f"unit currents {point['iunit_pmos']:.3f} / {point['iunit_nmos']:.3f} uA")
    report.append("")
    for polarity in DEVICE:
        rows = [row for row in summaries if row["polarity"] == polarity]
        report.append(table([row for row in rows if row["vds"] == 0.5], f"{LABEL[polarity]}, ss_mm, 0 C, |VDS| = 0.5 V"))
        report.append("")
        for row in rows:
            if row["vds"] != 0.5:
                report.append(f"{LABEL[polarity]} {row['series']} x {row['parallel']} {row['corner']} {row['temp']} C "
                              f"|VDS| = {row['vds']} V: sigma RMS {row['sigma_rms']:.3f} %, pooled "
                              f"{row['sigma_pooled']:.3f} %, gate {row['gate']:.4f} V, mean {row['mean_current']:.3f} uA")
        report.append("")
        report.append(f"{LABEL[polarity]} saturation, no mismatch, drain-side unit")
        report.append("")
        report.append("| size (s x p) | corner | temperature | current (uA) | VDS (V) | unit VDS (V) | unit Vdsat (V) | "
                      "VDS - Vdsat (mV) | loss against 0.5 V (%) | loss against 0.6 V (%) | margin at 0.3 V (mV) | "
                      "loss at 0.3 V against 0.5 V (%) |")
        report.append("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
        for check in checks:
            if check["polarity"] != polarity:
                continue
            report.append(f"| {check['series']} x {check['parallel']} | {check['corner']} | {check['temp']} C | "
                          f"{check['current_ua']:.3f} | {check['vds']:.3f} | {check['unit_vds']:.3f} | {check['vdsat']:.3f} | "
                          f"{check['margin_mv']:.0f} | "
                          f"{check['loss_0.5']:.2f} | {check['loss_0.6']:.2f} | {check['margin_0.3']:.0f} | "
                          f"{100 * (1 - (1 - check['loss_0.5'] / 100) / (1 - check['loss_0.3'] / 100)):.2f} |")
        best, estimate = chosen[polarity], hand[polarity]
        report.append("")
        report.append(f"{LABEL[polarity]} smallest size within {LIMIT_PERCENT} % by one standard error, with an even "
                      f"chain count, saturated at {deciding[0]} {deciding[1]} C: {best['series']} x {best['parallel']} "
                      f"({best['units']} units, {best['sigma_rms']:.3f} %, {upper(best):.3f} % with one standard error)")
        report.append(hand_line(polarity, best, estimate))
        report.append("")
    slowest = max(summaries, key=lambda row: row["seconds_max"])
    report.append(f"slowest Monte Carlo run: {case_name(slowest)}, {slowest['seconds_max']:.1f} s")
    return "\n".join(report)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", nargs="?", default=os.path.join(tempfile.gettempdir(), "mcprobe"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--set", choices=("squares", "chains"), default="squares")
    parser.add_argument("--build", default=str(ROOT / "build" / "sky130" / "dac3"))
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

    if args.set == "squares":
        text = run_squares(rundir, args.seeds, pdk_root, args.jobs)
    else:
        text = run_chains(rundir, args.seeds, pdk_root, args.jobs, args.build)
    with open(os.path.join(rundir, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
