#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from a finished sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
MACRO = "niplinebuffer"
COLUMN = "column"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches that run no spice deck, and what their figures come from
COMMAND_SOURCES = {
    "sequencer": "RTL, Icarus",
    "model": "model",
    "flow": "routed netlist",
}


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    return path


# Sign-off tables

def read_table(path):
    lines = [line.strip() for line in need(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    rows = []
    for number, line in enumerate(lines, 1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if number == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}: unexpected header {cells}")
            continue
        if number == 2:
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                raise DatasheetError(f"{path}:2: no header rule")
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    with open(need(path), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: unexpected header {header}")
        values = []
        for number, cells in enumerate(reader, 2):
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(cells)} fields")
            row = dict(zip(VALUES_HEADER, cells))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{row['value']}' is not a number") from None
            if not math.isfinite(row["value"]):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            values.append(row)
    return values


def read_config(root, name):
    """Rows, benches and corners of a configuration with its includes."""
    merged = {"spec": [], "bench": [], "corner": []}
    pending = [Path(root) / "signoff" / f"{name}.toml"]
    while pending:
        path = need(pending.pop(0))
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise DatasheetError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(Path(root) / data["include"])
        for key in merged:
            merged[key].extend(data.get(key, []))
    return merged


def summarise(rows, values, spec, typical_corner):
    """Least, typical and greatest value of each row; typical is the worst at the typical corner."""
    by_about = {}
    for entry in spec:
        by_about.setdefault(entry.get("about", entry["name"]), entry)
    summary = []
    for row in rows:
        entry = by_about.get(row["Row"])
        if entry is None:
            raise DatasheetError(f"table row '{row['Row']}' is in no [[spec]] of the run's configuration")
        own = [value for value in values if value["row"] == entry["name"]]
        item = {"name": entry["name"], "about": row["Row"], "limit": row["Limit"], "unit": row["Unit"],
                "status": row["Status"], "figure": entry["figure"], "stretch": entry.get("stretch", False),
                "count": len(own), "least": None, "typical": None, "greatest": None, "netlists": set()}
        if own:
            numbers = [value["value"] for value in own]
            item["least"] = min(numbers)
            item["greatest"] = max(numbers)
            item["netlists"] = {value["netlist"] for value in own}
            at_typical = [value["value"] for value in own if value["where"].split()[0] == typical_corner]
            if at_typical:
                item["typical"] = max(at_typical) if "max" in entry else min(at_typical)
            check_against_table(row, item)
        elif row["Least"] or row["Greatest"]:
            raise DatasheetError(f"row {entry['name']}: the table has values but values.csv has none")
        summary.append(item)
    return summary


def close(printed, value):
    number = float(printed)
    return abs(number - value) <= 5e-4 * max(abs(number), abs(value)) + 1e-12


def check_against_table(row, item):
    for column, key in (("Least", "least"), ("Greatest", "greatest")):
        try:
            agrees = close(row[column], item[key])
        except ValueError:
            agrees = False
        if not agrees:
            raise DatasheetError(f"row {item['name']}: {column} '{row[column]}' in table.md, "
                                 f"{item[key]:.6g} from values.csv")


# Bench outputs

def printed_figures(path):
    figures = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_waves(path):
    """ngspice wrdata table with vector names, one time column."""
    lines = need(path).read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path}: too short for a waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise DatasheetError(f"{path}: no vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number") from None
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return columns


def run_folder(spec_dir, bench, where):
    return Path(spec_dir) / bench / re.sub(r"[ =]", "_", where)


def bench_source(spec_dir, bench, benches):
    definition = next((entry for entry in benches if entry["name"] == bench), None)
    if definition is None or "command" in definition:
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"no source known for the figures of bench {bench}")
        return COMMAND_SOURCES[bench]
    extracted = set()
    runs = 0
    for cells in sorted((Path(spec_dir) / bench).glob("*/cells.spice")):
        runs += 1
        extracted |= set(re.findall(r"^\* (\S+), extracted by", cells.read_text(), re.M))
    if not runs:
        return ""
    if extracted:
        return "extracted " + ", ".join(sorted(name.removeprefix("nlb_") for name in extracted))
    return "schematic"


