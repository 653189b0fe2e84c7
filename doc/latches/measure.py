"""Switch-gate crossings, cascode-node excursions and output currents of the latch study's transient."""
import math

import numpy as np

PERIOD = 1 / 3e6
CLOCK_DELAY = 0.5e-9  # first rising edge of clk
EDGE = 0.1e-9
DATA_DELAY = 5e-9  # p and n change this long after each rising edge
SETTLE = 1e-9  # settled values are read this long before the falling edge
WINDOW = 40e-9  # a change is searched for this long after the falling edge
OUTPUT_TOLERANCE = 0.05  # of the full differential current, at the end of each half period

# (p, n) for each period; the first is the state at the start
SEQUENCE = ((0, 0), (1, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 0))

# Switch that conducts in each state, by side
PMOS_ON = {1: "swpp", -1: "swpn", 0: "swpc"}
NMOS_ON = {1: "swnn", -1: "swnp", 0: "swnc"}
COLUMNS = ("time", "v(clk)", "v(swpp)", "v(swpn)", "v(swpc)", "v(swnp)", "v(swnn)", "v(swnc)",
           "v(psrc)", "v(pcas)", "v(ncas)", "v(nsrc)", "i(voutp)", "i(voutn)")


class MeasureError(Exception):
    pass


def state(bits):
    p, n = bits
    return p - n


def changes(sequence=SEQUENCE):
    """(period index, state before, state after) for every period whose state differs from the one before."""
    found = []
    for index in range(1, len(sequence)):
        before, after = state(sequence[index - 1]), state(sequence[index])
        if before != after:
            found.append((index, before, after))
    return found


def stimulus(sequence=SEQUENCE, vdd=1.8):
    """PWL sources for p and n that change DATA_DELAY after every rising edge of clk."""
    lines = [f"Vclk clk 0 pulse(0 {vdd} {CLOCK_DELAY:.9g} {EDGE:.9g} {EDGE:.9g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})"]
    for bit, name in ((0, "p"), (1, "n")):
        points = [(0.0, sequence[0][bit])]
        for index in range(1, len(sequence)):
            if sequence[index][bit] != sequence[index - 1][bit]:
                start = index * PERIOD + CLOCK_DELAY + DATA_DELAY
                points += [(start, sequence[index - 1][bit]), (start + EDGE, sequence[index][bit])]
        pairs = " ".join(f"{time:.9g} {level * vdd:g}" for time, level in points)
        lines.append(f"V{name} {name} 0 pwl({pairs})")
    return "\n".join(lines)


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveforms ({error})") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def value_at(waves, name, time):
    times = waves["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} has no value at {time * 1e9:.3f} ns")
    return float(np.interp(time, times, waves[name]))


