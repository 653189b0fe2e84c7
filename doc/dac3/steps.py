"""Table of the step bench of dac3 (doc/dac3/run_steps.sh): python doc/dac3/steps.py RUN.txt > doc/dac3/steps.rst"""
import re
import sys

CHANGES = ("0 to +1", "+1 to -1", "-1 to 0")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class StepsError(ValueError):
    pass


def read(text):
    """{name: value} of every 'name = value' line; any other non-empty line is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise StepsError(f"line {number} is not 'name = value': {line.strip()!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise StepsError(f"line {number}: {match[2]!r} is not a number") from None
    return figures


def rows(figures, elements):
    def get(name):
        if name not in figures:
            raise StepsError(f"the run gives no {name}")
        return figures[name]

    table = []
    for element in range(elements):
        delays = [get(f"e{element}_s{step}_{side}_ns") for step in range(len(CHANGES)) for side in "pn"]
        steps = [(get(f"e{element}_s{step}_p_ua"), get(f"e{element}_s{step}_n_ua")) for step in range(len(CHANGES))]
        table.append({"element": element, "least": min(delays), "most": max(delays), "steps": steps,
                      "pcas": get(f"pcas{element}_rise_mv"), "ncas": get(f"ncas{element}_fall_mv"),
                      "pgate": get(f"p{element}_gate_v"), "ngate": get(f"n{element}_gate_v")})
    return table


def shared(figures):
    """Peak-to-peak of the shared cascode gate lines (mV)."""
    missing = [name for name in ("vcp_swing_mv", "vcn_swing_mv") if name not in figures]
    if missing:
        raise StepsError(f"the run gives no {missing[0]}")
    return figures["vcp_swing_mv"], figures["vcn_swing_mv"]


def rst(table, source):
    lines = [f".. Written by doc/dac3/steps.py from {source}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Element", "     - Delay after the latching edge (ns)"]
    lines += [f"     - Step {change} of I(outp), I(outn) (uA)" for change in CHANGES]
    lines += ["     - pcasK rise (mV)", "     - ncasK fall (mV)", "     - Lowest pMOS gate, at its highest (V)",
              "     - Highest nMOS gate, at its lowest (V)"]
    for row in table:
        lines += [f"   * - {row['element']}", f"     - {row['least']:.2f} to {row['most']:.2f}"]
        lines += [f"     - {p:+.3f}, {n:+.3f}" for p, n in row["steps"]]
        lines += [f"     - {row['pcas']:.1f}", f"     - {row['ncas']:.1f}", f"     - {row['pgate']:.3f}",
                  f"     - {row['ngate']:.3f}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: steps.py RUN.txt")
    text = open(argv[1]).read()
    figures = read(text)
    elements = len({name.split("_")[0] for name in figures if re.match(r"e\d+_s\d+_", name)})
    if not elements:
        raise StepsError(f"{argv[1]} holds no step figures")
    vcp, vcn = shared(figures)
    sys.stdout.write(rst(rows(figures, elements), argv[1]))
    sys.stdout.write(f"\nOver all the changes, vcp moves by {vcp:.1f} mV and vcn by {vcn:.1f} mV peak to peak.\n")


if __name__ == "__main__":
    main(sys.argv)
