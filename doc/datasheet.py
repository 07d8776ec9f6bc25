"""Writes the characteristics table of doc/datasheet.md from the values.csv of a signoff run."""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- characteristics: written by doc/datasheet.py -->"
END = "<!-- end of characteristics -->"
CORNERS = ("ss_cold", "tt", "ff_hot")


def source(figure, config):
    bench = figure.split(".")[0]
    if bench in ("model", "filter"):
        return "model"
    if bench in ("logic", "flow"):
        return "RTL, routed netlist"
    return "schematic" if config == "schematic" else "extracted core"


def specs(config):
    """The rows of a configuration and of the file it includes."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + rows
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def read_values(path):
    """Values of each row at each corner; 'where' starts with the corner name."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def met(row, values):
    """Every value within the row's limits."""
    low, high = row.get("min"), row.get("max")
    return all((low is None or value >= low) and (high is None or value <= high) for value in values)


def table(runs):
    lines = ["| Parameter | Limit | Min | Typ (tt) | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for config, values in runs:
        lines += rows(config, values)
    return "\n".join(lines)


def rows(config, values):
    lines = []
    every_corner = {(row["figure"], row["about"]) for row in specs(config) if "corners" not in row}
    for row in specs(config):
        # a first-cut gate at tt repeats a row that holds every corner
        if row.get("corners") == ["tt"] and (row["figure"], row["about"]) in every_corner:
            continue
        name = row["name"]
        if name not in values:
            raise ValueError(f"row {name} has no value in the run")
        found = values[name]
        everything = [value for corner in found.values() for value in corner]
        typical = found.get("tt")
        typ = (number(min(typical)) if min(typical) == max(typical)
               else f"{number(min(typical))} to {number(max(typical))}") if typical else ""
        low, high = min(everything), max(everything)
        spread = len(found) > 1 or len(everything) > 1
        about = row["about"].replace("|", "\\|")
        if row.get("stretch"):
            about += " (stretch)"
        if not met(row, everything):
            about += " (not met: in signoff/pending)"
        lines.append(f"| {about} | {limit_text(row)} | {number(low) if spread else ''} | {typ} | "
                     f"{number(high) if spread else ''} | {row.get('unit', '')} | {source(row['figure'], config)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="build/signoff of the run, with a folder for each configuration")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the datasheet")
    arguments = parser.parse_args()

    runs = [(config, read_values(arguments.runs / config / "spec" / "values.csv"))
            for config in ("alconvey", "core", "schematic")]
    body = f"{arguments.run}\n\n{table(runs)}"
    text = DATASHEET.read_text()
    pattern = re.compile(rf"{re.escape(BEGIN)}\n.*?{re.escape(END)}", re.S)
    if not pattern.search(text):
        raise ValueError("the datasheet has no characteristics markers")
    DATASHEET.write_text(pattern.sub(lambda _: f"{BEGIN}\n{body}\n{END}", text))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
