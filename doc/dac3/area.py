"""Area of the top cell dac3 by part, as an rst table for doc/dac3.rst (python doc/dac3/area.py > doc/dac3/area.rst)."""
import sys

from mudbrick.blocks.dac3 import Dac3
from mudbrick.kit import Kit


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1]) / 1e6


def size(box):
    return f"{(box[2] - box[0]) / 1000:.2f} x {(box[3] - box[1]) / 1000:.2f}"


def parts(block, cell):
    """(part, box or None, um2) for every part; the last row is the whole cell."""
    rows = []
    for name, ring in (("core", block.core.ring), ("bias generator", block.bias.ring), ("latch strip", block.latches.ring)):
        rows.append((f"{name}, inside its n-well ring", ring.hole, area(ring.hole)))
        rows.append((f"{name}, its n-well ring", ring.box, area(ring.box) - area(ring.hole)))
    whole = cell.bbox()
    rows.append(("p-tap ring at dvss, spacings and the room beside the bias generator", None,
                 area(whole) - sum(value for _, _, value in rows)))
    rows.append(("dac3", whole, area(whole)))
    return rows


def table(rows):
    total = rows[-1][2]
    lines = [".. Written by doc/dac3/area.py from the layout that mudbrick compile draws.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Part", "     - Size (um)", "     - Area (um2)", "     - Share"]
    for name, box, value in rows:
        lines += [f"   * - {name}", f"     - {size(box) if box else ''}", f"     - {value:,.0f}",
                  f"     - {100 * value / total:.1f} %"]
    return "\n".join(lines) + "\n"


def main():
    block = Dac3(Kit.load("sky130"))
    cell = block.cell()
    sys.stdout.write(table(parts(block, cell)))


if __name__ == "__main__":
    main()
