import copy
import json

import pytest

from jorocheck.report import ReportError, read_rings_json, write_rings_md

PS = 1e-12


def stage(instance="u0", kit=(80, 45), ours=(104, 49), closed=(100, 50), when=None, pin="A", net="n0", side=""):
    def timed(delays):
        return {e: dict(delay=d * PS, input_slew=1e-11, output_slew=1e-11, load=5e-15, predicted=d * PS)
                for e, d in zip(("rise", "fall"), delays)}
    return dict(instance=instance, cell="sg13g2_nor3_1", input_pin=pin, output_pin="Y", output_net=net,
                sense="negative_unate", side=side, when={"ours": when, "kit": when},
                closed={"rise": closed[0] * PS, "fall": closed[1] * PS},
                closed_transition={"rise": 90e-12, "fall": 40e-12}, ours=timed(ours), kit=timed(kit))


def ring(name="one", stages=None, worst="u0", worst_error=-25, g3_passed=True, kit_out=True):
    stages = stages or [stage()]
    own = {s["output_net"]: {"rise": 5.5e-15, "fall": 5.6e-15} for s in stages}
    return dict(name=name, ring_file=f"rings/{name}.ring", cap_file=f"rings/{name}.cap", enable="EN", inversions=1,
                closed=dict(period=150e-12, periods=[150e-12] * 10, skip=5, cycles=10, max_step=3e-13,
                            deck=f"ring/{name}/typ", cpu_seconds=1.0),
                ours=dict(period=153e-12, predicted_period=153e-12, rounds=2, error=0.02, direction="pessimistic",
                          worst_stage="u0", worst_stage_error=3e-12, leakage=1e-10, loads={}, opensta_own_loads=own),
                kit=dict(period=125e-12, predicted_period=125e-12, rounds=2, error=-0.1667, direction="optimistic",
                         worst_stage=worst, worst_stage_error=worst_error * PS, leakage=1.1e-10, loads={},
                         opensta_own_loads=own),
                g3_pct=10.0, g3_passed=g3_passed, kit_out_of_tolerance=kit_out, cross_check=1e-7,
                kit_outside=["u0 (sg13g2_nor3_1 A->Y) cell_rise input_net_transition 1e-11 below the first index"],
                stages=stages)


def record(*rings):
    return dict(corner="typ_1p20V_25C", run="RUN-1", liberty="build/lib/typ/jorocheck_typ.lib", core_seconds=12.0,
                rings=list(rings) or [ring()])


def write(tmp_path, given) -> str:
    out = tmp_path / "rings.md"
    write_rings_md(out, given)
    return out.read_text()


def summary_cells(text: str) -> dict[str, list[str]]:
    rows = [line for line in text.split("\n## ", 1)[0].splitlines() if line.startswith("| ")][1:]
    return {cells[0]: cells for cells in ([c.strip() for c in row.strip("|").split("|")] for row in rows)}


def tolerance_lines(text: str) -> str:
    """The paragraph between the summary table and the core-seconds."""
    after = text.split("\n## ", 1)[0].rsplit("|\n", 1)[1]
    return after.split("ngspice and OpenSTA took")[0]


def test_rings_report_names_the_run_the_figures_and_the_kit_direction(tmp_path):
    text = write(tmp_path, record())
    assert "our Liberty of run RUN-1 (build/lib/typ/jorocheck_typ.lib)" in text
    assert summary_cells(text)["one"] == ["one", "150.0", "153.0", "+2.0%", "pass", "125.0", "-16.7%",
                                          "optimistic (out of tolerance)", "u0 sg13g2_nor3_1 A->Y rise (-25.0)"]
    # ours - ring beside kit - ring
    assert "| u0 | sg13g2_nor3_1 | A->Y | rise | 5.00 | 5.50 | 100.0 | 104.0 | 80.0 | +4.0 | -20.0 |" in text
    assert "| u0 | sg13g2_nor3_1 | A->Y | fall | 5.00 | 5.60 | 50.0 | 49.0 | 45.0 | -1.0 | -5.0 |" in text
    assert "extrapolated for: u0 (sg13g2_nor3_1 A->Y) cell_rise" in text


def test_rings_report_marks_a_g3_miss(tmp_path):
    assert summary_cells(write(tmp_path, record(ring(g3_passed=False))))["one"][4] == "MISS"


