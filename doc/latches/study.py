#!/usr/bin/env python3
"""Latch, decoder and driver study of one DAC element: runs the deck at each corner and temperature for each
decoder, keeps each run's figures in doc/latches/runs/, and writes the tables of doc/latches.rst."""
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
ROUTE_C = 15e-15  # F, met4 route of each switch gate, an estimate until the latch strip is drawn
DECK_SERIES = 10  # units in series in element.spice
DECK_FEED = 5  # units of the single feed chain of each replica stack in element.spice
DECK_REPLICA = {"p": 4, "n": 8}  # units in the cascode replica stacks of element.spice
# Decoder topologies: the subcircuit of cells.spice and its entries, and (entry, nMOS, pMOS) devices an element
TOPOLOGIES = {
    "interlocked": ("logic_interlocked.spice", "element_logic_gate", ("latch", "driver", "select", "hold_p", "hold_n", "buffer"),
                    (("latch", 12, 12), ("driver", 6, 6), ("select", 8, 8), ("hold_p", 11, 11), ("hold_n", 11, 11),
                     ("buffer", 6, 6))),
    "input": ("logic_input.spice", "element_logic_input", ("latch", "driver", "select", "hold_p", "hold_n"),
              (("latch", 12, 12), ("driver", 6, 6), ("select", 8, 8), ("hold_p", 11, 11), ("hold_n", 11, 11))),
    "direct": ("logic_direct.spice", "element_logic", ("latch", "driver", "nor", "nand", "aoi_p", "aoi_n"),
               (("latch", 12, 12), ("driver", 6, 6), ("nor", 4, 4), ("nand", 4, 4), ("aoi_p", 4, 4), ("aoi_n", 4, 4))),
}
FIXED_LENGTH = ("latch", "driver", "buffer")  # entries drawn at the least length
CHOSEN = "interlocked"  # the variant of [dac3.logic]; the other tables of a sizes file are compared with it
WIDTH_MIN, LENGTH_MIN, GRID = 0.42, 0.15, 0.005
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
OP_VALUES = {
    "vbp": "v(vbp)", "vcp": "v(vcp)", "vbn": "v(vbn)", "vcn": "v(vcn)",
    "psrc": "v(psrc)", "pcas": "v(pcas)", "nsrc": "v(nsrc)", "ncas": "v(ncas)",
    "iunit_p": "@m.xcp.msky130_fd_pr__pfet_01v8[id]", "iunit_n": "@m.xcn.msky130_fd_pr__nfet_01v8[id]",
    "vth_p": "@m.xswpp.msky130_fd_pr__pfet_01v8[vth]", "vth_n": "@m.xswnn.msky130_fd_pr__nfet_01v8[vth]",
    "vdsat_p": "@m.xcp.msky130_fd_pr__pfet_01v8[vdsat]", "vdsat_n": "@m.xcn.msky130_fd_pr__nfet_01v8[vdsat]",
}


class StudyError(Exception):
    pass


# SIZES
def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def gate_sizes(table, name):
    """W and L of one gate of a [dac3.logic]-style table, in um, with L 0.15 um where none is given."""
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise StudyError(f"no sizes for {name}")
    known = {"wn", "wp"} | (set() if name in FIXED_LENGTH else {"ln", "lp"})
    unknown = set(entry) - known
    if unknown:
        raise StudyError(f"{name} has no size {', '.join(sorted(unknown))}")
    sizes = {}
    for key in ("wn", "wp", "ln", "lp"):
        if key not in known:
            continue
        value = entry.get(key, LENGTH_MIN if key[0] == "l" else None)
        least = WIDTH_MIN if key[0] == "w" else LENGTH_MIN
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StudyError(f"{name}.{key} must be a number of um")
        if value < least - 1e-9:
            raise StudyError(f"{name}.{key} = {value} um is under the least {least} um")
        if not on_grid(value):
            raise StudyError(f"{name}.{key} = {value} um is off the {GRID} um grid")
        sizes[key] = float(value)
    return sizes


def topology_of(table):
    if "topology" in table:
        if table["topology"] not in TOPOLOGIES:
            raise StudyError(f"no decoder topology {table['topology']!r}")
        return table["topology"]
    for name, (_, _, entries, _) in TOPOLOGIES.items():
        if set(entries) - {"latch", "driver"} <= set(table):
            return name
    raise StudyError(f"sizes for {', '.join(sorted(table))} fit no decoder topology")


