import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from jorocheck.char import characterise as characterise_module
from jorocheck.char.characterise import CELLS, _check_partial_refine, characterise, grid_hashes, table_key
from jorocheck.char.delay import EDGES
from jorocheck.char.grid import GridError, TableGrid, grid_path, read_grid, write_grid
from jorocheck.char.plan import plan_cell
from jorocheck.cli import BUILT_CORNERS
from jorocheck.corners import load_kit
from jorocheck.liberty.read import kit_liberty_path, read_library


def kit_plans(corner: str, cells=CELLS):
    kit = read_library(kit_liberty_path(load_kit(), corner), cells=list(cells))
    return [plan for c in cells for plan in plan_cell(kit.cell(c))]


def inside(values, axis) -> bool:
    return all(np.min(np.abs(np.array(axis) - v)) <= 1e-9 * abs(v) for v in values)


@pytest.mark.parametrize("corner", BUILT_CORNERS)
def test_committed_grid_holds_every_kit_index(corner):
    grids = read_grid(grid_path(corner), corner)
    wanted = set()
    for plan in kit_plans(corner):
        for group in plan.groups:
            for edge in EDGES:
                key = table_key(plan, group, edge)
                wanted.add(key)
                assert key in grids, f"{grid_path(corner)}: no entry for {key}"
                grid = grids[key]
                assert inside(plan.kit_index_1, grid.index_1), f"{key}: a kit index_1 value is not in ours"
                assert inside(plan.kit_index_2, grid.loads), f"{key}: a kit load (index_2 less its pin " \
                                                             f"capacitance) is not in ours"
    assert set(grids) == wanted, f"entries for no table of the kit: {sorted(map(str, set(grids) - wanted))}"