def test_the_stage_off_most_is_named_with_its_arc_when_and_edge(tmp_path):
    stages = [stage("u0", kit=(101, 49)),
              stage("u1", kit=(97, 41), when="(!A1 * A2)", pin="B1", net="n1")]    # -3 rise, -9 fall
    text = write(tmp_path, record(ring(stages=stages, worst="u1", worst_error=-12)))
    assert summary_cells(text)["one"][8] == "u1 sg13g2_nor3_1 B1->Y when (!A1 * A2) fall (-12.0)"


@pytest.mark.parametrize("kit, edge", [((80, 55), "rise"), ((95, 30), "fall"), ((120, 45), "rise"),
                                       ((105, 80), "fall")])
def test_the_edge_off_more_in_either_order_and_sign(tmp_path, kit, edge):
    text = write(tmp_path, record(ring(stages=[stage(kit=kit)])))
    assert summary_cells(text)["one"][8].split(" (")[0].endswith(f" {edge}")


def test_one_line_says_which_rings_are_out_of_tolerance(tmp_path):
    names = ("alpha", "beta", "gamma")
    clean = [ring(name, kit_out=False) for name in names]
    lines = tolerance_lines(write(tmp_path, record(*clean)))
    assert "10%" in lines and not any(name in lines for name in names)
    for ours_miss, kit_out in ((["beta"], []), ([], ["alpha", "gamma"]), (["gamma"], ["beta"])):
        rings = [ring(name, g3_passed=name not in ours_miss, kit_out=name in kit_out) for name in names]
        lines = tolerance_lines(write(tmp_path, record(*rings)))
        assert "10%" in lines
        assert [name for name in names if name in lines] == [n for n in names if n in ours_miss + kit_out]
        if ours_miss and kit_out:
            assert lines.index(ours_miss[0]) < lines.index(kit_out[0])     # ours named first


# MISSING OR GARBLED INPUT

def drop(given: dict, dotted: str) -> dict:
    given = copy.deepcopy(given)
    *path, last = dotted.split(".")
    item = given
    for key in path:
        item = item[int(key)] if isinstance(item, list) else item[key]
    del item[last]
    return given


def put(given: dict, dotted: str, value) -> dict:
    given = copy.deepcopy(given)
    *path, last = dotted.split(".")
    item = given
    for key in path:
        item = item[int(key)] if isinstance(item, list) else item[key]
    item[last] = value
    return given


@pytest.mark.parametrize("dotted", ["run", "core_seconds", "rings.0.g3_passed", "rings.0.kit.worst_stage",
                                    "rings.0.closed.period", "rings.0.stages.0.ours.fall.delay",
                                    "rings.0.stages.0.when", "rings.0.stages.0.side",
                                    "rings.0.stages.0.ours.rise.input_slew", "rings.0.ours.opensta_own_loads.n0"])
def test_a_missing_field_fails_naming_it(tmp_path, dotted):
    with pytest.raises(ReportError, match=dotted.rsplit(".", 1)[-1]):
        write_rings_md(tmp_path / "rings.md", drop(record(), dotted), "build/rings.json")
    assert not (tmp_path / "rings.md").exists()


@pytest.mark.parametrize("dotted, value, match", [
    ("rings.0.closed.period", "150", "period"),
    ("rings.0.stages.0.kit.rise.delay", None, "delay"),
    ("rings.0.ours.error", float("nan"), "error"),
    ("rings.0.kit.worst_stage", "u9", "u9"),
    ("rings.0.stages", [], "no stages"),
    ("rings", {}, "rings"),
])
def test_a_garbled_field_fails(tmp_path, dotted, value, match):
    with pytest.raises(ReportError, match=match):
        write_rings_md(tmp_path / "rings.md", put(record(), dotted, value), "build/rings.json")


def test_rings_of_two_g3_figures_fail(tmp_path):
    other = ring("two")
    other["g3_pct"] = 5.0
    with pytest.raises(ReportError, match="G3"):
        write_rings_md(tmp_path / "rings.md", record(ring(), other))


def test_rings_json_missing_or_not_json_fails(tmp_path):
    with pytest.raises(ReportError, match="run `jorocheck rings` first"):
        read_rings_json(tmp_path / "rings.json")
    (tmp_path / "rings.json").write_text("{")
    with pytest.raises(ReportError, match="not rings.json"):
        read_rings_json(tmp_path / "rings.json")
    (tmp_path / "rings.json").write_text(json.dumps(record()))
    assert read_rings_json(tmp_path / "rings.json")["run"] == "RUN-1"
