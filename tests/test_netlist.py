import pytest

from jorocheck.corners import KitError
from jorocheck.errors import JorocheckError
from jorocheck.netlist import (NetlistError, cell_subckt, kit_spice_path, subckt_ports,
                               write_cell_netlist)


def kit_bytes_of(cell: str) -> bytes:
    """The kit file's bytes from the cell's .subckt line through its .ends line, found
    with bytes.find alone."""
    data = kit_spice_path().read_bytes()
    start = data.find(b"\n.subckt " + cell.encode() + b" ") + 1
    assert start > 0
    ends = data.find(b"\n.ends", start) + 1
    assert ends > start
    stop = data.find(b"\n", ends) + 1
    assert stop > ends
    return data[start:stop]


@pytest.mark.parametrize("cell", ["sg13g2_nor3_1", "sg13g2_a21oi_1"])
def test_copy_is_the_kit_text_byte_for_byte(cell, tmp_path):
    expected = kit_bytes_of(cell)
    text = cell_subckt(cell)
    assert text.encode("utf-8") == expected
    assert text.endswith(".ends\n")
    path = write_cell_netlist(cell, tmp_path / "netlists")
    assert path == tmp_path / "netlists" / f"{cell}.sp"
    assert path.read_bytes() == expected
    assert [p.name for p in (tmp_path / "netlists").iterdir()] == [f"{cell}.sp"]


def test_ports_in_subckt_order():
    assert subckt_ports(cell_subckt("sg13g2_nor3_1")) == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert subckt_ports(cell_subckt("sg13g2_a21oi_1")) == ["Y", "A1", "A2", "B1", "VDD", "VSS"]


def test_ports_continuation_and_parameters():
    text = ".subckt x Z A\n+ B VDD VSS w=1u\nm1 Z A VSS VSS n\n.ends\n"
    assert subckt_ports(text) == ["Z", "A", "B", "VDD", "VSS"]
    assert subckt_ports(".SUBCKT y B A params: k=2\n.ends\n") == ["B", "A"]


def test_ports_without_subckt_fail():
    with pytest.raises(NetlistError, match="no `.subckt` line"):
        subckt_ports("* nothing\n")


def test_missing_cell_fails_naming_file_and_cell():
    with pytest.raises(NetlistError) as error:
        cell_subckt("sg13g2_nocell_1")
    assert str(kit_spice_path()) in str(error.value)
    assert "sg13g2_nocell_1" in str(error.value)


def test_prefix_of_a_cell_name_is_not_that_cell(tmp_path):
    spice = tmp_path / "lib.spice"
    spice.write_bytes(b".subckt inv_10 Y A\n.ends\n")
    with pytest.raises(NetlistError, match="inv_1"):
        cell_subckt("inv_1", spice)


def test_crlf_and_spacing_kept(tmp_path):
    spice = tmp_path / "lib.spice"
    body = b".subckt inv_1  Y A \r\nm1 Y A  0 0 n \r\n.ends inv_1\r\n"
    spice.write_bytes(b"* head\r\n" + body + b"* tail\r\n")
    assert cell_subckt("inv_1", spice).encode() == body


def test_last_ends_without_newline(tmp_path):
    spice = tmp_path / "lib.spice"
    spice.write_bytes(b".subckt inv_1 Y A\nm1 Y A 0 0 n\n.ends")
    assert cell_subckt("inv_1", spice) == ".subckt inv_1 Y A\nm1 Y A 0 0 n\n.ends"


def test_subckt_without_ends_fails(tmp_path):
    spice = tmp_path / "lib.spice"
    spice.write_bytes(b".subckt inv_1 Y A\nm1 Y A 0 0 n\n")
    with pytest.raises(NetlistError, match=r"lib.spice.*inv_1.*no `.ends`"):
        cell_subckt("inv_1", spice)


def test_nested_subckt_fails(tmp_path):
    spice = tmp_path / "lib.spice"
    spice.write_bytes(b".subckt inv_1 Y A\n.subckt inv_2 Y A\n.ends\n.ends\n")
    with pytest.raises(NetlistError, match="line 2"):
        cell_subckt("inv_1", spice)


def test_twice_defined_cell_fails(tmp_path):
    spice = tmp_path / "lib.spice"
    spice.write_bytes(b".subckt inv_1 Y A\n.ends\n.subckt inv_1 Y A\n.ends\n")
    with pytest.raises(NetlistError, match="2 times"):
        cell_subckt("inv_1", spice)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="nofile.spice"):
        cell_subckt("inv_1", tmp_path / "nofile.spice")


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(KitError, match="nokit/ihp-sg13g2: no such folder"):
        kit_spice_path(tmp_path / "nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_spice_path()


def test_netlist_error_is_a_jorocheck_error():
    assert issubclass(NetlistError, JorocheckError)
