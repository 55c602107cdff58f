import tomllib
from pathlib import Path

import pytest

from jorocheck.waveform import read_shape

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "jorocheck.toml"
DECIMALS = 6        # as waveforms/driver.toml prints its points


def signoff_points(path: Path = CONFIG) -> list[tuple[float, float]]:
    try:
        points = tomllib.loads(path.read_text())["models"]["waveform"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise AssertionError(f"{path}: no [models] waveform ({type(error).__name__}); expected the driver "
                             f"shape's [time, share] points") from None
    if not all(isinstance(point, list) and len(point) == 2 for point in points):
        raise AssertionError(f"{path}: [models] waveform must be a list of [time, share] pairs")
    return [(float(t), float(s)) for t, s in points]


def differences(signoff, shape) -> list[str]:
    if len(signoff) != len(shape):
        return [f"{len(signoff)} points against {len(shape)}"]
    return [f"point {k}: {a} against {b}" for k, (a, b) in enumerate(zip(signoff, shape))
            if any(round(x, DECIMALS) != round(y, DECIMALS) for x, y in zip(a, b))]


def test_signoff_waveform_is_the_committed_shape():
    assert differences(signoff_points(), read_shape().points) == []


def test_a_point_one_printed_digit_off_is_found():
    shape = read_shape().points
    moved = list(shape)
    moved[5] = (moved[5][0] + 1e-6, moved[5][1])
    assert len(differences(moved, shape)) == 1
    assert len(differences(shape[:-1], shape)) == 1


@pytest.mark.parametrize("text", ["[models]\n", "[models]\nwaveform = [[0, 0], [1]]\n", "[models\n"],
                         ids=["no waveform", "garbled pair", "not TOML"])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "jorocheck.toml"
    path.write_text(text)
    with pytest.raises(AssertionError, match="jorocheck.toml"):
        signoff_points(path)
