from pathlib import Path

import jinja2

from .draw import instance_name

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "resistor": ("r0", "r1", "b")}  # kit's order
WIRES = ("ntap", "ptap")  # kinds that join nets and write no card


def spice(kit, cell):
    """The cell as a SPICE subcircuit. Dummies are written from their role, taps are wires and are left out.

    Every segment of a poly resistor is a device, so it has a card of its own, as Magic extracts it.
    """
    devices, _, _ = cell.flat()
    cards = []
    for device in devices:
        if device.kind in WIRES:
            continue
        if device.kind not in TERMINALS:
            raise ValueError(f"cell {cell.name}: device {device.name} is of kind {device.kind!r}, which has no SPICE card")
        nets = device.netlist_terminals()
        cards.append({
            "name": instance_name(kit, device),
            "nets": [nets[terminal] for terminal in TERMINALS[device.kind]],
            "model": device.model or kit.model(device.kind),
            "params": [(key.upper(), f"{value:g}") for key, value in device.params.items()],
        })
    return TEMPLATES.get_template("subckt.spice.j2").render(cell=cell.name, ports=cell.ports, cards=cards)


def write_spice(kit, cell, path):
    text = spice(kit, cell)
    path.write_text(text)
    return text


def instance_names(text):
    """Names of the element cards in a SPICE text, continuation lines joined."""
    names = []
    for line in text.replace("\n+", " ").split("\n"):
        word = line.split()[0] if line.split() else ""
        if word and word[0].isalpha() and not word.startswith("."):
            names.append(word)
    return names
