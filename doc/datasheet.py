"""Fills the generated tables of doc/datasheet.md from the folders of a signoff run and the locked limits."""

import argparse
import collections
import csv
import pathlib
import re
import tomllib

CORNERS = ["tt", "slow_cold", "fast_hot"]

# what each row is measured on
SOURCES = {
    "sfdr_23": "extracted cell_array in the core",
    "settle": "extracted cell_array in the core",
    "model_sfdr_47": "model, parameters from block runs with the extracted msb_cell and lsb_cells",
    "model_sfdr_47_stretch": "model, parameters from block runs with the extracted msb_cell and lsb_cells",
    "agreement": "model and extracted cell_array in the core",
    "decoder_bench": "RTL and model in Icarus",
    "decoder_reset": "RTL in Icarus",
    "decoder_routed": "routed decoder, OpenROAD",
    "decoder_setup": "routed decoder, OpenROAD",
    "decoder_hold": "routed decoder, OpenROAD",
    "cs_excursion": "drawn msb_cell alone, extracted",
    "lsb_cs_excursion": "drawn lsb_cells alone, extracted",
    "feedthrough": "drawn cell_array alone, extracted",
}
TRANSISTORS = "transistors, extracted cell_array in the core"

FIGURE = re.compile(r"(?m)^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def worst(spec, values):
    if "min" in spec and "max" not in spec:
        return min(values, key=lambda item: item[1])
    if "max" in spec and "min" not in spec:
        return max(values, key=lambda item: item[1])
    middle = 0.5 * (spec["min"] + spec["max"])
    return max(values, key=lambda item: abs(item[1] - middle))


def within(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def rows_table(runs):
    lines = ["| row | limit | worst | at | typical | unit | source | status |", "|---|---|---|---|---|---|---|---|"]
    for folder, limits in runs:
        measured = collections.defaultdict(list)
        with (folder / "spec" / "values.csv").open() as handle:
            for record in csv.DictReader(handle):
                measured[record["row"]].append((record["where"], float(record["value"])))
        for spec in tomllib.loads(limits.read_text())["spec"]:
            values = measured.get(spec["name"])
            unit = spec.get("unit", "")
            source = SOURCES.get(spec["name"], TRANSISTORS)
            if not values:
                lines.append(f"| {spec['name']} | {limit_text(spec)} | not measured | | | {unit} | {source} | pending |")
                continue
            where, value = worst(spec, values)
            typical = [(place, number) for place, number in values if place.startswith("tt")]
            typical_text = f"{worst(spec, typical)[1]:g}" if typical else ""
            status = "met" if all(within(spec, number) for _, number in values) else "unmet"
            if spec.get("stretch"):
                status += ", printed only"
            lines.append(f"| {spec['name']} | {limit_text(spec)} | {value:g} | {where} | {typical_text} | {unit} "
                         f"| {source} | {status} |")
    return "\n".join(lines)


def figures_table(runs):
    """Every figure that the benches print and no row reads at that corner, by corner; mismatch
    samples left out."""
    lines = ["| bench | figure | tt | slow_cold | fast_hot |", "|---|---|---|---|---|"]
    for folder, limits in runs:
        judged = collections.defaultdict(set)
        for spec in tomllib.loads(limits.read_text())["spec"]:
            judged[spec["figure"]].update(spec.get("corners", CORNERS))
        found = collections.defaultdict(dict)
        for log in sorted((folder / "spec").glob("*/*/*.log")):
            if log.name not in ("post.log", "command.log"):
                continue
            bench, where = log.parent.parent.name, log.parent.name
            if "sample" in where:
                continue
            corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if where.startswith(name)), None)
            if corner is None:
                continue
            suffix = where[len(corner):].strip("_")
            for name, value in FIGURE.findall(log.read_text(errors="replace")):
                if corner in judged[f"{bench}.{name}"]:
                    continue
                key = (bench, name + (f" ({suffix.replace('_', ' ')})" if suffix else ""))
                found[key][corner] = value
        for (bench, name), values in sorted(found.items()):
            cells = " | ".join(values.get(corner, "") for corner in CORNERS)
            lines.append(f"| {bench} | {name} | {cells} |")
    return "\n".join(lines)


def replace(text, name, body):
    pattern = re.compile(rf"(<!-- begin {name}: [^\n]*? -->\n)(?:.*?\n)?(<!-- end {name} -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"doc/datasheet.md has no generated block {name}")
    return pattern.sub(lambda match: match[1] + body + "\n" + match[2], text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("datasheet", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run that made the figures: date and command")
    parser.add_argument("--signoff", nargs=2, action="append", required=True, metavar=("FOLDER", "LIMITS"),
                        help="a configuration's run folder (build/signoff/NAME) and its limits")
    arguments = parser.parse_args()
    runs = [(pathlib.Path(folder), pathlib.Path(limits)) for folder, limits in arguments.signoff]

    text = arguments.datasheet.read_text()
    text = replace(text, "run", f"Figures from {arguments.run}.")
    text = replace(text, "rows", rows_table(runs))
    text = replace(text, "figures", figures_table(runs))
    arguments.datasheet.write_text(text)


if __name__ == "__main__":
    main()
