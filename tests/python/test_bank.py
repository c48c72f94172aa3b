# ==============================================================================
# test_bank.py    Trim-bank couplings from an extracted netlist
# ==============================================================================
import pytest

from vetra import bank


def netlist(folder, couplings, drop=None):
    """Two bits on side p: bit 0 one pair, bit 1 two pairs, and main units."""
    lines = [".subckt cell sump xarray_tp0 xarray_tp1 sap vss",
             "X1 sump sap cap_cmim l=1.15u w=1.15u",
             "X2 m0 xarray_tp0 cap_cmim l=1.15u w=1.15u",
             "X3 m0 sump cap_cmim l=1.15u w=1.15u",
             "X4 m1 xarray_tp1 cap_cmim l=1.15u w=1.15u",
             "X5 m1 sump cap_cmim l=1.15u w=1.15u",
             "X6 m2 xarray_tp1 cap_cmim l=1.15u w=1.15u",
             "X7 m2 sump cap_cmim l=1.15u w=1.15u"]
    lines = [line for line in lines if line.split()[0] != drop]
    lines += [f"Cw{i} {a} {b} {c}" for i, (a, b, c) in enumerate(couplings)] + [".ends"]
    path = folder / "cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(path):
    return {bit: row for _, bit, *row in bank.report(path, bits=2, sides=("p",))}


def test_coupling_per_pair_and_middle_load(tmp_path):
    path = netlist(tmp_path, [("xarray_tp0", "sump", "3e-18"), ("sump", "xarray_tp1", "8f"),
                              ("m1", "vss", "0.2f"), ("m2", "vss", "0.4f"), ("m1", "m2", "5f"),
                              ("m0", "xarray_tp0", "0.5f"), ("xarray_tp1", "sump", "2e-15")])
    found = rows(path)
    count, coupling, load = found[0]
    assert (count, coupling, load) == (1, pytest.approx(3e-18), pytest.approx(0.0))
    count, coupling, load = found[1]
    assert count == 2
    assert coupling == pytest.approx(10e-15)
    assert coupling / count == pytest.approx(5e-15)
    assert load == pytest.approx(0.3e-15)


def test_each_order_of_the_nets_counts(tmp_path):
    one = rows(netlist(tmp_path, [("xarray_tp1", "sump", "4f"), ("m2", "vss", "1f")]))
    two = rows(netlist(tmp_path, [("sump", "xarray_tp1", "4f"), ("vss", "m2", "1f")]))
    assert one[1][1:] == pytest.approx(two[1][1:])
    assert one[1][1] == pytest.approx(4e-15)
    assert one[1][2] == pytest.approx(0.5e-15)


def test_a_missing_pair_fails(tmp_path):
    with pytest.raises(bank.NetlistError):
        rows(netlist(tmp_path, [], drop="X6"))


@pytest.mark.parametrize("text", ["", ".subckt cell a b\n.ends\n", "X1 a cap_cmim\n", "X1 a b cap_cmim\nC1 a b\n",
                                  "X1 a b cap_cmim\nC1 a b 2q\n"])
def test_garbled_netlists_fail(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(bank.NetlistError):
        rows(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bank.NetlistError):
        rows(tmp_path / "none.spice")
