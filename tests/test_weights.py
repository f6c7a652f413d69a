import pytest

import weights
from wavetools import write

START, PHASE = 10e-6, 20e-6
STEP = 1.5e-3 / 8


def synthetic(segments, bits, droop_per_s=0.0, offset=0.9):
    """Test-pin record of the whole sequence, each weight stepping at the start of its third phase."""
    values = {f"seg{k + 1}": segments[k] for k in range(15)}
    values.update({f"lsb{k}": bits[k] for k in range(6)})
    values["null"] = 0.0
    time = [0.0]
    out = [offset]
    for side, weight, at_zero, at_weight in weights.sample_times(START, PHASE):
        reset_end = at_zero + weights.GUARD - PHASE
        step = at_zero + weights.GUARD
        end = at_weight + weights.GUARD
        level = values[weight] if side == "p" else values[weight] * 1.01
        for t, on in ((reset_end, False), (step, False), (step + 1e-9, True), (end, True)):
            time.append(t)
            out.append(offset + droop_per_s * (t - reset_end) + (level if on else 0.0))
    return {"time": time, "v(testout)": out}


def run(tmp_path, monkeypatch, columns, *extra):
    write(tmp_path / "testout.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    weights.main(["--start", str(START), "--phase", str(PHASE), *extra])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def ideal():
    return [64 * STEP] * 15, [2 ** k * STEP for k in range(6)]


def test_ideal_weights_read_back(tmp_path, monkeypatch, capsys):
    segments, bits = ideal()
    run(tmp_path, monkeypatch, synthetic(segments, bits))
    result = figures(capsys.readouterr().out)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["seg_step_mv"] == pytest.approx(64 * STEP * 1e3, rel=1e-3)
    assert result["lsb0_step_uv"] == pytest.approx(STEP * 1e6, rel=1e-3)
    assert (tmp_path / "weights.csv").read_text().count("\n") == 43


def test_droop_cancels_on_the_null_step(tmp_path, monkeypatch, capsys):
    segments, bits = ideal()
    # 100 pA into 1.7 pF, about 59 uV/us
    run(tmp_path, monkeypatch, synthetic(segments, bits, droop_per_s=-59.0))
    result = figures(capsys.readouterr().out)
    assert result["null_p_uv"] == pytest.approx(-59.0 * (PHASE) * 1e6, rel=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_carry_error_found_on_either_side(tmp_path, monkeypatch, capsys):
    segments, bits = ideal()
    segments[7] += 0.4 * STEP
    run(tmp_path, monkeypatch, synthetic(segments, bits))
    result = figures(capsys.readouterr().out)
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=0.01)
    segments, bits = ideal()
    segments[7] -= 0.6 * STEP
    run(tmp_path, monkeypatch, synthetic(segments, bits))
    result = figures(capsys.readouterr().out)
    assert result["dnl_p_lsb"] == pytest.approx(-0.6, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        weights.main(["--start", str(START), "--phase", str(PHASE)])


def test_short_record_fails(tmp_path, monkeypatch):
    write(tmp_path / "testout.dat", {"time": [0, 1e-3], "v(testout)": [0.9, 0.9]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        weights.main(["--start", str(START), "--phase", str(PHASE)])


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "testout.dat").write_text("time v(testout)\n0 0.9\n1e-6 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        weights.main(["--start", str(START), "--phase", str(PHASE)])
