from pathlib import Path

import jinja2

from ..blocks.dac3.core import SWITCHES

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
BIAS_BENCHES = ("bias", "bias_startup", "bias_noise")
FULL_SCALE = 0.7  # V, per side, the thesis's 1 V RMS differential full scale


def stand_in_devices(kit, series):
    """Noise vectors of the stand-in element's devices, as ngspice names them in its noise2 plot."""
    names = []
    for prefix, side in (("sp", "p"), ("sn", "n"), ("lp", "p"), ("ln", "n")):
        model = kit.model("pfet" if side == "p" else "nfet")
        names += [f"onoise_total.m.x{prefix}{index}.m{model}" for index in range(series[side])]
    names += [f"onoise_total.m.x{name}.m{kit.model(kind)}" for name, kind in
              (("cp", "pfet"), ("cn", "nfet"), ("lcp", "pfet"), ("lcn", "nfet"))]
    return names


def context(core):
    kit = core.kit
    sizes = kit.blocks["dac3"]
    unit_current = sizes["unit_current"] * 1e-6
    series = {side: core.series[side] for side in "pn"}
    return {
        "cell": "dac3_bias",
        "vdd": kit.vdd,
        "vref": sizes["vref"],
        "elements": core.elements,
        "unit_w": core.unit_w,
        "unit_l": core.unit_l,
        "series": series,
        "parallel": {side: core.parallel[side] for side in "pn"},
        "cascode": core.cascode,
        "pfet": kit.model("pfet"),
        "nfet": kit.model("nfet"),
        "input_resistor": f"{FULL_SCALE / (core.elements * unit_current):.6g}",
        "stand_in_devices": stand_in_devices(kit, series),
    }


def write_bias_benches(core, folder):
    """Render the bias generator's benches into plain ngspice decks beside the cell's views."""
    values = context(core)
    written = []
    for name in BIAS_BENCHES:
        path = Path(folder) / f"{name}.spice"
        path.write_text(TEMPLATES.get_template(f"{name}.spice.j2").render(**values))
        written.append(path)
    return written


# STEP BENCH OF THE WHOLE DAC
STATES = {0: (0, 0), 1: (1, 0), -1: (0, 1)}  # (p, n) of each state
SEQUENCE = (0, 1, -1, 0)
CLOCK = 3e6  # Hz
LAG = 20.0   # ns from a rising clk edge to a change of code
EDGE = 0.1   # ns, rise and fall of clk and the codes


def steps_context(kit, elements):
    """Codes and measuring windows of the step bench: element after element, one change a period."""
    period = round(1e9 / CLOCK, 3)
    vdd = kit.vdd
    points = {f"{bit}{element}": ["0 0"] for bit in "pn" for element in range(elements)}
    steps, windows = [], []
    first = 2  # periods of quiet before the first change, for the operating point to hold
    for element in range(elements):
        for index, (before, after) in enumerate(zip(SEQUENCE, SEQUENCE[1:])):
            edge = period / 2 + (first + 3 * element + index) * period
            code = round(edge + LAG, 3)
            for bit, old, new in zip("pn", STATES[before], STATES[after]):
                if old != new:
                    points[f"{bit}{element}"].append(f"{code}n {old * vdd:g} {round(code + EDGE, 3)}n {new * vdd:g}")
            steps.append({"name": f"e{element}_s{index}", "element": element, "before": before, "after": after,
                          "edge_ns": round(edge, 3), "code_ns": code, "next_ns": round(code + period, 3)})
        windows.append((steps[-3]["code_ns"], steps[-1]["next_ns"]))
    stop = round(steps[-1]["next_ns"] + period / 2, 3)
    return {
        "cell": "dac3",
        "elements": elements,
        "vdd": vdd,
        "vref": kit.blocks["dac3"]["vref"],
                "period_ns": period,
        "lag_ns": f"{LAG:g}",
        "half_ns": round(period / 2, 4),
        "high_ns": round(period / 2 - EDGE, 4),
        "edge_ns": EDGE,
        "stop_ns": stop,
        "codes": {net: " ".join(values) for net, values in points.items()},
        "steps": steps,
        "windows": windows,
    }