def test_run_with_a_grid_entry_missing_fails_naming_the_table_and_does_not_refine(tmp_path, monkeypatch):
    corner = BUILT_CORNERS[0]
    cell = "sg13g2_nor3_1"
    grids = {}
    for plan in kit_plans(corner, [cell]):
        for group in plan.groups:
            for edge in EDGES:
                grids[table_key(plan, group, edge)] = TableGrid(tuple(plan.kit_index_1), tuple(plan.kit_index_2))
    missing = sorted(grids, key=str)[3]
    del grids[missing]
    write_grid(grid_path(corner, tmp_path), corner, "test", "test", grid_hashes(), grids)

    def no_simulation(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(characterise_module.Runner, "run", no_simulation)
    monkeypatch.setattr(characterise_module, "refine_grids", no_simulation)
    with pytest.raises(GridError) as e:
        characterise(corner, [cell], tmp_path / "build", jobs=1, grids_root=tmp_path)
    assert f"{corner}.toml: no entry for {missing}" in str(e.value)


def test_run_without_a_grid_file_fails_naming_the_corner(tmp_path):
    corner = BUILT_CORNERS[0]
    with pytest.raises(GridError, match=rf"{corner}\.toml: no grid file for corner {corner}"):
        characterise(corner, ["sg13g2_nor3_1"], tmp_path / "build", jobs=1, grids_root=tmp_path)


def test_refining_some_cells_keeps_the_others_only_while_decks_and_models_are_unchanged(tmp_path):
    corner = BUILT_CORNERS[0]
    path = grid_path(corner, tmp_path)
    grids = {table_key(plan, group, edge): TableGrid(tuple(plan.kit_index_1), tuple(plan.kit_index_2))
             for plan in kit_plans(corner, ["sg13g2_buf_8"]) for group in plan.groups for edge in EDGES}
    write_grid(path, corner, "test", "test", grid_hashes(), grids)
    _check_partial_refine(path, corner, ["sg13g2_nor3_1"])
    _check_partial_refine(path, corner, list(CELLS))

    stale = {**grid_hashes(), "decks/delay.sp.j2": "0" * 64}
    write_grid(path, corner, "test", "test", stale, grids)
    with pytest.raises(GridError, match=r"decks/delay\.sp\.j2 changed since the grid was refined"):
        _check_partial_refine(path, corner, ["sg13g2_nor3_1"])
    _check_partial_refine(path, corner, list(CELLS))      # every cell refined again: nothing is kept


def test_refine_misses_name_each_group_and_table_that_still_misses():
    from jorocheck.char.characterise import refine_misses
    p = kit_plans(BUILT_CORNERS[0], ["sg13g2_a21oi_1"])
    b1 = next(plan for plan in p if plan.related_pin == "B1")
    b1.misses_left = [(1.5e-9, 3e-15, "(!A1 * A2)", "cell_fall", 1.4), (1.5e-9, 3e-15, "", "fall_transition", 1.1)]
    misses = refine_misses(b1)
    assert [(m.key.when, m.key.edge, m.table, m.ratio, m.source) for m in misses] == [
        ("(!A1 * A2)", "fall", "cell_fall", 1.4, "refine"), ("", "fall", "fall_transition", 1.1, "refine")]
    assert all(m.key.cell == "sg13g2_a21oi_1" and m.key.related_pin == "B1" for m in misses)


# HASHES OF THE DECKS AND MODELS

MODELS = "ihp-sg13g2 ngspice models (.spiceinit, models/, osdi/)"
OTHER = "0" * 64


def grid_copy(tmp_path) -> Path:
    path = grid_path(BUILT_CORNERS[0], tmp_path / "grids")
    path.parent.mkdir(parents=True)
    shutil.copy2(grid_path(BUILT_CORNERS[0]), path)
    return path


def set_hash(text: str, name: str, value: str | None) -> str:
    line = re.compile(rf'^"{re.escape(name)}" = "[^"]*"\n', re.M)
    assert line.search(text), name
    return line.sub("" if value is None else f'"{name}" = "{value}"\n', text)


DAMAGE = {
    "template changed": ("decks/delay.sp.j2", OTHER, "decks/delay.sp.j2 changed since the grid was refined"),
    "models changed": (MODELS, OTHER, f"{MODELS} changed since the grid was refined"),
    "hash garbled": ("decks/three_state.sp.j2", "3c0ffee", "the hash of decks/three_state.sp.j2 is '3c0ffee'"),
    "hash deleted": ("decks/delay.sp.j2", None, "no hash of decks/delay.sp.j2"),
}


@pytest.mark.parametrize("case", sorted(DAMAGE))
def test_a_grid_of_other_decks_or_models_stops_the_run_before_any_deck(tmp_path, monkeypatch, case):
    name, value, expected = DAMAGE[case]
    path = grid_copy(tmp_path)
    path.write_text(set_hash(path.read_text(), name, value))

    def no_simulation(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(characterise_module.Runner, "run", no_simulation)
    with pytest.raises(GridError) as error:
        characterise(BUILT_CORNERS[0], ["sg13g2_nor3_1"], tmp_path / "build", jobs=1, grids_root=path.parent)
    assert str(error.value).startswith(str(path)) and expected in str(error.value)


def test_a_hash_of_a_file_that_no_grid_deck_uses_is_refused(tmp_path, monkeypatch):
    path = grid_copy(tmp_path)
    path.write_text(path.read_text().replace("[hashes]\n", f'[hashes]\n"decks/ring.sp.j2" = "{OTHER}"\n'))

    def no_simulation(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(characterise_module.Runner, "run", no_simulation)
    with pytest.raises(GridError, match=r"a hash of decks/ring\.sp\.j2, which no deck of the grid uses"):
        characterise(BUILT_CORNERS[0], ["sg13g2_nor3_1"], tmp_path / "build", jobs=1, grids_root=path.parent)


def test_the_grid_hashes_only_the_templates_and_models_of_its_own_decks():
    assert set(grid_hashes()) == {"decks/delay.sp.j2", "decks/three_state.sp.j2", "waveforms/driver.toml", MODELS}


def test_refining_one_cell_on_the_committed_grid_is_allowed(tmp_path):
    path = grid_copy(tmp_path)
    _check_partial_refine(path, BUILT_CORNERS[0], ["sg13g2_buf_8"])

    path.write_text(set_hash(path.read_text(), "decks/delay.sp.j2", OTHER))
    with pytest.raises(GridError, match=r"decks/delay\.sp\.j2 changed since the grid was refined"):
        _check_partial_refine(path, BUILT_CORNERS[0], ["sg13g2_buf_8"])
