"""Clock start-up measurement on synthetic clocks."""
import numpy as np
import pytest

import clock_start
from wavetools import write

PERIOD = 1 / 915e6
EDGE = 60e-12
VDD = 1.8
RAMP = 10e-9
STOP = 400e-9


def pulses(offset, duty):
    """Rise and fall times of a clock whose duty (a fraction, or None for no pulse) depends on the rise time."""
    result = []
    rise = offset
    while rise < STOP - 0.2e-9:
        share = duty(rise)
        if share is not None:
            result.append((rise, rise + share * PERIOD))
        rise += PERIOD
    return result


def shape(time, edges):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    points.append((STOP + 1e-9, 0.0))
    at, level = zip(*points)
    return np.interp(time, at, level)


def record(ckp, ckn):
    time = np.arange(0, STOP, 10e-12)
    supply = VDD * np.clip((time - RAMP) / 100e-9, 0, 1)
    return {"time": time, "v(ckp)": supply * shape(time, ckp), "v(ckn)": supply * shape(time, ckn), "v(vdd_rx)": supply}


def steady(share):
    return lambda rise: share


def after(when, early, late):
    return lambda rise: late if rise >= when else early


def run(tmp_path, monkeypatch, columns):
    write(tmp_path / "rx_clock.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clock_start.main([])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def measure(tmp_path, monkeypatch, capsys, ckp, ckn):
    run(tmp_path, monkeypatch, record(ckp, ckn))
    return figures(capsys.readouterr().out)


def first_rise(offset, when):
    return offset + np.ceil((when - offset) / PERIOD) * PERIOD


def test_known_start(tmp_path, monkeypatch, capsys):
    ckp = pulses(0.3e-9, after(150e-9, 0.3, 0.5))
    ckn = [(fall, rise + PERIOD) for rise, fall in ckp]
    result = measure(tmp_path, monkeypatch, capsys, ckp, ckn)

    # CKN is the complement, so its first clean cycle begins at the first 50 % fall of CKP
    expected = first_rise(0.3e-9, 150e-9) + PERIOD / 2 - RAMP
    assert result["start_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert result["duty_pct"] == pytest.approx(50, abs=0.05)


def test_later_clock_sets_start_in_both_orders(tmp_path, monkeypatch, capsys):
    early = pulses(0.2e-9, after(120e-9, 0.35, 0.5))
    late = pulses(0.2e-9 + PERIOD / 2, after(250e-9, 0.65, 0.5))
    expected = (first_rise(0.2e-9 + PERIOD / 2, 250e-9) - RAMP) * 1e9
    assert measure(tmp_path, monkeypatch, capsys, early, late)["start_ns"] == pytest.approx(expected, abs=0.02)
    assert measure(tmp_path, monkeypatch, capsys, late, early)["start_ns"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("share", [0.455, 0.545])
def test_duty_just_inside(tmp_path, monkeypatch, capsys, share):
    result = measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, steady(share)),
                     pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    assert result["duty_pct"] == pytest.approx(share * 100, abs=0.05)


@pytest.mark.parametrize("share", [0.445, 0.555])
def test_duty_just_outside_fails(tmp_path, monkeypatch, capsys, share):
    with pytest.raises(SystemExit) as stop:
        measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, steady(0.5)),
                pulses(0.2e-9 + PERIOD / 2, steady(share)))
    assert stop.value.code != 0
    assert "v(ckn)" in capsys.readouterr().out


def test_worst_duty_in_both_orders(tmp_path, monkeypatch, capsys):
    low = pulses(0.2e-9, steady(0.47))
    high = pulses(0.2e-9 + PERIOD / 2, steady(0.52))
    assert measure(tmp_path, monkeypatch, capsys, low, high)["duty_pct"] == pytest.approx(47, abs=0.05)
    assert measure(tmp_path, monkeypatch, capsys, high, low)["duty_pct"] == pytest.approx(47, abs=0.05)


def test_duty_is_high_time(tmp_path, monkeypatch, capsys):
    narrow = pulses(0.2e-9, steady(0.46))
    wide = [(fall, rise + PERIOD) for rise, fall in narrow]
    balanced = pulses(0.2e-9 + PERIOD / 2, steady(0.5))
    assert measure(tmp_path, monkeypatch, capsys, narrow, balanced)["duty_pct"] == pytest.approx(46, abs=0.05)
    assert measure(tmp_path, monkeypatch, capsys, wide, balanced)["duty_pct"] == pytest.approx(54, abs=0.05)


def test_worst_late_cycle_in_both_orders(tmp_path, monkeypatch, capsys):
    def wobble(first, second):
        return lambda rise: first if 360e-9 <= rise < 361e-9 else second if 370e-9 <= rise < 371e-9 else 0.5

    balanced = pulses(0.2e-9 + PERIOD / 2, steady(0.5))
    result = measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, wobble(0.53, 0.46)), balanced)
    assert result["duty_pct"] == pytest.approx(46, abs=0.05)
    result = measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, wobble(0.46, 0.53)), balanced)
    assert result["duty_pct"] == pytest.approx(46, abs=0.05)


