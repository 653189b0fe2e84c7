#!/usr/bin/env python3
"""Variants of the compiled dac3_bias schematic at tt and 27 C: start-up without the leaker, and the decoupling."""
import argparse
import math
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
spec = importlib.util.spec_from_file_location("headroom", HERE / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)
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


def card_nets(line):
    words = line.split()
    return words[0], [word for word in words[1:] if "=" not in word][:-1]


def chain(text, drain, gate, rail, cell="dac3_bias"):
    """Every card of the series chains from rail to drain whose gates are on gate."""
    cards = [line for line, device in subcircuit_lines(text, cell) if device]
    found, frontier = [], {drain}
    while frontier:
        step = [line for line in cards if card_nets(line)[1][0] in frontier and card_nets(line)[1][1] == gate and line not in found]
        found += step
        frontier = {card_nets(line)[1][2] for line in step} - {rail}
    if not found:
        raise CheckError(f"no chain on {gate} drains to {drain}")
    return found


def twin(line, keep):
    """A copy of a card in parallel: its name and every net outside keep get a suffix."""
    name, nets = card_nets(line)
    words = line.split()
    renamed = [name + "_twin"] + [net if net in keep else net + "_twin" for net in nets] + words[1 + len(nets):]
    return " ".join(renamed)


def doubled_reference(text, kit_resistor, cell="dac3_bias"):
    """The netlist with M1, M3 and M4, their cascodes and Rx doubled in parallel, so Iref is six unit currents."""
    ports = {"avdd", "avss", "vref", "vbp", "vcp", "vbn", "vcn", "p1", "p3", "n4", "vx"}
    extra = []
    for drain, gate, rail in (("p1", "vbp", "avdd"), ("p3", "vbp", "avdd"), ("n4", "vbn", "avss")):
        extra += [twin(line, ports) for line in chain(text, drain, gate, rail, cell)]
    cascodes = [line for line, device in subcircuit_lines(text, cell) if device and tuple(card_nets(line)[1][1:3]) in
                (("vcp", "p1"), ("vcp", "p3"), ("vcn", "n4"))]
    resistors = [line for line, device in subcircuit_lines(text, cell) if device and line.split()[4].startswith(kit_resistor)]
    if len(cascodes) != 3 or not resistors:
        raise CheckError(f"found {len(cascodes)} of the three reference cascodes and {len(resistors)} resistor cards")
    extra += [twin(line, ports) for line in cascodes + resistors]
    return text.replace(f".ends {cell}", "\n".join(extra) + f"\n.ends {cell}", 1)


def noise_groups(text, kit, cell="dac3_bias"):
    """Instance names of dac3_bias by the part they belong to, for the noise breakdown."""
    groups = {"M1": chain(text, "p1", "vbp", "avdd", cell), "M3": chain(text, "p3", "vbp", "avdd", cell),
              "M4": chain(text, "n4", "vbn", "avss", cell)}
    devices = [line for line, device in subcircuit_lines(text, cell) if device]
    groups["OA_b pair"] = [line for line in devices if card_nets(line)[1][1] in ("vx", "vref") and card_nets(line)[1][2] == "tail"]
    groups["OA_b load"] = [line for line in devices if card_nets(line)[1][1] == "da" and card_nets(line)[1][2] == "avdd"]
    groups["Rx"] = [line for line in devices if line.split()[4].startswith(kit.model("resistor"))]
    named = {line for lines in groups.values() for line in lines}
    groups["the rest"] = [line for line in devices if line not in named]
    return {part: [card_nets(line)[0].lower() for line in lines] for part, lines in groups.items()}


def breakdown(printed, groups):
    """(part, flicker uV, all uV) from the 'onoise_total...' lines that print all wrote after .noise."""
    values = {}
    for match in re.finditer(r"(?m)^(onoise_total\S*)\s*=\s*(\S+)$", printed):
        values[match[1].lower()] = float(match[2])
    if "onoise_total" not in values:
        raise CheckError("the noise run printed no onoise_total")
    rows = []
    for part, names in groups.items():
        flicker = whole = 0.0
        for key, value in values.items():
            instance = re.match(r"onoise_total[._][mr]\.xdut\.([^.]+)\.", key)
            if not instance or instance[1] not in names:
                continue
            if key.endswith("1overf"):
                flicker += value * value
            elif re.fullmatch(r"onoise_total\.m\.xdut\.[^.]+\.m\w+|onoise_total_r\.xdut\.[^.]+\.x0\.r(body|head)", key):
                whole += value * value
        rows.append((part, 1e6 * math.sqrt(flicker), 1e6 * math.sqrt(whole)))
    return rows


