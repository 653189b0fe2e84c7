import copy
import dataclasses
import tomllib

import numpy as np
import pytest

from conftest import load_script

measure = load_script("doc/latches/measure.py")
study = load_script("doc/latches/study.py")

VDD = 1.8
IUNIT = 2e-6


def ramp(times, start, duration, low, high):
    return low + (high - low) * np.clip((times - start) / duration, 0, 1)


def one_change(p_cross=0.1, n_cross=1.7, pcas_kick=0.02, current=2 * IUNIT):
    """Two periods of waveforms around a 0 to +1 change, with the gates crossing at the given voltages."""
    times = np.linspace(0, 2 * measure.PERIOD, 400001)
    fall = measure.PERIOD + measure.CLOCK_DELAY + measure.PERIOD / 2
    clock = np.where((times % measure.PERIOD > measure.CLOCK_DELAY)
                     & (times % measure.PERIOD < measure.CLOCK_DELAY + measure.PERIOD / 2), VDD, 0.0)

    # swpp falls from 1 ns after the edge in 0.2 ns; swpc rises later so that the two meet at p_cross
    start = fall + 1e-9
    swpp = ramp(times, start, 0.2e-9, VDD, 0.0)
    meet = start + 0.2e-9 * (VDD - p_cross) / VDD
    swpc = ramp(times, meet - 0.2e-9 * p_cross / VDD, 0.2e-9, 0.0, VDD)
    swnn = ramp(times, start, 0.2e-9, 0.0, VDD)
    meet = start + 0.2e-9 * n_cross / VDD
    swnc = ramp(times, meet - 0.2e-9 * (VDD - n_cross) / VDD, 0.2e-9, VDD, 0.0)

    bump = pcas_kick * np.exp(-((times - start) / 0.2e-9) ** 2)
    outp = ramp(times, start, 0.4e-9, 0.0, current / 2)
    return {
        "time": times, "v(clk)": clock,
        "v(swpp)": swpp, "v(swpn)": np.full_like(times, VDD), "v(swpc)": swpc,
        "v(swnp)": np.zeros_like(times), "v(swnn)": swnn, "v(swnc)": swnc,
        "v(psrc)": np.full_like(times, 1.39), "v(pcas)": 0.97 + bump,
        "v(ncas)": 0.88 - bump / 2, "v(nsrc)": np.full_like(times, 0.31),
        "i(voutp)": outp, "i(voutn)": -outp,
    }, fall, start


def test_a_change_gives_its_crossings_excursions_and_delays():
    waves, fall, start = one_change(p_cross=0.1, n_cross=1.7, pcas_kick=0.02)
    row = measure.measure_change(waves, 1, 0, 1, IUNIT, VDD)
    assert row["p_cross"] == pytest.approx(0.1, abs=2e-3)
    assert row["n_cross"] == pytest.approx(1.7, abs=2e-3)
    assert row["p_delay"] == pytest.approx(start - fall + 0.2e-9 * (VDD - 0.1) / VDD, abs=2e-12)
    assert row["pcas_rise"] == pytest.approx(0.02, abs=1e-4)
    assert row["ncas_fall"] == pytest.approx(0.01, abs=1e-4)
    assert row["p_cascode_vds"] == pytest.approx(1.39 - 0.99, abs=1e-4)
    assert row["output_delay"] == pytest.approx(fall + 1.2e-9 - (measure.PERIOD + measure.CLOCK_DELAY
                                                                 + measure.EDGE / 2), abs=2e-12)
    assert measure.margins(row, 0.13, 0.08) == pytest.approx((0.4 - 0.13, 0.56 - 0.08), abs=1e-4)


