import pytest

from ubis_ledger.spice.prep import PrepError, Substitution, apply_substitution, closure, prepare, read_subckts

NETLIST = """* test netlist
.SUBCKT top A B
Xleaf A n1 leaf
Xmid n1 B mid w=1
.ENDS
.SUBCKT mid P Q
Xleaf P
+ Q leaf
M1 P Q 0 0 nmodel
.ENDS mid
.SUBCKT leaf X Y
XI1 X Y 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
.ENDS
.SUBCKT unused X
.ENDS
"""


def test_closure_keeps_only_what_top_reaches():
    subckts, _ = read_subckts(NETLIST)
    assert sorted(closure(subckts, "top")) == ["leaf", "mid", "top"]


def test_substitution_changes_one_instance(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(NETLIST)
    table = tmp_path / "subs.toml"
    table.write_text('[[substitution]]\nsubckt = "leaf"\ninstance = "XI1"\n'
                     'old = "sky130_fd_pr__esd_nfet_g5v0d10v5"\nnew = "sky130_fd_pr__nfet_g5v0d10v5"\n'
                     'reason = "r"\nbound = "b"\n')
    out = tmp_path / "out.sp"
    result = prepare(kit, table, out, top="top")
    text = out.read_text()
    assert result["kept"] == 3
    assert "XI1 X Y 0 0 sky130_fd_pr__nfet_g5v0d10v5 m=1" in text
    assert "esd_nfet" in text.splitlines()[3]
    assert ".SUBCKT unused" not in text


def test_substitution_of_a_missing_instance_fails():
    subckts, _ = read_subckts(NETLIST)
    row = Substitution("leaf", "XI9", "sky130_fd_pr__esd_nfet_g5v0d10v5", "x", "r", "b")
    with pytest.raises(PrepError, match="found 0 times"):
        apply_substitution(subckts, row)


def test_substitution_of_the_wrong_device_fails():
    subckts, _ = read_subckts(NETLIST)
    row = Substitution("leaf", "XI1", "sky130_fd_pr__pfet_01v8", "x", "r", "b")
    with pytest.raises(PrepError, match="does not use"):
        apply_substitution(subckts, row)


def test_unterminated_subcircuit_fails():
    with pytest.raises(PrepError, match="no .ENDS"):
        read_subckts(".SUBCKT a X\nR1 X 0 1\n")


def test_missing_top_cell_fails():
    subckts, _ = read_subckts(NETLIST)
    with pytest.raises(PrepError, match="not in the netlist"):
        closure(subckts, "sky130_fd_io__top_gpiov2")


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(PrepError, match="missing"):
        prepare(tmp_path / "none.spice", tmp_path / "none.toml", tmp_path / "out.sp")
