#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

DECK = Path(__file__).with_name("rx_candidates.spice")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = (("tt", "tt", "typ"), ("ss", "ss", "high"), ("ff", "ff", "low"))  # name, process, passive corner
TEMPS = (0, 27, 85)
NOMINAL = ("tt", 27)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIT_MODEL = "sky130_fd_pr__res_high_po"
FIT_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
FIT_LENGTHS = (20, 200)


def section(path, name):
    """The dot cards of one section of the model library, with its .lib calls written out and whole paths."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise RuntimeError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(pdk_root, process, res):
    """The corner as signoff loads it: the process section, with res_nom and cap_nom swapped for res and cap."""
    text = "\n".join(section(Path(pdk_root, LIBRARY), process))
    if res != "typ":
        if "res_nom" not in text:
            raise RuntimeError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    return text


def candidates(deck):
    """(name, model, l) of every resistor at the top of the deck, in its order. l is None for a subcircuit of the deck's own."""
    top = re.sub(r"(?ms)^\.subckt.*?^\.ends.*?$", "", deck)
    found = re.findall(r"(?m)^X(\w+) \S+ \S+ \S+ (\S+)(?: l=(\S+))?\s*$", top)
    if not found:
        raise RuntimeError("the deck holds no resistor")
    return [(name, model, float(length) if length else None) for name, model, length in found]


def read_run(stdout, stderr, returncode, names):
    """Resistance in ohm of every named candidate, from the current of its 1 V source. Anything doubtful raises."""
    problems = run_problems(stdout, stderr, returncode)
    resistances = {}
    for match in re.finditer(r"(?m)^\s*i\(v(\w+)\)\s*=\s*(\S+)\s*$", stdout):
        name, value = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, value):
            problems.append(f"unreadable current {match[0].strip()}")
        elif not float(value) < 0:
            problems.append(f"current of {name} is {value}, not negative")
        else:
            resistances[name] = -1 / float(value)
    missing = [name for name in names if name.lower() not in resistances]
    if missing:
        problems.append(f"no current for {', '.join(missing)}")
    if problems:
        raise RuntimeError("; ".join(problems[:5]))
    return {name: resistances[name.lower()] for name in names}


def spread(values, nominal):
    """max/min, and (max - min)/nominal in %."""
    if not values:
        raise ValueError("no resistance to take the spread of")
    if not all(math.isfinite(value) and value > 0 for value in [*values, nominal]):
        raise ValueError("resistances must be positive")
    return max(values) / min(values), 100 * (max(values) - min(values)) / nominal


def choose(rows):
    """The candidate with the smallest (max - min)/nominal."""
    if not rows:
        raise ValueError("no candidate to choose from")
    return min(rows, key=lambda row: row["spread_pct"])


def fit_deck():
    """Two lengths of every width of the fitted model, at one corner."""
    lines = [f"{FIT_MODEL} at two lengths of every width, 1 V across each", ".include corner.spice", ""]
    names = []
    for width in FIT_WIDTHS:
        for length in FIT_LENGTHS:
            name = f"w{width}l{length}"
            names.append(name)
            lines += [f"V{name} {name} 0 1", f"X{name} {name} 0 0 {FIT_MODEL}_{width} l={length}"]
    lines += ["", ".control", "op", "set numdgt=10", "print " + " ".join(f"i(v{name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(resistances):
    """Ohm per um of l and ohm per segment of every width, from the resistances of fit_deck."""
    figures = []
    for width in FIT_WIDTHS:
        (short, low), (long, high) = [(length, resistances[f"w{width}l{length}"]) for length in FIT_LENGTHS]
        per_um = (high - low) / (long - short)
        if per_um <= 0:
            raise ValueError(f"the {width} resistor does not grow with its length")
        figures.append((width, per_um, low - per_um * short))
    return figures


def run(folder, pdk_root, corner, temp, names, deck=None):
    name, process, res = corner
    folder = folder / f"{name}_t{temp}{'_fit' if deck else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(model_lines(pdk_root, process, res) + f"\n.temp {temp}\n")
    (folder / DECK.name).write_text(deck or DECK.read_text())
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    try:
        return read_run(result.stdout, result.stderr, result.returncode, names)
    except RuntimeError as error:
        raise RuntimeError(f"{folder}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="Resistance of the Rx candidates over corners and temperature")
    parser.add_argument("rundir", nargs="?", default=os.path.join(tempfile.gettempdir(), "rx_candidates"))
    parser.add_argument("--fit", action="store_true", help=f"ohm per um and per segment of {FIT_MODEL} at tt, 27 C")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    folder = Path(args.rundir).resolve()

    if args.fit:
        deck = fit_deck()
        names = [f"w{width}l{length}" for width in FIT_WIDTHS for length in FIT_LENGTHS]
        for width, per_um, per_segment in fit(run(folder, pdk_root, CORNERS[0], NOMINAL[1], names, deck)):
            print(f"{width}: {per_um:.1f} ohm per um, {per_segment:.1f} ohm per segment")
        return

    listed = candidates(DECK.read_text())
    names = [name for name, _, _ in listed]

    # ONE RUN AT A TIME
    points = {}
    for corner in CORNERS:
        for temp in TEMPS:
            points[corner[0], temp] = run(folder, pdk_root, corner, temp, names)

    # TABLE
    keys = [(corner[0], temp) for corner in CORNERS for temp in TEMPS]
    rows = []
    for name, model, length in listed:
        values = [points[key][name] for key in keys]
        ratio, percent = spread(values, points[NOMINAL][name])
        rows.append({"name": name, "model": model, "l": length, "values": values, "ratio": ratio, "spread_pct": percent})
    print("| model | l (um) | " + " | ".join(f"{corner} {temp} C" for corner, temp in keys) + " | max/min | (max-min)/nominal (%) |")
    print("| --- " * (len(keys) + 4) + "|")
    for row in rows:
        cells = " | ".join(f"{value / 1000:.2f}" for value in row["values"])
        length = "" if row["l"] is None else f"{row['l']:g}"
        print(f"| {row['model']} | {length} | {cells} | {row['ratio']:.4f} | {row['spread_pct']:.2f} |")
    best = choose([row for row in rows if row["l"] is not None])
    print(f"smallest spread: {best['model']} l={best['l']:g}, max/min {best['ratio']:.4f}, {best['spread_pct']:.2f} % of nominal")


if __name__ == "__main__":
    main()
