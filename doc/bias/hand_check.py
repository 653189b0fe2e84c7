#!/usr/bin/env python3
"""Hand checks of the bias generator's figures at tt and 27 C, on the compiled schematic of dac3_bias."""
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BOLTZMANN = 1.380649e-23
BAND = (20.0, 20e3)
DELTA = 1e-3  # V, each way, for gm of the M1 replica
TEMPERATURE = 27.0

RIPPLE = "1 MHz ripple of the unit current (%/V), the source alone driven by the ripple of avdd, vbp and vcp against AC"

# (name, tolerance as a ratio each way)
CHECKS = {
    "unit current (uA), vref / Rx / 3 against the operating point": 1.03,
    "loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC": 1.3,
    "1 MHz ripple of the unit current (%/V), AC against the transient bench": 1.3,
    RIPPLE: 1.05,
    "Rx thermal noise at the input (uV), by formula against .noise": 1.05,
}


class CheckError(Exception):
    pass


def load_probe():
    path = ROOT / "doc" / "probes" / "rx_candidates.py"
    spec = importlib.util.spec_from_file_location("rx_candidates", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# NETLIST
def cards(text, cell):
    """(name, nets, model, params) of every card of one subcircuit, continuation lines joined."""
    found = re.search(rf"(?ms)^\.subckt {cell} .*?$(.*?)^\.ends", text.replace("\n+", " "))
    if not found:
        raise CheckError(f"the netlist holds no subcircuit {cell}")
    result = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        result.append((words[0].lower(), plain[:-1], plain[-1], params))
    return result


def on_nets(terminals, nets):
    named = dict(zip(("d", "g", "s", "b"), terminals))
    return all(named.get(key) == value for key, value in nets.items())


def find(devices, model, **nets):
    """Devices of one model whose terminals (d, g, s, or a, b for a resistor) are the nets given."""
    chosen = [(name, terminals, params) for name, terminals, kind, params in devices
              if kind == model and on_nets(terminals, nets)]
    if not chosen:
        raise CheckError(f"no {model} with {nets}")
    return chosen


def nmos_models(kit):
    """The kit's nMOS models, the standard one first."""
    return [kit.model("nfet")] + [kit.models["nfet_lvt"]] * ("nfet_lvt" in kit.models)


def flavour(devices, models, **nets):
    """Which of models the devices on the nets are; none, or a mix of two, fails."""
    held = sorted({kind for _, terminals, kind, _ in devices if kind in models and on_nets(terminals, nets)})
    if len(held) != 1:
        raise CheckError(f"the devices with {nets} are {' and '.join(held) or 'none'} of {', '.join(models)}")
    return held[0]


def resistors(devices, model):
    """The resistor string from vx: every card of the resistor model."""
    chosen = [(name, terminals) for name, terminals, kind, _ in devices if kind == model]
    if not chosen:
        raise CheckError(f"no {model} in the netlist")
    return chosen


# RUNS
def values(text, names):
    """The number printed as 'name = number' for every name; a missing or garbled one fails."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    result = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise CheckError(f"the run printed no {name}")
        if not re.fullmatch(NUMBER, value):
            raise CheckError(f"the run printed {name} = {value}, which is no number")
        result[name] = float(value)
    return result


def ngspice(folder, deck, corner_text, temperature=TEMPERATURE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(corner_text + f"\n.temp {temperature:g}\n")
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    problems = run_problems(done.stdout, done.stderr, done.returncode)
    if problems:
        raise CheckError(f"{folder}: {'; '.join(problems[:3])}")
    return done.stdout


# COMPARISON
def compare(name, hand, simulated, tolerance):
    """One row: passes when the two agree within the tolerance ratio, either way."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise CheckError(f"{name}: hand {hand!r} and simulated {simulated!r} must be positive numbers")
    ratio = simulated / hand
    return {"name": name, "hand": hand, "simulated": simulated, "ratio": ratio,
            "pass": 1 / tolerance <= ratio <= tolerance}


def thermal_noise(resistance, gain, input_resistor, band=BAND, temperature=TEMPERATURE):
    """RMS noise at the modulator input of a resistor whose current reaches the output with the given gain."""
    kelvin = temperature + 273.15
    return input_resistor * gain * math.sqrt(4 * BOLTZMANN * kelvin * (band[1] - band[0]) / resistance)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "sky130" / "dac3"))
    parser.add_argument("--rundir", default=os.path.join(tempfile.gettempdir(), "bias_hand_check"))
    parser.add_argument("--bench", default=str(ROOT / "doc" / "bias" / "runs" / "bias_schematic.txt"),
                        help="printed figures of the bias bench on the schematic, for its 1 MHz ripple at tt and 27 C")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("hand_check: PDK_ROOT is not set")
    try:
        rows, notes = run(Path(args.build), Path(args.rundir), pdk_root, bench_ripple(Path(args.bench)))
    except CheckError as error:
        sys.exit(f"hand_check: {error}")
    print("| Check | Estimate or first run | Simulation | Ratio | Within |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['name']} | {row['hand']:.4g} | {row['simulated']:.4g} | {row['ratio']:.3f} | {'yes' if row['pass'] else 'NO'} |")
    for note in notes:
        print(f"\n{note}")
    if not all(row["pass"] for row in rows):
        sys.exit(1)


