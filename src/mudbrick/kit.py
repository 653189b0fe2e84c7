import math
import numbers
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = Path(__file__).parent / "kits"
BLOCKS = ("dac3",)

REQUIRED_RULES = (
    "dnwell_width", "nwell_over_dnwell_out", "nwell_over_dnwell_in", "nwell_width", "nwell_space",
    "gate_width_min", "poly_width", "diff_space", "nwell_enclose_pdiff", "ndiff_to_nwell", "nwell_enclose_ntap",
    "ptap_to_nwell", "tap_reach", "poly_space", "poly_to_diff", "diff_past_gate", "poly_endcap", "licon_size",
    "licon_space", "diff_enclose_licon", "diff_enclose_licon_one", "tap_enclose_licon_one", "poly_enclose_licon",
    "poly_enclose_licon_one", "psdm_to_poly_licon", "licon_to_gate", "poly_licon_to_diff",
    "npc_enclose_poly_licon", "npc_to_diff_licon", "implant_enclose_diff", "implant_space", "li_width",
    "li_space", "li_enclose_licon_one", "mcon_size", "mcon_space", "met1_width", "met1_space", "met1_wide",
    "met1_wide_space", "met1_enclose_mcon", "met1_enclose_mcon_one", "via1_size", "via1_space", "met1_enclose_via1_one",
    "met2_width", "met2_space", "met2_enclose_via1_one", "via2_size", "via2_space", "met2_enclose_via2_one",
    "met3_enclose_via2", "met3_width", "met3_space", "via3_size", "via3_space", "met3_enclose_via3_one",
    "met4_enclose_via3", "met4_width", "met4_space",
)
REQUIRED_LAYERS = (
    "dnwell", "nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li", "mcon", "met1", "via1",
    "met2", "via2", "met3", "via3", "met4", "boundary",
)


class KitError(Exception):
    pass


class SizeError(ValueError):
    """A size or count that the kit can't draw. argument is the name that the caller gave it."""

    def __init__(self, argument, problem):
        super().__init__(f"{argument} {problem}")
        self.argument, self.problem = argument, problem


def shown(value):
    """A number as it was given: 4.0001 stays 4.0001, 2.0 becomes 2."""
    text = repr(value)
    return text[:-2] if text.endswith(".0") else text


@dataclass
class Rule:
    value: float
    name: str


