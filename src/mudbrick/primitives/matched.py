import re

from ..devices.mos import check_length, check_width, threshold_model
from ..kit import SizeError, check_whole

SUPPLIES = {"p": "avdd", "n": "avss"}
BIASES = {"p": "vbp", "n": "vbn"}


def check_net(argument, net):
    """A net name that SPICE and a GDS label both carry unchanged."""
    if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        raise ValueError(f"{argument} {net!r} is not a net name")
    return net


def check_names(argument, names, count):
    """Exactly count different net names."""
    if isinstance(names, str) or not hasattr(names, "__len__") or len(names) != count:
        raise ValueError(f"{argument} {names!r} must be {count} net names")
    names = [check_net(argument, name) for name in names]
    if len(set(names)) != count:
        raise ValueError(f"{argument} {tuple(names)} names one net twice")
    return names


class Matched:
    """Unit transistors of one size and polarity, shared among owners that each fill a number of chains.

    An array reads counts, gates and drains (one entry for each owner), source and body. threshold="lvt" makes every
    unit and dummy of the array the kit's low-threshold nMOS, under one lvtn rectangle.
    """

    def __init__(self, kit, w, l, polarity, name, threshold="standard"):
        check_net("name", name)
        if polarity not in SUPPLIES:
            raise ValueError(f"{name}: polarity {polarity!r} is p or n")
        self.model = threshold_model(kit, polarity, threshold, f"{name}: threshold")
        check_width(kit, f"{name}: w", w)
        check_length(kit, f"{name}: l", l, threshold)
        self.kit, self.w, self.l, self.polarity, self.name = kit, w, l, polarity, name
        self.threshold = threshold

    def check_rails(self):
        for gate in set(self.gates):
            if gate in (self.source, self.body):
                raise ValueError(f"{self.name}: gate {gate} is also the source or body, which holds the devices off")

    def __repr__(self):
        return f"{type(self).__name__}({self.name}, {self.polarity}MOS {self.w:g}/{self.l:g}, chains {self.counts})"


class Mirror(Matched):
    """A reference and its copies on one gate and one source, ratio[k] chains each, the reference first.

    By default the reference is a diode (its drain is the gate) and the copies drain to out1, out2 and so on.
    Drains on the source make MOS capacitors from gate to source.
    """

    def __init__(self, kit, w, l, ratio, polarity="p", gate=None, source=None, body=None, drains=None, name="mirror",
                 threshold="standard"):
        super().__init__(kit, w, l, polarity, name, threshold)
        if isinstance(ratio, str) or not hasattr(ratio, "__len__") or not len(ratio):
            raise SizeError(f"{name}: ratio", f"{ratio!r} is not a list of chain counts")
        for count in ratio:
            check_whole(f"{name}: ratio", count)
            if count < 1:
                raise SizeError(f"{name}: ratio", f"{tuple(ratio)} gives a device {count} chains")
        self.gate = check_net(f"{name}: gate", gate or BIASES[polarity])
        self.source = check_net(f"{name}: source", source or SUPPLIES[polarity])
        self.body = check_net(f"{name}: body", body or self.source)
        if drains is None:
            drains = [self.gate] + [f"out{index}" for index in range(1, len(ratio))]
        if isinstance(drains, str) or not hasattr(drains, "__len__") or len(drains) != len(ratio):
            raise ValueError(f"{name}: drains {drains!r} must be {len(ratio)} net names, one for each entry of the ratio")
        self.drains = [check_net(f"{name}: drains", drain) for drain in drains]
        self.counts = list(ratio)
        self.gates = [self.gate] * len(ratio)
        self.check_rails()


class Pair(Matched):
    """Two matched devices on a common source (the tail), units chains each."""

    def __init__(self, kit, w, l, polarity="p", gates=("inp", "inn"), drains=("outn", "outp"), source="tail", body=None,
                 units=2, name="pair", threshold="standard"):
        super().__init__(kit, w, l, polarity, name, threshold)
        check_whole(f"{name}: units", units)
        if units < 1:
            raise SizeError(f"{name}: units", f"{units} is under 1")
        self.gates = check_names(f"{name}: gates", gates, 2)
        self.drains = check_names(f"{name}: drains", drains, 2)
        self.source = check_net(f"{name}: source", source)
        self.body = check_net(f"{name}: body", body or SUPPLIES[polarity])
        if set(self.drains) & set(self.gates) or self.source in self.drains:
            raise ValueError(f"{name}: drains {tuple(self.drains)} must differ from the gates and the source")
        self.counts = [units, units]
        self.check_rails()