def bench_ripple(path, corner="tt", temperature="27"):
    """ac_p_pct_per_v of the bias bench at one corner, from the lines that signoff sim printed."""
    if not path.is_file():
        raise CheckError(f"{path} is missing: run doc/bias/run_study.sh")
    for line in path.read_text().splitlines():
        found = re.match(rf"bias {corner} temp=({NUMBER}):", line)
        if found and float(found[1]) == float(temperature):
            found = re.search(rf"\bac_p_pct_per_v=({NUMBER})(?:,|$)", line)
            if not found:
                raise CheckError(f"{path.name}: the line of {corner} at {temperature} C has no ac_p_pct_per_v")
            return float(found[1])
    raise CheckError(f"{path.name} has no line of {corner} at {temperature} C")


def run(build, rundir, pdk_root, transient_ripple):
    from mudbrick.benches import TEMPLATES, context
    from mudbrick.kit import Kit

    kit = Kit.load("sky130")
    sizes = kit.blocks["dac3"]
    # What the benches read of dac3_core, taken from the kit as make compile sets it, so that the check of the
    # generator does not depend on drawing the core
    core = SimpleNamespace(kit=kit, elements=7, unit_w=4.0, unit_l=2.0, series=dict(sizes["source_series"]),
                           parallel=dict(sizes["source_parallel"]), cascode={"fingers": 1, **sizes["cascode"]})
    bench = context(core)
    bias = sizes["bias"]
    pfet, nfet, nmos = kit.model("pfet"), kit.model("nfet"), nmos_models(kit)
    netlist = build / "dac3_bias.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing: run make compile")
    devices = cards(netlist.read_text(), "dac3_bias")
    corner = load_probe().model_lines(pdk_root, "tt", "typ")

    # DEVICES BY THEIR NETS
    m1 = find(devices, pfet, g="vbp", d="p1")
    pair_model = flavour(devices, nmos, g="vx", d="da")
    pair_a = find(devices, pair_model, g="vx", d="da")
    width = f"{bias['rx_width']:.2f}".replace(".", "p")
    rx = resistors(devices, f"{kit.model('resistor')}_{width}")
    # vbp sees the gates of pMOS devices, which couple it to avdd, and the drains of nMOS devices, which couple it to ground.
    on_vbp = [name for name, terminals, kind, _ in devices if kind == pfet and terminals[1] == "vbp"]
    ground_side = [(name, kind) for name, terminals, kind, _ in devices if kind in nmos and terminals[0] == "vbp"]
    if not on_vbp or not ground_side:
        raise CheckError("the netlist has no pMOS gate or no nMOS drain on vbp")

    def probe(name, model, parameter):
        return f"@m.xdut.{name}.m{model}[{parameter}]"

    stand_in = TEMPLATES.get_template("stand_in.spice.j2").render(**bench)
    deck_names = [f"xsp{index}" for index in range(core.series["p"])] + [f"xlp{index}" for index in range(core.series["p"])]
    lines = ["* dac3_bias hand checks at tt and 27 C", ".include corner.spice", f".include {netlist.resolve()}",
             f".param vdd={kit.vdd} vcm={kit.vdd / 2} vref={sizes['vref']} ri={bench['input_resistor']}",
             "Vdd avdd 0 dc {vdd} ac 0", "Vref vref 0 dc {vref} ac 0", "Xdut avdd 0 vref vbp vcp vbn vcn dac3_bias",
             stand_in, "Hp sense 0 vp {ri}", "Hn nout sense vn {-ri}", ".control", "op"]
    prints = ["i(vp)", "v(avdd)", "v(vbp)", "v(xdut.p1)", "v(vcp)", "v(vcn)", "v(psrc)", "v(nsrc)", "v(xdut.kick)"]
    lines.append("print " + " ".join(prints))
    idents = []
    for name, _, _ in m1:
        idents.append(probe(name, pfet, "id"))
    for name, _, _ in pair_a:
        idents.append(probe(name, pair_model, "gm"))
    gate_caps = [probe(name, pfet, "cgg") for name in on_vbp] + [f"@m.{name}.m{pfet}[cgg]" for name in deck_names]
    drain_caps = [probe(name, kind, part) for name, kind in ground_side for part in ("capbd", "cgd")]
    idents += gate_caps + drain_caps
    for ident in idents:
        lines.append(f"print {ident}")
    lines += ["alter @vref[acmag] = 1", "ac dec 40 1 1g", "let loop = v(xdut.vx)/(1 - v(xdut.vx))",
              "let loop_mag = mag(loop)", "meas ac ugf_hz when loop_mag=1 fall=1",
              "alter @vref[acmag] = 0", "alter @vdd[acmag] = 1", "ac lin 1 1meg 1meg",
              "let vsg_ripple = mag(v(avdd) - v(vbp))", "let unit_ripple = mag(i(vp))", "print vsg_ripple unit_ripple",
              "let vbp_re = real(v(vbp))", "let vbp_im = imag(v(vbp))", "let vcp_re = real(v(vcp))",
              "let vcp_im = imag(v(vcp))", "print vbp_re vbp_im vcp_re vcp_im",
              "let da_ripple = mag(v(avdd) - v(xdut.da))", "let vx_ripple = mag(v(xdut.vx))", "print da_ripple vx_ripple",
              "noise v(nout) vref dec 20 20 20k 1", "let rx_sq = 0"]
    for name, _ in rx:
        for part in ("rbody", "rhead"):
            lines.append(f"let rx_sq = rx_sq + onoise_total_r.xdut.{name}.x0.{part}^2")
    lines += ["let rx_uv = 1e6*sqrt(rx_sq)", "print rx_uv", ".endc", ".end"]
    first = ngspice(rundir / "closed", "\n".join(lines) + "\n", corner)
    names = prints + ["vsg_ripple", "unit_ripple", "vbp_re", "vbp_im", "vcp_re", "vcp_im", "da_ripple", "vx_ripple", "rx_uv",
             "ugf_hz"] + idents
    got = values(first, names)

    # M1 REPLICA, OPEN LOOP, FOR GM/ID
    rows, chains = bias["rows"], bias["reference"]
    vsg, vsd = got["v(avdd)"] - got["v(vbp)"], got["v(avdd)"] - got["v(xdut.p1)"]
    replica = ["* M1 replica for gm/Id", ".include corner.spice", f"Vs s 0 {kit.vdd}", f"Vd d 0 {kit.vdd - vsd:.6f}",
               f"Vg g 0 {kit.vdd - vsg:.6f}"]
    nodes = ["s"] + [f"n{index}" for index in range(1, rows)] + ["d"]
    for index in range(rows):
        replica.append(f"X{index} {nodes[index + 1]} g {nodes[index]} s {pfet} W={core.unit_w} L={core.unit_l} m={chains}")
    replica += [".control", f"alter vg dc = {kit.vdd - vsg + DELTA:.6f}", "op", "let low = -i(vd)", 'set low = "$&low"',
                f"alter vg dc = {kit.vdd - vsg - DELTA:.6f}", "op", "let high = -i(vd)",
                f"let gm1 = (high - $low)/{2 * DELTA}", "print gm1", f"alter vg dc = {kit.vdd - vsg:.6f}", "op", "let id1 = -i(vd)",
                "print id1", ".endc", ".end"]
    second = ngspice(rundir / "replica", "\n".join(replica) + "\n", corner)
    open_loop = values(second, ["gm1", "id1"])

    # SOURCE ALONE, DRIVEN BY THE CLOSED LOOP'S RIPPLE
    # The source composite and its cascode, with avdd, vbp and vcp carrying the phasors of the closed run at 1 MHz.
    # The same run splits the ripple into what is left when both gates follow avdd exactly, and what VSG and the
    # cascode gate's lag behind avdd add.
    series, chains_p, cascode = core.series["p"], core.parallel["p"], core.cascode
    gate, cascode_gate = (complex(got[f"{node}_re"], got[f"{node}_im"]) for node in ("vbp", "vcp"))
    cases = {"all": (1, gate, cascode_gate), "follow": (1, 1, 1), "vsg": (0, gate - 1, 0), "cascode": (0, 0, cascode_gate - 1)}
    lone = ["* source composite and cascode driven by the closed loop's ripple", ".include corner.spice",
            f"Vs avdd 0 dc {kit.vdd} ac 0", f"Vg vbp 0 dc {got['v(vbp)']:.6f} ac 0", f"Vc vcp 0 dc {got['v(vcp)']:.6f} ac 0"]
    nodes = ["avdd"] + [f"n{index}" for index in range(1, series)] + ["psrc"]
    for index in range(series):
        lone.append(f"X{index} {nodes[index + 1]} vbp {nodes[index]} avdd {pfet} W={core.unit_w} L={core.unit_l} m={chains_p}")
    lone += [f"Xc out vcp psrc avdd {pfet} W={cascode['w']} L={cascode['l']} nf={cascode['fingers']}",
             f"Vo out 0 dc {kit.vdd / 2}", ".control", "op", "let unit = i(vo)", 'set unit = "$&unit"']
    for label, phasors in cases.items():
        for source, phasor in zip(("vs", "vg", "vc"), phasors):
            phasor = complex(phasor)
            lone += [f"alter @{source}[acmag] = {abs(phasor):.6e}",
                     f"alter @{source}[acphase] = {math.degrees(math.atan2(phasor.imag, phasor.real)):.4f}"]
        lone += ["ac lin 1 1meg 1meg", f"let lone_{label} = 100*mag(i(vo))/abs($unit)", f"print lone_{label}"]
    lone += [".endc", ".end"]
    third = ngspice(rundir / "lone", "\n".join(lone) + "\n", corner)
    paths = values(third, [f"lone_{label}" for label in cases])

    # HAND FIGURES
    iref = sum(got[probe(name, pfet, "id")] for name, _, _ in m1)
    resistance = sizes["vref"] / iref
    gm_a = sum(got[probe(name, pair_model, "gm")] for name, _, _ in pair_a)
    gm_per_id = open_loop["gm1"] / open_loop["id1"]
    gm1 = gm_per_id * iref
    avdd_side = sum(got[ident] for ident in gate_caps)
    ground = sum(abs(got[ident]) for ident in drain_caps)
    ratio = core.parallel["p"] * rows / (core.series["p"] * chains)
    unit = got["i(vp)"]
    rx_nominal = bias["rx"] * 1e3
    gain = 2 * ratio  # the source and the sink both follow Iref
    ri = float(bench["input_resistor"])
    unit_ac = 100 * got["unit_ripple"] / unit
    divider = ground / (avdd_side + ground)
    rows = [
        compare("unit current (uA), vref / Rx / 3 against the operating point", 1e6 * sizes["vref"] / rx_nominal * ratio,
                1e6 * unit, CHECKS["unit current (uA), vref / Rx / 3 against the operating point"]),
        compare("loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC",
                1e-6 * gm_a * gm1 * resistance / (2 * math.pi * avdd_side), 1e-6 * got["ugf_hz"],
                CHECKS["loop unity gain (MHz), gm_a gm1 Rx / (2 pi C_vbp) against AC"]),
        compare("1 MHz ripple of the unit current (%/V), AC against the transient bench", transient_ripple, unit_ac,
                CHECKS["1 MHz ripple of the unit current (%/V), AC against the transient bench"]),
        compare(RIPPLE, paths["lone_all"], unit_ac, CHECKS[RIPPLE]),
        compare("Rx thermal noise at the input (uV), by formula against .noise", 1e6 * thermal_noise(rx_nominal, gain, ri),
                got["rx_uv"], CHECKS["Rx thermal noise at the input (uV), by formula against .noise"]),
    ]
    notes = [f"Operating point: vcp {got['v(vcp)']:.3f} V, vcn {got['v(vcn)']:.3f} V, source composite VSD "
             f"{got['v(avdd)'] - got['v(psrc)']:.3f} V, sink composite VDS {got['v(nsrc)']:.3f} V, kick {1e3 * got['v(xdut.kick)']:.2f} mV.",
             f"gm/Id of M1 {gm_per_id:.2f} /V at {1e6 * iref:.3f} uA, gm_a {1e6 * gm_a:.2f} uS, C_vbp {1e12 * avdd_side:.2f} pF, "
             f"Rx {resistance / 1e3:.2f} kohm.",
             f"The source alone moves by {paths['lone_follow']:.3g} %/V at 1 MHz when vbp and vcp follow avdd exactly, by "
             f"{paths['lone_vsg']:.3g} %/V from the VSG ripple of the closed run alone and by {paths['lone_cascode']:.3g} %/V "
             f"from vcp's lag behind avdd alone.",
             f"The capacitive divider at vbp, C_g / (C_a + C_g) = {1e15 * ground:.1f} fF / {1e12 * (avdd_side + ground):.2f} pF, "
             f"gives {divider:.3g} of the avdd ripple across VSG, against {got['vsg_ripple']:.3g} in the AC run. In the same run "
             f"avdd - da carries {got['da_ripple']:.3g} and vx {got['vx_ripple']:.3g} of the ripple."]
    return rows, notes

if __name__ == "__main__":
    main()
