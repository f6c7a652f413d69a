import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import rows  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "rows")
RUN = os.path.join(CASES, "runs", "demo", "spec")
SIM = os.path.join(CASES, "runs", "demo.sim.tx", "spec")
OWN_STRETCH = os.path.join(CASES, "own_stretch")
PLAIN = os.path.join(CASES, "plain")


def lines_of(folders):
    return rows.block(folders, "abc1234", root=CASES).splitlines()


def copy_run(tmp_path, name="demo"):
    folder = tmp_path / "runs" / name / "spec"
    shutil.copytree(RUN, folder)
    return folder


def test_known_table_gives_every_row_by_corner():
    print("full run of the demo configuration")
    lines = lines_of([RUN])
    assert lines[0] == rows.BEGIN and lines[-1] == rows.END
    assert "signoff/demo.toml" in lines[2] and "abc1234" in lines[2]
    assert lines[4] == "- `signoff run signoff/demo.toml`"
    assert "| Row | Limit | tt | ss_hot | ff_cold | Unit | Netlist | Status |" in lines
    assert ("| Peak output power into 50 ohm through the lumped network | at least 7 | 9.841 | 7.869 | 10.4 "
            "| dBm | schematic | met on the schematic |") in lines
    assert ("| System efficiency at code 512 (6 dB back-off) (stretch) | at least 15 | 16.7 | 13.56 | 15.89 "
            "| % | schematic | missed on the schematic |") in lines
    assert "| DC power at peak code (project) | at most 40 | 32.05 |  |  | mW | schematic | met on the schematic |" \
        in lines
    assert ("| Envelope INL, endpoint fit, on the model with the mismatch run's weights | at most 2 |  |  |  "
            "| LSB |  | not measured |") in lines


def test_samples_give_least_and_greatest_in_either_order():
    # tt lists its largest sample first, ss_hot its smallest
    lines = lines_of([RUN])
    row = [line for line in lines if line.startswith("| Major-carry DNL")]
    assert row == ["| Major-carry DNL from the weights read at the test pin, no trim | at most 0.5 "
                   "| 0.2767 to 0.3351 | 0.2092 to 0.2901 | 0.331 to 0.3875 | LSB | schematic | met on the schematic |"]


def test_rows_keep_the_configuration_order():
    lines = [line for line in lines_of([RUN]) if line.startswith("| ") and not line.startswith("| Row")]
    assert [line.split(" | ")[0][2:12] for line in lines] == \
        ["Peak outpu", "Major-carr", "Envelope I", "System eff", "DC power a"]


def test_a_sim_names_its_bench_and_marks_rows_it_did_not_run():
    lines = lines_of([SIM])
    assert "- `signoff sim signoff/demo.toml tx`" in lines
    assert "| Row | Limit | tt | Unit | Netlist | Status |" in lines
    assert "| Major-carry DNL from the weights read at the test pin, no trim |  |  |  |  | not in this run |" in lines


def test_folder_names_give_the_command():
    assert rows.run_of("build/signoff/scpa/spec") == ("signoff/scpa.toml", "signoff run signoff/scpa.toml")
    assert rows.run_of("build/signoff/scpa.sim.tx+settle/spec") == \
        ("signoff/scpa.toml", "signoff sim signoff/scpa.toml tx settle")
    assert rows.run_of("build/signoff/cap_array/spec")[1] == "signoff run signoff/cap_array.toml"


def test_own_stretch_rows_carry_both_tags():
    lines = rows.block([RUN], "abc1234", root=OWN_STRETCH).splitlines()
    assert any(line.startswith("| DC power at peak code (project, stretch) | at most 40 | 32.05 |") for line in lines)


def test_a_configuration_without_limits_marks_no_row_its_own():
    lines = rows.block([RUN], "abc1234", root=PLAIN).splitlines()
    assert "| DC power at peak code | at most 40 | 32.05 |  |  | mW | schematic | met on the schematic |" in lines
    assert not any("(project" in line for line in lines)
    assert any(line.startswith("| System efficiency at code 512 (6 dB back-off) (stretch) |") for line in lines)


def test_two_runs_are_named_together(tmp_path):
    other = copy_run(tmp_path, "demo.sim.tx+settle")
    (other / "table.md").write_text("\n".join((other / "table.md").read_text().splitlines()[:2]) + "\n")
    (other / "values.csv").write_text("row,where,value,unit,netlist\n")
    lines = lines_of([RUN, str(other)])
    assert lines[4:6] == ["- `signoff run signoff/demo.toml`", "- `signoff sim signoff/demo.toml tx settle`"]


