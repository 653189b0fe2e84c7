import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "bias" / "hand_check.py"
spec = importlib.util.spec_from_file_location("hand_check", SCRIPT)
hand_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_check)

NETLIST = """* two devices
.subckt dac3_bias avdd avss vref vbp vcp vbn vcn
Xm1_0 p1 vbp m1_1 avdd sky130_fd_pr__pfet_01v8 W=4 L=2
Xma_0 da vx tail avss sky130_fd_pr__nfet_01v8 W=8
+ L=2
Xrx_1 vx avss avss sky130_fd_pr__res_high_po_0p35 L=6.21
.ends dac3_bias
"""


def test_compare_passes_just_inside_and_fails_just_past_either_way():
    assert hand_check.compare("x", 1.0, 1.29, 1.3)["pass"]
    assert not hand_check.compare("x", 1.0, 1.31, 1.3)["pass"]
    assert hand_check.compare("x", 1.29, 1.0, 1.3)["pass"]
    assert not hand_check.compare("x", 1.31, 1.0, 1.3)["pass"]


@pytest.mark.parametrize("hand, simulated", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_compare_refuses_what_is_no_positive_number(hand, simulated):
    with pytest.raises(hand_check.CheckError):
        hand_check.compare("x", hand, simulated, 1.3)


def test_values_reads_printed_numbers_and_fails_on_a_missing_or_garbled_one():
    text = "gm1 = 1.5e-05\nid1 = 2.0e-06\nbad = nan(ind)\n"
    assert hand_check.values(text, ["gm1", "id1"]) == {"gm1": 1.5e-05, "id1": 2.0e-06}
    with pytest.raises(hand_check.CheckError, match="no rx_uv"):
        hand_check.values(text, ["rx_uv"])
    with pytest.raises(hand_check.CheckError, match="no number"):
        hand_check.values(text, ["bad"])


def test_devices_are_found_by_their_nets():
    devices = hand_check.cards(NETLIST, "dac3_bias")
    assert [name for name, _, _ in hand_check.find(devices, "sky130_fd_pr__nfet_01v8", g="vx", d="da")] == ["xma_0"]
    assert hand_check.resistors(devices, "sky130_fd_pr__res_high_po_0p35") == [("xrx_1", ["vx", "avss", "avss"])]
    with pytest.raises(hand_check.CheckError, match="no sky130_fd_pr__pfet_01v8"):
        hand_check.find(devices, "sky130_fd_pr__pfet_01v8", g="vbp", d="p3")
    with pytest.raises(hand_check.CheckError, match="no subcircuit"):
        hand_check.cards(NETLIST, "dac3_core")


def test_thermal_noise_of_rx_matches_the_formula_by_hand():
    # 4 k T B / R at 300.15 K over 19,980 Hz for 100 kohm is 3.311e-21 A^2; 2/3 of its root through 50 kohm
    assert hand_check.thermal_noise(100e3, 2 / 3, 50e3) == pytest.approx(1.918e-6, rel=1e-3)


def test_bench_ripple_reads_one_corner_and_fails_on_a_missing_or_garbled_line(tmp_path):
    runs = tmp_path / "bias_schematic.txt"
    runs.write_text("bias tt temp=0: ac_p_pct_per_v=0.70\nbias tt temp=27: iunit_p_ua=1.98, ac_p_pct_per_v=0.7968\n")
    assert hand_check.bench_ripple(runs) == 0.7968
    with pytest.raises(hand_check.CheckError, match="no line of ss"):
        hand_check.bench_ripple(runs, corner="ss")
    runs.write_text("bias tt temp=27: ac_p_pct_per_v=lots\n")
    with pytest.raises(hand_check.CheckError, match="has no ac_p_pct_per_v"):
        hand_check.bench_ripple(runs)
    with pytest.raises(hand_check.CheckError, match="missing"):
        hand_check.bench_ripple(tmp_path / "none.txt")


def load(name):
    path = SCRIPT.with_name(f"{name}.py")
    found = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def test_the_leaker_is_every_device_gated_by_kick_and_must_be_there():
    no_leaker = load("variants")
    text = NETLIST.replace(".ends", "Xsl1 vbp kick avss avss sky130_fd_pr__nfet_01v8 W=0.6 L=1\n.ends")
    kept, dropped = no_leaker.without_leaker(text)
    assert dropped == ["Xsl1"] and "Xsl1" not in kept and "Xma_0" in kept
    with pytest.raises(no_leaker.CheckError, match="gate on kick"):
        no_leaker.without_leaker(NETLIST)


def test_decoupling_is_found_by_its_nets_and_scaled_by_whole_copies():
    variants = load("variants")
    text = NETLIST.replace(".ends", "Xcbp_0 avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 W=5 L=5\n"
                                    "Xmrp_0 vcp vcp m_1 avdd sky130_fd_pr__pfet_01v8 W=0.6 L=2\n.ends")
    assert [line.split()[0] for line in variants.decaps(text)] == ["Xcbp_0"]
    assert "Xcbp_0" not in variants.scaled_decaps(text, 0)
    three = variants.scaled_decaps(text, 3)
    assert three.count("avdd vbp avdd avdd") == 3 and "Xcbp_0_copy2 " in three and "Xmrp_0" in three
    with pytest.raises(variants.CheckError, match="no whole number"):
        variants.scaled_decaps(text, 1.5)
    with pytest.raises(variants.CheckError, match="no MOS capacitor"):
        variants.decaps(NETLIST)
