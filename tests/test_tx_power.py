import math

import numpy as np
import pytest

import spectrum
import tx_power
from wavetools import write

F0 = 915e6


def record(amplitude, second, supply_ma, stop=100e-9, step=5e-12):
    time = np.arange(0, stop, step)
    out = amplitude * np.sin(2 * math.pi * F0 * time) + second * np.cos(4 * math.pi * F0 * time + 0.3)
    supply = np.where(time < 50e-9, -supply_ma[0], -supply_ma[1]) * 1e-3
    return {"time": time, "v(rfout)": out, "i(vdd)": supply}


def run(tmp_path, monkeypatch, columns, vdd="1.8"):
    write(tmp_path / "tx.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    tx_power.main(["--peak", "20e-9:49e-9", "--backoff", "70e-9:99e-9"])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_harmonic_of_known_sine():
    time = np.arange(0, 20e-9, 2e-12)
    values = 0.7 * np.cos(2 * math.pi * F0 * time) + 0.1
    assert spectrum.harmonic(time, values, 1e-9, 19e-9, F0, 1) == pytest.approx(0.7, rel=1e-4)
    assert spectrum.harmonic(time, values, 1e-9, 19e-9, F0, 2) == pytest.approx(0.0, abs=1e-4)
    assert spectrum.average(time, values, 1e-9, 19e-9, F0) == pytest.approx(0.1, abs=1e-4)


def test_known_power_and_efficiency(tmp_path, monkeypatch, capsys):
    # 1 V peak into 50 ohm is 10 mW (10 dBm); 20 mA from 1.8 V is 36 mW.
    run(tmp_path, monkeypatch, record(1.0, 0.01, (20.0, 10.0)))
    result = figures(capsys.readouterr().out)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert result["pdc_mw"] == pytest.approx(36.0, rel=1e-3)
    assert result["se_pct"] == pytest.approx(100 * 10 / 36, rel=1e-3)
    assert result["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result["pdc6_mw"] == pytest.approx(18.0, rel=1e-3)
    assert result["se6_pct"] == pytest.approx(100 * 10 / 18, rel=1e-3)


def test_supply_sign_is_checked(tmp_path, monkeypatch):
    columns = record(1.0, 0.0, (20.0, 10.0))
    columns["i(vdd)"] = -columns["i(vdd)"]
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, columns)


def test_window_outside_record_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, record(1.0, 0.0, (20.0, 10.0), stop=60e-9))


def test_missing_column_fails(tmp_path, monkeypatch):
    columns = record(1.0, 0.0, (20.0, 10.0))
    del columns["i(vdd)"]
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, columns)


def test_missing_supply_voltage_fails(tmp_path, monkeypatch):
    write(tmp_path / "tx.dat", record(1.0, 0.0, (20.0, 10.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        tx_power.main(["--peak", "20e-9:49e-9", "--backoff", "70e-9:99e-9"])


def test_bad_window_is_refused():
    with pytest.raises(SystemExit):
        tx_power.main(["--peak", "49e-9:20e-9", "--backoff", "70e-9:99e-9"])
