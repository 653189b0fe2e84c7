import pytest

from conftest import load_script

hand_check = load_script("doc/bias/hand_check.py")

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


def test_the_flavour_of_a_group_is_read_from_the_netlist():
    nmos = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"]
    devices = hand_check.cards(NETLIST, "dac3_bias")
    assert hand_check.flavour(devices, nmos, g="vx", d="da") == "sky130_fd_pr__nfet_01v8"
    low = hand_check.cards(NETLIST.replace("avss sky130_fd_pr__nfet_01v8 ", "avss sky130_fd_pr__nfet_01v8_lvt "), "dac3_bias")
    assert hand_check.flavour(low, nmos, g="vx", d="da") == "sky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(hand_check.CheckError, match="are none of"):
        hand_check.flavour(devices, nmos, g="vref", d="vbp")
    mixed = hand_check.cards(NETLIST.replace(".ends", "Xma_1 da vx tail avss sky130_fd_pr__nfet_01v8_lvt W=8 L=2\n.ends"),
                             "dac3_bias")
    with pytest.raises(hand_check.CheckError, match="are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__nfet_01v8_lvt of"):
        hand_check.flavour(mixed, nmos, g="vx", d="da")


def test_thermal_noise_of_rx_matches_the_formula_by_hand():
    # 4 k T B / R at 300.15 K over 19,980 Hz for 100 kohm is 3.311e-21 A^2; 2/3 of its root through 50 kohm
    assert hand_check.thermal_noise(100e3, 2 / 3, 50e3) == pytest.approx(1.918e-6, rel=1e-3)


def test_bench_ripple_reads_one_corner_and_fails_on_a_missing_or_garbled_line(tmp_path):
    runs = tmp_path / "bias_schematic.txt"
    runs.write_text("bias tt temp=0.0: ac_p_pct_per_v=0.70\nbias tt temp=27.0: iunit_p_ua=1.98, ac_p_pct_per_v=0.7968\n")
    assert hand_check.bench_ripple(runs) == 0.7968
    with pytest.raises(hand_check.CheckError, match="no line of ss"):
        hand_check.bench_ripple(runs, corner="ss")
    runs.write_text("bias tt temp=27: ac_p_pct_per_v=lots\n")
    with pytest.raises(hand_check.CheckError, match="has no ac_p_pct_per_v"):
        hand_check.bench_ripple(runs)
    with pytest.raises(hand_check.CheckError, match="missing"):
        hand_check.bench_ripple(tmp_path / "none.txt")


def load(name):
    return load_script(f"doc/bias/{name}.py")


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


def test_headroom_keeps_the_least_margin_of_each_group_in_either_order():
    headroom = load("headroom")
    groups = [("M1", ["a", "b"]), ("M1c", ["c"])]
    for first, second in ((120.0, 80.0), (80.0, 120.0)):
        got = {"m0_0_0": first, "m0_0_1": second, "m1_0_0": 5.0, "m1_0_1": -3.0, "m0_1_0": 600.0, "m1_1_0": 700.0}
        assert headroom.least_margins(got, groups) == [("M1", [80.0, -3.0]), ("M1c", [600.0, 700.0])]
    with pytest.raises(headroom.CheckError, match="no margin m1_1_0"):
        headroom.least_margins({"m0_0_0": 1.0, "m0_0_1": 1.0, "m1_0_0": 1.0, "m1_0_1": 1.0, "m0_1_0": 1.0}, groups)


def test_every_headroom_group_is_found_in_the_compiled_bias_netlist(kit):
    from mudbrick.blocks.dac3 import Dac3Bias
    from mudbrick.netlist import spice

    headroom = load("headroom")
    devices = headroom.hand_check.cards(spice(kit, Dac3Bias(kit).cell()), "dac3_bias")
    models = headroom.device_models(kit)
    for label, kind, nets in headroom.BIAS_DEVICES:
        assert headroom.hand_check.flavour(devices, models[kind], **nets), label
    assert headroom.hand_check.flavour(devices, models["nmos"], g="vref", d="vbp") == "sky130_fd_pr__nfet_01v8_lvt"