def load_sizes(path):
    """Variant name to (topology, sizes as deck parameters): the chosen [dac3.logic] table as CHOSEN and every
    other table of the file, which takes the latch and driver of [dac3.logic] unless it gives its own."""
    try:
        text = Path(path).read_text()
        table = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    chosen = table.get("dac3", {}).get("logic")
    if not isinstance(chosen, dict) or not isinstance(table.get("symmetric"), dict):
        raise StudyError(f"{path} needs a [dac3.logic] and a [symmetric] table")
    sources = {CHOSEN: chosen}
    shared = {name: chosen[name] for name in ("latch", "driver") if name in chosen}
    sources.update({name: {**shared, **entry} for name, entry in table.items() if name != "dac3"})
    variants = {}
    for variant, source in sources.items():
        if not isinstance(source, dict) or "_" in variant:
            raise StudyError(f"{path}: [{variant}] is no table of sizes named without underscores")
        topology = topology_of(source)
        if variant == CHOSEN and topology != CHOSEN:
            raise StudyError(f"{path}: [dac3.logic] is not an interlocked decoder")
        entries = TOPOLOGIES[topology][2]
        unknown = set(source) - set(entries) - {"topology"}
        if unknown:
            raise StudyError(f"{path}: [{variant}] has no use for {', '.join(sorted(unknown))}")
        variants[variant] = (topology, {name: gate_sizes(source, name) for name in entries})
    return variants


def analogue_sizes(kit=None):
    from mudbrick.kit import Kit

    sizes = (kit or Kit.load("sky130")).blocks["dac3"]
    if sizes["source_series"] != {"p": DECK_SERIES, "n": DECK_SERIES}:
        raise StudyError(f"the kit's source_series {sizes['source_series']} is not the deck's {DECK_SERIES}")
    bias = sizes["bias"]
    if bias["rows"] != DECK_FEED or bias["feed"] != 1:
        raise StudyError(f"the kit's feeds of {bias['feed']} chains of {bias['rows']} units are not the deck's one "
                         f"chain of {DECK_FEED}")
    replica = bias["replica"]
    if {"p": replica["p"], "n": replica["n"]} != DECK_REPLICA:
        raise StudyError(f"the kit's replica stacks {replica} are not the deck's {DECK_REPLICA}")
    cascode, switch = sizes["cascode"], sizes["switch"]
    return {
        "unit_w": 4.0, "unit_l": 2.0,  # the unit of make compile
        "chains_p": sizes["source_parallel"]["p"], "chains_n": sizes["source_parallel"]["n"],
        "cas_w": cascode["w"], "cas_l": cascode["l"], "cas_nf": cascode.get("fingers", 1),
        "sw_w": switch["w"], "sw_l": switch["l"],
        "rep_p_w": replica["p_w"], "rep_n_w": replica["n_w"], "rep_l": replica["l"],
        "iunit": sizes["unit_current"] * 1e-6,
    }


def gate_area(topology, logic):
    """Sum of W L over the logic of one element, in um2."""
    return sum(count_n * logic[name]["wn"] * logic[name].get("ln", LENGTH_MIN)
               + count_p * logic[name]["wp"] * logic[name].get("lp", LENGTH_MIN)
               for name, count_n, count_p in TOPOLOGIES[topology][3])


ROLES = {"latch": "every device of both latches", "driver": "the six switch-gate inverters",
         "select": "xK = p XNOR n and xbK = p XOR n", "hold_p": "hppK, hpnK (AOI22), hpcK (AOI21)",
         "hold_n": "hnnK, hnpK (OAI22), hncK (OAI21)", "buffer": "the six inverters from hold gate to driver",
         "nor": "dppK, dpnK", "nand": "dnnK, dnpK", "aoi_p": "dpcK", "aoi_n": "dncK"}


def sizes_table(variants, variant=CHOSEN):
    header = ["Entry", "wn (um)", "wp (um)", "ln (um)", "lp (um)", "used as"]
    topology, logic = variants[variant]
    rows = []
    for name in TOPOLOGIES[topology][2]:
        sizes = logic[name]
        lengths = [f"{sizes[key]:g}" if key in sizes else "" for key in ("ln", "lp")]
        rows.append([name, f"{sizes['wn']:g}", f"{sizes['wp']:g}", *lengths, ROLES[name]])
    return header, rows


