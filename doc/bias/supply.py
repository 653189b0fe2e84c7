#!/usr/bin/env python3
"""Supply sensitivity of the unit current with one part of the generator or of the stand-in made ideal, at tt and
27 C, ff and 0 C and ss and 85 C, on the compiled schematic of dac3_bias or a netlist given."""
import argparse
import importlib.util
import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("variants", HERE / "variants.py")
variants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variants)
hand_check = variants.hand_check
CheckError = hand_check.CheckError
POINTS = (("tt", 27.0), ("ff", 0.0), ("ss", 85.0))
SIDES = {"tt": "typ", "ss": "high", "ff": "low"}
FIGURES = ("dc_p", "dc_n", "ac_p", "ac_n", "vx_mv", "vcp_vv", "m6_mv", "pm_deg")
AVDD_SIDE = ("da", "vcp", "avdd", "p1", "vbp")  # nets that follow avdd at 1 MHz
HOLD_PASSES = 6

# Each "hold" source is set to its net's value at the first operating point, then held there.
CONTROL = """.control
op
{holds}op
let m6_mv = 1000*(abs({m6}[vds]) - abs({m6}[vdsat]))
print m6_mv
let ip0 = i(vp)
let in0 = i(vn)
set ip0 = "$&ip0"
set in0 = "$&in0"
alter vripple dc = 0.05
op
let ph = i(vp)
let nh = i(vn)
let xh = v(xdut.vx)
let ch = v(vcp)
set ch = "$&ch"
set ph = "$&ph"
set nh = "$&nh"
set xh = "$&xh"
alter vripple dc = -0.05
op
let dc_p = 100*($ph - i(vp))/$ip0/0.1
let dc_n = 100*($nh - i(vn))/$in0/0.1
let vx_mv = 1000*($xh - v(xdut.vx))/0.1
let vcp_vv = ($ch - v(vcp))/0.1
print dc_p dc_n vx_mv vcp_vv
alter vripple dc = 0
ac dec 40 1 1g
let loop = v(xdut.vx)/(1 - v(xdut.vx))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac loop_deg_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + loop_deg_at_ugf
print pm_deg
alter @vref[acmag] = 0
alter @vripple[acmag] = 1
ac lin 1 1meg 1meg
let ac_p = 100*mag(i(vp))/abs($ip0)
let ac_n = 100*mag(i(vn))/abs($in0)
print ac_p ac_n
.endc
.end
"""


def regated(deck, prefixes, gate, held):
    """The bench with the gate of every stand-in card named by one of prefixes moved from gate to held."""
    out, moved = [], 0
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].startswith(prefixes) and words[2] == gate:
            words[2] = held
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not moved:
        raise CheckError(f"no card of {', '.join(prefixes)} has its gate on {gate}")
    return "\n".join(out) + "\n"


def chain(text, drain, gate, rail, cell="dac3_bias"):
    """Every card of the series chains on gate from rail to drain, with either diffusion taken as the drain, because
    an extracted netlist does not keep which one is."""
    cards = [line for line, device in variants.subcircuit_lines(text, cell) if device]
    found, frontier = [], {drain}
    while frontier:
        step = [line for line in cards if line not in found and variants.card_nets(line)[1][1] == gate
                and {variants.card_nets(line)[1][0], variants.card_nets(line)[1][2]} & frontier]
        found += step
        frontier = {net for line in step for net in variants.card_nets(line)[1][0:3:2]} - frontier - {rail, drain}
    if not found:
        raise CheckError(f"no chain on {gate} drains to {drain}")
    return found


def ends_on(line, net):
    """The position of net among the card's drain and source (1 or 3 of its words), or None."""
    _, nets = variants.card_nets(line)
    return 1 if nets[0] == net else 3 if nets[2] == net else None


def held_drain(text, drain, gate, rail, cell="dac3_bias"):
    """The netlist with every chain on gate from rail to drain moved onto a held copy of drain, and their current
    copied into drain, so that they keep their current but no longer see drain move."""
    top = [line for line in chain(text, drain, gate, rail, cell) if ends_on(line, drain)]
    tag = f"held_{drain}"
    for line in top:
        words = line.split()
        words[ends_on(line, drain)] = f"{tag}_d"
        text = text.replace(line, " ".join(words), 1)
    extra = [f"V{tag} {tag}_d {tag}_m dc 0", f"Vhold_{tag} {tag}_m {rail} dc 0", f"F{tag} {rail} {drain} V{tag} 1"]
    return text.replace(f".ends {cell}", "\n".join(extra) + f"\n.ends {cell}", 1)


def with_source(deck, line):
    """The bench with one more card ahead of its control block."""
    if "\n.control" not in deck:
        raise CheckError("the bench has no control block")
    return deck.replace("\n.control", f"\n{line}\n.control", 1)


def uncoupled(text, net, others, cell="dac3_bias"):
    """The netlist without its wiring capacitors between net and any of others; at least one must go."""
    kept, dropped = [], 0
    for line, _ in variants.subcircuit_lines(text, cell):
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4 and {words[1], words[2]} & {net} and {words[1], words[2]} & set(others):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise CheckError(f"the netlist has no capacitor between {net} and {', '.join(others)}")
    return "\n".join(kept) + "\n"