@dataclass
class Kit:
    name: str
    grid: float
    dbu: float
    vdd: float
    magic_tech: Path
    ring_kinds: list
    layers: dict
    rules: dict
    models: dict
    sheets: dict = field(default_factory=dict)
    resistance: dict = field(default_factory=dict)
    blocks: dict = field(default_factory=dict)
    digital_ring_kinds: list = field(default_factory=list)  # rings of digital blocks, never an analogue --ring
    connectivity: dict = field(default_factory=dict)  # layers that mudbrick check joins into nets
    source: Path = field(repr=False, default=None)

    @classmethod
    def load(cls, name, folder=KITS):
        path = Path(folder) / f"{name}.toml"
        if not re.fullmatch(r"[a-z0-9_]+", name or "") or not path.is_file():
            known = ", ".join(sorted(p.stem for p in Path(folder).glob("*.toml")))
            raise KitError(f"no kit named {name!r} (known kits: {known})")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit {name}: {path.name} is not valid TOML ({error})") from None

        tech = table.get("magic_tech")
        if not tech:
            raise KitError(f"kit {name}: no Magic tech file is named (magic_tech)")
        tech_path = Path(_expand(tech, name))
        if not tech_path.is_file():
            raise KitError(f"kit {name}: the Magic tech file {tech_path} does not exist")

        layers = table.get("layers", {})
        missing = [layer for layer in REQUIRED_LAYERS if layer not in layers]
        if missing:
            raise KitError(f"kit {name}: missing layer {', '.join(missing)}")

        rules = _named_values(table, "rules", name, "rule {} must be [value in um, rule name]")
        missing = [rule for rule in REQUIRED_RULES if rule not in rules]
        if missing:
            raise KitError(f"kit {name}: missing rule {', '.join(missing)}")

        sheets = _named_values(table, "sheets", name, "sheet resistance {} must be [value in ohm per square, source]")
        resistance = _named_values(table, "resistance", name, "resistance {} must be [value in ohm or ohm per um, source]")

        both = set(table.get("ring_kinds", [])) & set(table.get("digital_ring_kinds", []))
        if both:
            raise KitError(f"kit {name}: ring kind {', '.join(sorted(both))} is listed as analogue and as digital")

        for key in ("grid", "dbu"):
            if not isinstance(table.get(key), (int, float)) or table[key] <= 0:
                raise KitError(f"kit {name}: {key} must be a positive number")
        return cls(
            name=table.get("name", name),
            grid=float(table["grid"]),
            dbu=float(table["dbu"]),
            vdd=_supply(table, name),
            magic_tech=tech_path,
            ring_kinds=list(table.get("ring_kinds", [])),
            digital_ring_kinds=list(table.get("digital_ring_kinds", [])),
            layers={key: tuple(value) for key, value in layers.items()},
            rules=rules,
            models=dict(table.get("models", {})),
            sheets=sheets,
            resistance=resistance,
            blocks={key: value for key, value in table.items() if key in BLOCKS},
            connectivity=dict(table.get("connectivity", {})),
            source=path,
        )

    def rule(self, key):
        """A rule value in database units, rounded up to the manufacturing grid."""
        return self.up(self.rules[key].value)

    def nm(self, microns):
        return int(round(microns / self.dbu))

    @property
    def step(self):
        return self.nm(self.grid)

    def up(self, microns):
        step = self.step
        units = self.nm(microns)
        return -(-units // step) * step

    def snap(self, units):
        step = self.step
        return (int(units) + step // 2) // step * step

    def check_size(self, argument, value, least, what):
        """A drawn size in um, in database units, refused when it is off the grid or under the rule named least."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizeError(argument, f"{shown(value)} is not a positive size in um")
        steps = value / self.grid
        if abs(steps - round(steps)) > 1e-6:
            raise SizeError(argument, f"{shown(value)} um is off the kit's {self.grid:g} um grid")
        rule = self.rules[least]
        if self.nm(value) < self.nm(rule.value):
            raise SizeError(argument, f"{shown(value)} um is under the kit's least {what}, {rule.value:g} um ({rule.name})")
        return self.nm(value)

    def model(self, kind):
        return self.models[kind]

    def needed_rule(self, user, key):
        """The Rule named key. A kit without it is refused, and user names what needs the rule."""
        if key not in self.rules:
            raise KitError(f"kit {self.name}: {user} needs rule {key}")
        return self.rules[key]


def _supply(table, name):
    """The supply voltage of [supply] vdd in V. A kit without one is refused, since the benches would run at 0 V."""
    supply = table.get("supply")
    if not isinstance(supply, dict) or "vdd" not in supply:
        raise KitError(f"kit {name}: no supply voltage is given ([supply] vdd)")
    vdd = supply["vdd"]
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise KitError(f"kit {name}: [supply] vdd must be a positive number in V, not {vdd!r}")
    return float(vdd)


def _named_values(table, section, name, shape):
    """Entries [value, source] of one section as Rules. shape words the refusal of a bad entry."""
    values = {}
    for key, entry in table.get(section, {}).items():
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], (int, float)) and isinstance(entry[1], str)):
            raise KitError(f"kit {name}: {shape.format(key)}")
        values[key] = Rule(float(entry[0]), entry[1])
    return values


def check_whole(argument, value):
    """A count, refused unless it is a whole number (True and 2.0 are not)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SizeError(argument, f"{value!r} is not a whole number")
    return value


def _expand(text, name):
    def value(match):
        key = match[1]
        if key not in os.environ:
            raise KitError(f"kit {name}: {key} is not set, so {text} can't be found")
        return os.environ[key]

    return re.sub(r"\$(\w+)", value, text)