def test_gates_that_never_cross_or_outputs_that_never_move_fail():
    waves, _, _ = one_change()
    waves["v(swpc)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="swpc and swpp do not cross"):
        measure.measure_change(waves, 1, 0, 1, IUNIT, VDD)
    waves, _, _ = one_change(current=0.0)
    with pytest.raises(measure.MeasureError, match="outputs do not follow"):
        measure.measure_change(waves, 1, 0, 1, IUNIT, VDD)


def test_output_check_holds_the_tolerance_at_the_end_of_each_period():
    sequence = ((0, 0), (1, 0))
    for error, fails in ((0.049, False), (0.051, True)):
        waves, _, _ = one_change(current=2 * IUNIT * (1 + error))
        if fails:
            with pytest.raises(measure.MeasureError, match="period 1"):
                measure.check_outputs(waves, IUNIT, sequence, VDD)
        else:
            assert measure.check_outputs(waves, IUNIT, sequence, VDD) == pytest.approx(error, abs=1e-6)


def test_changes_skip_the_two_codes_of_zero_and_the_stimulus_moves_each_bit_once_a_change():
    assert measure.changes(((0, 0), (1, 1), (1, 0), (1, 0), (0, 1))) == [(2, 0, 1), (4, 1, -1)]
    lines = measure.stimulus(((0, 0), (1, 0), (1, 1)), VDD).splitlines()
    start = measure.PERIOD + measure.CLOCK_DELAY + measure.DATA_DELAY
    assert lines[1].startswith(f"Vp p 0 pwl(0 0 {start:.9g} 0 {start + measure.EDGE:.9g} 1.8)")
    assert lines[2].count(" 1.8") == 1


def test_a_missing_column_garbled_value_or_backward_time_fails(tmp_path):
    names = " ".join(measure.COLUMNS)
    path = tmp_path / "waves.txt"
    path.write_text(names + "\n" + "\n".join(" ".join(str(row + column) for column in range(len(measure.COLUMNS)))
                                              for row in range(3)) + "\n")
    assert measure.read_waves(path)["v(pcas)"][2] == 2 + measure.COLUMNS.index("v(pcas)")
    path.write_text(names.replace("v(pcas)", "v(pcas2)") + "\n0 " + "1 " * (len(measure.COLUMNS) - 1) + "\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(pcas\\)"):
        measure.read_waves(path)
    path.write_text(names + "\n" + "0 " * len(measure.COLUMNS) + "\n1 nan(ind)" + " 1" * (len(measure.COLUMNS) - 2) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    path.write_text(names + "\n" + "1 " * len(measure.COLUMNS) + "\n" + "0 " * len(measure.COLUMNS) + "\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_waves(path)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_waves(tmp_path / "none.txt")


def test_sizes_hold_the_least_width_and_length_and_the_grid():
    assert study.gate_sizes({"nor": {"wn": 0.42, "wp": 0.84, "ln": 4.0}}, "nor") == {
        "wn": 0.42, "wp": 0.84, "ln": 4.0, "lp": 0.15}
    for entry, message in (({"wn": 0.415, "wp": 0.42}, "under the least 0.42"),
                           ({"wn": 0.42, "wp": 0.42, "ln": 0.145}, "under the least 0.15"),
                           ({"wn": 0.4225, "wp": 0.42}, "off the 0.005 um grid"),
                           ({"wn": 0.42, "wp": "wide"}, "must be a number"),
                           ({"wn": 0.42}, "must be a number"),
                           ({"wn": 0.42, "wp": 0.42, "l": 1.0}, "no size l")):
        with pytest.raises(study.StudyError, match=message):
            study.gate_sizes({"nor": entry}, "nor")
    with pytest.raises(study.StudyError, match="no size ln"):
        study.gate_sizes({"latch": {"wn": 0.42, "wp": 0.42, "ln": 1.0}}, "latch")
    with pytest.raises(study.StudyError, match="no sizes for nand"):
        study.gate_sizes({}, "nand")


def test_other_decoders_take_the_chosen_latch_and_driver(tmp_path):
    path = tmp_path / "sizes.toml"
    entries = study.TOPOLOGIES["interlocked"][2]
    gates = "\n".join(f"{name} = {{ wn = 0.42, wp = 0.42 }}" for name in entries)
    chosen = gates.replace("latch = { wn = 0.42", "latch = { wn = 0.5")
    symmetric = "[symmetric]\n" + "\n".join(f"{name} = {{ wn = 0.42, wp = 1.68 }}" for name in ("nor", "nand", "aoi_p", "aoi_n"))
    path.write_text(f"[dac3.logic]\n{chosen}\n{symmetric}\n")
    variants = study.load_sizes(path)
    assert variants["symmetric"][0] == "direct" and variants["interlocked"][0] == "interlocked"
    assert variants["symmetric"][1]["latch"]["wn"] == 0.5
    assert variants["symmetric"][1]["nor"]["wp"] == 1.68 and variants["interlocked"][1]["hold_p"]["wp"] == 0.42
    path.write_text(f"[dac3.logic]\n{gates}\n")
    with pytest.raises(study.StudyError, match="needs a \\[dac3.logic\\] and a \\[symmetric\\]"):
        study.load_sizes(path)
    path.write_text(f"[dac3.logic]\n{gates}\n{symmetric}\nbuffer = {{ wn = 0.42, wp = 0.42 }}\n")
    with pytest.raises(study.StudyError, match="\\[symmetric\\] has no use for buffer"):
        study.load_sizes(path)
    path.write_text(f"[dac3.logic]\n{gates}\n{symmetric}\ntopology = \"nokit\"\n")
    with pytest.raises(study.StudyError, match="no decoder topology 'nokit'"):
        study.load_sizes(path)
    path.write_text("[dac3.logic\n")
    with pytest.raises(study.StudyError):
        study.load_sizes(path)


def test_the_sizes_file_holds_the_kit_table(kit):
    text = (study.HERE / "sizes.toml").read_text()
    assert tomllib.loads(text)["dac3"]["logic"] == kit.blocks["dac3"]["logic"]


def test_worst_picks_in_either_order():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        changes = [{"p_cross": first}, {"p_cross": second}]
        assert study.worst(changes, "p_cross", max)["p_cross"] == 0.3
        assert study.worst(changes, "p_cross", min)["p_cross"] == 0.1
    with pytest.raises(study.StudyError):
        study.worst([], "p_cross", max)


def test_operating_point_needs_every_figure_as_a_number():
    lines = [f"{vector} = {index + 1}.0e-01" for index, vector in enumerate(study.OP_VALUES.values())]
    op = study.read_op("\n".join(lines))
    assert op["vbp"] == 0.1 and op["vdsat_n"] > 0
    with pytest.raises(study.StudyError, match="printed no v\\(vcn\\)"):
        study.read_op("\n".join(line for line in lines if not line.startswith("v(vcn)")))
    with pytest.raises(study.StudyError, match="is no number"):
        study.read_op("\n".join(lines).replace("v(vbp) = 1.0e-01", "v(vbp) = nan"))


def test_gate_area_counts_every_device_of_an_element():
    logic = {name: {"wn": 0.42, "wp": 0.42, "ln": 0.15, "lp": 0.15} for name in study.TOPOLOGIES["direct"][2]}
    assert study.gate_area("direct", logic) == pytest.approx(0.42 * 0.15 * (24 + 12 + 8 + 8 + 8 + 8))
    logic["nor"]["ln"] = 4.15
    assert study.gate_area("direct", logic) == pytest.approx(0.42 * 0.15 * 68 + 4 * 0.42 * 4.0)
    logic = {name: {"wn": 0.42, "wp": 0.42} for name in study.TOPOLOGIES["interlocked"][2]}
    assert study.gate_area("interlocked", logic) == pytest.approx(0.42 * 0.15 * 108)


def test_runs_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(study.StudyError, match="holds no runs"):
        study.read_runs(tmp_path)
    (tmp_path / "skewed_tt_27.json").write_text('{"variant": "skewed", "corner": "tt", "temperature": 27, "changes": []}')
    with pytest.raises(study.StudyError, match="not a run of the study"):
        study.read_runs(tmp_path)


def test_points_come_from_pairs_or_the_grid():
    class Arguments:
        points, corners, temps = None, "tt,ss", "0,85"
    assert study.points_of(Arguments) == [("tt", 0.0), ("tt", 85.0), ("ss", 0.0), ("ss", 85.0)]
    Arguments.points = "ff:0,sf:27"
    assert study.points_of(Arguments) == [("ff", 0.0), ("sf", 27.0)]
    for points, message in (("nokit:27", "no corner nokit"), ("tt", "pairs"), ("tt:warm", "pairs")):
        Arguments.points = points
        with pytest.raises(study.StudyError, match=message):
            study.points_of(Arguments)


def test_trace_reads_the_columns_after_the_falling_edge():
    waves, fall, start = one_change()
    rows = measure.trace(waves, 1, [0.0, start - fall + 0.2e-9], ("v(swpp)", "v(swpn)"), VDD)
    assert rows[0] == pytest.approx([0.0, VDD, VDD])
    assert rows[1][2] == VDD and rows[1][1] == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(measure.MeasureError, match="no value"):
        measure.trace(waves, 1, [measure.PERIOD], ("v(swpp)",), VDD)


def test_a_rounded_zero_has_no_sign():
    assert study.fixed(-0.0004) == "0.000"
    assert study.fixed(-0.0006) == "-0.001"
    assert study.fixed(-0.4, 0) == "0"


def test_case_deck_sets_corner_sizes_and_includes():
    topology, logic = study.load_sizes(study.HERE / "sizes.toml")["interlocked"]
    deck = study.case_deck("/pdk", "ss", 85.0, topology, logic, {"iunit": 2e-6, "chains_p": 2})
    lines = deck.splitlines()
    assert lines[1] == f".lib /pdk/{study.LIBRARY} ss" and lines[2] == ".temp 85"
    assert f".param hold_n_wp={logic['hold_n']['wp']:g}" in lines and ".param chains_p=2" in lines
    assert any(line.endswith("logic_interlocked.spice") for line in lines)
    assert "Xlogic p n clk swpp swpn swpc swnp swnn swnc dvdd 0 element_logic_gate" in lines
    assert ".csparam iunit={iunit}" in lines
    assert lines[-1] == ".end" and any(line.endswith("study.control") for line in lines)


def test_the_deck_follows_the_kit_or_is_refused(kit):
    sizes = study.analogue_sizes(kit)
    assert (sizes["chains_p"], sizes["rep_p_w"], sizes["rep_n_w"], sizes["iunit"]) == (2, 1.7, 1.8, 2e-6)
    for change, message in ((("source_series", {"p": 8, "n": 10}), "source_series"),
                            (("bias", "rows", 6), "feeds of 1 chains of 6 units"),
                            (("bias", "feed", 2), "feeds of 2 chains of 5 units"),
                            (("bias", "replica", "p", 5), "replica stacks")):
        blocks = copy.deepcopy(kit.blocks)
        table = blocks["dac3"]
        for key in change[:-2]:
            table = table[key]
        table[change[-2]] = change[-1]
        with pytest.raises(study.StudyError, match=message):
            study.analogue_sizes(dataclasses.replace(kit, blocks=blocks))