CHAINS = NETLIST.replace(".ends", """Xp_a m1_n vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2
Xp_b p1 vbp m1_n avdd sky130_fd_pr__pfet_01v8 W=4 L=2
Xp_c p3 vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2
Xn_a n4 vbn avss avss sky130_fd_pr__nfet_01v8 W=4 L=2
Xm1c vx vcp p1 avdd sky130_fd_pr__pfet_01v8 W=12 L=1 NF=6
Xm3c vbn vcp p3 avdd sky130_fd_pr__pfet_01v8 W=12 L=1 NF=6
Xm4c vbn vcn n4 avss sky130_fd_pr__nfet_01v8 W=12 L=1 NF=6
.ends""")


def test_a_chain_is_followed_from_its_drain_to_its_rail():
    variants = load("variants")
    assert [line.split()[0] for line in variants.chain(CHAINS, "p1", "vbp", "avdd")] == ["Xm1_0", "Xp_b", "Xp_a"]
    with pytest.raises(variants.CheckError, match="no chain on vbn drains to p1"):
        variants.chain(CHAINS, "p1", "vbn", "avss")


def test_doubling_the_reference_adds_a_parallel_twin_of_each_part():
    variants = load("variants")
    doubled = variants.doubled_reference(CHAINS, "sky130_fd_pr__res_high_po")
    assert "Xp_a_twin m1_n_twin vbp avdd avdd" in doubled and "Xp_b_twin p1 vbp m1_n_twin avdd" in doubled
    assert "Xm4c_twin vbn vcn n4 avss" in doubled and "Xrx_1_twin vx avss avss" in doubled
    assert sum(line.split()[0].endswith("_twin") for line in doubled.splitlines() if line) == 9
    with pytest.raises(variants.CheckError, match="reference cascodes"):
        variants.doubled_reference(CHAINS.replace("Xm3c", "*"), "sky130_fd_pr__res_high_po")


def test_noise_breakdown_sums_each_part_and_fails_without_a_total():
    variants = load("variants")
    printed = "\n".join([
        "onoise_total = 5.0e-06",
        "onoise_total.m.xdut.xp_a.msky130_fd_pr__pfet_01v8 = 3.0e-06",
        "onoise_total.m.xdut.xp_a.msky130_fd_pr__pfet_01v8.1overf = 2.0e-06",
        "onoise_total.m.xdut.xp_b.msky130_fd_pr__pfet_01v8 = 4.0e-06",
        "onoise_total_r.xdut.xrx_1.x0.rbody = 1.0e-06",
        "onoise_total.m.xsp0.msky130_fd_pr__pfet_01v8 = 9.0e-06"])
    rows = variants.breakdown(printed, {"M1": ["xp_a", "xp_b"], "Rx": ["xrx_1"]})
    assert rows[0][0] == "M1" and rows[0][1] == pytest.approx(2.0) and rows[0][2] == pytest.approx(5.0)
    assert rows[1][1:] == (0.0, pytest.approx(1.0))
    with pytest.raises(variants.CheckError, match="no onoise_total"):
        variants.breakdown(printed.replace("onoise_total =", "onoise_sum ="), {"M1": ["xp_a"]})


def test_the_pair_goes_back_to_standard_nmos_and_a_netlist_without_lvt_fails(kit):
    variants = load("variants")
    text = NETLIST.replace("Xma_0 da vx tail avss sky130_fd_pr__nfet_01v8 W=8", "Xma_0 da vx tail avss sky130_fd_pr__nfet_01v8_lvt W=8")
    swapped = variants.standard_pair(text.replace("\n+", " "), kit)
    assert "Xma_0 da vx tail avss sky130_fd_pr__nfet_01v8 W=8" in swapped and "_lvt" not in swapped
    with pytest.raises(variants.CheckError, match="no sky130_fd_pr__nfet_01v8_lvt device"):
        variants.standard_pair(NETLIST, kit)


