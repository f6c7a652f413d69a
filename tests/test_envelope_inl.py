import os

import pytest

import envelope_inl

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BASE = os.path.join(CASES, "model_symmetric_switches.txt")
STEP = 0.0786 / 64


def write_weights(path, change=None):
    """Ideal weights of both sides; change = (side, weight, LSB) moves one of them."""
    with open(path, "w") as handle:
        handle.write("side,weight,volts\n")
        for side in "pn":
            for name in envelope_inl.names():
                value = (64 if name.startswith("seg") else 2 ** int(name[3:])) * STEP
                if change and change[:2] == (side, name):
                    value += change[2] * STEP
                handle.write(f"{side},{name},{value:.9e}\n")


# switches of the symmetric case file, as the linearity deck prints them
SWITCHES = {"msb": 58.34, "lsb0": 793.8, "lsb1": 553.5, "lsb2": 282.0, "lsb3": 257.2, "lsb4": 138.9, "lsb5": 84.15}


def write_log(path, up_scale=1.0, down_scale=1.0, drop=None, text=None):
    """A deck log with the switch probes; drop leaves one figure out, text replaces one value."""
    with open(path, "w") as handle:
        handle.write("Circuit: SCPA weights read at the test pin\n")
        for name, ohms in SWITCHES.items():
            for state, scale in (("up", up_scale), ("down", down_scale)):
                key = f"switch_{state}_{name}_ohm"
                if key == drop:
                    continue
                value = text if text and key == "switch_down_lsb3_ohm" else f"{ohms * scale:.6g}"
                handle.write(f"{key} = {value}\n")


def run(tmp_path, monkeypatch, capsys, *extra):
    if not (tmp_path / "run.log").exists():
        write_log(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    envelope_inl.main(["--base", BASE, *extra])
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
            if " = " in line}


def test_ideal_weights_give_a_straight_envelope(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv")
    result = run(tmp_path, monkeypatch, capsys)
    assert result["array_inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert abs(result["inl_lsb"]) < 0.15


def test_heavy_segment_on_the_n_side(tmp_path, monkeypatch, capsys):
    # Segment 4 two LSB heavy lifts codes 256 and up: 2 (1 - 256/1023) = 1.5 LSB at code 256.
    write_weights(tmp_path / "weights.csv", ("n", "seg4", 2.0))
    result = run(tmp_path, monkeypatch, capsys)
    assert result["array_inl_n_lsb"] == pytest.approx(1.497, abs=0.005)
    assert result["inl_n_lsb"] == pytest.approx(1.5, abs=0.1)
    assert abs(result["inl_p_lsb"]) < 0.15
    assert result["inl_lsb"] == pytest.approx(result["inl_n_lsb"])


def test_light_segment_on_the_p_side_reads_negative(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv", ("p", "seg4", -2.0))
    result = run(tmp_path, monkeypatch, capsys)
    assert result["inl_p_lsb"] == pytest.approx(-1.5, abs=0.1)
    assert result["array_inl_p_lsb"] == pytest.approx(-1.5, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(-result["inl_p_lsb"])
    assert result["array_inl_lsb"] == pytest.approx(-result["array_inl_p_lsb"])


def test_missing_weights_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_missing_or_garbled_weight_fails(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv")
    text = (tmp_path / "weights.csv").read_text()
    (tmp_path / "weights.csv").write_text(text.replace("n,lsb3,", "n,lsb9,"))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    (tmp_path / "weights.csv").write_text(text.replace("p,seg2,", "p,seg2,x"))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    (tmp_path / "weights.csv").write_text(text.replace("p,seg2,", "p,seg2,-"))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_missing_base_file_fails(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit):
        envelope_inl.main(["--base", str(tmp_path / "none.txt")])


def test_weak_pull_up_bows_the_envelope_up(tmp_path, monkeypatch, capsys):
    # A selected plate then sees a weaker switch than an idle one, so the gain falls with the code and the
    # middle codes lie above the endpoint line.
    write_weights(tmp_path / "weights.csv")
    write_log(tmp_path / "run.log", up_scale=2.0)
    result = run(tmp_path, monkeypatch, capsys)
    assert result["inl_p_lsb"] > 1.0
    assert result["inl_n_lsb"] == pytest.approx(result["inl_p_lsb"], abs=1e-3)
    assert result["array_inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_weak_pull_down_bows_the_envelope_down(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv")
    write_log(tmp_path / "run.log", down_scale=2.0)
    result = run(tmp_path, monkeypatch, capsys)
    assert result["inl_p_lsb"] < -1.0
    assert result["inl_lsb"] == pytest.approx(-result["inl_p_lsb"], abs=1e-3)


def test_missing_or_garbled_switch_fails(tmp_path, monkeypatch, capsys):
    write_weights(tmp_path / "weights.csv")
    write_log(tmp_path / "run.log", drop="switch_up_lsb2_ohm")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    write_log(tmp_path / "run.log", text="nan")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    write_log(tmp_path / "run.log", text="0.0")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    # a slice that drives the wrong way reads negative
    write_log(tmp_path / "run.log", text="-383.8")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
    (tmp_path / "run.log").unlink()
    with pytest.raises(SystemExit):
        envelope_inl.main(["--base", BASE])
