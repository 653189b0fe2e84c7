#!/usr/bin/env python3
"""Variants of the compiled dac3_bias schematic at tt and 27 C: start-up without the leaker, and the decoupling."""
import argparse
import importlib.util
import os
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("hand_check", HERE / "hand_check.py")
hand_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_check)
CheckError = hand_check.CheckError
BIAS_NETS = ("vbp", "vcp", "vbn", "vcn")


def subcircuit_lines(text, cell):
    """(line, inside) for every line, continuation lines joined."""
    inside = False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        yield line, inside and bool(words) and words[0][0] in "Xx" and len(words) > 4


def without_leaker(text, cell="dac3_bias", kick="kick"):
    """The netlist with every device whose gate is the leaker's control net left out; at least one must go."""
    kept, dropped = [], []
    for line, device in subcircuit_lines(text, cell):
        if device and line.split()[2] == kick:
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if not dropped:
        raise CheckError(f"no device of {cell} has its gate on {kick}")
    return "\n".join(kept) + "\n", dropped


def decaps(text, cell="dac3_bias"):
    """MOS capacitors: drain, source and body on one rail, gate on a bias net."""
    found = []
    for line, device in subcircuit_lines(text, cell):
        words = line.split()
        if device and words[1] == words[3] == words[4] and words[2] in BIAS_NETS:
            found.append(line)
    if not found:
        raise CheckError(f"{cell} has no MOS capacitor on {', '.join(BIAS_NETS)}")
    return found


def scaled_decaps(text, factor, cell="dac3_bias"):
    """The netlist with its MOS capacitors taken out (factor 0) or repeated factor times."""
    whole = decaps(text, cell)
    if factor < 0 or factor != int(factor):
        raise CheckError(f"the decoupling factor {factor} is no whole number of copies")
    out = []
    for line, device in subcircuit_lines(text, cell):
        if line in whole:
            name, rest = line.split(" ", 1)
            out += [f"{name}{'' if copy == 0 else f'_copy{copy}'} {rest}" for copy in range(int(factor))]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run_bench(build, rundir, netlist_text, bench, names, corner):
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = rundir / "dac3_bias_variant.spice"
    netlist.write_text(netlist_text)
    deck = (build / f"{bench}.spice").read_text()
    deck = deck.replace("\n.control", f"\n.include {netlist.resolve()}\n.control", 1).replace("\n", "\n.include corner.spice\n", 1)
    return hand_check.values(hand_check.ngspice(rundir / "run", deck, corner), names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(hand_check.ROOT / "build" / "sky130" / "dac3"))
    parser.add_argument("--rundir", default=os.path.join(tempfile.gettempdir(), "bias_variants"))
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("variants: PDK_ROOT is not set")
    build, rundir = Path(args.build), Path(args.rundir)
    try:
        for name in ("dac3_bias.spice", "bias.spice", "bias_startup.spice", "bias_noise.spice"):
            if not (build / name).is_file():
                raise CheckError(f"{build / name} is missing: run make compile")
        corner = hand_check.load_probe().model_lines(pdk_root, "tt", "typ")
        text = (build / "dac3_bias.spice").read_text()

        # START-UP WITHOUT THE LEAKER
        stripped, dropped = without_leaker(text)
        names = [f"{ramp}_{part}" for ramp in ("fast", "slow") for part in ("p_ua", "n_ua")]
        started = run_bench(build, rundir / "no_leaker", stripped, "bias_startup", names, corner)

        # DECOUPLING: NONE, AS DRAWN, FOUR TIMES
        rows = []
        for factor in (0, 1, 4):
            variant = scaled_decaps(text, factor)
            figures = run_bench(build, rundir / f"decap_{factor}", variant, "bias",
                                ["ac_p_pct_per_v", "ac_n_pct_per_v", "pm_deg", "settle_ns"], corner)
            figures |= run_bench(build, rundir / f"decap_{factor}_noise", variant, "bias_noise", ["bias_uv"], corner)
            rows.append((factor, figures))
    except CheckError as error:
        sys.exit(f"variants: {error}")

    print(f"Start-up without the leaker ({', '.join(dropped)} left out), tt, 27 C:")
    for name in names:
        print(f"  {name} = {started[name]:.4g}")
    print("\n| Decoupling | 1 MHz p (%/V) | 1 MHz n (%/V) | Phase margin (deg) | Step settling (ns) | Bias noise (uV) |")
    print("|---|---|---|---|---|---|")
    for factor, figures in rows:
        label = {0: "none", 1: "as drawn"}.get(factor, f"{factor} times")
        print(f"| {label} | {figures['ac_p_pct_per_v']:.3f} | {figures['ac_n_pct_per_v']:.3f} | {figures['pm_deg']:.1f} | "
              f"{figures['settle_ns']:.0f} | {figures['bias_uv']:.2f} |")


if __name__ == "__main__":
    main()
