import cmath
import math
import os

import numpy as np
import pytest

import blocks
import model
import wavefile
from wavetools import write

PERIOD = 1 / 915e6


def test_windows_hold_whole_periods_before_the_next_code():
    print("measuring windows")
    windows = model.windows()
    assert sorted(windows) == sorted(model.CODES)
    for code, (start, stop) in windows.items():
        assert (stop - start) / PERIOD == pytest.approx(model.HOLD - model.SETTLE)
        assert start / PERIOD == pytest.approx(round(start / PERIOD))
        index = model.ORDER.index(code)
        if index + 1 < len(model.ORDER):
            assert stop < model.step_time(model.ORDER[index + 1])
        if index > 0:
            assert start - model.step_time(code) >= model.SETTLE * PERIOD - PERIOD / 4 - 1e-15


def test_enables_of_each_code():
    print("enable lines")
    assert model.enables(1023) == (list(range(15)), list(range(6)))
    assert model.enables(512) == (list(range(8)), [])
    assert model.enables(64) == ([0], [])
    assert model.enables(65) == ([0], [0])


def deck(tmp_path):
    """Transistor deck on empty simulation files."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return model.transistor_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_the_deck_raises_each_line_once_at_its_code(tmp_path):
    print("enable sources of the transistor deck")
    lines = deck(tmp_path)
    assert f".include {tmp_path / 'header.spice'}" in lines and f".include {tmp_path / 'cells.spice'}" in lines
    sources = {line.split()[0]: line for line in lines if line.startswith(("VMSB", "VLSB"))}
    assert len(sources) == 21
    assert sources["VMSB0"].split()[1:3] == ["msb0_drive", "vss"]
    assert sources["VLSB5"].split()[1:3] == ["lsb5_drive", "vss"]
    assert "RMSB0 msb0_drive msb0 1k" in lines and "RLSB5 lsb5_drive lsb5 1k" in lines
    assert sources["VMSB0"].endswith("{vdd}") and "pwl" not in sources["VMSB0"]
    assert f"{model.step_time(128):.6e} 0" in sources["VMSB1"]
    assert f"{model.step_time(512):.6e} 0" in sources["VMSB7"]
    assert f"{model.step_time(1023):.6e} 0" in sources["VLSB0"]
    assert f"{model.step_time(1023):.6e} 0" in sources["VMSB14"]


def synthetic(tmp_path, amplitudes, phases):
    """RFOUT holding each code's phasor in its window."""
    time = np.arange(0, (model.HOLD * len(model.ORDER) + 0.5) * PERIOD, PERIOD / 200)
    out = np.zeros_like(time)
    for index, code in enumerate(model.ORDER):
        inside = (time >= index * model.HOLD * PERIOD) & (time < (index + 1) * model.HOLD * PERIOD)
        out[inside] = amplitudes[code] * np.cos(2 * math.pi * 915e6 * time[inside] + math.radians(phases[code]))
    path = tmp_path / "model_tx.dat"
    write(path, {"time": time, "v(rfout)": out})
    return str(path)


def test_transistor_phasors_known_answer(tmp_path):
    print("phasors of a synthetic burst")
    amplitudes = {1023: 0.98, 512: 0.49, 256: 0.245, 128: 0.1225, 64: 0.0613}
    phases = {1023: -52.0, 512: -54.0, 256: -56.0, 128: -58.0, 64: -60.0}
    phasors = model.transistor_phasors(synthetic(tmp_path, amplitudes, phases))
    for code in model.CODES:
        assert abs(phasors[code]) == pytest.approx(amplitudes[code], rel=1e-3)
        assert math.degrees(cmath.phase(phasors[code])) == pytest.approx(phases[code], abs=0.05)


def test_transistor_supply_known_answer(tmp_path):
    print("supply power in each window")
    time = np.arange(0, (model.HOLD * len(model.ORDER) + 0.5) * PERIOD, PERIOD / 200)
    current = np.zeros_like(time)
    draw = {64: 4e-3, 128: 6e-3, 256: 9e-3, 512: 12e-3, 1023: 18e-3}
    for index, code in enumerate(model.ORDER):
        inside = (time >= index * model.HOLD * PERIOD) & (time < (index + 1) * model.HOLD * PERIOD)
        # a ripple at the carrier averages out over whole periods
        current[inside] = -draw[code] * (1 + 0.5 * np.sin(2 * math.pi * 915e6 * time[inside]))
    path = tmp_path / "model_tx.dat"
    write(path, {"time": time, "v(rfout)": np.zeros_like(time), "i(vdd)": current})
    supply = model.transistor_supply(str(path), 1.8)
    for code in model.CODES:
        assert supply[code] == pytest.approx(1.8 * draw[code] * 1e3, rel=1e-3)


