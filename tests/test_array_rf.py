import math

import numpy as np
import pytest

import array_rf
from wavetools import write

F0 = 915e6
PERIOD = 1 / F0
HOLD = 12 * PERIOD
ORDER = (63, 64, 127, 128, 511, 512, 1023)


def record(levels, step=4e-12):
    """One code after another, each held 12 periods as a cosine of (volts, degrees)."""
    time = np.arange(0, len(ORDER) * HOLD, step)
    out = np.zeros_like(time)
    for index, code in enumerate(ORDER):
        amplitude, degrees = levels[code]
        inside = (time >= index * HOLD) & (time < (index + 1) * HOLD)
        out[inside] = amplitude * np.cos(2 * math.pi * F0 * time[inside] + math.radians(degrees))
    return {"time": time, "v(rfout)": out}


def ideal(volts_per_code=1e-3, degrees=-60.0):
    return {code: (volts_per_code * code, degrees) for code in ORDER}


def windows(codes=ORDER):
    # skip two periods after each code change
    arguments = []
    for code in codes:
        start = ORDER.index(code) * HOLD + 2 * PERIOD
        arguments += ["--code", f"{code}:{start:.6e}:{start + 9 * PERIOD:.6e}"]
    return arguments


def run(tmp_path, monkeypatch, capsys, levels, arguments=None):
    write(tmp_path / "array_rf.dat", record(levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    array_rf.main(windows() if arguments is None else arguments)
    text = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_phasor_of_known_cosine():
    print("phasor of a cosine at +30 deg and of the same wave 20 ps later")
    time = np.arange(0, 20e-9, 2e-12)
    values = 0.25 * np.cos(2 * math.pi * F0 * time + math.radians(30)) + 0.4
    value = array_rf.phasor(time, values, 1e-9, 19e-9, F0)
    assert abs(value) == pytest.approx(0.25, rel=1e-4)
    assert math.degrees(np.angle(value)) == pytest.approx(30.0, abs=0.05)
    later = 0.25 * np.cos(2 * math.pi * F0 * (time - 20e-12) + math.radians(30))
    delayed = array_rf.phasor(time, later, 1e-9, 19e-9, F0)
    assert math.degrees(np.angle(delayed)) == pytest.approx(30.0 - 360 * F0 * 20e-12, abs=0.05)


def test_ideal_array_has_no_carry_error(tmp_path, monkeypatch, capsys):
    print("ideal array: magnitude proportional to code, one phase")
    result = run(tmp_path, monkeypatch, capsys, ideal())
    for code in (63, 127, 511):
        assert result[f"carry_{code}_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["phase_step_deg"] == pytest.approx(0.0, abs=0.01)
    assert result["magnitude_1023_mv"] == pytest.approx(1023.0, rel=1e-4)
    assert result["phase_512_deg"] == pytest.approx(-60.0, abs=0.01)


def test_known_carry_and_phase_lead(tmp_path, monkeypatch, capsys):
    print("sub-array 10 deg ahead, code 127 short by 0.48 LSB")
    levels = ideal()
    levels[63] = (63e-3, -50.0)
    levels[127] = (126.52e-3, -60.0)
    result = run(tmp_path, monkeypatch, capsys, levels)
    assert result["carry_127_lsb"] == pytest.approx(0.48, abs=2e-3)
    assert result["carry_63_lsb"] == pytest.approx(0.0, abs=2e-3)
    assert result["dnl_lsb"] == pytest.approx(0.48, abs=2e-3)
    assert result["phase_63_deg"] == pytest.approx(-50.0, abs=0.01)
    assert result["phase_step_deg"] == pytest.approx(-10.0, abs=0.01)


def test_lagging_sub_array_gives_positive_step(tmp_path, monkeypatch, capsys):
    print("sub-array 10 deg behind")
    levels = ideal()
    levels[63] = (63e-3, -70.0)
    assert run(tmp_path, monkeypatch, capsys, levels)["phase_step_deg"] == pytest.approx(10.0, abs=0.01)


def test_step_wraps_at_half_turn(tmp_path, monkeypatch, capsys):
    print("phases on both sides of 180 deg")
    levels = {code: (1e-3 * code, 179.0) for code in ORDER}
    levels[64] = (64e-3, -179.0)
    assert run(tmp_path, monkeypatch, capsys, levels)["phase_step_deg"] == pytest.approx(2.0, abs=0.01)
    assert array_rf.wrap(-181.0) == pytest.approx(179.0)
    assert array_rf.wrap(180.0) == pytest.approx(180.0)


def test_lsb_is_full_scale_over_1023(tmp_path, monkeypatch, capsys):
    print("full scale halved: every carry step counts twice")
    levels = ideal()
    levels[1023] = (511.5e-3, -60.0)
    result = run(tmp_path, monkeypatch, capsys, levels)
    assert result["carry_63_lsb"] == pytest.approx(1.0, abs=2e-3)
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=2e-3)


def test_worst_carry_in_both_orders(tmp_path, monkeypatch, capsys):
    print("worst carry first, then last")
    levels = ideal()
    levels[64] = (63.7e-3, -60.0)
    levels[512] = (512.2e-3, -60.0)
    result = run(tmp_path, monkeypatch, capsys, levels)
    assert result["carry_63_lsb"] == pytest.approx(-0.3, abs=2e-3)
    assert result["carry_511_lsb"] == pytest.approx(0.2, abs=2e-3)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=2e-3)
    levels = ideal()
    levels[64] = (64.2e-3, -60.0)
    levels[512] = (511.7e-3, -60.0)
    result = run(tmp_path, monkeypatch, capsys, levels)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert array_rf.worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert array_rf.worst([-0.4, 0.3, 0.1]) == pytest.approx(0.4)


def test_missing_code_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, ideal(), windows(ORDER[:-1]))


def test_twice_the_same_code_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, ideal(), windows() + windows((64,)))


def test_garbled_window_fails(tmp_path, monkeypatch, capsys):
    for text in ("64:2e-9", "sixty:1e-9:2e-9", "65:1e-9:9e-9", "64:9e-9:1e-9"):
        with pytest.raises(SystemExit):
            run(tmp_path, monkeypatch, capsys, ideal(), windows(ORDER[:-1]) + ["--code", text])


def test_window_outside_record_fails(tmp_path, monkeypatch, capsys):
    arguments = windows(ORDER[:-1]) + ["--code", f"1023:{7 * HOLD:.6e}:{8 * HOLD:.6e}"]
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, ideal(), arguments)


def test_missing_file_and_column_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        array_rf.main(windows())
    columns = record(ideal())
    columns["v(top_p)"] = columns.pop("v(rfout)")
    write(tmp_path / "array_rf.dat", columns)
    with pytest.raises(SystemExit):
        array_rf.main(windows())


def test_dead_output_fails(tmp_path, monkeypatch, capsys):
    levels = ideal()
    levels[1023] = (0.0, 0.0)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, levels)
