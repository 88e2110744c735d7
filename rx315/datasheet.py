import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
BEGIN = ".. results begin"
END = ".. results end"

# where a bench's figures come from, by bench
SOURCES = {
    "rx": "schematic",
    "bandwidth": "schematic",
    "phases": "schematic",
    "testmode": "schematic",
    "opamp_loop": "schematic",
    "startup": "schematic",
    "startup_hot": "schematic",
    "desense": "schematic",
    "hr": "model",
    "hr_nominal": "model",
    "model": "model",
    "sequencer": "logic",
    "sequencer_flow": "logic",
}
HEADINGS = {
    "schematic": "Schematic with the extracted generator",
    "extracted": "Extracted generator alone",
    "model": "Model",
    "logic": "Sequencer logic",
}
NOTES = {
    "schematic": "Transistor benches of signoff/rx315.toml. The phase generator is its extracted layout "
                 "(capacitance only, parallel fingers merged) and every other block its schematic, "
                 "with the estimated LO route and wire loads.",
    "extracted": "signoff/rx_lo.toml, the drawn generator alone as Magic extracts it, nominal devices.",
    "model": "The model of errors and noise, fed by block decks at the same corner. The HR rows are 5th "
             "percentiles of 200 trials, the worse of I and Q. The noise figure is an estimate from .noise, "
             "because ngspice has no periodic noise analysis.",
    "logic": "rx_seq in Icarus (the RTL, and the routed netlist with the kit's cell models), and through the "
             "stock OpenROAD flow on sky130hd, which times its own slow and fast Liberty corners. The rows are "
             "entered at tt.",
}


class ResultsError(ValueError):
    pass


def load_rows(config):
    """The rows of a configuration and its included limits, in order."""
    rows = []
    seen = set()
    for path in (*includes(config), config):
        for row in read_toml(path).get("spec", []):
            if row["name"] in seen:
                raise ResultsError(f"{path}: row {row['name']} twice")
            seen.add(row["name"])
            rows.append(row)
    return rows


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def includes(config):
    included = read_toml(config).get("include", [])
    return [ROOT / name for name in ([included] if isinstance(included, str) else included)]


def read_values(path):
    """Every figure of a run's values.csv, as {row: [(where, value)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: no row, where and value columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: row {line['row']} at {line['where']} "
                                       f"has value {line['value']!r}") from None
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    return values


def read_status(path):
    """The status column of a run's table.md, by the row's about text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("| Row |"):
        raise ResultsError(f"{path}: no results table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Status" not in header:
        raise ResultsError(f"{path}: no Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultsError(f"{path}: cannot read '{line}'")
        status[cells[0]] = cells[header.index("Status")]
    return status


def margin(row, value):
    """Distance of a value from the nearer limit of its row, negative when it is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, values):
    """The value nearest to failing its row, and where it was."""
    if not values:
        raise ResultsError(f"row {row['name']}: no values")
    return min(values, key=lambda entry: margin(row, entry[1]))[::-1]


def corner_of(where):
    return where.split()[0]


def number(value):
    if not math.isfinite(value):
        raise ResultsError(f"value {value} is not finite")
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def table_rows(rows, values, status, default_source):
    """Table lines by source: the row, its limit and unit, the worst value at each corner, and its status."""
    tables = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = default_source or SOURCES.get(bench)
        if source is None:
            raise ResultsError(f"row {row['name']}: no source for bench {bench}")
        if row.get("about") not in status:
            raise ResultsError(f"row {row['name']}: not in the run's table")
        measured = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            here = [entry for entry in measured if corner_of(entry[0]) == corner]
            cells.append(number(worst(row, here)[0]) if here else "")
        worst_where = worst(row, measured)[1] if measured else ""
        name = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        tables.setdefault(source, []).append(
            [name, limit(row), row.get("unit", ""), *cells, worst_where, status[row["about"]]])
    return tables


def list_table(lines):
    header = ["row", "limit", "unit", *CORNERS, "worst case", "status"]
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 34 9 5 8 8 8 8 10 10", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return text


def results(runs, label):
    """The results section, one table a source, from (config, spec folder) pairs."""
    tables = {}
    for config, folder, default_source in runs:
        found = table_rows(load_rows(config), read_values(folder / "values.csv"),
                           read_status(folder / "table.md"), default_source)
        for source, lines in found.items():
            tables.setdefault(source, []).extend(lines)
    text = [f".. generated by python3 -m rx315.datasheet from the {label}; make results rewrites it", ""]
    for source in HEADINGS:
        if source not in tables:
            continue
        text += [HEADINGS[source], "~" * len(HEADINGS[source]), "", NOTES[source], ""]
        text += list_table(tables[source]) + [""]
    text.append(f"Every figure above is from the {label}.")
    return "\n".join(text)


def rewrite(document, section):
    text = Path(document).read_text()
    pattern = re.compile(rf"^{re.escape(BEGIN)}\n.*?^{re.escape(END)}$", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{document}: needs one '{BEGIN}' ... '{END}' section")
    Path(document).write_text(pattern.sub(lambda _: f"{BEGIN}\n\n{section}\n\n{END}", text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx315.datasheet",
                                     description="rewrite the datasheet's results from a signoff run")
    parser.add_argument("run", type=Path, help="signoff's output folder, holding rx315/ and rx_lo/")
    parser.add_argument("--label", required=True, help="the run's name, for example 'CI run of 9ef2394'")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args(argv)
    runs = [(ROOT / "signoff" / "rx315.toml", arguments.run / "rx315" / "spec", None),
            (ROOT / "signoff" / "rx_lo.toml", arguments.run / "rx_lo" / "spec", "extracted")]
    try:
        rewrite(arguments.document, results(runs, arguments.label))
    except ResultsError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
