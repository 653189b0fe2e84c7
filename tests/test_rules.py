import json

import klayout.db as db
import pytest

from mudbrick.cli import main as cli
from mudbrick.draw import NAME_PROPERTY
from mudbrick.kit import Kit
from mudbrick.rules import check_build, main

THICK = 400  # tap ring width in nm
STEP = 5


# SMALL CASES
# Each case is one cell: boxes standing for devices, tap rings joined by li to a label of their net, and the
# placement record that declares the arrays.
class Case:
    def __init__(self, kit, name="case"):
        self.kit, self.name = kit, name
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu
        self.top = self.layout.create_cell(name)
        self.rings, self.guards = [], []
        self.device = self.layout.create_cell("device")
        self.device.shapes(self.layer("diff")).insert(db.Box(0, 0, 1000, 1000))

    def layer(self, name):
        return self.layout.layer(*self.kit.layers[name])

    def box(self, layer, box):
        self.top.shapes(self.layer(layer)).insert(db.Box(*box))

    def tap(self, box, net, labelled=True):
        """A piece of tap diffusion with li over it, contacted, and the net's name on the li."""
        self.box("tap", box)
        self.box("li", box)
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        self.box("licon", (x - 85, y - 85, x + 85, y + 85))
        if labelled:
            self.top.shapes(self.layer("li_label")).insert(db.Text(net, x, y))

    def ring(self, box, net, gap=0, side="left"):
        """A tap ring whose outer edge is box; gap opens the diffusion of one side by that much, the li stays."""
        x0, y0, x1, y1 = box
        self.tap((x0, y0, x1, y0 + THICK), net)
        self.tap((x0, y1 - THICK, x1, y1), net, labelled=False)
        left = (x0, y0 + THICK, x0 + THICK, y1 - THICK)
        if gap and side == "left":
            middle = (y0 + y1) // 2
            self.tap((x0, y0 + THICK, x0 + THICK, middle), net, labelled=False)
            self.tap((x0, middle + gap, x0 + THICK, y1 - THICK), net, labelled=False)
            self.box("li", left)
        else:
            self.tap(left, net, labelled=False)
        self.tap((x1 - THICK, y0 + THICK, x1, y1 - THICK), net, labelled=False)

    def guard(self, name, box, nets, analogue, gap=0):
        """Two rings, the supply outside the well net, with the isolation layer under an analogue one."""
        x0, y0, x1, y1 = box
        self.ring(box, nets[0])
        if len(nets) > 1:
            self.ring((x0 + 1000, y0 + 1000, x1 - 1000, y1 - 1000), nets[1], gap)
        if analogue:
            self.box("dnwell", (x0 + 200, y0 + 200, x1 - 200, y1 - 200))
        self.guards.append({"name": name, "kind": "deep" if analogue else "plain", "nets": list(nets), "box": list(box)})

    def place(self, name, x, y):
        instance = db.CellInstArray(self.device.cell_index(), db.Trans(x, y))
        self.top.insert(instance, self.layout.properties_id([[NAME_PROPERTY, "X" + name]]))

    def array(self, array, kind, nets, devices):
        for name, x, y in devices:
            self.place(name, x, y)
        self.rings.append({"array": array, "kind": kind, "nets": list(nets), "devices": [name for name, _, _ in devices]})

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(folder / f"{self.name}.gds"))
        record = {"cell": self.name, "kit": self.kit.name, "ports": [], "devices": [], "rings": self.rings,
                  "guards": self.guards, "routes": []}
        (folder / f"{self.name}.placement.json").write_text(json.dumps(record, indent=1) + "\n")
        return folder


def run(folder, capsys):
    code = main(folder)
    return code, capsys.readouterr().out.splitlines()


def analogue_case(kit, gap=0):
    case = Case(kit)
    case.guard("core", (0, 0, 20000, 20000), ("avdd", "avss"), True, gap)
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 5000, 5000), ("m2", 12000, 12000)])
    return case


