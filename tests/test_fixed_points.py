import numpy as np
import pytest

from jorocheck.char import characterise as characterise_module
from jorocheck.char import g2
from jorocheck.char.characterise import CELLS, CharacteriseError, characterise, table_key
from jorocheck.char.delay import EDGES
from jorocheck.char.g2 import G2Error
from jorocheck.char.grid import grid_path, read_grid
from jorocheck.char.plan import plan_cell
from jorocheck.cli import BUILT_CORNERS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library

CORNER = BUILT_CORNERS[0]


class DeckReached(Exception):
    pass


@pytest.fixture
def no_deck(monkeypatch):
    def run(*args, **kwargs):
        raise DeckReached
    monkeypatch.setattr(characterise_module.Runner, "run", run)


def review_file(tmp_path, cell, output, related_pin, edge="fall", table="cell_fall"):
    path = tmp_path / f"{CORNER}.toml"
    path.write_text(f'corner = "{CORNER}"\n\n[[point]]\ncell = "{cell}"\noutput = "{output}"\n'
                    f'related_pin = "{related_pin}"\ntiming_type = "combinational"\nwhen = ""\nedge = "{edge}"\n'
                    f'table = "{table}"\ninput_net_transition = 1.761  # ns\nload = 0.00296  # pF\nratio = 1.08\n')
    return path


def flow(tmp_path, cells):
    return characterise_module.Characterisation(CORNER, cells, tmp_path / "build", 1, "test", None, False,
                                                grid_path(CORNER).parent, tmp_path)


# REVIEW FILE OF A RUN

@pytest.mark.parametrize("cell, output, related_pin", [
    ("sg13g2_nor3_1", "Y", "D"),
    ("sg13g2_nor3_1", "X", "C"),
])
def test_a_point_of_no_kit_table_stops_the_run_before_any_deck(tmp_path, no_deck, cell, output, related_pin):
    path = review_file(tmp_path, cell, output, related_pin)
    with pytest.raises(CharacteriseError) as error:
        characterise(CORNER, [cell], tmp_path / "build", jobs=1, review_root=tmp_path)
    message = str(error.value)
    assert message.startswith(f"{path}: a fixed G2 point of {cell} {related_pin}->{output} combinational fall")


def test_a_point_of_a_kit_table_is_kept(tmp_path, no_deck):
    review_file(tmp_path, "sg13g2_nor3_1", "Y", "C")
    (point,) = flow(tmp_path, ["sg13g2_nor3_1"]).fixed
    assert str(point.key) == "sg13g2_nor3_1 C->Y combinational fall" and point.source == "review"


def test_a_point_of_a_cell_not_run_is_ignored(tmp_path, no_deck):
    review_file(tmp_path, "sg13g2_buf_8", "X", "A", "rise", "cell_rise")
    assert flow(tmp_path, ["sg13g2_nor3_1"]).fixed == []
    with pytest.raises(DeckReached):
        characterise(CORNER, ["sg13g2_nor3_1"], tmp_path / "build", jobs=1, review_root=tmp_path)


def test_a_missing_review_file_stops_the_run_before_any_deck(tmp_path, no_deck):
    with pytest.raises(G2Error) as error:
        characterise(CORNER, ["sg13g2_nor3_1"], tmp_path / "build", jobs=1, review_root=tmp_path)
    assert str(error.value).startswith(f"{tmp_path}/{CORNER}.toml: no file of G2's fixed points for corner {CORNER}")


# COMMITTED REVIEW POINTS

def kit_tables(corner: str) -> set:
    kit = read_library(kit_liberty_path(load_kit(), corner), cells=list(CELLS))
    return {table_key(plan, group, edge) for cell in CELLS for plan in plan_cell(kit.cell(cell))
            for group in plan.groups for edge in EDGES}


def inside(value: float, axis) -> bool:
    return axis[0] < value < axis[-1]


def off_grid(value: float, axis) -> bool:
    return np.min(np.abs(np.array(axis) - value)) > 1e-3 * value


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_committed_review_points_are_inside_our_grid_and_no_grid_point(corner):
    points = g2.read_review_points(g2.review_path(corner), corner)
    grids = read_grid(grid_path(corner), corner)
    tables = kit_tables(corner)
    assert points
    for point in points:
        assert point.key in tables, f"{point}: no table of the kit"
        grid = grids[point.key]
        assert inside(point.input_net_transition, grid.index_1), f"{point}: outside index_1 {grid.index_1}"
        assert inside(point.load, grid.loads), f"{point}: outside the loads {grid.loads}"

        # A refinement may place a row or column through a review point (the disable's 6.725 fF
        # column runs 0.07% from its 6.73 fF point), which then still checks the other axis.
        assert off_grid(point.input_net_transition, grid.index_1) or off_grid(point.load, grid.loads), \
            f"{point}: a grid point of {grid.index_1} x {grid.loads}, so not an unseen point"