def test_a_row_from_two_runs_fails():
    with pytest.raises(rows.RowsError, match="two runs"):
        lines_of([RUN, SIM])


def test_figures_keep_four_digits_and_no_exponent():
    assert rows.figure(0.000123456) == "0.0001235"
    assert rows.figure(-43.729) == "-43.73"
    assert rows.figure(1640.17) == "1640"
    assert rows.figure(0) == "0"
    assert rows.figure(12345.6) == "12346"
    assert rows.figure(0.0794) == "0.0794"
    assert rows.cell([(2.5, "schematic"), (1.0, "schematic")]) == "1 to 2.5"
    assert rows.cell([(1.0, "schematic"), (2.5, "schematic")]) == "1 to 2.5"


def test_missing_table_fails(tmp_path):
    folder = copy_run(tmp_path)
    os.remove(folder / "table.md")
    with pytest.raises(rows.RowsError, match="table .* is missing"):
        rows.block([str(folder)], "abc1234", root=CASES)


def test_missing_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    os.remove(folder / "values.csv")
    with pytest.raises(rows.RowsError, match="values .* are missing"):
        rows.block([str(folder)], "abc1234", root=CASES)


def test_garbled_table_fails(tmp_path):
    folder = copy_run(tmp_path)
    text = (folder / "table.md").read_text()
    (folder / "table.md").write_text(text.replace("| Where |", "| Corner |"))
    with pytest.raises(rows.RowsError, match="header"):
        rows.block([str(folder)], "abc1234", root=CASES)
    (folder / "table.md").write_text(text.replace("| 7.8694 | dBm |", "| 7.8694 |"))
    with pytest.raises(rows.RowsError, match="cells"):
        rows.block([str(folder)], "abc1234", root=CASES)
    (folder / "table.md").write_text(text.replace("Peak output power", "Peak power"))
    with pytest.raises(rows.RowsError, match="not in signoff/demo.toml"):
        rows.block([str(folder)], "abc1234", root=CASES)


def test_garbled_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    text = (folder / "values.csv").read_text()
    cases = [("9.8412,dBm", "9.84x12,dBm", "not a number"), ("9.8412,dBm", "nan,dBm", "not finite"),
             ("peak_output_power,tt,", "peak_output_power,sf_cold,", "no corner"),
             ("dc_power_typical", "dc_power", "no row"), ("row,where,value", "row,corner,value", "header")]
    for good, bad, message in cases:
        print("garbled:", message)
        (folder / "values.csv").write_text(text.replace(good, bad, 1))
        with pytest.raises(rows.RowsError, match=message):
            rows.block([str(folder)], "abc1234", root=CASES)


def test_missing_configuration_fails(tmp_path):
    folder = copy_run(tmp_path, "nokit")
    with pytest.raises(rows.RowsError, match="signoff/nokit.toml is missing"):
        rows.block([str(folder)], "abc1234", root=CASES)


def test_block_replaces_only_what_lies_between_the_markers(tmp_path):
    with open(os.path.join(CASES, "datasheet.md")) as handle:
        text = handle.read()
    new = rows.replace_block(text, rows.block([RUN], "abc1234", root=CASES))
    assert "old figures" not in new
    assert new.startswith("# Demo datasheet\n\n## Results by corner\n\n" + rows.BEGIN)
    assert new.endswith(rows.END + "\n\n## Next section\n")
    assert rows.replace_block(new, rows.block([RUN], "abc1234", root=CASES)) == new
    with pytest.raises(rows.RowsError, match="marker"):
        rows.replace_block(text.replace(rows.END, ""), "x")
    with pytest.raises(rows.RowsError, match="marker"):
        rows.replace_block(text + rows.BEGIN, "x")


def test_main_writes_the_datasheet(tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), sheet)
    monkeypatch.setattr(rows, "ROOT", CASES)
    rows.main([RUN, "--datasheet", str(sheet), "--commit", "abc1234"])
    assert "| DC power at peak code (project) | at most 40 | 32.05 |" in sheet.read_text()
    with pytest.raises(SystemExit):
        rows.main([str(tmp_path / "runs" / "demo" / "spec"), "--datasheet", str(sheet), "--commit", "abc1234"])
