import math

import numpy as np
import pytest

import track
from wavetools import write

F0 = 915e6


def record(high, low):
    time = np.arange(0, 100e-9, 5e-12)
    amplitude = np.where(time < 50e-9, high, low)
    return {"time": time, "v(rfout)": amplitude * np.sin(2 * math.pi * F0 * time)}


def run(tmp_path, monkeypatch, columns):
    write(tmp_path / "whole.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    track.main(["--high", "20e-9:49e-9", "--low", "70e-9:99e-9"])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ideal_step(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, record(1.0, 64 / 1023))
    result = figures(capsys.readouterr().out)
    assert result["track_err_db"] == pytest.approx(0.0, abs=0.005)
    assert result["pout_1023_dbm"] == pytest.approx(10.0, abs=0.01)


def test_error_either_way(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, record(1.0, 2 * 64 / 1023))
    assert figures(capsys.readouterr().out)["track_err_db"] == pytest.approx(6.02, abs=0.01)
    run(tmp_path, monkeypatch, record(1.0, 0.5 * 64 / 1023))
    assert figures(capsys.readouterr().out)["track_err_db"] == pytest.approx(6.02, abs=0.01)


def test_silent_output_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, record(0.0, 0.0))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        track.main(["--high", "20e-9:49e-9", "--low", "70e-9:99e-9"])
