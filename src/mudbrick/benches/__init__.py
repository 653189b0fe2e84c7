from pathlib import Path

import jinja2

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
