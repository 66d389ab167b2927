import numpy as np
import pytest

from sultrio.waveform import read_wrdata, window


def test_reads_names_as_written_and_lower_case(cases):
    record = read_wrdata(cases / "wrdata_good.txt")

    assert set(record) == {"time", "v(in)", "v(out)", "i(V1)", "i(v1)"}
    assert record["i(V1)"] is record["i(v1)"]
    assert record["time"] == pytest.approx([0, 1e-13, 2e-13, 4e-13, 8e-13], rel=1e-12)
    assert record["v(in)"][4] == pytest.approx(1.44e-2, rel=1e-12)
    assert record["i(v1)"][2] == pytest.approx(-3.59946007e-06, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_no_header.txt", "no header"),
    ("wrdata_one_row.txt", "1 data rows"),
    ("wrdata_truncated.txt", r":6: 3 values for 4 names"),
    ("wrdata_text.txt", r":4: non-numeric"),
    ("wrdata_nan.txt", r":5: non-finite"),
    ("wrdata_time_repeats.txt", r":5: time does not increase"),
    ("wrdata_repeated_names.txt", "repeated names"),
])
def test_garbled_file_raises(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name)


def test_missing_file_raises(cases):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(cases / "absent.txt")


def test_window_interpolates_ends(grid):
    t = grid(10e-9, 7e-12, seed=3)
    v = np.vstack((2e9 * t + 0.5, -3e9 * t))
    t0, t1 = 1.2345e-9, 8.7654e-9

    tw, vw = window(t, v, t0, t1)

    assert tw[0] == t0 and tw[-1] == t1
    assert np.all(np.diff(tw) > 0)
    assert vw[0, 0] == pytest.approx(2e9 * t0 + 0.5, rel=1e-12)
    assert vw[1, -1] == pytest.approx(-3e9 * t1, rel=1e-12)
    assert np.array_equal(tw[1:-1], t[(t > t0) & (t < t1)])


def test_window_takes_rounding_error_at_record_end(grid):
    t = grid(10e-9, 7e-12, seed=3)
    tw, _ = window(t, np.ones_like(t), 5e-9, 10e-9 * (1 + 1e-12))
    assert tw[-1] == t[-1]


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9), (5e-9, 5e-9)])
def test_window_outside_or_empty_raises(grid, t0, t1):
    t = grid(10e-9, 7e-12, seed=3)
    with pytest.raises(ValueError, match="window"):
        window(t, np.ones_like(t), t0, t1)


def test_window_rejects_bad_time():
    with pytest.raises(ValueError, match="does not increase"):
        window([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], 0.0, 1e-9)
    with pytest.raises(ValueError, match="does not fit"):
        window([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.0, 1e-9)
