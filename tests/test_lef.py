import re

import pytest

from jorocheck.corners import KitError
from jorocheck.errors import JorocheckError
from jorocheck.lef import LefError, cell_area, kit_lef, macro_sizes

TINY = """\
VERSION 5.7 ;
PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS
SITE CoreSite
  SIZE 0.48 BY 3.78 ;
END CoreSite
MACRO small_1
  CLASS CORE ;
  SIZE 1.5 BY 2 ;  # a comment
  PIN A
    DIRECTION INPUT ;
  END A
END small_1
MACRO wide_2
  SIZE 0.96 BY 3.78 ;
END wide_2
"""


def kit_liberty_area(cell):
    lib = kit_lef().parents[1] / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    match = re.search(rf"cell \(\"?{cell}\"?\) \{{\s*area : ([0-9.eE+-]+);", lib.read_text())
    assert match, f"{lib}: no area attribute for {cell}"
    return float(match.group(1))


@pytest.mark.parametrize("cell", ["sg13g2_nor3_1", "sg13g2_a21oi_1"])
def test_kit_area_equals_kit_liberty(cell):
    assert cell_area(cell) == pytest.approx(kit_liberty_area(cell), rel=1e-9)


def test_tiny_lef_sizes(tmp_path):
    lef = tmp_path / "tiny.lef"
    lef.write_text(TINY)
    assert macro_sizes(lef) == {"small_1": (1.5, 2.0), "wide_2": (0.96, 3.78)}
    assert cell_area("wide_2", lef) == 3.6288


def test_missing_macro_names_file(tmp_path):
    lef = tmp_path / "tiny.lef"
    lef.write_text(TINY)
    with pytest.raises(LefError, match=r"tiny\.lef: no MACRO nokit_cell"):
        cell_area("nokit_cell", lef)


def test_garbled_size_names_file_and_line(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(TINY.replace("SIZE 1.5 BY 2 ;", "SIZE 1.5 X 2 ;"))
    with pytest.raises(LefError, match=r"bad\.lef:10: in MACRO small_1, expected 'SIZE W BY H ;'"):
        cell_area("wide_2", lef)


def test_non_positive_size_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(TINY.replace("SIZE 0.96 BY 3.78 ;", "SIZE 0 BY 3.78 ;"))
    with pytest.raises(LefError, match=r"bad\.lef:16: .*positive"):
        macro_sizes(lef)


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(TINY.replace("  SIZE 0.96 BY 3.78 ;\n", ""))
    with pytest.raises(LefError, match=r"bad\.lef:15: MACRO wide_2 has no SIZE"):
        macro_sizes(lef)


def test_unterminated_macro_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(TINY.replace("END wide_2\n", ""))
    with pytest.raises(LefError, match=r"bad\.lef:15: MACRO wide_2 has no 'END wide_2'"):
        macro_sizes(lef)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match=r"absent\.lef: cannot read"):
        macro_sizes(tmp_path / "absent.lef")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        cell_area("sg13g2_nor3_1")


def test_lef_error_is_a_jorocheck_error():
    assert issubclass(LefError, JorocheckError)
    assert issubclass(LefError, ValueError)
