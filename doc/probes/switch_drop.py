#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from mudbrick.probe import SPICEINIT, run_problems  # noqa: E402

DECK = Path(__file__).with_name("switch_drop.spice")
OUT = Path(__file__).parent / "runs" / "switch_drop.txt"
POINTS = [(corner, temp) for corner in ("ss", "tt", "ff") for temp in (0, 85)]
FIGURES = ("v(s)-v(d)", "v(dn)-v(sn)", "3e-6/@m.xm1.msky130_fd_pr__pfet_01v8[gds]",
           "3e-6/@m.xm2.msky130_fd_pr__nfet_01v8[gds]")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LIB = re.compile(r"(?m)^(\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice) [a-z]+$")
TEMP = re.compile(r"(?m)^\.temp .*$")


def at_point(deck, corner, temp):
    """The deck with its corner and temperature set. It must hold one .lib line under $PDK_ROOT and one .temp line."""
    if len(LIB.findall(deck)) != 1 or len(TEMP.findall(deck)) != 1:
        raise RuntimeError(f"{DECK.name} must hold one .lib line under $PDK_ROOT and one .temp line")
    return TEMP.sub(f".temp {temp}", LIB.sub(rf"\1 {corner}", deck))


def read_run(stdout, stderr, returncode):
    """The printed lines of the four figures, one each. Anything doubtful raises."""
    problems = run_problems(stdout, stderr, returncode)
    lines = []
    for name in FIGURES:
        found = [line.strip() for line in stdout.splitlines() if line.strip().startswith(f"{name} = ")]
        if len(found) != 1:
            problems.append(f"not one line of {name}")
        elif not re.fullmatch(NUMBER, found[0][len(name) + 3:]):
            problems.append(f"unreadable {found[0]}")
        else:
            lines.append(found[0])
    if problems:
        raise RuntimeError("; ".join(problems[:5]))
    return lines


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    version = re.search(r"ngspice-\d+", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    if not version:
        sys.exit("no ngspice version")
    deck = DECK.read_text()
    text = [f"Written by doc/probes/switch_drop.py from doc/probes/{DECK.name} with {version[0]}"]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        for corner, temp in POINTS:
            (Path(folder) / DECK.name).write_text(at_point(deck, corner, temp))
            result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=folder))
            try:
                text += ["", f"switch_drop {corner} temp={temp}", *read_run(result.stdout, result.stderr, result.returncode)]
            except RuntimeError as error:
                sys.exit(f"switch_drop {corner} {temp} C: {error}")
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text("\n".join(text) + "\n")
    print(OUT.read_text(), end="")


if __name__ == "__main__":
    main()
