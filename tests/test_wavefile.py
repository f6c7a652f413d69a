import numpy as np
import pytest

import wavefile


def test_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 0.0\n1e-6 1.0\n1e-6 2.0\n2e-6 3.0\n")
    table = wavefile.read(str(path), ["time", "v(a)"])
    assert list(table["time"]) == [0.0, 1e-6, 2e-6]
    assert list(table["v(a)"]) == [0.0, 2.0, 3.0]
    assert wavefile.sample(table["time"], table["v(a)"], 1.5e-6) == pytest.approx(2.5)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 0.0\n2e-6 1.0\n1e-6 2.0\n")
    with pytest.raises(wavefile.WaveError, match="back in time"):
        wavefile.read(str(path), ["time", "v(a)"])


def test_sample_outside_record_fails():
    with pytest.raises(wavefile.WaveError, match="outside"):
        wavefile.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.5)


def test_missing_column_and_nan_fail(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 0.0\n1e-6 nan\n")
    with pytest.raises(wavefile.WaveError, match="not finite"):
        wavefile.read(str(path), ["time", "v(a)"])
    path.write_text("time v(a)\n0 0.0\n1e-6 1.0\n")
    with pytest.raises(wavefile.WaveError, match="no column"):
        wavefile.read(str(path), ["time", "v(b)"])
