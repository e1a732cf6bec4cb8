#!/usr/bin/env python3
"""Rewrite the results table of doc/datasheet.md from a signoff run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dc_code  # noqa: E402  (inlines a deck's includes as the benches do)
BEGIN = "<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"
CORE = re.compile(r"^\s*(x\S*|\+)\s.*\bintegrator1_dac\s*$", re.MULTILINE | re.IGNORECASE)
# What a bench holds that its row's text does not say, written after the row's text.
CONDITIONS = {
    "startup": "bias lines loaded by the DAC units and the op-amp bias only",
}


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_and_benches(config_path):
    """Every [[spec]] row of the configuration and its includes, and every bench by name."""
    config = load_toml(config_path)
    specs, benches = list(config.get("spec", [])), {bench["name"]: bench for bench in config.get("bench", [])}
    include = config.get("include")
    if include:
        specs = load_toml(ROOT / include).get("spec", []) + specs
    return {spec["name"]: spec for spec in specs}, benches


def source(bench):
    """model, extracted or schematic: what the bench's figures come from."""
    if bench["name"] == "model":
        return "model"
    if bench["name"] == "agreement":
        return "model and extracted"
    if "integrator1_dac" in bench.get("cell", []):
        return "extracted"
    deck = bench.get("deck")
    if deck and CORE.search(dc_code.inline((ROOT / deck).read_text(), (ROOT / deck).parent)):
        return "extracted"
    return "logic" if "no_corners" in bench else "schematic"


def read_values(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
    values = {}
    for record in reader:
        try:
            value = float(record["value"])
        except ValueError:
            raise ValueError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
        values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def about(name, spec):
    """The row's text, with what its bench holds where the text leaves it out."""
    text = spec.get("about", "")
    return f"{text}; {CONDITIONS[name]}" if name in CONDITIONS else text


def table(values, specs, benches, run):
    lines = ["| Row | Limit | Min | Typ (tt) | Max | Unit | From | Run |", "|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        if name not in values:
            lines.append(f"| {name}: {about(name, spec)} | {limit(spec)} | | | | {spec.get('unit', '')} | "
                         f"not measured in this run | {run} |")
            continue
        bench_name = spec["figure"].split(".")[0]
        if bench_name not in benches:
            raise ValueError(f"row {name}: no bench {bench_name}")
        found = values[name]
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if re.split(r"[ ,]", where)[0] == "tt"]
        typ = "" if not typical else (number(typical[0]) if len(typical) == 1
                                      else f"{number(min(typical))} to {number(max(typical))}")
        samples = {where.split(" sample ")[1] for where, _, _ in found if " sample " in where}
        if samples:
            typ = f"{typ} (each of {len(samples)} samples)"
        elif any("sample" in where for where, _, _ in found):
            typ = f"{typ} ({found[0][0].split(', ', 1)[1]})"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}: {about(name, spec)}{stretch} | {limit(spec)} | {number(min(numbers))} | {typ} | "
                     f"{number(max(numbers))} | {found[0][2]} | {source(benches[bench_name])} | {run} |")
    return "\n".join(lines)


def rewrite(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise ValueError("the datasheet needs exactly one pair of results-table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ctdsm.toml")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        specs, benches = rows_and_benches(args.config)
        text = table(read_values(args.values), specs, benches, args.run)
        args.datasheet.write_text(rewrite(args.datasheet.read_text(), text))
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
