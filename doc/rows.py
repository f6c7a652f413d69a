"""Results by corner for the datasheet, from the tables that signoff leaves."""
import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BEGIN = "<!-- rows: begin, written by doc/rows.py -->"
END = "<!-- rows: end -->"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RowsError(Exception):
    pass


def read_config(path, root):
    """Corners and rows of a configuration and the files that it includes."""
    corners, rows = [], []

    def load(name, included):
        full = os.path.join(root, name)
        if not os.path.isfile(full):
            raise RowsError(f"configuration {name} is missing")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise RowsError(f"{name}: {error}") from None
        includes = data.get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        for name in includes:
            load(name, True)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        # A row is the project's own where the configuration also includes the specification's rows.
        for spec in data.get("spec", []):
            rows.append({"name": spec["name"], "about": spec.get("about", spec["name"]),
                         "stretch": spec.get("stretch", False), "own": not included and bool(includes)})

    load(path, False)
    if not corners:
        raise RowsError(f"{path} names no corner")
    return corners, rows


def run_of(folder):
    """Configuration and command that made a spec folder, from the folder's name."""
    name = os.path.basename(os.path.dirname(os.path.abspath(folder)))
    config, _, benches = name.partition(".sim.")
    path = f"signoff/{config}.toml"
    if benches:
        return path, f"signoff sim {path} {benches.replace('+', ' ')}"
    return path, f"signoff run {path}"


def split_row(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise RowsError(f"{path} line {number}: not a table row")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of a spec/table.md, keyed by their text."""
    if not os.path.isfile(path):
        raise RowsError(f"table {path} is missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or split_row(lines[0], path, 1) != TABLE_HEADER:
        raise RowsError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    if set(lines[1].replace("|", "")) != {"-"}:
        raise RowsError(f"{path} line 2: not a rule")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_row(line, path, number)
        if len(cells) != len(TABLE_HEADER):
            raise RowsError(f"{path} line {number}: {len(cells)} cells, header has {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, cells))
        if not row["Row"] or not row["Status"]:
            raise RowsError(f"{path} line {number}: a row needs its text and status")
        table[row["Row"]] = row
    return table


def read_values(path, names, corners):
    """{row: {corner: [(value, netlist)]}} from a spec/values.csv."""
    if not os.path.isfile(path):
        raise RowsError(f"values {path} are missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise RowsError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise RowsError(f"{path} line {number}: {len(fields)} fields")
            name, where, text, _, netlist = fields
            if name not in names:
                raise RowsError(f"{path} line {number}: {name} is no row of the configuration")
            corner = where.split(" sample ")[0]
            if corner not in corners:
                raise RowsError(f"{path} line {number}: {corner} is no corner of the configuration")
            try:
                value = float(text)
            except ValueError:
                raise RowsError(f"{path} line {number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise RowsError(f"{path} line {number}: value is not finite")
            values.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    return values


def figure(value):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def cell(entries):
    """One corner's figure, or the least and greatest of its samples."""
    if not entries:
        return ""
    numbers = [value for value, _ in entries]
    if len(numbers) == 1:
        return figure(numbers[0])
    return f"{figure(min(numbers))} to {figure(max(numbers))}"


def block(folders, commit, root):
    """Markdown of every row of each configuration, filled from the spec folders."""
    configs = {}
    for folder in folders:
        config, command = run_of(folder)
        configs.setdefault(config, []).append((folder, command))

    lines = [BEGIN, ""]
    for config, runs in configs.items():
        corners, rows = read_config(config, root)
        names = {row["name"] for row in rows}
        filled, status = {}, {}
        for folder, command in runs:
            table = read_table(os.path.join(folder, "table.md"))
            abouts = {row["about"]: row["name"] for row in rows}
            for text, row in table.items():
                if text not in abouts:
                    raise RowsError(f"{folder}/table.md: row {text!r} is not in {config}")
                name = abouts[text]
                if name in status:
                    raise RowsError(f"row {name} comes from two runs")
                status[name] = (row["Limit"], row["Unit"], row["Status"], command)
            for name, by_corner in read_values(os.path.join(folder, "values.csv"), names, corners).items():
                if name not in status:
                    raise RowsError(f"{folder}/values.csv: {name} has values but no row in table.md")
                filled[name] = by_corner

        used = [corner for corner in corners if any(corner in by_corner for by_corner in filled.values())]
        lines.append(f"Rows of {config}, with the tree at commit {commit}. "
                     "A cell with mismatch samples gives the least and greatest of them. "
                     "A blank cell is a corner that the row or the run leaves out. The runs were:")
        lines.append("")
        lines.extend(f"- `{command}`" for _, command in runs)
        lines.append("")
        lines.append("| Row | Limit | " + " | ".join(used) + " | Unit | Netlist | Status |")
        lines.append("|---|---|" + "---|" * len(used) + "---|---|---|")
        for row in rows:
            tags = [tag for tag, wanted in (("project", row["own"]), ("stretch", row["stretch"])) if wanted]
            label = row["about"] + (f" ({', '.join(tags)})" if tags else "")
            if row["name"] not in status:
                lines.append(f"| {label} |  |" + "  |" * len(used) + "  |  | not in this run |")
                continue
            limit, unit, verdict, _ = status[row["name"]]
            by_corner = filled.get(row["name"], {})
            netlists = sorted({netlist for entries in by_corner.values() for _, netlist in entries})
            cells = " | ".join(cell(by_corner.get(corner, [])) for corner in used)
            lines.append(f"| {label} | {limit} | {cells} | {unit} | {', '.join(netlists)} | {verdict} |")
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def replace_block(text, new):
    """Put the block between the markers, which must each appear once."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RowsError("the datasheet needs each marker exactly once")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + new + tail


def tree_commit():
    result = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RowsError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="spec folders of signoff runs, such as build/signoff/scpa/spec")
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--commit", help="commit of the runs, default the tree's")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or tree_commit()
        print(f"reading {len(args.folders)} spec folders")
        new = block(args.folders, commit, ROOT)
        with open(args.datasheet) as handle:
            text = handle.read()
        with open(args.datasheet, "w") as handle:
            handle.write(replace_block(text, new))
    except RowsError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote the results block into {args.datasheet}")


if __name__ == "__main__":
    main()
