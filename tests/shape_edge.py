from jorocheck.waveform import pwl_text, read_shape


def shape_pwl(v_from: float, v_to: float, start: float, slew: float, derate: float = 1.0) -> tuple[str, float]:
    """The committed driver shape as ngspice PWL pairs, slew x derate between the slew thresholds, and
    the time at which the edge ends."""
    points = read_shape().edge(v_from, v_to, start, slew * derate)
    return pwl_text(points), points[-1][0]
