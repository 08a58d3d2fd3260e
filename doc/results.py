#!/usr/bin/env python3
"""Results table of the README and the datasheet, from the table.md that each signoff run leaves."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"
CONFIGS = ["biquad", "core", "dac", "buffer", "refbuf", "top", "crossings"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# rows whose figure compares the model with the transistors
SOURCES = {
    "model_agreement": "model against extracted",
    "ota_alone_vs_core": "schematic against extracted",
    "top_area": "drawn layout",
}


class ResultsError(Exception):
    pass


def load(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    parts = [data]
    if "include" in data:
        parts = load(ROOT / data["include"]) + parts
    return parts


def spec_rows(config):
    """(name, about, figure) of every [[spec]] of a configuration and the files it includes."""
    return [(row["name"], row.get("about", row["name"]), row["figure"])
            for part in load(config) for row in part.get("spec", [])]


def drawn_cells(config):
    """Cells that have a layout in a configuration, so that its benches simulate their extractions."""
    drawn = set()
    for part in load(config):
        library = part.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn.add(cell["name"])
            elif "layout" in cell:
                drawn.discard(cell["name"])
    return drawn


def held_cells(text, cells):
    """The cells that a netlist instantiates, in itself and in the bench files it includes, and those of
    the top level where it includes it."""
    held = set()
    for line in text.splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in cells:
            held.add(words[-1])
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("benches/"):
            held |= held_cells((ROOT / words[1]).read_text(), cells)
    if "cells/gasket_biquad.spice" in text:
        held |= held_cells((ROOT / "cells" / "gasket_biquad.spice").read_text(), cells)
    return held


def bench_sources(config):
    """What each plain deck simulates: extractions where it holds drawn blocks, schematics elsewhere."""
    cells = {cell for part in load(config) for cell in part.get("library", {}).get("cells", [])}
    cells |= {cell["name"] for part in load(config) for cell in part.get("cell", [])}
    drawn = drawn_cells(config)
    sources = {}
    for part in load(config):
        for bench in part.get("bench", []):
            if "deck" not in bench:
                continue
            held = held_cells((ROOT / bench["deck"]).read_text(), cells)
            if "gasket_biquad" in held & drawn:
                sources[bench["name"]] = "whole extraction"
            elif held and held <= drawn:
                sources[bench["name"]] = "extracted"
            elif held & drawn:
                sources[bench["name"]] = (f"extracted {', '.join(sorted(held & drawn))}, "
                                          f"schematic {', '.join(sorted(held - drawn))}")
            else:
                sources[bench["name"]] = "schematic"
    return sources


def read_table(path):
    """Rows of a signoff table.md as dicts keyed by its columns."""
    if not Path(path).is_file():
        raise ResultsError(f"{path}: no such table; run signoff first")
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise ResultsError(f"{path}: not a signoff results table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ResultsError(f"{path}:{number}: {len(cells)} cells, expected {len(COLUMNS)}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def pending_reasons(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reasons[key] = reason.strip()
    return reasons


def table(configs, pending):
    """Markdown table of every row of the given (config, table.md) pairs."""
    reasons = pending_reasons(pending)
    out = ["| Row | Limit | Worst | Corner | From | Status |", "|---|---|---|---|---|---|"]
    for config, table_path in configs:
        by_about = {}
        for name, about, figure in spec_rows(config):
            by_about.setdefault(about, (name, figure))
        sources = bench_sources(config)
        config_name = Path(config).stem
        for row in read_table(table_path):
            if row["Row"] not in by_about:
                raise ResultsError(f"{table_path}: row {row['Row']!r} is in no [[spec]] of {config}")
            name, figure = by_about[row["Row"]]
            bench = figure.split(".")[0]
            if name in SOURCES:
                source = SOURCES[name]
            elif bench in sources:
                source = sources[bench]
            else:
                raise ResultsError(f"{config}: no bench tells where row {name} comes from")
            status = re.sub(r"\s+on the (schematic|extracted layout)", "", row["Status"])
            reason = reasons.get(f"{config_name}:spec:{name}")
            if not reason and status.startswith("missed"):
                reason = next((text for key, text in reasons.items()
                               if ":" not in key and re.search(rf"\b{re.escape(name)}\b", text)), None)
                if not reason:
                    raise ResultsError(f"row {name} is missed and signoff/pending gives no reason for it")
            if reason:
                status += f"; pending: {reason}"
            worst = f"{row['Worst']} {row['Unit']}".strip()
            limit = f"{row['Limit']} {row['Unit']}".strip()
            out.append(f"| {name}: {row['Row']} | {limit} | {worst} | {row['Where']} "
                       f"| {source} | {status} |")
    return "\n".join(out)


def replace_section(path, text):
    content = Path(path).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise ResultsError(f"{path}: needs one results section between its markers")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    Path(path).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words that name the run, printed above the table")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff",
                        help="folder holding NAME/spec/table.md for every configuration")
    parser.add_argument("targets", nargs="+", type=Path, help="files with a results section")
    args = parser.parse_args(argv)

    configs = [(ROOT / "signoff" / f"{name}.toml", args.build / name / "spec" / "table.md") for name in CONFIGS]
    try:
        text = f"Run: {args.run}\n\n" + table(configs, ROOT / "signoff" / "pending")
        for target in args.targets:
            replace_section(target, text)
    except (ResultsError, OSError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
