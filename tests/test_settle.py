import math

import numpy as np
import pytest

import settle
from wavetools import write

TAU = 1.5e-6


def record(events, droop=0.0):
    """Input steps at the given times, output following with one time constant."""
    time = np.linspace(0, 200e-6, 40001)
    inp = 0.9 + droop * time
    out = 0.9 + droop * time - 2e-4
    for edge, height in events:
        inp = inp + np.where(time >= edge, height, 0.0)
        out = out + np.where(time >= edge, height * (1 - np.exp(-(time - edge) / TAU)), 0.0)
    return {"time": time, "v(testout)": out, "v(xdie.xcore.bufin)": inp}


def run(tmp_path, monkeypatch, columns, *events):
    write(tmp_path / "settle.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = []
    for item in events:
        arguments += ["--event", item]
    settle.main(arguments)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_exponential(tmp_path, monkeypatch, capsys):
    height = 0.096
    run(tmp_path, monkeypatch, record([(20e-6, height)]), "seg:20e-6:60e-6")
    result = figures(capsys.readouterr().out)
    expected = height * math.exp(-10e-6 / TAU) * 1e6
    assert result["settle_uv"] == pytest.approx(expected, rel=0.02)


def test_droop_is_not_counted(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, record([(20e-6, 0.096)], droop=-59.0), "seg:20e-6:60e-6")
    result = figures(capsys.readouterr().out)
    assert result["settle_uv"] == pytest.approx(0.096 * math.exp(-10e-6 / TAU) * 1e6, rel=0.02)


def test_worst_event_in_both_orders(tmp_path, monkeypatch, capsys):
    columns = record([(20e-6, 0.096), (100e-6, 0.0015)])
    big = 0.096 * math.exp(-10e-6 / TAU) * 1e6
    run(tmp_path, monkeypatch, columns, "seg:20e-6:60e-6", "lsb:100e-6:140e-6")
    assert figures(capsys.readouterr().out)["settle_uv"] == pytest.approx(big, rel=0.02)
    run(tmp_path, monkeypatch, columns, "lsb:100e-6:140e-6", "seg:20e-6:60e-6")
    assert figures(capsys.readouterr().out)["settle_uv"] == pytest.approx(big, rel=0.02)


def test_final_before_mark_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, record([(20e-6, 0.096)]), "seg:20e-6:25e-6")


def test_garbled_event_is_refused():
    with pytest.raises(SystemExit):
        settle.main(["--event", "seg:20e-6"])


def test_missing_input_column_fails(tmp_path, monkeypatch):
    columns = record([(20e-6, 0.096)])
    del columns["v(xdie.xcore.bufin)"]
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, columns, "seg:20e-6:60e-6")