# RING CLOSURE
def test_a_closed_ring_passes(kit, tmp_path, capsys):
    code, lines = run(analogue_case(kit).write(tmp_path / "build"), capsys)
    assert code == 0
    assert lines == ["case  sources  analogue avdd,avss  closed", "mudbrick check: 1 arrays, 0 open: PASS"]


def test_a_gap_of_one_grid_step_fails_and_is_named(kit, tmp_path, capsys):
    code, lines = run(analogue_case(kit, gap=STEP).write(tmp_path / "build"), capsys)
    assert code == 1
    assert lines[0] == ("case  sources  analogue avdd,avss  open: avss ring gap 0.005 um at (1.000, 10.000) to "
                        "(1.400, 10.005) um; the innermost closed ring around it is on avdd")
    assert lines[-1].endswith("1 open: FAIL")


@pytest.mark.parametrize("width, says", [
    (20000, "avss ring gap 20.000 um at (1.000, 30.000) to (1.400, 50.000) um"),
    (20005, "no avss ring closes around the array"),
])
def test_a_gap_up_to_20_um_is_named_and_a_wider_one_is_an_absent_ring(kit, tmp_path, capsys, width, says):
    case = Case(kit)
    case.guard("core", (0, 0, 60000, 60000), ("avdd", "avss"), True, width)
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 5000, 5000)])
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 1 and says in lines[0]


def test_a_ring_that_closes_on_another_net_fails(kit, tmp_path, capsys):
    case = Case(kit)
    case.guard("core", (0, 0, 20000, 20000), ("avdd", "vbn"), True)
    case.tap((30000, 0, 31000, 1000), "avss")
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 5000, 5000)])
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 1
    assert "no avss ring closes around the array; the innermost closed ring around it is on vbn" in lines[0]


@pytest.mark.parametrize("drawn_first", ["inner", "outer"])
@pytest.mark.parametrize("own", ["inner", "outer"])
def test_the_innermost_ring_decides_whichever_is_drawn_first(kit, tmp_path, capsys, drawn_first, own):
    boxes = {"outer": (0, 0, 20000, 20000), "inner": (2500, 2500, 17500, 17500)}
    other = "outer" if own == "inner" else "inner"
    case = Case(kit)
    guards = {own: ("core", boxes[own], ("avdd", "avss"), True), other: ("strip", boxes[other], ("dvdd", "dvss"), False)}
    for place in ((drawn_first, "outer" if drawn_first == "inner" else "inner")):
        case.guard(*guards[place])
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 8000, 8000)])
    code, lines = run(case.write(tmp_path / "build"), capsys)
    if own == "inner":
        assert code == 0, lines
    else:
        assert code == 1
        assert "the innermost closed ring is on dvss, not on avdd, avss" in lines[0]


def test_an_own_ring_of_the_wrong_kind_fails(kit, tmp_path, capsys):
    case = Case(kit)
    case.guard("core", (0, 0, 20000, 20000), ("avdd", "avss"), False)
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 5000, 5000)])
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 1 and "the innermost closed ring is not isolated, so not analogue" in lines[0]


# LATCHES AND THE ANALOGUE RING
def latch_case(kit, overlap, nets=("avdd", "avss")):
    """An analogue ring inside the digital ring, and a latch whose right edge reaches overlap nm into the hole of
    its outer ring."""
    case = Case(kit)
    case.guard("outer", (-12000, -2000, 22000, 22000), ("dvdd", "dvss"), False)
    case.guard("core", (0, 0, 20000, 20000), nets, True)
    case.array("sources", "analogue", ("avdd", "avss"), [("m1", 8000, 8000)])
    hole_left = THICK  # of the outer ring
    case.array("latches", "digital", ("dvdd", "dvss"), [("latch0", hole_left + overlap - 1000, 8000)])
    return case


