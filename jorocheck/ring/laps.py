from __future__ import annotations

from collections.abc import Callable

from jorocheck.liberty.model import Arc, Library
from jorocheck.ring.loads import check_load_range
from jorocheck.ring.model import EDGES, Ring, inversion_problem

# The slew at the break of one lap is the other lap's input slew, until neither moves by more
# than SLEW_TOLERANCE of its new value, in at most MAX_ROUNDS rounds.
SLEW_TOLERANCE = 1e-3
MAX_ROUNDS = 20
START_SLEW = 50e-12                 # s, at the break in the first round


def settle_laps(ring: Ring, library: Library, arcs: dict[str, Arc], loads: dict[str, dict[str, float]],
                time_round: Callable[[dict[str, float]], object], error: type[Exception],
                start_slew: float = START_SLEW, max_rounds: int = MAX_ROUNDS,
                tolerance: float = SLEW_TOLERANCE) -> tuple[object, int]:
    """The slew fixed point of the predictor and of OpenSTA. time_round times a rising and a
    falling lap from the slews at the break, by input edge, and returns an object whose laps
    (by input edge) give input_slew, output_edge and output_slew. Returns the last round's
    result and the number of rounds; anything that stops the laps is raised as error."""
    where = f"ring {ring.name}, {library.path}"
    problem = inversion_problem(ring.stages)
    if problem:
        raise error(f"{where}: {problem}")
    check_load_range(ring, library, arcs, loads)

    slews = {edge: start_slew for edge in EDGES}
    for rounds in range(1, max_rounds + 1):
        result = time_round(slews)
        laps = result.laps
        settled = {lap.output_edge: lap.output_slew for lap in laps.values()}
        if all(abs(laps[edge].input_slew - settled[edge]) <= tolerance * settled[edge] for edge in EDGES):
            return result, rounds
        slews = settled
    raise error(f"{where}: the slew at the break did not settle within {tolerance:.1%} in {max_rounds} "
                f"rounds (last rise {slews['rise']:.6g} s, fall {slews['fall']:.6g} s)")