def test_a_held_drain_keeps_the_chain_current_and_fails_on_a_missing_chain():
    supply = load("supply")
    held = supply.held_drain(CHAINS, "p3", "vbp", "avdd")
    assert "Xp_c held_p3_d vbp avdd avdd" in held and "Xm3c vbn vcp p3" in held
    assert "Vheld_p3 held_p3_d held_p3_m dc 0" in held and "Fheld_p3 avdd p3 Vheld_p3 1" in held
    assert held.index("Fheld_p3") < held.index(".ends dac3_bias")
    both = supply.held_drain(CHAINS, "p1", "vbp", "avdd")
    assert "Xm1_0 held_p1_d vbp m1_1" in both and "Xp_b held_p1_d vbp m1_n" in both and "Xm1c vx vcp p1" in both
    with pytest.raises(supply.CheckError, match="no chain on vbn drains to vcp"):
        supply.held_drain(CHAINS, "vcp", "vbn", "avss")


def test_regating_moves_only_the_named_cards_and_fails_when_none_match():
    supply = load("supply")
    deck = "Xsn0 sn_1 vbn 0 0 nfet W=4 L=2\nXsn1 nsrc vbn sn_1 0 nfet W=4 L=2\nXln0 ln_1 vbn 0 0 nfet W=4 L=2 m=12\n"
    moved = supply.regated(deck, ("Xsn",), "vbn", "vbn_held")
    assert moved.count(" vbn_held ") == 2 and "Xln0 ln_1 vbn 0 0" in moved
    with pytest.raises(supply.CheckError, match="no card of Xcn has its gate on vcn"):
        supply.regated(deck, ("Xcn",), "vcn", "vcn_held")


def test_a_held_source_goes_ahead_of_the_control_block_which_must_be_there():
    supply = load("supply")
    deck = "* bench\nVdd avdd 0 1.8\n.control\nop\n.endc\n.end\n"
    added = supply.with_source(deck, "Vh h 0 dc 0")
    assert added.index("Vh h 0") < added.index(".control") and added.count("Vh h 0") == 1
    with pytest.raises(supply.CheckError, match="no control block"):
        supply.with_source("* bench\n.end\n", "Vh h 0 dc 0")


def test_uncoupling_drops_only_the_named_capacitors_and_fails_when_there_are_none():
    supply = load("supply")
    text = NETLIST.replace(".ends", "C1 vx da 2e-15\nC2 vx avss 5e-15\nC3 da vbp 7e-15\n.ends")
    kept = supply.uncoupled(text, "vx", supply.AVDD_SIDE)
    assert "C1 " not in kept and "C2 vx avss" in kept and "C3 da vbp" in kept
    with pytest.raises(supply.CheckError, match="no capacitor between vx and"):
        supply.uncoupled(NETLIST, "vx", supply.AVDD_SIDE)


def test_the_feed_probe_names_the_drain_side_card_and_fails_on_two():
    supply = load("supply")
    assert supply.feed_probe(CHAINS, "p3", "vbp", "avdd") == "@m.xdut.xp_c.msky130_fd_pr__pfet_01v8"
    with pytest.raises(supply.CheckError, match="2 cards of the chain on vbp end on p1"):
        supply.feed_probe(CHAINS, "p1", "vbp", "avdd")


def test_a_chain_is_found_with_either_diffusion_as_its_drain():
    supply = load("supply")
    flipped = CHAINS.replace("Xp_b p1 vbp m1_n avdd", "Xp_b m1_n vbp p1 avdd")
    assert [line.split()[0] for line in supply.chain(flipped, "p1", "vbp", "avdd")] == ["Xm1_0", "Xp_b", "Xp_a"]
    held = supply.held_drain(flipped, "p1", "vbp", "avdd")
    assert "Xp_b m1_n vbp held_p1_d avdd" in held
