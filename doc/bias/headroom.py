#!/usr/bin/env python3
"""VDS - Vdsat of every device of the bias path and of the stand-in element, on the compiled schematic of dac3_bias,
at the highest-current corner (ff with low resistors, 0 C) and at both swing ends."""
import argparse
import importlib.util
import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("hand_check", HERE / "hand_check.py")
hand_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_check)
CheckError = hand_check.CheckError
SHIFTS = (0.2, -0.2)  # V, outputs at vcm + 200 mV and vcm - 200 mV

# (label, model kind, nets of the devices in dac3_bias); every device found is read, and the least margin kept.
# The pair may be either nMOS flavour.
BIAS_DEVICES = (
    ("M1, drain-side units", "pfet", {"g": "vbp", "d": "p1"}),
    ("M1c", "pfet", {"g": "vcp", "d": "vx"}),
    ("M3, drain-side units", "pfet", {"g": "vbp", "d": "p3"}),
    ("M3c", "pfet", {"g": "vcp", "d": "vbn"}),
    ("M4, drain-side units", "nfet", {"g": "vbn", "d": "n4"}),
    ("M4c", "nfet", {"g": "vcn", "d": "vbn"}),
    ("OA_b tail, drain-side units", "nfet", {"g": "vbn", "d": "tail"}),
    ("OA_b pair, Mb", "nmos", {"g": "vref", "d": "vbp"}),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(hand_check.ROOT / "build" / "sky130" / "dac3"))
    parser.add_argument("--rundir", default=os.path.join(tempfile.gettempdir(), "bias_headroom"))
    parser.add_argument("--corner", default="ff", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=float, default=0.0)
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("headroom: PDK_ROOT is not set")
    try:
        rows = run(Path(args.build), Path(args.rundir), pdk_root, args.corner, args.temp)
    except CheckError as error:
        sys.exit(f"headroom: {error}")
    print(f"VDS - Vdsat in mV at {args.corner} and {args.temp:g} C, least of each group")
    print("| Device | outputs at vcm + 200 mV | outputs at vcm - 200 mV |")
    print("|---|---|---|")
    for label, margins in rows[0]:
        print(f"| {label} | {margins[0]:.0f} | {margins[1]:.0f} |")
    print(f"\nOA_b tail: {rows[1]:.3f} uA, drain at {rows[2]:.3f} V")


def run(build, rundir, pdk_root, corner, temperature):
    from mudbrick.kit import Kit

    kit = Kit.load("sky130")
    models = device_models(kit)
    netlist, deck = build / "dac3_bias.spice", build / "bias.spice"
    for path in (netlist, deck):
        if not path.is_file():
            raise CheckError(f"{path} is missing: run make compile")
    devices = hand_check.cards(netlist.read_text(), "dac3_bias")
    groups = []
    for label, kind, nets in BIAS_DEVICES:
        model = hand_check.flavour(devices, models[kind], **nets)
        found = hand_check.find(devices, model, **nets)
        groups.append((label, [f"@m.xdut.{name}.m{model}" for name, _, _ in found]))
    pfet, nfet = kit.model("pfet"), kit.model("nfet")
    series = max(int(name[3:]) for name in _instances(deck.read_text(), "Xsp"))
    groups += [("source, drain-side unit", [f"@m.xsp{series}.m{pfet}"]), ("source cascode", [f"@m.xcp.m{pfet}"]),
               ("sink, drain-side unit", [f"@m.xsn{series}.m{nfet}"]), ("sink cascode", [f"@m.xcn.m{nfet}"])]

    text = deck.read_text()
    control = text.index(".control")
    lines = [text[:control].replace("\n", f"\n.include corner.spice\n.include {netlist.resolve()}\n", 1), ".control"]
    names = []
    for index, shift in enumerate(SHIFTS):
        lines += [f"alter vp dc = {shift}", f"alter vn dc = {shift}", "op"]
        for group, (label, probes) in enumerate(groups):
            for item, probe in enumerate(probes):
                name = f"m{index}_{group}_{item}"
                lines.append(f"let {name} = 1000*(abs({probe}[vds]) - abs({probe}[vdsat]))")
                lines.append(f"print {name}")
                names.append(name)
    tail = [f"@m.xdut.{name}.m{nfet}" for name, _, _ in hand_check.find(devices, nfet, g="vbn", d="tail")]
    lines += ["alter vp dc = 0", "alter vn dc = 0", "op", "let tail_ua = 1e6*(" + " + ".join(f"{probe}[id]" for probe in tail) + ")",
              "let tail_v = v(xdut.tail)", "print tail_ua tail_v", ".endc", ".end"]
    names += ["tail_ua", "tail_v"]
    corner_text = hand_check.load_probe().model_lines(pdk_root, corner, {"tt": "typ", "ss": "high", "ff": "low"}[corner])
    got = hand_check.values(hand_check.ngspice(rundir, "\n".join(lines) + "\n", corner_text, temperature), names)
    return least_margins(got, groups), got["tail_ua"], got["tail_v"]


def device_models(kit):
    """The models that each kind of BIAS_DEVICES may have."""
    return {"pfet": [kit.model("pfet")], "nfet": [kit.model("nfet")], "nmos": hand_check.nmos_models(kit)}


def least_margins(got, groups):
    """(label, [least margin at each swing end]) of every group, from values named m{end}_{group}_{device}."""
    rows = []
    for group, (label, probes) in enumerate(groups):
        ends = []
        for index in range(len(SHIFTS)):
            names = [f"m{index}_{group}_{item}" for item in range(len(probes))]
            missing = [name for name in names if name not in got]
            if missing or not names:
                raise CheckError(f"{label}: no margin {', '.join(missing) or 'at all'}")
            ends.append(min(got[name] for name in names))
        rows.append((label, ends))
    return rows


def _instances(text, prefix):
    found = [line.split()[0] for line in text.splitlines() if line.startswith(prefix)]
    if not found:
        raise CheckError(f"the bench has no {prefix} devices")
    return found


if __name__ == "__main__":
    main()