def test_clean_clock_starts_with_the_ramp(tmp_path, monkeypatch, capsys):
    result = measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, steady(0.5)),
                     pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    expected = max(first_rise(0.2e-9, RAMP), first_rise(0.2e-9 + PERIOD / 2, RAMP)) - RAMP
    assert result["start_ns"] == pytest.approx(expected * 1e9, abs=0.02)


def test_slow_cycle_moves_start(tmp_path, monkeypatch, capsys):
    ckp = pulses(0.2e-9, steady(0.5))
    stretch = 0.3 * PERIOD
    ckp = [(rise, fall) if rise < 200e-9 else (rise + stretch, fall + stretch) for rise, fall in ckp]
    slow = max(rise for rise, _ in ckp if rise < 200e-9)
    ckp = [(rise, rise + 0.65 * PERIOD) if rise == slow else (rise, fall) for rise, fall in ckp]
    result = measure(tmp_path, monkeypatch, capsys, ckp, pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    assert result["start_ns"] == pytest.approx((slow + 1.3 * PERIOD - RAMP) * 1e9, abs=0.02)


@pytest.mark.parametrize("low, high", [(0.0, 0.8), (0.2, 1.0)])
def test_small_swing_moves_start(tmp_path, monkeypatch, capsys, low, high):
    ckp = pulses(0.2e-9, steady(0.5))
    columns = record(ckp, pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    full = first_rise(0.2e-9, 150e-9)
    time = columns["time"]
    small = columns["v(vdd_rx)"] * (low + (high - low) * shape(time, ckp))
    columns["v(ckp)"] = np.where(time < full, small, columns["v(ckp)"])
    run(tmp_path, monkeypatch, columns)
    assert figures(capsys.readouterr().out)["start_ns"] == pytest.approx((full - RAMP) * 1e9, abs=0.02)


def test_late_failure_moves_start(tmp_path, monkeypatch, capsys):
    def glitch(rise):
        return 0.4 if 200e-9 <= rise < 206e-9 else 0.5

    ckp = pulses(0.2e-9, glitch)
    result = measure(tmp_path, monkeypatch, capsys, ckp, pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    expected = (first_rise(0.2e-9, 206e-9) - RAMP) * 1e9
    assert result["start_ns"] == pytest.approx(expected, abs=0.02)


def test_failure_near_the_end_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, after(360e-9, 0.5, 0.4)),
                pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    assert stop.value.code != 0
    assert "clean cycles" in capsys.readouterr().out


def test_clock_that_stops_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, steady(0.5)),
                pulses(0.2e-9 + PERIOD / 2, after(300e-9, 0.5, None)))
    assert stop.value.code != 0
    assert "stops toggling" in capsys.readouterr().out


def test_missed_pulse_moves_start(tmp_path, monkeypatch, capsys):
    def missing(rise):
        return None if 180e-9 <= rise < 181.5e-9 else 0.5

    result = measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, missing),
                     pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    expected = (first_rise(0.2e-9, 181.5e-9) - RAMP) * 1e9
    assert result["start_ns"] == pytest.approx(expected, abs=0.02)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        clock_start.main([])
    assert stop.value.code != 0
    assert "missing" in capsys.readouterr().out


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        clock_start.main([])
    assert stop.value.code != 0


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    columns = record(pulses(0.2e-9, steady(0.5)), pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    del columns["v(ckn)"]
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, columns)
    assert stop.value.code != 0
    assert "v(ckn)" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "time v(ckp) v(ckn) v(vdd_rx)\n",
    "time v(ckp) v(ckn) v(vdd_rx)\n0 0 0 0\n1e-9 0.1 nonsense 1.8\n",
    "time v(ckp) v(ckn) v(vdd_rx)\n0 0 0 0\n1e-9 0.1 0.2\n",
])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "rx_clock.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        clock_start.main([])
    assert stop.value.code != 0
    assert "error" in capsys.readouterr().out


def test_flat_supply_fails(tmp_path, monkeypatch, capsys):
    columns = record(pulses(0.2e-9, steady(0.5)), pulses(0.2e-9 + PERIOD / 2, steady(0.5)))
    columns["v(vdd_rx)"] = np.zeros_like(columns["time"])
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, columns)
    assert stop.value.code != 0
    assert "supply" in capsys.readouterr().out


def test_stuck_clock_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        measure(tmp_path, monkeypatch, capsys, pulses(0.2e-9, steady(0.5)), [])
    assert stop.value.code != 0
    assert "v(ckn) has fewer than two rising edges" in capsys.readouterr().out


def test_named_columns(tmp_path, monkeypatch, capsys):
    ckp = pulses(0.3e-9, after(150e-9, 0.3, 0.5))
    ckn = [(fall, rise + PERIOD) for rise, fall in ckp]
    columns = record(ckp, ckn)
    renamed = {"time": columns["time"], "ckp": columns["v(ckp)"], "ckn": columns["v(ckn)"], "supply": columns["v(vdd_rx)"]}
    write(tmp_path / "rx_clock.txt", renamed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clock_start.main(["--clocks", "ckp", "ckn", "--supply", "supply"])
    expected = first_rise(0.3e-9, 150e-9) + PERIOD / 2 - RAMP
    assert figures(capsys.readouterr().out)["start_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    with pytest.raises(SystemExit):
        clock_start.main([])
