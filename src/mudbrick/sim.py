import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .benches import BAND, SPEC_BENCHES, SWING, spec_context
from .kit import Kit

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class SimError(Exception):
    pass


def read_run(path):
    """Printed figures of one run's log; a missing log, an error line or a run with no figure fails."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(("Error", "PPerror")) or "measure failed" in line.lower():
            raise SimError(f"{path}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SimError(f"{path}: unreadable figure {line.strip()!r}") from None
    if not figures:
        raise SimError(f"{path} holds no figure")
    return figures


def read_runs(folder, benches=SPEC_BENCHES):
    """Figures of every run that signoff sim left, as {bench: {point: {name: value}}}; every bench must have one."""
    runs = {}
    for bench in benches:
        logs = sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))
        if not logs:
            raise SimError(f"signoff sim left no run of {bench} under {folder}")
        runs[bench] = {log.parent.name: read_run(log) for log in logs}
    return runs


def read_values(path):
    """Rows of signoff's spec/values.csv as (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing: signoff sim left no values")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SimError(f"{path} has no row, where, value and unit columns")
        for entry in reader:
            try:
                rows.append((entry["row"], entry["where"], float(entry["value"]), entry["unit"]))
            except (TypeError, ValueError):
                raise SimError(f"{path}: unreadable value in {entry}") from None
    return rows


def element_series(figures, pattern, elements):
    """Values of pattern.format(element) for every element; each must be there."""
    values = []
    for element in range(elements):
        name = pattern.format(element)
        if name not in figures:
            raise SimError(f"figure {name} is missing from a run")
        values.append(figures[name])
    return values


def mean_between(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if not picked:
        raise SimError(f"the trace holds no point from {start} to {stop} ns")
    return sum(picked) / len(picked)


def read_trace(path):
    """Columns time, source and sink of the settling bench's trace (wrdata pairs of time and value)."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing: the settling run left no trace")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != 4:
            raise SimError(f"{path}:{number}: {len(values)} columns where the trace has 4")
        rows.append((values[0], values[1], values[3]))
    if not rows:
        raise SimError(f"{path} holds no trace")
    return rows


def plot(runs, out, elements, traces, steps, band):
    """Datasheet plots: unit currents by element, current against output voltage, the settling transient."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise SimError("matplotlib is not installed: pip install '.[plot]'") from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    # UNIT CURRENTS BY ELEMENT
    # Each sample's currents as deviations from the mean of their own polarity, as the mismatch row takes them
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for side, axis, title in (("ip{}_ua", axes[0], "source units"), ("in{}_ua", axes[1], "sink units")):
        for where, figures in sorted(runs.get("mismatch", {}).items()):
            currents = element_series(figures, side, elements)
            mean = sum(currents) / len(currents)
            axis.plot(range(elements), [100 * (current / mean - 1) for current in currents], ".", alpha=0.4)
        axis.set_title(title)
        axis.set_xlabel("element")
    axes[0].set_ylabel("deviation from the sample's mean (%)")
    figure.tight_layout()
    written.append(out / "unit_currents.png")
    figure.savefig(written[-1], dpi=100)
    pyplot.close(figure)

    # CURRENT AGAINST OUTPUT VOLTAGE
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5))
    centre = SWING.index(0.0)
    for side, axis, title in (("ip{}_s{}_ua", axes[0], "source units into outp"), ("in{}_s{}_ua", axes[1], "sink units from outn")):
        for where, figures in sorted(runs.get("swing", {}).items()):
            for element in range(elements):
                points = [figures[side.format(element, index)] for index in range(len(SWING))
                          if side.format(element, index) in figures]
                if len(points) != len(SWING):
                    raise SimError(f"swing run {where} lacks points of element {element}")
                change = [100 * (point / points[centre] - 1) for point in points]
                axis.plot([1000 * offset for offset in SWING], change, "-", alpha=0.6)
        axis.set_title(title)
        axis.set_xlabel("output - vcm (mV)")
        axis.set_ylabel("change from vcm (%)")
    figure.tight_layout()
    written.append(out / "swing.png")
    figure.savefig(written[-1], dpi=100)
    pyplot.close(figure)

    # SETTLING TRANSIENT
    # Distance of each output from its final value after each element's falling edge, at one point
    where = next((name for name in sorted(traces) if name.startswith("tt_temp_27")), sorted(traces)[0])
    rows = traces[where]
    times = [1e9 * row[0] for row in rows]
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for column, sign, axis, title in ((1, 1, axes[0], "outp"), (2, -1, axes[1], "outn")):
        values = [sign * row[column] for row in rows]
        for step in steps:
            final = mean_between(times, values, step["next_ns"] - 30, step["next_ns"] - 5)
            before = mean_between(times, values, step["edge_ns"] - 30, step["edge_ns"] - 5)
            window = [(time - step["edge_ns"], abs(value - final)) for time, value in zip(times, values)
                      if step["edge_ns"] <= time <= step["end_ns"]]
            axis.semilogy([point[0] for point in window], [max(1e-3, 1e9 * point[1]) for point in window],
                          label=f"element {step['element']}")
            axis.axhline(1e9 * band * abs(final - before), color="grey", linewidth=0.5)
        axis.set_xlim(0, 40)
        axis.set_title(f"{title}, {where}")
        axis.set_xlabel("time after the falling edge of clk (ns)")
    axes[0].set_ylabel("distance from the final current (nA)")
    axes[1].legend(fontsize="small")
    figure.tight_layout()
    written.append(out / "settling.png")
    figure.savefig(written[-1], dpi=100)
    pyplot.close(figure)
    return written


def run(block, kit, corners, samples, seed, out, plots, elements=7, signoff="signoff"):
    """signoff sim on every specification bench of a block, then the datasheet plots from what it leaves."""
    if block != "dac3":
        raise SimError(f"no benches for block {block}")
    tool = shutil.which(signoff)
    if tool is None:
        raise SimError(f"{signoff} is not on PATH; mudbrick sim runs the benches through it")
    config = Path("signoff") / f"{block}_{kit}.toml"
    if not config.is_file():
        raise SimError(f"{config} is missing")
    folder = Path(out) / f"{block}_{kit}"
    # signoff sim draws samples for every bench that it runs with --samples, so the mismatch bench runs apart
    sampled = ("mismatch",)
    nominal = tuple(bench for bench in SPEC_BENCHES if bench not in sampled)
    runs, values = {}, []
    for name, benches, count in (("samples", sampled, samples), ("nominal", nominal, 0)):
        command = [tool, "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", str(count),
                   "--seed", str(seed), "--out", str(folder / name)]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise SimError(f"signoff sim of {', '.join(benches)} ended with status {result.returncode}")
        runs.update(read_runs(folder / name, benches))
        values += read_values(folder / name / "spec" / "values.csv")
    traces = {}
    for trace in sorted((folder / "nominal" / "spec" / "settling").glob("*/settling.txt")):
        traces[trace.parent.name] = read_trace(trace)
    if not traces:
        raise SimError(f"no settling trace under {folder / 'nominal' / 'spec' / 'settling'}")
    steps = spec_context(Kit.load(kit), elements)["steps"]
    written = plot(runs, plots, elements, traces, steps, BAND)
    print(f"mudbrick sim: {len(values)} values in {folder}, plots {', '.join(map(str, written))}")
    return written