@pytest.mark.parametrize("nets", [("avdd", "avss"), ("avss", "avdd")])
def test_a_latch_one_grid_step_inside_the_analogue_hole_fails(kit, tmp_path, capsys, nets):
    code, lines = run(latch_case(kit, STEP, nets).write(tmp_path / "build"), capsys)
    assert code == 1
    assert lines[0] == ("case  sources  analogue avdd,avss  open: digital device latch0 of latches inside the hole "
                        "at (-0.595, 8.000) to (0.405, 9.000) um")
    assert lines[1] == "case  latches  digital dvdd,dvss  closed"


@pytest.mark.parametrize("nets", [("avdd", "avss"), ("avss", "avdd")])
def test_a_latch_one_grid_step_outside_the_analogue_hole_passes(kit, tmp_path, capsys, nets):
    code, lines = run(latch_case(kit, -STEP, nets).write(tmp_path / "build"), capsys)
    assert code == 0, lines


def test_dr7_the_outer_dvss_ring_never_stands_in_for_the_latch_ring(kit, tmp_path, capsys):
    case = Case(kit)
    case.ring((-5000, -5000, 25000, 25000), "dvss")
    case.guards.append({"name": "outer", "kind": "substrate", "nets": ["dvss"], "box": [-5000, -5000, 25000, 25000]})
    case.tap((0, 0, 20000, 400), "dvdd")
    case.array("latches", "digital", ("dvdd", "dvss"), [("latch0", 5000, 5000)])
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 1
    assert lines[0] == ("case  latches  digital dvdd,dvss  open: no dvdd ring closes around the array; "
                        "the innermost closed ring around it is on dvss")


@pytest.mark.parametrize("open_first", [True, False])
def test_the_open_one_of_two_arrays_is_named_in_either_order(kit, tmp_path, capsys, open_first):
    case = Case(kit)
    case.guard("left", (0, 0, 20000, 20000), ("avdd", "avss"), True)
    case.guard("right", (30000, 0, 50000, 20000), ("avdd", "avss"), True, gap=STEP)
    arrays = [("closed_one", [("m1", 5000, 5000)]), ("open_one", [("m2", 35000, 5000)])]
    for name, devices in (arrays[::-1] if open_first else arrays):
        case.array(name, "analogue", ("avdd", "avss"), devices)
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 1
    assert [line.split("  ")[1] for line in lines if "open:" in line and "arrays" not in line] == ["open_one"]
    assert sum(line.endswith("  closed") for line in lines) == 1


# INPUTS THAT CANNOT BE READ
def test_a_missing_build_folder_ends_with_2(tmp_path, capsys):
    code, lines = run(tmp_path / "none", capsys)
    assert code == 2 and "no such build folder" in lines[-1]


def test_a_garbled_placement_file_ends_with_2(kit, tmp_path, capsys):
    folder = analogue_case(kit).write(tmp_path / "build")
    (folder / "case.placement.json").write_text('{"cell": "case", "kit": ')
    code, lines = run(folder, capsys)
    assert code == 2 and "not valid JSON" in lines[-1]


@pytest.mark.parametrize("change, says", [
    (lambda record: record["rings"][0].pop("devices"), "needs an array, a kind"),
    (lambda record: record["rings"][0].update(kind="mixed"), "needs an array, a kind"),
    (lambda record: record.update(kit="nokit"), "no kit named 'nokit'"),
    (lambda record: record["rings"][0]["devices"].append("m9"), "names device m9, which the GDS lacks"),
    (lambda record: record["rings"][0]["nets"].append("vbn"), "is on vbn, which no label of the GDS names"),
    (lambda record: record["guards"][0].update(box=[0, 0, 1, "2"]), "a box of four whole numbers"),
])
def test_a_placement_the_gds_does_not_bear_out_ends_with_2(kit, tmp_path, capsys, change, says):
    folder = analogue_case(kit).write(tmp_path / "build")
    path = folder / "case.placement.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    code, lines = run(folder, capsys)
    assert code == 2 and says in lines[-1]


