"""Writes doc/crossed-corners.md from the tables that signoff left in each crossed-corner run."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")

OPENING = """# Crossed corners

Each block's shortest bench runs once, on the schematic and without mismatch samples, at the
corners that no CI configuration visits. Signoff judges every run against the rows that hold
that bench in CI, and the result column is its verdict. The suffixes rclo and rchi mark the
kit's resistors and capacitors at their low or high corner against the transistors' process.

| Block | Case | Figure | Limit | Result | Run |
|---|---|---|---|---|---|
"""


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Rows of a signoff spec/table.md, each a dict by column."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or cells(lines[0]) != COLUMNS or set(lines[1]) != set("|-"):
        raise ValueError(f"{path}: no signoff table header")
    rows = []
    for line in lines[2:]:
        parts = cells(line)
        if len(parts) != len(COLUMNS) or not STATUS.fullmatch(parts[-1]):
            raise ValueError(f"{path}: garbled row {line!r}")
        rows.append(dict(zip(COLUMNS, parts)))
    return rows


def row_names(config):
    """The name of each [[spec]] row by the text that signoff's table shows for it."""
    names, path = {}, Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            names[row.get("about") or row["name"]] = row["name"]
        path = Path(data["include"]) if "include" in data else None
    return names


def collect(runs, benches, crossings, names):
    """One line per judged row, and one for every run that left no table."""
    lines, failed = [], []
    for bench in benches:
        for crossing in crossings:
            folder = Path(runs) / f"{bench}_{crossing}"
            run = f"make crossed, {folder.as_posix()}"
            try:
                rows = read_table(folder / "spec" / "table.md")
                if any(row["Where"] not in ("", crossing) for row in rows):
                    raise ValueError(f"{folder}: a row was judged at another corner")
            except (OSError, ValueError) as error:
                failed.append(f"{bench} at {crossing}: {error}")
                lines.append([bench, crossing, "", "", "no result: the run failed or is missing", run])
                continue
            if not rows:
                lines.append([bench, crossing, "", "", "no row holds this bench", run])
            for row in rows:
                value = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "no value"
                lines.append([bench, crossing, f"{names.get(row['Row'], row['Row'])} {value}", row["Limit"], row["Status"], run])
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/crossed.toml")
    parser.add_argument("--runs", default="build/crossed")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--out", default="doc/crossed-corners.md")
    args = parser.parse_args()

    lines, failed = collect(args.runs, args.benches.split(), args.crossings.split(), row_names(args.config))
    table = "".join("| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |\n" for line in lines)
    Path(args.out).write_text(OPENING + table)

    for fault in failed:
        print(f"crossed: no result from {fault}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
