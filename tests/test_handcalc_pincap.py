import pytest

from jorocheck.char.pins import PinCapError, charge_to_capacitance, pincap_deck
from jorocheck.char.conditions import CellNetlist, CornerConditions
from jorocheck.liberty.model import Cell, Pin, Thresholds
from jorocheck.spice.run import Runner
from jorocheck.waveform import read_shape

VDD = 1.2
CONDITIONS = CornerConditions("typ_1p20V_25C", "mos_tt", VDD, 25.0, Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0),
                              read_shape())


def cap_netlist(c_text: str) -> CellNetlist:
    # B is a side input with no path to A: the side states must not change the charge.
    return CellNetlist("capcell", "\n".join([
        ".subckt capcell Y A B VDD VSS",
        f"c1 A VSS {c_text}",
        "rb B VSS 1e9",
        "ry Y VSS 1e12",
        ".ends",
    ]) + "\n")


def cap_cell() -> Cell:
    return Cell("capcell", area=1.0, pins={
        "A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output", function="A&B")})


def measure(tmp_path, c_text: str) -> dict[tuple[str, str], float]:
    deck, index = pincap_deck(CONDITIONS, cap_netlist(c_text), cap_cell(), "A", slew=20e-12, load=1e-15,
                              window=200e-12)
    runner = Runner(tmp_path / "build", jobs=1, cache_dir=tmp_path / "cache")
    (rr,) = runner.run([deck])
    assert len(rr.records) == len(index) == 4          # side states !B and B, both edges
    assert runner.stats.fresh == 1
    return {key: charge_to_capacitance(rec.require("q"), key[1], VDD) for rec, key in zip(rr.records, index)}


@pytest.mark.spice
@pytest.mark.parametrize("c_text, farad", [("3f", 3e-15), ("6f", 6e-15)])
def test_linear_capacitor_gives_its_value_in_every_state_and_edge(tmp_path, c_text, farad):
    caps = measure(tmp_path, c_text)
    assert sorted(caps) == [("!B", "fall"), ("!B", "rise"), ("B", "fall"), ("B", "rise")]
    for key, c in caps.items():
        assert c == pytest.approx(farad, rel=0.01), key


def test_rising_edge_draws_charge_out_of_the_source():
    # q = -C vdd on a rise: ngspice's source current flows from + through the source
    assert charge_to_capacitance(-3e-15 * VDD, "rise", VDD) == pytest.approx(3e-15, rel=1e-12)
    assert charge_to_capacitance(3e-15 * VDD, "fall", VDD) == pytest.approx(3e-15, rel=1e-12)


@pytest.mark.parametrize("q, edge", [(3e-15 * VDD, "rise"), (-3e-15 * VDD, "fall"), (0.0, "rise"), (0.0, "fall")])
def test_swapped_or_missing_charge_raises(q, edge):
    with pytest.raises(PinCapError, match=edge):
        charge_to_capacitance(q, edge, VDD)