def standard_pair(text, kit, cell="dac3_bias"):
    """The netlist with every low-threshold nMOS card written with the standard nMOS model; at least one must change."""
    lvt, standard = kit.model("nfet_lvt"), kit.model("nfet")
    out, changed = [], 0
    for line, device in subcircuit_lines(text, cell):
        if device and line.split()[5 if len(card_nets(line)[1]) == 4 else 4] == lvt:
            line = line.replace(f" {lvt} ", f" {standard} ", 1)
            changed += 1
        out.append(line)
    if not changed:
        raise CheckError(f"{cell} has no {lvt} device")
    return "\n".join(out) + "\n"


def run_bench(build, rundir, netlist_text, bench, names, corner, extra_control=""):
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = rundir / "dac3_bias_variant.spice"
    netlist.write_text(netlist_text)
    deck = (build / f"{bench}.spice").read_text()
    deck = deck.replace("\n.control", f"\n.include {netlist.resolve()}\n.control", 1).replace("\n", "\n.include corner.spice\n", 1)
    if extra_control:
        deck = deck.replace("\n.endc", f"\n{extra_control}\n.endc", 1)
    printed = hand_check.ngspice(rundir / "run", deck, corner)
    return (hand_check.values(printed, names), printed) if extra_control else hand_check.values(printed, names)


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

        # NOISE BY PART, AND THE REFERENCE DOUBLED
        from mudbrick.kit import Kit
        kit = Kit.load("sky130")
        figures, printed = run_bench(build, rundir / "noise_parts", text, "bias_noise", ["bias_uv"], corner, "print all")
        parts = breakdown(printed, noise_groups(text, kit))
        doubled = doubled_reference(text, kit.model("resistor"))
        double = run_bench(build, rundir / "doubled", doubled, "bias", ["iunit_p_ua", "dac_ua", "ac_p_pct_per_v", "ac_n_pct_per_v"], corner)
        double |= run_bench(build, rundir / "doubled_noise", doubled, "bias_noise", ["bias_uv", "element_uv"], corner)

        # THE PAIR OF STANDARD NMOS
        standard = standard_pair(text, kit)
        _, printed = run_bench(build, rundir / "standard_noise", standard, "bias_noise", ["bias_uv"], corner, "print all")
        standard_parts = breakdown(printed, noise_groups(standard, kit))
        folder = rundir / "standard_build"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "dac3_bias.spice").write_text(standard)
        (folder / "bias.spice").write_text((build / "bias.spice").read_text())
        tails = []
        for point in (("ss", 0.0), ("ff", 0.0)):
            _, current, drain = headroom.run(folder, rundir / f"standard_{point[0]}", pdk_root, *point)
            margins = dict(_)
            tails.append((point, margins["OA_b tail, drain-side units"][0], current, drain))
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
    print(f"\nNoise of the generator by part, at the modulator input (bias alone {figures_total(parts):.2f} uV):")
    print("| Part | Flicker (uV) | All (uV) |")
    print("|---|---|---|")
    for part, flicker, whole in parts:
        print(f"| {part} | {flicker:.2f} | {whole:.2f} |")
    print(f"\nWith the pair of standard nMOS (same sizes), at tt and 27 C: bias alone {figures_total(standard_parts):.2f} uV, "
          f"of which the pair {dict((part, whole) for part, _, whole in standard_parts)['OA_b pair']:.2f} uV "
          f"({dict((part, flicker) for part, flicker, _ in standard_parts)['OA_b pair']:.2f} uV flicker). OA_b's tail:")
    for (corner_name, temperature), margin, current, drain in tails:
        print(f"  {corner_name}, {temperature:g} C: VDS - Vdsat {margin:.0f} mV, {current:.3f} uA, drain at {drain:.3f} V")
    print(f"\nWith M1, M3, M4, their cascodes and Rx doubled (Iref of six unit currents): unit current "
          f"{double['iunit_p_ua']:.3f} uA, whole DAC {double['dac_ua']:.2f} uA, bias alone {double['bias_uv']:.2f} uV, "
          f"element with bias {double['element_uv']:.2f} uV, 1 MHz ripple {double['ac_p_pct_per_v']:.3f} (p) and "
          f"{double['ac_n_pct_per_v']:.3f} (n) %/V.")


def figures_total(parts):
    return math.sqrt(sum(whole * whole for _, _, whole in parts))


if __name__ == "__main__":
    main()