def test_supply_into_the_source_or_missing_fails(tmp_path):
    time = np.arange(0, (model.HOLD * len(model.ORDER) + 0.5) * PERIOD, PERIOD / 100)
    write(tmp_path / "model_tx.dat", {"time": time, "v(rfout)": np.zeros_like(time), "i(vdd)": 1e-3 + 0 * time})
    with pytest.raises(wavefile.WaveError):
        model.transistor_supply(str(tmp_path / "model_tx.dat"), 1.8)
    write(tmp_path / "model_tx.dat", {"time": time, "v(rfout)": np.zeros_like(time)})
    with pytest.raises(wavefile.WaveError):
        model.transistor_supply(str(tmp_path / "model_tx.dat"), 1.8)


def test_compare_takes_the_worst_error_in_either_direction():
    print("worst power error")
    tx = {code: cmath.rect(0.98 / (1023 / code), math.radians(-52 - (1023 - code) / 100)) for code in model.CODES}
    power = {code: 10 * math.log10(abs(tx[code]) ** 2 / 100 / 1e-3) for code in model.CODES}
    curve = {code: {"power_dbm": power[code], "phase_deg": 10.0} for code in model.CODES}
    curve[512]["power_dbm"] += 0.2
    curve[64]["power_dbm"] -= 0.25
    rows, worst = model.compare(curve, tx)
    assert worst == pytest.approx(0.25, abs=1e-9)
    curve[512]["power_dbm"] += 0.2
    rows, worst = model.compare(curve, tx)
    assert worst == pytest.approx(0.4, abs=1e-9)
    assert rows[64]["tx_deg"] == pytest.approx(-(1023 - 64) / 100, abs=1e-6)
    assert rows[1023]["tx_deg"] == 0.0
    assert rows[256]["model_deg"] == 0.0


def test_short_record_fails(tmp_path):
    time = np.arange(0, 20 * PERIOD, PERIOD / 100)
    write(tmp_path / "model_tx.dat", {"time": time, "v(rfout)": np.sin(2 * math.pi * 915e6 * time)})
    with pytest.raises(wavefile.WaveError):
        model.transistor_phasors(str(tmp_path / "model_tx.dat"))


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model.main([])


def test_the_deck_puts_the_die_in_transmit_on_the_shared_pins(tmp_path):
    print("die, pins and supplies of the transistor deck")
    lines = deck(tmp_path)
    assert f".include {model.DIE}" in lines
    assert f".include {model.PINS}" in lines
    assert "VDD vdd_board 0 {vdd}" in lines
    assert "XPINS vdd vss vddio top_p top_n vdd_board vddio_board rfout pins" in lines

    # the die's ports in order, each logic pin through 1 kohm
    start = next(index for index, line in enumerate(lines) if line.startswith("XDIE "))
    ports = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:start + 4]]).split()[1:]
    assert ports[:5] == ["vdd", "vss", "vddio", "ckin_p", "ckin_n"]
    assert ports[5:26] == [f"msb{index}" for index in range(15)] + [f"lsb{index}" for index in range(6)]
    assert ports[26:] == ["test", "rst", "sel_p", "sel_n", "ibias", "testout", "top_p", "top_n", "scpa_die"]
    assert "RTEST vss test 1k" in lines and "RRST vdd rst 1k" in lines
    assert "RSELP vss sel_p 1k" in lines and "RSELN vss sel_n 1k" in lines
    assert not any(line.startswith(("CPAD", "XNET", "XFEED", "XDUT")) for line in lines)


def elements(path, names):
    """Values of the named two-terminal elements of a netlist."""
    values = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0] in names:
            values[fields[0]] = blocks.spice_value(fields[3])
    return values


def test_pad_and_load_of_the_model_match_the_die_and_the_pins():
    print("pads in spice/scpa_die.spice and load in benches/pins.spice against the model's")
    pads = elements(model.DIE, ("CPADP", "CPADN"))
    assert pads["CPADP"] == pytest.approx(model.PAD)
    assert pads["CPADN"] == pytest.approx(model.PAD)
    assert elements(model.PINS, ("RLOAD",))["RLOAD"] == pytest.approx(model.LOAD)


def test_the_bond_wire_of_the_model_is_the_one_of_the_pins():
    print("package that benches/pins.spice includes")
    included = [line.split()[1] for line in open(model.PINS) if line.lower().startswith(".include")]
    paths = [os.path.normpath(os.path.join(os.path.dirname(model.PINS), name)) for name in included]
    assert os.path.normpath(model.PACKAGE) in paths
