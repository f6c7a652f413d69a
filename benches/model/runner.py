"""Icarus runs of the real-number model."""
import csv
import math
import os
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SOURCES = [os.path.join(ROOT, "model", "scpa_model.sv"), os.path.join(ROOT, "model", "scpa_model_tb.sv")]
COLUMNS = ["code", "amplitude", "power_dbm", "phase_deg"]


class ModelError(Exception):
    pass


def run(folder, parameters, codes, table, name="model", weights=None):
    """Compile the model, run it on a parameter file and return its table by code.

    codes is "all" or a list of codes. With weights, the model also writes the test-pin weights that its
    parameters give to that file (side,weight,volts).
    """
    binary = os.path.join(folder, f"{name}.vvp")
    log_path = os.path.join(folder, f"{name}.log")
    compile_command = ["iverilog", "-g2012", "-o", binary] + SOURCES
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")

    # codes as a file, one a line
    if codes == "all":
        code_argument = "all"
    else:
        code_argument = os.path.join(folder, f"{name}_codes.txt")
        with open(code_argument, "w") as handle:
            handle.write("".join(f"{code}\n" for code in codes))

    command = ["vvp", "-N", binary, f"+parameters={parameters}", f"+codes={code_argument}", f"+table={table}"]
    for path in (table, weights):
        if path and os.path.exists(path):
            os.remove(path)
    if weights:
        command.append(f"+weights={weights}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed (exit {result.returncode}):\n{(result.stdout + result.stderr)[-2000:]}")
    if weights and not os.path.isfile(weights):
        raise ModelError(f"the model wrote no weights to {weights}")
    rows = read_table(table)
    expected = list(range(1024)) if codes == "all" else list(codes)
    if sorted(rows) != sorted(set(expected)):
        raise ModelError(f"the model wrote {len(rows)} codes to {table}, {len(set(expected))} were asked")
    return rows


def read_table(path):
    """Model table by code: amplitude in V, power in dBm, phase in degrees."""
    if not os.path.isfile(path):
        raise ModelError(f"model table {path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ModelError(f"{path} starts with {header}, not {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ModelError(f"{path} line {number} has {len(fields)} fields")
            try:
                code = int(fields[0])
                amplitude, power, phase = (float(field) for field in fields[1:])
            except ValueError:
                raise ModelError(f"{path} line {number} is not numbers: {','.join(fields)}") from None
            if not (math.isfinite(amplitude) and math.isfinite(phase)) or amplitude < 0:
                raise ModelError(f"{path} line {number}: amplitude {amplitude}, phase {phase}")
            if code in rows:
                raise ModelError(f"{path} holds code {code} twice")
            rows[code] = {"amplitude": amplitude, "power_dbm": power, "phase_deg": phase}
    if not rows:
        raise ModelError(f"{path} holds no code")
    return rows
