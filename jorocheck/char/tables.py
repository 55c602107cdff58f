from __future__ import annotations

import numpy as np

from jorocheck.char.delay import EDGES, point_key
from jorocheck.char.plan import ArcPlan, GroupPlan, output_edge
from jorocheck.errors import JorocheckError
from jorocheck.liberty.model import TABLE_NAMES, Table, table_edge


class TableError(JorocheckError, RuntimeError):
    pass


def group_value(results: dict, plan: ArcPlan, states: list[str], table: str, slew: float, load: float) -> float:
    """One entry of a timing() group's table: the slowest of its side states and input edges that make
    the table's output edge. A non_unate arc so takes the slower input edge, and a group without
    `when` beside conditional ones the slowest side state."""
    out_edge = table_edge(table)
    values = []
    for state in states:
        for edge in EDGES:
            result = results.get((plan.key, state, *point_key(slew, load), edge))
            if result is None:
                if output_edge(plan, state, edge) == out_edge:
                    raise TableError(f"{plan.key} {state} {edge} at ({slew:.4g} s, {load:.4g} F): no run")
                continue
            if result.out_edge == out_edge:
                values.append(result.delay if table.startswith("cell_") else result.transition)
    if not values:
        raise TableError(f"{plan.key} {table}: no side state of {states} makes an output {out_edge}")
    return max(values)


def build_table(results: dict, plan: ArcPlan, states: list[str], table: str,
                index_1, index_2, template: str = "") -> Table:
    values = np.array([[group_value(results, plan, states, table, slew, load) for load in index_2]
                       for slew in index_1])
    return Table("input_net_transition", np.array(index_1), values, "total_output_net_capacitance",
                 np.array(index_2), template)


def group_tables(results: dict, plan: ArcPlan, group: GroupPlan, grids: dict | None = None) -> dict[str, Table]:
    """The four tables of a group, each on its edge's grid (the group's own, or `grids`)."""
    grids = grids or group.grids
    return {name: build_table(results, plan, group.states, name, *grids[table_edge(name)])
            for name in TABLE_NAMES}
