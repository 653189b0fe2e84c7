import pytest

from conftest import load_script

nodesets = load_script("doc/dac3/nodesets.py")

NEEDED = ("vbp", "vcp", "vbn", "vcn", "xbias.vx", "xbias.tail", "xcore.ncas0", "xcore.psrc0")


def nodes_text(extra=""):
    lines = [f"{name} = 0.5" for name in NEEDED]
    lines += ["xbias.x5.x0.rb = 0.1", "m.xcore.x1.msky130_fd_pr__nfet_01v8#body = 0", "xcore.net_12_5 = 0.3",
              "vavdd#branch = -3e-05", "outp = 0.9"]
    return "\n".join(lines) + "\n" + extra


def test_only_the_named_nets_of_the_two_cells_and_the_bias_lines_are_kept(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(nodes_text())
    assert sorted(nodesets.read_nodes(path)) == sorted(NEEDED)
    text = nodesets.text(nodesets.read_nodes(path), "nodes.txt")
    assert text.count(".nodeset v(") == len(NEEDED) and "xbias.x5" not in text


@pytest.mark.parametrize("missing", ["xbias.vx", "vbn"])
def test_a_missing_bias_node_fails(tmp_path, missing):
    path = tmp_path / "nodes.txt"
    path.write_text(nodes_text().replace(f"{missing} = 0.5\n", ""))
    with pytest.raises(nodesets.NodesError, match=missing):
        nodesets.read_nodes(path)


def test_a_garbled_voltage_or_a_missing_file_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(nodes_text().replace("xbias.tail = 0.5", "xbias.tail = high"))
    with pytest.raises(nodesets.NodesError, match="unreadable"):
        nodesets.read_nodes(path)
    with pytest.raises(nodesets.NodesError, match="missing"):
        nodesets.read_nodes(tmp_path / "none.txt")
