import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import codes_post  # noqa: E402

WIDTH = len(codes_post.COLUMNS)


def write(tmp_path, lines):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waveforms_are_read_in_nanoseconds(tmp_path):
    row = lambda t, v: " ".join(f"{t:e} {v}" for _ in range(WIDTH))
    time, wave = codes_post.read_waveforms(write(tmp_path, [row(0.0, 0.0), row(1e-6, 1.2)]))
    assert time == pytest.approx([0.0, 1000.0])
    assert wave["drdy"] == pytest.approx([0.0, 1.2])


def test_a_short_line_is_refused(tmp_path):
    good = " ".join("0 0" for _ in range(WIDTH))
    with pytest.raises(ValueError):
        codes_post.read_waveforms(write(tmp_path, [good, "0 0 0"]))


def test_a_garbled_or_empty_record_is_refused(tmp_path):
    good = " ".join("0 0" for _ in range(WIDTH))
    with pytest.raises(ValueError):
        codes_post.read_waveforms(write(tmp_path, [good, good.replace("0", "x", 1)]))
    with pytest.raises(ValueError):
        codes_post.read_waveforms(write(tmp_path, []))


def test_power_line_is_read(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_power_uw = 1.801234e+01\n")
    assert codes_post.read_power(path) == pytest.approx(18.01234)


@pytest.mark.parametrize("text", ["", "analog_power_uw\n", "idd = 1.0e-6\n", "analog_power_uw = n/a\n"])
def test_missing_or_garbled_power_fails(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        codes_post.read_power(path)


def test_absent_power_file_fails(tmp_path):
    with pytest.raises(ValueError):
        codes_post.read_power(tmp_path / "power.txt")