# ONE RUN
def case_deck(pdk_root, corner, temperature, topology, logic, analogue, vdd=1.8):
    parameters = dict(analogue, vdd=vdd, vcm=vdd / 2, route_c=ROUTE_C)
    for name, sizes in logic.items():
        for key, value in sizes.items():
            parameters[f"{name}_{key}"] = value
    lines = [
        f"Latch study of one element, {corner} at {temperature:g} C",
        f".lib {pdk_root}/{LIBRARY} {corner}",
        f".temp {temperature:g}",
        # Without the 1 TOhm shunts the first time point of fs at 27 C fails on the vcn buffer (timestep too small)
        ".options klu method=gear rshunt=1e12",
    ]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    lines.append(".csparam iunit={iunit}")
    lines += ["", measure.stimulus(vdd=vdd), ""]
    deck, subcircuit = TOPOLOGIES[topology][:2]
    lines += [f".include {HERE / name}" for name in ("cells.spice", deck, "element.spice")]
    lines += [f"Xlogic p n clk swpp swpn swpc swnp swnn swnc dvdd 0 {subcircuit}",
              f".include {HERE / 'study.control'}"]
    return "\n".join(lines + [".end", ""])


def read_op(stdout):
    """The operating-point figures that study.control prints, by the names of OP_VALUES."""
    found = {}
    for name, vector in OP_VALUES.items():
        match = re.search(rf"^\s*{re.escape(vector)}\s*=\s*(\S+)\s*$", stdout, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise StudyError(f"the run printed no {vector}")
        if not re.fullmatch(NUMBER, match.group(1)) or not math.isfinite(float(match.group(1))):
            raise StudyError(f"{vector} = {match.group(1)} is no number")
        found[name] = float(match.group(1))
    for name in ("iunit_p", "iunit_n", "vth_p", "vth_n", "vdsat_p", "vdsat_n"):
        found[name] = abs(found[name])
    return found


def run_case(rundir, pdk_root, variant, corner, temperature, topology, logic, analogue):
    folder = Path(rundir) / f"{variant}_{corner}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "case.spice").write_text(case_deck(pdk_root, corner, temperature, topology, logic, analogue))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    problems = run_problems(result.stdout, result.stderr, result.returncode)
    if problems:
        raise StudyError(f"{folder}: " + "; ".join(problems[:5]))
    op = read_op(result.stdout)
    try:
        rows, output_error = measure.measure(measure.read_waves(waves), op["iunit_p"], op["vdsat_p"], op["vdsat_n"])
    except measure.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None
    return {"variant": variant, "corner": corner, "temperature": temperature, "op": op,
            "output_error": output_error, "changes": rows}


# TABLES
def read_runs(folder):
    runs = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            run = json.loads(path.read_text())
            key = (run["variant"], run["corner"], float(run["temperature"]))
            run["changes"][0]["p_cross"]
        except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
            raise StudyError(f"{path}: not a run of the study ({error})") from None
        runs[key] = run
    if not runs:
        raise StudyError(f"{folder} holds no runs")
    return runs


def worst(changes, key, pick):
    """The change with the greatest (pick=max) or least (pick=min) value of key."""
    if not changes:
        raise StudyError("no changes to pick from")
    return pick(changes, key=lambda change: change[key])


def summary(run):
    changes = run["changes"]
    return {
        "p_cross": worst(changes, "p_cross", max)["p_cross"],
        "n_cross": worst(changes, "n_cross", min)["n_cross"],
        "p_gate_worst": worst(changes, "p_gate_worst", max)["p_gate_worst"],
        "n_gate_worst": worst(changes, "n_gate_worst", min)["n_gate_worst"],
        "pcas_rise": worst(changes, "pcas_rise", max)["pcas_rise"],
        "ncas_fall": worst(changes, "ncas_fall", max)["ncas_fall"],
        "p_margin": worst(changes, "p_margin", min)["p_margin"],
        "n_margin": worst(changes, "n_margin", min)["n_margin"],
        "delay_least": min(min(change["p_delay"], change["n_delay"]) for change in changes),
        "delay_greatest": max(max(change["p_delay"], change["n_delay"]) for change in changes),
        "output_delay": worst(changes, "output_delay", max)["output_delay"],
    }


def fixed(value, digits=3):
    """value with the given decimals, without the sign of a rounded zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def list_table(header, rows, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def state_name(state):
    return {1: "+1", -1: "-1", 0: "0"}[state]


def change_table(run):
    header = ["Change", "pMOS crossing (V)", "after clk falls (ns)", "nMOS crossing (V)", "after clk falls (ns)",
              "pcas rise (mV)", "ncas fall (mV)", "outputs after clk rises (ns)"]
    rows = []
    for change in run["changes"]:
        rows.append([f"{state_name(change['before'])} to {state_name(change['after'])}",
                     fixed(change['p_cross']), fixed(change['p_delay'] * 1e9, 2),
                     fixed(change['n_cross']), fixed(change['n_delay'] * 1e9, 2),
                     fixed(change['pcas_rise'] * 1e3, 0), fixed(change['ncas_fall'] * 1e3, 0),
                     fixed(change['output_delay'] * 1e9, 1)])
    return header, rows


def corner_table(runs, variant):
    header = ["Corner", "pMOS crossing, highest (V)", "lowest pMOS gate, highest (V)", "nMOS crossing, lowest (V)",
              "highest nMOS gate, lowest (V)", "pcas rise (mV)", "ncas fall (mV)", "cascode margin p, n (mV)",
              "crossing delays (ns)", "outputs after clk rises (ns)"]
    rows = []
    order = {corner: index for index, corner in enumerate(CORNERS)}
    keys = sorted((key for key in runs if key[0] == variant), key=lambda key: (order.get(key[1], 99), key[2]))
    for key in keys:
        figures = summary(runs[key])
        rows.append([f"{key[1]}, {key[2]:g} C", fixed(figures['p_cross']), fixed(figures['p_gate_worst']),
                     fixed(figures['n_cross']), fixed(figures['n_gate_worst']),
                     fixed(figures['pcas_rise'] * 1e3, 0), fixed(figures['ncas_fall'] * 1e3, 0),
                     f"{figures['p_margin'] * 1e3:.0f}, {figures['n_margin'] * 1e3:.0f}",
                     f"{figures['delay_least'] * 1e9:.2f} to {figures['delay_greatest'] * 1e9:.2f}",
                     fixed(figures['output_delay'] * 1e9, 1)])
    if not rows:
        raise StudyError(f"no runs of the {variant} decoder")
    return header, rows


def op_table(runs):
    header = ["Corner", "vbp (V)", "vcp (V)", "vbn (V)", "vcn (V)", "pcas (V)", "ncas (V)", "source, sink (uA)",
              "switch Vth p, n (V)"]
    rows = []
    order = {corner: index for index, corner in enumerate(CORNERS)}
    for key in sorted((key for key in runs if key[0] == CHOSEN), key=lambda key: (order.get(key[1], 99), key[2])):
        op = runs[key]["op"]
        rows.append([f"{key[1]}, {key[2]:g} C", *(fixed(op[name]) for name in ("vbp", "vcp", "vbn", "vcn", "pcas", "ncas")),
                     f"{op['iunit_p'] * 1e6:.3f}, {op['iunit_n'] * 1e6:.3f}", f"{op['vth_p']:.3f}, {op['vth_n']:.3f}"])
    return header, rows


def tables(runs, variants):
    areas = {variant: gate_area(*sizes) for variant, sizes in variants.items()}
    parts = [list_table(*sizes_table(variants), f"Chosen sizes, {areas[CHOSEN]:.1f} um2 of gate an element "
                                                f"({areas['symmetric']:.1f} um2 with the symmetric decoder)"),
             list_table(*op_table(runs), "Operating point with the bias found by the search")]
    for variant in [CHOSEN] + sorted(set(variants) - {CHOSEN}):
        if not any(key[0] == variant for key in runs):
            continue
        parts.append(list_table(*corner_table(runs, variant), f"Worst change at each corner, {variant} decoder"))
        if (variant, "tt", 27.0) in runs:
            parts.append(list_table(*change_table(runs[(variant, "tt", 27.0)]),
                                    f"Every change at tt and 27 C, {variant} decoder"))
    return "\n\n".join(parts) + "\n"


TRACE_CHANGE = 2  # +1 to -1, where both bits change
TRACE_NAMES = ("v(swpp)", "v(swpn)", "v(swpc)", "v(pcas)", "v(swnn)", "v(swnp)", "v(swnc)", "v(ncas)")


def trace_table(folder, variant):
    """The switch gates and cascode nodes of one run's +1 to -1 change, every 0.125 ns, as a list-table."""
    try:
        waves = measure.read_waves(Path(folder) / "waves.txt")
        rows = measure.trace(waves, TRACE_CHANGE, [step * 0.125e-9 for step in range(25)], TRACE_NAMES)
    except measure.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None
    header = ["after clk falls (ns)"] + [f"{name[2:-1]} (V)" for name in TRACE_NAMES]
    cells = [[fixed(row[0] * 1e9, 2)] + [fixed(value) for value in row[1:]] for row in rows]
    point = Path(folder).name.split("_", 1)[1].replace("_", ", ")
    return list_table(header, cells, f"The +1 to -1 change at {point} C, {variant} decoder")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="0,27,85")
    parser.add_argument("--points", help="corner:temperature pairs, such as tt:27,ss:85, in place of the grid")
    parser.add_argument("--variants", default=f"{CHOSEN},symmetric")
    parser.add_argument("--sizes", default=str(HERE / "sizes.toml"))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "latches"))
    parser.add_argument("--runs", default=str(HERE / "runs"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--tables", help="write the tables of every run in --runs to this file, and run nothing")
    parser.add_argument("--trace", nargs=2, metavar=("FOLDER", "FILE"),
                        help="write the +1 to -1 change of the run in FOLDER (under --rundir) to FILE, and run nothing")
    args = parser.parse_args()
    try:
        if args.trace:
            folder, path = args.trace
            variant = folder.split("_")[0]
            Path(path).write_text(trace_table(Path(args.rundir) / folder, variant) + "\n")
            return
        if args.tables:
            Path(args.tables).write_text(tables(read_runs(args.runs), load_sizes(args.sizes)))
            return
        run_study(args)
    except StudyError as error:
        sys.exit(f"study: {error}")


def rounded(value):
    """Floats to six significant digits, for the run files."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def points_of(args):
    """(corner, temperature) pairs from --points, or else the grid of --corners and --temps."""
    try:
        if args.points:
            pairs = [point.split(":") for point in args.points.split(",")]
            points = [(corner, float(temperature)) for corner, temperature in pairs]
        else:
            points = [(corner, float(temperature)) for corner in args.corners.split(",")
                      for temperature in args.temps.split(",")]
    except ValueError:
        raise StudyError("points are corner:temperature pairs and temperatures are numbers") from None
    unknown = sorted({corner for corner, _ in points if corner not in CORNERS})
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    return points


def run_study(args):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    variants = load_sizes(args.sizes)
    analogue = analogue_sizes()
    points = points_of(args)
    chosen = args.variants.split(",")
    if any(variant not in variants for variant in chosen):
        raise StudyError(f"variants of {args.sizes} are {', '.join(variants)}")
    cases = [(variant, corner, temperature) for variant in chosen for corner, temperature in points]
    Path(args.runs).mkdir(parents=True, exist_ok=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
        futures = {pool.submit(run_case, args.rundir, pdk_root, variant, corner, temperature, *variants[variant],
                               analogue): (variant, corner, temperature) for variant, corner, temperature in cases}
        for future in concurrent.futures.as_completed(futures):
            variant, corner, temperature = futures[future]
            try:
                run = future.result()
            except StudyError as error:
                failed.append(str(error))
                print(f"{variant} {corner} {temperature:g} C: FAILED {error}", flush=True)
                continue
            path = Path(args.runs) / f"{variant}_{corner}_{temperature:g}.json"
            path.write_text(json.dumps(rounded(run), indent=1) + "\n")
            figures = summary(run)
            print(f"{variant} {corner} {temperature:g} C: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()),
                  flush=True)
    if failed:
        raise StudyError(f"{len(failed)} of {len(cases)} runs failed")


if __name__ == "__main__":
    main()
