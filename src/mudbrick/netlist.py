from pathlib import Path

import jinja2

from .draw import instance_name

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
TERMINALS = ("d", "g", "s", "b")  # order of the kit's MOS subcircuits


def spice(kit, cell):
    """The cell as a SPICE subcircuit. Dummies are written from their role, taps are wires and are left out."""
    devices, _, _ = cell.flat()
    cards = []
    for device in devices:
        if not device.is_transistor:
            continue
        nets = device.netlist_terminals()
        cards.append({
            "name": instance_name(kit, device),
            "nets": [nets[terminal] for terminal in TERMINALS],
            "model": kit.model(device.kind),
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