def row_source(item, spec_dir, benches):
    if item["netlists"] == {"layout"}:
        return "extracted layout"
    if not item["count"]:
        return ""
    return bench_source(spec_dir, item["figure"].split(".")[0], benches)


# Project documents

def markdown_table(text, header):
    """Rows of the first Markdown table whose header starts with these cells."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.strip().startswith("|") and cells[:len(header)] == header:
            rows = []
            for body in lines[index + 2:]:
                if not body.strip().startswith("|"):
                    break
                rows.append([cell.strip() for cell in body.strip()[1:-1].split("|")])
            if not rows:
                raise DatasheetError(f"table {header} has no rows")
            return [cells] + rows
    raise DatasheetError(f"no table with the header {header}")


def duty_range(text):
    match = re.search(r"high for (\d+) ?% to (\d+) ?% of the period at (\d+) MHz", " ".join(text.split()))
    if not match:
        raise DatasheetError("the README gives no clock duty range")
    low, high, clock = (int(group) for group in match.groups())
    if not 0 < low < high < 100:
        raise DatasheetError(f"duty range {low} to {high} % makes no sense")
    return low, high, clock


def pending_rows(path):
    rows = []
    for line in need(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def check_inputs(root, report, name):
    """The run must be of this tree: every input that signoff hashed is unchanged."""
    inputs = report.get("inputs")
    if not inputs:
        raise DatasheetError(f"{name}: the report lists no inputs")
    for path, digest in inputs.items():
        file = Path(root) / path
        if not file.is_file():
            raise DatasheetError(f"{name}: input {path} is missing from {root}")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name}: input {path} changed since the run")


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if report.get("verdict") not in ("PASS", "FAIL", "OPEN", "PARTIAL"):
        raise DatasheetError(f"{path}: no verdict")
    return report


# Plots

def plot_read(waves, access_ns, corner, path, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [value * 1e9 for value in waves["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.2), dpi=80,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.plot(time, waves["v(clk)"], color="black", linewidth=0.8)
    top.set_ylabel("CLK (V)")
    for bit in range(4):
        bottom.plot(time, [value + 1.5 * bit for value in waves[f"v(q{bit})"]], linewidth=0.8,
                    label=f"Q{bit}")
    bottom.set_yticks([1.5 * bit for bit in range(4)], [f"Q{bit}" for bit in range(4)])
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Reads at {corner}, worst CLK to Q {access_ns:.3f} ns", fontsize=9)
    save(figure, path, stamp)


def plot_sleep(waves, corner, wake_ns, path, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [value * 1e9 for value in waves["time"]]
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=80)
    axis.plot(time, waves["v(clk)"], color="0.8", linewidth=0.5, label="CLK")
    axis.plot(time, waves["v(sleep)"], color="tab:blue", linewidth=1.0, label="SLEEP")
    axis.plot(time, waves["v(xdut.vddp)"], color="tab:red", linewidth=1.2, label="VDDP")
    if "v(ready)" in waves:
        axis.plot(time, [value - 0.02 for value in waves["v(ready)"]], color="tab:green", linewidth=1.0,
                  label="READY")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="center right", fontsize=7, framealpha=0.9)
    axis.set_title(f"Sleep and wake at {corner}, wake {wake_ns:.2f} ns", fontsize=9)
    save(figure, path, stamp)


def plot_access(points, limit, path, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 2.6), dpi=80)
    labels = [label for label, _ in points]
    axis.bar(range(len(points)), [value for _, value in points], color="tab:blue", width=0.5)
    for index, (_, value) in enumerate(points):
        axis.text(index, value, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    axis.axhline(limit, color="tab:red", linewidth=1.0)
    axis.text(-0.4, limit, f"limit {limit:g} ns", color="tab:red", ha="left", va="bottom", fontsize=8)
    axis.set_xticks(range(len(points)), labels, fontsize=8)
    axis.set_ylabel("CLK to Q (ns)")
    axis.set_ylim(0, limit * 1.15)
    save(figure, path, stamp)


def save(figure, path, stamp):
    figure.tight_layout()
    figure.text(0.995, 0.005, stamp, fontsize=6, color="0.5", ha="right", va="bottom")
    figure.savefig(path, metadata={"Software": "scripts/datasheet.py", "Description": stamp},
                   pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(figure)


# Datasheet

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def unmeasured_reasons(report):
    """Why a row gave no figure, from the spec items and the stretch notes of the report."""
    spec = report.get("checks", {}).get("spec")
    if not spec:
        raise DatasheetError("the report has no spec check")
    reasons = {}
    for item in spec.get("items", []):
        if item.get("status") in ("fail", "error") and "text" in item:
            reasons[item["name"]] = item["text"]
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), not measured: (.*)", note)
        if match:
            reasons[match.group(1)] = match.group(2)
    return {name: text.split("; see ")[0] for name, text in reasons.items()}


def status_of(item, pending_keys, name):
    status = re.sub(r" on the (schematic|layout)", "", item["status"])
    if f"{name}:spec:{item['name']}" in pending_keys:
        status += ", pending"
    return status


def collect(build, project):
    build = Path(build)
    run_root = build.resolve().parent
    sheet = {"project": Path(project), "build": build}
    for name in (MACRO, COLUMN):
        folder = build / "signoff" / name
        report = read_report(folder / "report.json")
        check_inputs(run_root, report, name)
        config = read_config(run_root, name)
        corners = [corner["name"] for corner in config["corner"]]
        typical = next((corner["name"] for corner in config["corner"] if corner.get("process") == "tt"), None)
        if typical is None:
            raise DatasheetError(f"{name}: no typical corner")
        rows = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        summary = summarise(rows, values, config["spec"], typical)
        for item in summary:
            item["source"] = row_source(item, folder / "spec", config["bench"])
        sheet[name] = {"report": report, "summary": summary, "values": values, "corners": corners,
                       "spec_dir": folder / "spec", "config": config}
    sheet["commit"] = git(run_root, "rev-parse", "HEAD")
    sheet["run_clean"] = git(run_root, "status", "--porcelain", "--untracked-files=no") == ""
    sheet["project_commit"] = git(project, "rev-parse", "HEAD")
    sheet["project_clean"] = git(project, "status", "--porcelain", "README.md", "signoff/pending") == ""
    return sheet


def worst_where(values, row, larger_is_worse=True):
    own = [value for value in values if value["row"] == row]
    if not own:
        raise DatasheetError(f"no value of row {row}")
    pick = max if larger_is_worse else min
    return pick(own, key=lambda value: value["value"])


def figures_of_runs(spec_dir, bench, log, figure):
    points = []
    if not (Path(spec_dir) / bench).is_dir():
        raise DatasheetError(f"no runs of bench {bench}")
    for folder in sorted((Path(spec_dir) / bench).iterdir()):
        if folder.is_dir():
            figures = printed_figures(folder / log)
            if figure not in figures:
                raise DatasheetError(f"{folder / log}: no {figure}")
            points.append((folder.name, figures[figure]))
    if not points:
        raise DatasheetError(f"no runs of bench {bench}")
    return points


def run_label(folder):
    return re.sub(r"_temp_(\d+)$", r" at \1 C", folder)


def model_sleep_currents(spec_dir):
    """Sleep current that each model run fitted with CLK running and with CLK stopped, in uA."""
    running = figures_of_runs(spec_dir, "model", "command.log", "fit_i_sleep_ua")
    stopped = dict(figures_of_runs(spec_dir, "model", "command.log", "fit_i_sleep_stopped_ua"))
    return [(run_label(folder), value, stopped[folder]) for folder, value in running]


def write(sheet, out, plots=True):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    project = sheet["project"]
    readme = need(project / "README.md").read_text()
    macro = sheet[MACRO]
    spec_dir = macro["spec_dir"]
    values = macro["values"]
    commit = sheet["commit"][:7]

    pins = markdown_table(readme, ["Port", "Direction", "Function"])
    steps = markdown_table(readme, ["Step", "Edge (SLEEP launched after E0)", "Action"])
    layout = markdown_table(readme, ["Item", "Value"])
    low, high, clock = duty_range(readme)
    pending = pending_rows(project / "signoff" / "pending")
    pending_keys = {key for key, _ in pending}

    access = worst_where(values, "read_access")
    wake = worst_where(values, "wake_time")
    hold = worst_where(values, "input_hold")
    setups = figures_of_runs(spec_dir, "register", "run.log", "input_setup_ps")
    access_runs = figures_of_runs(spec_dir, "access", "post.log", "t_clk_q_ns")
    access_limit = next(entry["max"] for entry in macro["config"]["spec"] if entry["name"] == "read_access")
    model_sleep = model_sleep_currents(spec_dir)

    stamp = f"generated by scripts/datasheet.py from the sign-off run of commit {commit}"
    pictures = []
    if plots:
        read_folder = run_folder(spec_dir, "access", access["where"])
        plot_read(read_waves(read_folder / "access.txt"), access["value"], access["where"],
                  out / "datasheet_read.png", stamp)
        sleep_folder = run_folder(spec_dir, "sleep", wake["where"])
        sleep_waves = read_waves(sleep_folder / "sleep.txt")
        plot_sleep(sleep_waves, wake["where"], wake["value"], out / "datasheet_sleep.png", stamp)
        plot_access([(run_label(label), value) for label, value in access_runs],
                    access_limit,
                    out / "datasheet_access.png", stamp)
        pictures = [("datasheet_read.png", "Read at the slow corner"),
                    ("datasheet_sleep.png", "Sleep and wake"),
                    ("datasheet_access.png", "Access time over the corners"),
                    ("nlb_column.png", "Drawn read column")]
        ready_note = ("" if "v(ready)" in sleep_waves else
                      " The sleep table of this run holds no READY, so the plot shows SLEEP, CLK and VDDP only.")

    clean = "" if sheet["run_clean"] else " (with uncommitted changes)"
    text = [
        f"<!-- Generated by scripts/datasheet.py from the sign-off run of commit {sheet['commit']}; "
        "do not edit by hand. -->",
        "",
        "# niplinebuffer datasheet",
        "",
        f"This file and its plots (`doc/datasheet_*.png`) are generated by `scripts/datasheet.py` "
        f"(`make datasheet`) from the sign-off run of commit {commit}{clean}. "
        f"In that run the macro configuration ended SIGNOFF {macro['report']['verdict']} and the "
        f"column configuration SIGNOFF {sheet[COLUMN]['report']['verdict']}. "
        f"Pins, timing rules, area and open items are taken from the README and `signoff/pending` "
        f"of commit {sheet['project_commit'][:7]}"
        f"{'' if sheet['project_clean'] else ' (with uncommitted changes)'}.",
        "",
        "niplinebuffer is a 256-bit SRAM hard macro for IHP SG13G2, organised as 64 words of 4 bits with "
        "one read port and one write port, so a read and a write can be served in every cycle. "
        "The bit cell is an 8T cell with a separate read stack, and the read port uses selective "
        "sourceline drive. A SLEEP pin turns the periphery off through a thick-gate header while the "
        "array keeps its supply, and clamps hold every wordline low while the header is off. "
        "It is specified for 100 MHz from 1.08 to 1.32 V and 0 to 85 C.",
        "",
        "## Pins",
        "",
        table(pins[0], pins[1:]),
        "",
        "## Timing",
        "",
        "Every input is taken at the rising edge of CLK. A read uses the high phase and the write the "
        "low phase of the same cycle, so a read and a write of one word in one cycle return the old "
        "data, and the new data reads back from the next cycle on. "
        f"The clock must be high for {low} % to {high} % of the period at {clock} MHz.",
        "",
        "| Pin timing, from the CLK edge at the pins | Value | Where |",
        "|---|---|---|",
        f"| Setup of an address pin and WE, largest | {number(max(v for _, v in setups))} ps | "
        f"{max(setups, key=lambda point: point[1])[0]} |",
        f"| Hold of an address pin and WE, largest | {number(hold['value'])} ps | {hold['where']} |",
        f"| CLK to Q of a read, largest | {number(access['value'])} ns | {access['where']} |",
        "",
        "A read is launched by the rising edge. Q changes once per read, after the sense enable has "
        "clocked the output register, and then holds until the next read. A cycle with RE low leaves "
        "Q as it was. A write drives the bitlines of the addressed word from the rising edge and "
        "writes the cell with a pulse that starts at the falling edge and ends before the next "
        "rising edge.",
        "",
        "Sleep is entered by raising SLEEP just after a rising edge (E0) and left by lowering it. "
        "The access taken at E1 still completes, and READY is low while no access is served:",
        "",
        table(steps[0], steps[1:]),
        "",
        f"The first correct read after SLEEP falls comes {number(wake['value'])} ns later at "
        f"{wake['where']}.",
        "",
        "## Results",
        "",
        "Each row is one row of the sign-off, with its least, typical and largest value over the corners, "
        "samples and settings that it runs at. Typical is the worst value at the typical corner, for "
        "rows that run there. The source names the netlist behind the figure. Every block but the "
        "drawn column is simulated from its schematic with estimated wire loads, so an "
        "\"extracted column\" figure comes from the macro with every column replaced by the extraction "
        "of the drawn one. The sign-off marks every macro row \"on the schematic\", because the macro "
        "configuration itself is not a layout.",
        "",
    ]
    rows = []
    for name in (MACRO, COLUMN):
        for item in sheet[name]["summary"]:
            label = f"`{item['name']}`" + (" (stretch)" if item["stretch"] else "")
            rows.append([label, item["about"], item["limit"], number(item["least"]), number(item["typical"]),
                         number(item["greatest"]), item["unit"], item["source"],
                         status_of(item, pending_keys, name)])
    text += [table(["Row", "What", "Limit", "Min", "Typical", "Max", "Unit", "Source", "Status"], rows), ""]

    missing = []
    for name in (MACRO, COLUMN):
        reasons = unmeasured_reasons(sheet[name]["report"])
        for item in sheet[name]["summary"]:
            if not item["count"]:
                if item["name"] not in reasons:
                    raise DatasheetError(f"row {item['name']} has no figure and the report gives no reason")
                missing.append(f"- `{item['name']}`: {reasons[item['name']]}")
    if missing:
        text += ["The rows without a figure gave none for these reasons, as the sign-off reports them:", ""]
        text += missing + [""]

    text += [
        "The model (`model/niplinebuffer.sv`) prices every cycle with the header off at the sleep current "
        "of one column group with its periphery, taken over 100 ns with CLK running at 100 MHz, as in the "
        "sleep bench. The same run then stops CLK and takes the current over the next 100 ns. The current "
        "is still falling after the header turned off, so the later window reads lower, and most of the "
        "difference between the two columns is this settling rather than the clock.",
        "",
        table(["Model run", "Sleep current, CLK running (uA)", "Sleep current, CLK stopped (uA)"],
              [[where, number(running), number(stopped)] for where, running, stopped in model_sleep]),
        "",
    ]

    if pictures:
        read_source = next(item["source"] for item in macro["summary"] if item["name"] == "read_access")
        text += ["## Plots", ""]
        text += [
            f"The read plot is the access run at {access['where']} ({read_source}), with the four Q bits "
            "offset. The sleep plot is the sleep run at "
            f"{wake['where']}: VDDP collapses after entry and charges again as soon as SLEEP falls."
            f"{ready_note} The bar chart gives CLK to Q of every access run.",
            "",
        ]
        text += [f"![{caption}]({file})" for file, caption in pictures]
        text += [""]

    text += [
        "## Area",
        "",
        "Only the read column is drawn, so the macro has no area yet. The drawn parts measure:",
        "",
        table(layout[0], [row for row in layout[1:] if re.search(r"\bum2?\b", row[1])]),
        "",
        "## Open items",
        "",
        table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending]),
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from a sign-off run")
    parser.add_argument("build", nargs="?", default="build", help="build folder of the run (holds signoff/)")
    parser.add_argument("--out", default=str(PROJECT / "doc"), help="folder for datasheet.md and the plots")
    parser.add_argument("--project", default=str(PROJECT), help="tree whose README and pending list are used")
    parser.add_argument("--no-plots", action="store_true", help="write the text only")
    arguments = parser.parse_args(argv)
    try:
        sheet = collect(arguments.build, Path(arguments.project))
        write(sheet, arguments.out, plots=not arguments.no_plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"datasheet: {error}; the plots need matplotlib (pip install matplotlib)", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(arguments.out) / 'datasheet.md'} from commit {sheet['commit'][:7]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
