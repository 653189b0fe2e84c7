#!/usr/bin/env python3
"""Writes src/mudbrick/benches/dac3_nodesets.spice from an operating point of the extracted dac3_core and dac3_bias.

Usage: nodesets.py NODES OUT, where NODES is the nodes.txt that the bench dac3_nodes leaves in its run folder
(doc/dac3/run_nodesets.sh runs it with signoff sim at tt and 27 C).
"""
import re
import sys
from pathlib import Path

KEEP = re.compile(r"^(v[bc][pn]|xbias\.[a-z0-9_]+|xcore\.[pn](cas|src)\d+)$")


class NodesError(Exception):
    pass


def read_nodes(path):
    """Node voltages of ngspice's 'print all', the named nets of the two cells and the four bias lines."""
    path = Path(path)
    if not path.is_file():
        raise NodesError(f"{path} is missing")
    nodes = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not KEEP.match(name):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise NodesError(f"{path}: unreadable voltage of {name}: {value!r}") from None
    for needed in ("vbp", "vcp", "vbn", "vcn", "xbias.vx", "xbias.tail", "xcore.ncas0", "xcore.psrc0"):
        if needed not in nodes:
            raise NodesError(f"{path} has no voltage of {needed}")
    return nodes


def text(nodes, source):
    lines = [f"* Written by doc/dac3/nodesets.py from {source}", "* Starting guesses for the operating points of "
             "dac3_core (Xcore) and dac3_bias (Xbias), element 0 at +1, tt and 27 C"]
    lines += [f".nodeset v({name})={value:.6g}" for name, value in nodes.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        nodes = read_nodes(argv[1])
    except NodesError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text(nodes, argv[1]))
    print(f"nodesets: {len(nodes)} nodes into {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
