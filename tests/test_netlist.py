import pytest

from mudbrick.devices import TapStrip, UprightMos
from mudbrick.netlist import instance_names, spice
from mudbrick.placement import KINDS, Cell, Device


def small_cell(kit):
    cell = Cell("probe", kit)
    cell.add(Device("m1", "nfet", {"d": "out", "g": "in", "s": "avss", "b": "avss"}, params={"w": 4, "l": 2}))
    cell.add(Device("tap0", "ptap", {"t": "avss"}, "tap", template=TapStrip(kit, "p", 2000).template()))
    cell.port("in", "out", "avss")
    return cell


# KINDS WHERE A DEVICE IS MADE
@pytest.mark.parametrize("kind", ["diode", "nmos", "NFET", "", None])
def test_a_device_of_an_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match=f"device m1: kind {kind!r} is not one of nfet, pfet, resistor, ntap, ptap"):
        Device("m1", kind, {"d": "a", "g": "b", "s": "c", "b": "c"})


@pytest.mark.parametrize("kind", KINDS)
def test_every_known_kind_is_made(kind):
    assert Device("m1", kind, {"t": "a"}).kind == kind


@pytest.mark.parametrize("polarity", ["x", "N", "", None])
def test_a_transistor_of_an_unknown_polarity_is_refused(kit, polarity):
    with pytest.raises(ValueError, match=f"transistor polarity {polarity!r} is n or p"):
        UprightMos(kit, polarity, 4, 2)


# KINDS IN THE NETLIST
def test_transistors_are_written_and_taps_left_out(kit):
    text = spice(kit, small_cell(kit))
    assert instance_names(text) == ["Xm1"]
    assert "sky130_fd_pr__nfet_01v8" in text


# Cell.flat makes every device anew, so a kind changed after the device was made is refused there already. The
# netlist's own refusal is reached here through a cell that hands it the changed device as it stands.
def test_a_kind_changed_after_the_device_was_made_is_refused_by_flat(kit):
    cell = small_cell(kit)
    cell.devices[0].kind = "diode"
    with pytest.raises(ValueError, match="device m1: kind 'diode' is not one of"):
        spice(kit, cell)


def test_a_device_of_an_unknown_kind_is_refused_by_the_netlist(kit, monkeypatch):
    cell = small_cell(kit)
    cell.devices[0].kind = "diode"
    monkeypatch.setattr(cell, "flat", lambda: (cell.devices, [], []))
    with pytest.raises(ValueError, match="cell probe: device m1 is of kind 'diode', which has no SPICE card"):
        spice(kit, cell)