def first_crossing(times, values, start, stop, rising):
    """First time in [start, stop] at which values pass from below zero to above it (rising) or the other way,
    interpolated. Values that reach zero and turn back do not cross."""
    inside = np.where((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    signed = (1 if rising else -1) * values[inside]
    below = False
    for position in range(len(inside)):
        if signed[position] < 0:
            below = True
        elif signed[position] > 0 and below:
            left, right = inside[position - 1], inside[position]
            low, high = signed[position - 1], signed[position]
            return times[left] + (times[right] - times[left]) * (-low) / (high - low)
    return None


def falling_edge(waves, index, vdd):
    nominal = index * PERIOD + CLOCK_DELAY + PERIOD / 2
    time = first_crossing(waves["time"], waves["v(clk)"] - vdd / 2, nominal - PERIOD / 4, nominal + PERIOD / 4, False)
    if time is None:
        raise MeasureError(f"clk does not fall near {nominal * 1e9:.1f} ns")
    return time


def gate_crossing(waves, rising, falling, start, stop):
    """Time and voltage at which the gate that rises meets the gate that falls."""
    difference = waves[f"v({rising})"] - waves[f"v({falling})"]
    time = first_crossing(waves["time"], difference, start, stop, True)
    if time is None:
        raise MeasureError(f"{rising} and {falling} do not cross between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return time, value_at(waves, f"v({rising})", time)


def measure_change(waves, index, before, after, iunit, vdd=1.8):
    """Figures of one change of state, seen at the falling edge that follows the data's change."""
    fall = falling_edge(waves, index, vdd)
    start, stop = fall - SETTLE, fall + WINDOW
    times = waves["time"]
    span = (times >= start) & (times <= stop)

    # SWITCH GATES
    # A pMOS switch turns on as its gate falls and an nMOS switch as its gate rises.
    p_time, p_cross = gate_crossing(waves, PMOS_ON[before], PMOS_ON[after], start, stop)
    n_time, n_cross = gate_crossing(waves, NMOS_ON[after], NMOS_ON[before], start, stop)
    p_gates = np.vstack([waves[f"v({name})"][span] for name in PMOS_ON.values()])
    n_gates = np.vstack([waves[f"v({name})"][span] for name in NMOS_ON.values()])

    # CASCODE NODES
    pcas, ncas = waves["v(pcas)"][span], waves["v(ncas)"][span]
    pcas_settled, ncas_settled = value_at(waves, "v(pcas)", start), value_at(waves, "v(ncas)", start)

    # OUTPUTS
    # The differential current crosses the middle of its step once the new state reaches the switches.
    difference = waves["i(voutp)"] - waves["i(voutn)"]
    old, new = 2 * iunit * before, 2 * iunit * after
    middle = (old + new) / 2
    output_time = first_crossing(times, difference - middle, start, stop, new > old)
    if output_time is None:
        raise MeasureError(f"the outputs do not follow the change at {fall * 1e9:.1f} ns")
    latched = index * PERIOD + CLOCK_DELAY + EDGE / 2

    return {
        "index": index, "before": before, "after": after, "fall": fall,
        "p_delay": p_time - fall, "p_cross": p_cross,
        "n_delay": n_time - fall, "n_cross": n_cross,
        "p_gate_worst": float(p_gates.min(axis=0).max()),
        "n_gate_worst": float(n_gates.max(axis=0).min()),
        "pcas_rise": float(pcas.max()) - pcas_settled, "pcas_dip": pcas_settled - float(pcas.min()),
        "ncas_fall": ncas_settled - float(ncas.min()), "ncas_peak": float(ncas.max()) - ncas_settled,
        "p_cascode_vds": float((waves["v(psrc)"][span] - pcas).min()),
        "n_cascode_vds": float((ncas - waves["v(nsrc)"][span]).min()),
        "output_delay": output_time - latched,
    }


def trace(waves, index, offsets, names, vdd=1.8):
    """Values of the named columns at the given times after the falling edge that passes change index."""
    fall = falling_edge(waves, index, vdd)
    return [[offset] + [value_at(waves, name, fall + offset) for name in names] for offset in offsets]


def check_outputs(waves, iunit, sequence=SEQUENCE, vdd=1.8):
    """Differential output current at the end of each state's half period against 2 iunit times the state.

    Returns the largest error as a fraction of 2 iunit, and raises if it passes OUTPUT_TOLERANCE.
    """
    worst = 0.0
    for index, bits in enumerate(sequence):
        time = falling_edge(waves, index + 1, vdd) - SETTLE if index + 1 < len(sequence) else waves["time"][-1]
        found = value_at(waves, "i(voutp)", time) - value_at(waves, "i(voutn)", time)
        error = abs(found - 2 * iunit * state(bits)) / (2 * iunit)
        worst = max(worst, error)
        if error > OUTPUT_TOLERANCE:
            raise MeasureError(f"period {index}: outp - outn carries {found * 1e6:.3f} uA for state {state(bits):+d}")
    return worst


def margins(change, vdsat_p, vdsat_n):
    """How far each cascode stays from the edge of saturation during the change, in V (negative: collapsed)."""
    return change["p_cascode_vds"] - vdsat_p, change["n_cascode_vds"] - vdsat_n


def measure(waves, iunit, vdsat_p, vdsat_n, vdd=1.8):
    if not (math.isfinite(iunit) and iunit > 0):
        raise MeasureError(f"unit current {iunit} is not positive")
    rows = []
    for index, before, after in changes():
        row = measure_change(waves, index, before, after, iunit, vdd)
        row["p_margin"], row["n_margin"] = margins(row, vdsat_p, vdsat_n)
        rows.append(row)
    return rows, check_outputs(waves, iunit, vdd=vdd)