def cases(text, deck, extracted=False):
    """(label, netlist, bench, holds) of every case; holds are (source, expression) pairs."""
    wiring = [("vx kept from the wiring to da, vcp, avdd, p1 and vbp", uncoupled(text, "vx", AVDD_SIDE), deck, ())] if extracted else []
    return wiring + [
        ("as built", text, deck, ()),
        ("sink gate on a held vbn", text, with_source(regated(deck, ("Xsn",), "vbn", "vbn_held"), "Vheldbn vbn_held 0 dc 0"),
         (("vheldbn", "v(vbn)"),)),
        ("sink cascode on a held vcn", text, with_source(regated(deck, ("Xcn",), "vcn", "vcn_held"), "Vheldcn vcn_held 0 dc 0"),
         (("vheldcn", "v(vcn)"),)),
        ("source gate on vbp held to avdd", text,
         with_source(regated(deck, ("Xsp",), "vbp", "vbp_held"), "Vheldbp vbp_held avdd dc 0"), (("vheldbp", "v(vbp) - v(avdd)"),)),
        ("source cascode on vcp held to avdd", text,
         with_source(regated(deck, ("Xcp",), "vcp", "vcp_held"), "Vheldcp vcp_held avdd dc 0"), (("vheldcp", "v(vcp) - v(avdd)"),)),
        ("vcp feed M6 on a held drain", held_drain(text, "vcp", "vbn", "avss"), deck,
         (("v.xdut.vhold_held_vcp", "v(vcp)"),)),
        ("vcn feed M5 on a held drain", held_drain(text, "vcn", "vbp", "avdd"), deck,
         (("v.xdut.vhold_held_vcn", "v(vcn) - v(avdd)"),)),
        ("OA_b tail on a held drain", held_drain(text, "tail", "vbn", "avss"), deck,
         (("v.xdut.vhold_held_tail", "v(xdut.tail)"),)),
    ]


def feed_probe(text, drain, gate, rail, cell="dac3_bias"):
    """The operating-point name of the drain-side card of the chain on gate from rail to drain."""
    top = [line for line in chain(text, drain, gate, rail, cell) if ends_on(line, drain)]
    if len(top) != 1:
        raise CheckError(f"{len(top)} cards of the chain on {gate} end on {drain}")
    words = top[0].split()
    model = [word for word in words[1:] if "=" not in word][-1]
    return f"@m.xdut.{words[0].lower()}.m{model}"


def run_case(build, folder, netlist, deck, holds, corner, temperature, pdk_root, m6):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dac3_bias_variant.spice"
    path.write_text(netlist)
    head = deck[:deck.index(".control")]
    if "sin(0 0 1meg)" not in head:
        raise CheckError(f"{build / 'bias.spice'} has no ripple source on avdd")
    head = head.replace("dc 0 sin(0 0 1meg)", "dc 0 ac 0 sin(0 0 1meg)", 1)
    head = head.replace("\n", f"\n.include corner.spice\n.include {path.resolve()}\n", 1)
    # A held drain starts at its rail, which starves its own branch, so the hold is set from a fresh operating point
    # a few times over until it settles where the branch sits.
    once = "".join(f'let hold{index} = {expression}\nset hold{index} = "$&hold{index}"\nalter {source} dc = $hold{index}\n'
                   for index, (source, expression) in enumerate(holds))
    lines = "op\n".join([once] * HOLD_PASSES) if holds else ""
    corner_text = hand_check.load_probe().model_lines(pdk_root, corner, SIDES[corner])
    printed = hand_check.ngspice(folder / "run", head + CONTROL.format(holds=lines, m6=m6), corner_text, temperature)
    return hand_check.values(printed, FIGURES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(hand_check.ROOT / "build" / "sky130" / "dac3"))
    parser.add_argument("--rundir", default=os.path.join(tempfile.gettempdir(), "bias_supply"))
    parser.add_argument("--netlist", help="a netlist of dac3_bias to run instead of the compiled schematic, such as the "
                                          "extracted one, which adds a case without vx's wiring to the nets that follow avdd")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("supply: PDK_ROOT is not set")
    build, rundir = Path(args.build), Path(args.rundir)
    rows = []
    try:
        netlist_path = Path(args.netlist) if args.netlist else build / "dac3_bias.spice"
        for path in (netlist_path, build / "bias.spice"):
            if not path.is_file():
                raise CheckError(f"{path} is missing: run make compile")
        text, deck = netlist_path.read_text(), (build / "bias.spice").read_text()
        m6 = feed_probe(text, "vcp", "vbn", "avss")
        for index, (label, netlist, bench, holds) in enumerate(cases(text, deck, extracted=bool(args.netlist))):
            for corner, temperature in POINTS:
                folder = rundir / f"case{index}_{corner}_{temperature:g}"
                rows.append((label, corner, temperature, run_case(build, folder, netlist, bench, holds, corner, temperature,
                                                                 pdk_root, m6)))
    except CheckError as error:
        sys.exit(f"supply: {error}")
    print("| Case | Point | DC p (%/V) | DC n (%/V) | 1 MHz p (%/V) | 1 MHz n (%/V) | vx (mV/V) | vcp (V/V) | M6 margin (mV) "
          "| Phase margin (deg) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for label, corner, temperature, got in rows:
        print(f"| {label} | {corner}, {temperature:g} C | {got['dc_p']:.3f} | {got['dc_n']:.3f} | {got['ac_p']:.3f} | "
              f"{got['ac_n']:.3f} | {got['vx_mv']:.2f} | {got['vcp_vv']:.3f} | {got['m6_mv']:.0f} | {got['pm_deg']:.1f} |")


if __name__ == "__main__":
    main()
