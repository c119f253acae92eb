"""Tables of figures for the README and the datasheet, from one whole sign-off run.

python3 doc/make_tables.py ROOT

ROOT is the project tree in which `signoff run` ran on every configuration (CI's clean clone,
for example). Each configuration's spec/values.csv and report.json under ROOT/build/signoff
give the figures and their states; the limits and the rows' words come from the configurations
in this tree. The README's results table is rewritten between its two markers, and
doc/figures.rst is written whole. Both name the run: its commit and the date of its reports.
"""

import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent
CONFIGS = ("dilvox", "dilvox_core")
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by doc/make_tables.py, do not edit -->"
END = "<!-- end of results -->"

# Where each bench's figures come from. In dilvox.toml every transistor bench simulates the
# drawn core from its extraction and the other blocks from their schematics.
SOURCES = {
    "model": "model against extraction",
    "logic": "RTL and gate level",
    "flow": "routed netlist",
    "core_noise": "extraction",
}
TRANSISTORS = "extracted core"

STATES = {"pass": "met", "fail": "unmet", "pending": "open", "waived": "open"}

def rows_of(config):
    """The [[spec]] rows of a configuration with its included limits, in order."""
    text = (PROJECT / "signoff" / f"{config}.toml").read_text()
    data = tomllib.loads(text)
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += tomllib.loads((PROJECT / include).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:,.0f}"


def span(values):
    if not values:
        return ""
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def read_run(root, config):
    folder = root / "build" / "signoff" / config
    report = json.loads((folder / "report.json").read_text())
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            sampled = "sample" in where
            corner = " ".join(where[:where.index("sample")]) if sampled else where[0]
            values.setdefault(record["row"], {}).setdefault((corner, sampled), []).append(float(record["value"]))
    states = {}
    for item in report["checks"]["spec"]["items"]:
        states[item["name"]] = "pending" if item.get("pending") else item["status"]
    # stretch rows gate nothing and appear only in the run's table, by their words
    stretch = {}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[-1].endswith("(stretch)"):
            stretch[cells[0]] = cells[-1].replace(" (stretch)", "").replace(" on the schematic", "")
    date = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    return values, states, stretch, report["verdict"], date


def table(root):
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    lines, dates, verdicts = [], [], []
    for config in CONFIGS:
        values, states, stretch, verdict, date = read_run(root, config)
        dates.append(date)
        verdicts.append(f"{config}: SIGNOFF {verdict}")
        for row in rows_of(config):
            found = values.get(row["name"], {})
            bench = row["figure"].split(".")[0]
            cells = [span(found.get((corner, False), [])) for corner in CORNERS]
            samples = [f"{corner} {span(v)}" for (corner, sampled), v in sorted(found.items()) if sampled]
            about = row.get("about", row["name"])
            if row.get("stretch"):
                state = next((word for words, word in stretch.items() if words.startswith(about)), "not measured")
                state += " (stretch)"
            else:
                state = STATES.get(states.get(row["name"], ""), "not measured") if found else "not measured"
            unit = row.get("unit", "")
            lines.append([about + (f" ({unit})" if unit else ""), limit(row), *cells, "; ".join(samples),
                          SOURCES.get(bench, TRANSISTORS), state])
    run = (f"`signoff run` of every configuration on a clean clone of commit {commit}, "
           f"{max(dates):%Y-%m-%d} ({', '.join(verdicts)})")
    return lines, run


HEADINGS = ["Figure", "Limit", *CORNERS, "Mismatch samples", "Source", "State"]


def markdown(lines, run):
    out = [f"Figures from {run}. Each cell is the worst value at that corner, or the span of the "
           "values there; the rows without a value are open items of `signoff/pending`.", "",
           "| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def restructured(lines, run):
    out = [".. Generated by doc/make_tables.py from a sign-off run; do not edit.", "",
           f"Figures from {run}. Each cell is the worst value at that corner, or the span of the "
           "values there.", "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADINGS] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    lines, run = table(Path(argv[1]).resolve())
    readme = PROJECT / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit("README.md must hold the results markers once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + BEGIN + "\n" + markdown(lines, run) + "\n" + END + tail)
    (HERE / "figures.rst").write_text(restructured(lines, run))
    print(f"{len(lines)} rows from {run}")


if __name__ == "__main__":
    main(sys.argv)
