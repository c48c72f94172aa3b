# ==============================================================================
# test_summing.py    Summing-node couplings from an extracted netlist
# ==============================================================================
import sys
from pathlib import Path

import pytest

from vetra import bank, summing

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import sum_coupling  # noqa: E402


def netlist(folder, couplings, extra=()):
    """Main units on both sides, one bank pair on side p and a shorted dummy."""
    lines = [".subckt cell sump sumn sap san xarray_tp0 vss",
             "X1 sump sap cap_cmim l=1.15u w=1.15u",
             "X2 sumn san cap_cmim l=1.15u w=1.15u",
             "X3 net_1_2_m5 xarray_tp0 cap_cmim l=1.15u w=1.15u",
             "X4 net_1_2_m5 sump cap_cmim l=1.15u w=1.15u",
             "X5 net_8_9_m4 net_8_9_m4 cap_cmim l=1.15u w=1.15u", *extra]
    lines += [f"Cw{i} {a} {b} {c}" for i, (a, b, c) in enumerate(couplings)] + [".ends"]
    path = folder / "cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def found(path):
    by_key, by_net = summing.read(path)
    return by_key, by_net, summing.failures(by_key, by_net)


def test_groups_and_sums(tmp_path):
    by_key, by_net, missed = found(netlist(tmp_path, [
        ("sump", "xarray_xpb", "4.7f"), ("outn", "sumn", "2.19e-15"), ("sumn", "xota_xboost_top", "12.2f"),
        ("sump", "xota_xboost_bottom", "1.65f"), ("sump", "xota_rcp", "2f"), ("xota_rcn", "sumn", "1.5f"),
        ("net_1_2_m5", "sump", "0.63f"), ("sump", "vss", "134f"), ("sump", "net_8_9_m4", "0.5f")]))
    assert by_key["p"][("decision", "xarray_xpb")] == pytest.approx(4.7e-15)
    assert by_key["n"][("signal", "outn")] == pytest.approx(2.19e-15)
    assert by_key["n"][("clocked", "reset boost")] == pytest.approx(12.2e-15)
    assert by_key["p"][("clocked", "reset boost")] == pytest.approx(1.65e-15)
    assert by_key["p"][("clocked", "cmfb plates")] == pytest.approx(2e-15)
    assert by_key["n"][("clocked", "cmfb plates")] == pytest.approx(1.5e-15)
    assert by_key["p"][("intended", "bank middle node")] == pytest.approx(0.63e-15)
    assert by_key["p"][("floating", "net_8_9_m4")] == pytest.approx(0.5e-15)
    assert by_key["p"][("static", "vss")] == pytest.approx(134e-15)
    assert len(missed) == 5
    assert any("xarray_xpb" in line for line in missed)
    assert any("outn" in line for line in missed)
    assert any("net_8_9_m4" in line for line in missed)
    assert any(line.startswith("reset boost") for line in missed)
    assert any(line.startswith("cmfb plates") for line in missed)


@pytest.mark.parametrize("farads, fails", [("0.01f", False), ("0.019f", False), ("0.021f", True), ("0.03f", True)])
def test_decision_bound(tmp_path, farads, fails):
    *_, missed = found(netlist(tmp_path, [("sumn", "xarray_ynb", farads), ("sump", "vss", "100f")]))
    assert bool(missed) == fails


@pytest.mark.parametrize("farads, fails", [("0.05f", False), ("0.09f", False), ("0.11f", True), ("0.15f", True)])
def test_output_bound(tmp_path, farads, fails):
    *_, missed = found(netlist(tmp_path, [("loopp", "sump", farads), ("sump", "vss", "100f")]))
    assert bool(missed) == fails


@pytest.mark.parametrize("p, n, fails", [("0.5f", "0.45f", False), ("0.5f", "0.35f", True), ("0.35f", "0.5f", True),
                                         ("0.45f", "0.5f", False)])
def test_clocked_difference_in_both_orders(tmp_path, p, n, fails):
    *_, missed = found(netlist(tmp_path, [("sump", "p2b", p), ("p2b", "sumn", n)]))
    assert bool(missed) == fails


def test_clocked_pairs_count_across_the_sides(tmp_path):
    *_, missed = found(netlist(tmp_path, [("sump", "gp", "0.3f"), ("sumn", "gp", "0.1f"),
                                          ("sump", "gn", "0.1f"), ("sumn", "gn", "0.3f")]))
    assert missed == []


def test_summing_node_first_or_second(tmp_path):
    one, *_ = found(netlist(tmp_path, [("sump", "xarray_yp", "0.4f")]))
    two, *_ = found(netlist(tmp_path, [("xarray_yp", "sump", "0.4f")]))
    assert one == two


def test_a_net_of_no_group_fails(tmp_path):
    with pytest.raises(bank.NetlistError):
        found(netlist(tmp_path, [("sump", "xota_newnode", "0.4f")]))


def test_no_coupling_on_the_summing_nodes_fails(tmp_path):
    with pytest.raises(bank.NetlistError):
        found(netlist(tmp_path, [("sap", "vss", "4f")]))


@pytest.mark.parametrize("text", ["", "X1 a b cap_cmim\nC1 sump vss\n", "X1 a b cap_cmim\nC1 sump vss 2q\n"])
def test_garbled_netlists_fail(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(bank.NetlistError):
        found(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bank.NetlistError):
        found(tmp_path / "none.spice")


def test_the_tool_exits_non_zero_on_a_miss(tmp_path, capsys):
    clean = netlist(tmp_path, [("sump", "xarray_xpb", "0.005f"), ("sump", "vss", "100f")])
    assert sum_coupling.main(["sum_coupling.py", str(clean)]) == 0
    assert "worst_decision_ff = 0.0050" in capsys.readouterr().out
    dirty = netlist(tmp_path, [("sump", "xarray_xpb", "4.7f"), ("sump", "vss", "100f")])
    assert sum_coupling.main(["sum_coupling.py", str(dirty)]) == 1
    with pytest.raises(SystemExit):
        sum_coupling.main(["sum_coupling.py", str(tmp_path / "none.spice")])