# SPECIFICATION BENCHES OF THE WHOLE DAC
SPEC_BENCHES = ("mismatch", "swing", "supply", "ripple", "settling", "static")
# Design aids that no row reads: second simulations for doc/dac3/checks.py and the operating point that
# doc/dac3/nodesets.py turns into the starting guesses of the mismatch and swing benches
CHECK_BENCHES = ("dac3_checks", "mismatch_dac3", "dac3_nodes")
SWING = (-0.2, 0.0, 0.2)  # V about vcm, the two ends of the swing row and the centre
RIPPLE = 1e6                # Hz
RIPPLE_SETTLE = 1           # us for the generator's loop to take up the ripple, before whole periods are read
BAND = 1e-3                 # settling band, a fraction of the element's step
GUARD = 0.5                 # ns between the end of a settling window and the rising clk edge that closes it
RAMPS = ((1, "fast", 20), (100, "slow", 500))  # us of supply ramp, name, ns of print step (the longest internal step)
HOLD = 3                    # us after a supply ramp before the static bench reads the supplies


def spec_context(kit, elements):
    """Clock, codes, sweep points and windows of the specification benches of dac3."""
    period = round(1e9 / CLOCK, 3)
    vdd = kit.vdd
    swing_step = round(SWING[1] - SWING[0], 6)
    quiet = 1  # periods before the first change, after the operating point
    steps = []
    for element in range(elements):
        edge = (quiet + 1 + element) * period
        steps.append({"element": element, "code_ns": round(edge - period / 2 + LAG, 3), "edge_ns": round(edge, 3),
                      "end_ns": round(edge + period / 2 - GUARD, 3), "rise_ns": round(edge + period / 2, 3),
                      "next_ns": round(edge + period, 3)})
    return {
        "cell": "dac3",
        "core": "dac3_core",
        "bias": "dac3_bias",
        "gates": [f"{gate}{element}" for gate, _, _ in SWITCHES for element in range(elements)],
        "elements": elements,
        "vdd": vdd,
        "vref": kit.blocks["dac3"]["vref"],
        "swing_points": [f"{point:g}" for point in SWING],
        "swing_step": f"{swing_step:g}",
        "swing_span": f"{SWING[-1] - SWING[0]:g}",
        "centre": SWING.index(0.0),
        "clock_mhz": f"{CLOCK / 1e6:g}",
        "ripple_mhz": f"{RIPPLE / 1e6:g}",
        "settle_us": RIPPLE_SETTLE,
        "measure_us": round(1e6 / RIPPLE),
        "period_ns": period,
        "half_ns": round(period / 2, 4),
        "high_ns": round(period / 2 - EDGE, 4),
        "edge_ns": EDGE,
        "lag_ns": f"{LAG:g}",
        "step_ns": 1,
        "reltol": "1e-4",
        "band": f"{BAND:g}",
        "steps": steps,
        "stop_ns": steps[-1]["next_ns"],
        "ramps": [{"us": us, "label": label, "step_ns": step} for us, label, step in RAMPS],
        "hold_us": HOLD,
    }


def write_dac3_benches(kit, elements, folder):
    """Render the step bench and the specification benches of dac3 beside its views."""
    written = []
    path = Path(folder) / "dac3_steps.spice"
    path.write_text(TEMPLATES.get_template("dac3_steps.spice.j2").render(**steps_context(kit, elements)))
    written.append(path)
    values = spec_context(kit, elements)
    for name in SPEC_BENCHES + CHECK_BENCHES:
        path = Path(folder) / f"{name}.spice"
        path.write_text(TEMPLATES.get_template(f"{name}.spice.j2").render(**values))
        written.append(path)
    return written