def test_a_gds_without_the_cell_ends_with_2(kit, tmp_path, capsys):
    folder = analogue_case(kit).write(tmp_path / "build")
    other = Case(kit, "other")
    other.layout.write(str(folder / "case.gds"))
    code, lines = run(folder, capsys)
    assert code == 2 and "holds no cell case" in lines[-1]


def test_a_missing_gds_file_ends_with_2(kit, tmp_path, capsys):
    folder = analogue_case(kit).write(tmp_path / "build")
    (folder / "case.gds").unlink()
    code, lines = run(folder, capsys)
    assert code == 2 and "no such GDS file" in lines[-1]


def test_a_ring_with_no_tap_shapes_ends_with_2(kit, tmp_path, capsys):
    case = analogue_case(kit)
    case.tap((40000, 0, 41000, 1000), "dvdd")
    case.guards.append({"name": "strip", "kind": "plain", "nets": ["dvdd", "dvss"], "box": [50000, 0, 60000, 5000]})
    code, lines = run(case.write(tmp_path / "build"), capsys)
    assert code == 2 and "the ring strip on dvdd, dvss has no tap shapes" in lines[-1]


def test_a_kit_without_the_check_layers_ends_with_2(kit, tmp_path, capsys, kit_folder, monkeypatch):
    path = kit_folder / "sky130.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[connectivity]")] + text[text.index("isolation = "):].split("\n", 1)[1])
    original = Kit.load
    monkeypatch.setattr(Kit, "load", classmethod(lambda cls, name, folder=kit_folder: original(name, folder)))
    code, lines = run(analogue_case(kit).write(tmp_path / "build"), capsys)
    assert code == 2 and "[connectivity] stack must list conductors and cuts" in lines[-1]


# THE COMPILED DAC
def test_the_compiled_dac3_passes_with_a_line_for_every_array(tmp_path, capsys):
    assert cli(["compile", "dac3", "--kit", "sky130", "--out", str(tmp_path)]) == 0
    capsys.readouterr()
    folder = tmp_path / "sky130" / "dac3"
    assert cli(["check", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    records = {path.name: json.loads(path.read_text()) for path in folder.glob("*.placement.json")}
    expected = sorted((record["cell"], ring["array"]) for record in records.values() for ring in record["rings"])
    assert sorted(tuple(line.split("  ")[:2]) for line in lines[:-1]) == expected
    assert len(expected) == 28 and all(line.endswith("  closed") for line in lines[:-1])
    assert lines[-1] == "mudbrick check: 28 arrays, 0 open: PASS"


def test_every_drawn_device_of_the_dac3_belongs_to_one_array(tmp_path):
    assert cli(["compile", "dac3", "--kit", "sky130", "--out", str(tmp_path)]) == 0
    for path in (tmp_path / "sky130" / "dac3").glob("*.placement.json"):
        record = json.loads(path.read_text())
        drawn = [device["name"] for device in record["devices"] if device["kind"] in ("nfet", "pfet", "resistor")]
        members = [name for ring in record["rings"] for name in ring["devices"]]
        assert sorted(members) == sorted(drawn), path.name


def test_check_build_reads_every_placement_file(kit, tmp_path):
    folder = analogue_case(kit).write(tmp_path / "build")
    other = analogue_case(kit)
    other.name = "second"
    other.top.name = "second"
    other.write(folder)
    verdicts = check_build(folder)
    assert [verdict.cell for verdict in verdicts] == ["case", "second"]


def test_a_ring_declared_over_no_device_is_refused(kit):
    from mudbrick.placement import Cell, Ring

    cell = Cell("strip", kit)
    cell.rings.append(Ring("latches", "digital", ("dvdd", "dvss")))
    with pytest.raises(ValueError, match="the ring of latches holds no device of its array"):
        cell.record(kit)
