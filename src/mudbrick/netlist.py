from .draw import instance_name


def spice(kit, cell):
    """The cell as a SPICE subcircuit. Dummies are written from their role, taps are wires and are left out."""
    devices, _, _ = cell.flat()
    lines = [f"* {cell.name}: written by mudbrick from its placement, with the instance names of its GDS", ""]
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in devices:
        if not device.is_transistor:
            continue
        nets = device.netlist_terminals()
        params = " ".join(f"{key.upper()}={value:g}" for key, value in device.params.items())
        lines.append(f"{instance_name(kit, device)} {nets['d']} {nets['g']} {nets['s']} {nets['b']} {kit.model(device.kind)} {params}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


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
