import numpy as np
import pytest

import array_weights
from wavetools import write

START_P, START_N, STEP = 2e-6, 11e-6, 0.4e-6
UNIT = 1.4e-3


def synthetic(segments, bits, droop_per_s=0.0, n_scale=1.0, base=0.9):
    """Top-plate records with each weight up for half a step, on a steady droop."""
    time = np.arange(0.0, 20e-6, 1e-9)
    levels = {}
    for side, start, scale in (("p", START_P, 1.0), ("n", START_N, n_scale)):
        top = base + droop_per_s * time
        for index, value in enumerate(list(segments) + list(bits)):
            rise = start + index * STEP
            top = top + np.where((time >= rise) & (time < rise + STEP / 2), value * scale, 0.0)
        levels[side] = top
    return {"time": time, "v(top_p)": levels["p"], "v(top_n)": levels["n"]}


def ideal():
    return [64 * UNIT] * 15, [2 ** k * UNIT for k in range(6)]


def run(tmp_path, monkeypatch, columns):
    write(tmp_path / "array.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    array_weights.main(["--start-p", str(START_P), "--start-n", str(START_N), "--step", str(STEP)])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ideal_weights_read_back(tmp_path, monkeypatch, capsys):
    print("ideal array")
    run(tmp_path, monkeypatch, synthetic(*ideal()))
    result = figures(capsys.readouterr().out)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["seg_step_mv"] == pytest.approx(64 * UNIT * 1e3, rel=1e-4)
    assert result["lsb0_step_uv"] == pytest.approx(UNIT * 1e6, rel=1e-3)


def test_droop_cancels(tmp_path, monkeypatch, capsys):
    print("ideal array on a droop of 1 mV/us")
    run(tmp_path, monkeypatch, synthetic(*ideal(), droop_per_s=-1e3))
    result = figures(capsys.readouterr().out)
    assert result["lsb0_step_uv"] == pytest.approx(UNIT * 1e6, rel=1e-3)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=2e-3)


def test_heavy_sub_array_gives_negative_dnl(tmp_path, monkeypatch, capsys):
    print("LSB group 1 % heavy on both sides")
    segments, bits = ideal()
    run(tmp_path, monkeypatch, synthetic(segments, [value * 1.01 for value in bits]))
    result = figures(capsys.readouterr().out)
    assert result["dnl_p_lsb"] == pytest.approx(-0.63, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.63, abs=0.01)


def test_worst_segment_found_in_either_order(tmp_path, monkeypatch, capsys):
    for heavy, light in ((3, 11), (11, 3)):
        print(f"segment {heavy + 1} heavy by 0.3 LSB, segment {light + 1} light by 0.45 LSB")
        segments, bits = ideal()
        segments[heavy] += 0.3 * UNIT
        segments[light] -= 0.45 * UNIT
        run(tmp_path, monkeypatch, synthetic(segments, bits))
        result = figures(capsys.readouterr().out)
        assert result["dnl_p_lsb"] == pytest.approx(-0.45, abs=0.01)
        assert result["dnl_lsb"] == pytest.approx(0.45, abs=0.01)


def test_each_side_read_on_its_own_plate(tmp_path, monkeypatch, capsys):
    print("N plate steps twice as large, P plate ideal")
    run(tmp_path, monkeypatch, synthetic(*ideal(), n_scale=2.0))
    result = figures(capsys.readouterr().out)
    assert result["seg_step_mv"] == pytest.approx(64 * UNIT * 1e3, rel=1e-4)
    assert result["dnl_n_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        array_weights.main(["--start-p", str(START_P), "--start-n", str(START_N), "--step", str(STEP)])


def test_short_record_fails(tmp_path, monkeypatch):
    write(tmp_path / "array.dat", {"time": [0, 5e-6], "v(top_p)": [0.9, 0.9], "v(top_n)": [0.9, 0.9]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        array_weights.main(["--start-p", str(START_P), "--start-n", str(START_N), "--step", str(STEP)])


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "array.dat").write_text("time v(top_p) v(top_n)\n0 0.9 0.9\n1e-6 0.9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        array_weights.main(["--start-p", str(START_P), "--start-n", str(START_N), "--step", str(STEP)])
