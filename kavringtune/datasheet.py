# ============================================================================
# datasheet.py  datasheet tables from a sign-off run
# ============================================================================

import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/kavringtune.toml", "signoff/array.toml")
COMMAND = "make datasheet"
RST_OUTPUT = "doc/datasheet_tables.rst"
README = "README.md"
README_BEGIN = "<!-- datasheet tables begin -->"
README_END = "<!-- datasheet tables end -->"
SECTION = 4

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TYPICAL_CORNER = "tt"

# table.md prints five significant digits
TABLE_DIGITS = 5

NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": None}

# Benches whose figures are not a plain transistor netlist's
BENCH_SOURCES = {
    "model": "model, weights from the {netlist}",
    "agree": "model against the {netlist}",
    "seq":   "model and RTL in Icarus",
    "flow":  "routed sequencer, OpenROAD",
}

MODE_NAMES = {"0": "acquisition", "1": "tracking"}

STRETCH_NOTE = re.compile(r"^stretch row (\w+), [^:]*: (.*)$")
OUTSIDE = re.compile(r"; (\d+) values from \S+ to \S+, (\d+) outside$")

LOG_NAMES = ("command.log", "run.log", "post.log")
LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclasses.dataclass(frozen=True)
class BenchFigure:
    bench: str
    figure: str
    unit: str
    about: str


# Figures that the benches print beside the judged ones
BENCH_FIGURES = (
    BenchFigure("top",   "lsb_mv",           "mV",  "LSB of the run codes' endpoint line (ideal 1.172 mV)"),
    BenchFigure("loop",  "dm_ugf_mhz",       "MHz", "Crossover of the charge-transfer loop gain"),
    BenchFigure("loop",  "dm_dc_gain_db",    "dB",  "Charge-transfer loop gain at 1 kHz"),
    BenchFigure("loop",  "cm_ugf_mhz",       "MHz", "Crossover of the common-mode loop gain"),
    BenchFigure("noise", "vn_loop_uvrms",    "uV",  "Output noise of the loop from .noise, 1 Hz to 1 MHz, 85 C"),
    BenchFigure("noise", "vn_ktc_uvrms",     "uV",  "Sampled kT/C of the array, taken as 2kT/C, 85 C"),
    BenchFigure("power", "vdd_uw",           "uW",  "Power from VDD"),
    BenchFigure("power", "vref_uw",          "uW",  "Power from the VREF source"),
    BenchFigure("power", "vcm_uw",           "uW",  "Power from the VCM source"),
    BenchFigure("power", "ibias_uw",         "uW",  "Power into the IBIAS pin"),
    BenchFigure("power", "sequencer_uw",     "uW",  "Sequencer, OpenSTA estimate"),
    BenchFigure("flow",  "out_delay_min_ns", "ns",  "Sequencer clock to output, fastest (fast Liberty)"),
    BenchFigure("flow",  "out_delay_max_ns", "ns",  "Sequencer clock to output, slowest (slow Liberty)"),
)


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    config: str
    kind: str
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int | None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclasses.dataclass(frozen=True)
class Entry:
    row: str
    where: str
    corner: str
    conditions: tuple
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass(frozen=True)
class Line:
    row: Row
    conditions: tuple
    entries: tuple
    minimum: float
    typical: float
    maximum: float
    worst: Entry
    status: str


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def config_name(path, config):
    return config.get("name", Path(path).stem)


def configs(path, root):
    """A configuration and the files it includes, the included first."""
    config = load_toml(root / path)
    names = config.get("include", [])
    found = []
    for name in [names] if isinstance(names, str) else names:
        found += configs(name, root)
    return found + [config]


def tables(path, root, key):
    return [table for config in configs(path, root) for table in config.get(key, [])]


def config_rows(path, root=ROOT):
    """Name of a configuration and its rows."""
    name = config_name(path, load_toml(root / path))
    kinds = [config["kind"] for config in configs(path, root) if "kind" in config]
    if len(set(kinds)) != 1:
        raise DatasheetError(f"{path} must give one kind, not {kinds}")
    rows = []
    for table in tables(path, root, "spec"):
        try:
            row = Row(config=name, kind=kinds[0], name=table["name"], figure=table["figure"],
                      unit=table.get("unit", ""), about=table.get("about", table["name"]),
                      minimum=table.get("min"), maximum=table.get("max"),
                      stretch=bool(table.get("stretch", False)), samples=table.get("samples"))
        except KeyError as error:
            raise DatasheetError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
        if "." not in row.figure:
            raise DatasheetError(f"{path}: row {row.name} names no bench in {row.figure!r}")
        if row.minimum is None and row.maximum is None:
            raise DatasheetError(f"{path}: row {row.name} has neither min nor max")
        rows.append(row)
    names = [row.name for row in rows]
    doubled = sorted({row for row in names if names.count(row) > 1})
    if doubled:
        raise DatasheetError(f"{path}: rows defined twice: {', '.join(doubled)}")
    return name, rows


def config_corners(path, root=ROOT):
    corners = [corner["name"] for corner in tables(path, root, "corner")]
    if not corners:
        raise DatasheetError(f"{path} defines no corner")
    return corners


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def parse_where(where, line_number, path):
    """Corner, conditions and seed of a values.csv 'where' field."""
    words = where.split()
    if not words:
        raise DatasheetError(f"{path} line {line_number}: empty where")
    corner, rest = words[0], words[1:]
    if rest and rest[0] == "sample":
        if len(rest) != 2 or not rest[1].isdigit():
            raise DatasheetError(f"{path} line {line_number}: unreadable sample in {where!r}")
        return corner, (), int(rest[1])
    conditions = []
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or "=" in value:
            raise DatasheetError(f"{path} line {line_number}: unreadable condition {word!r}")
        conditions.append((key, value))
    return corner, tuple(conditions), None


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    lines = text.splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")

    entries = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_HEADER) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path} line {number}: garbled line {','.join(fields)!r}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: value {value!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: unknown netlist {netlist!r}")
        corner, conditions, sample = parse_where(where, number, path)
        entries.append(Entry(row, where, corner, conditions, sample, number_value, unit, netlist))
    if not entries:
        raise DatasheetError(f"{path} holds no figure")
    return entries


def read_table(path):
    """Rows of table.md by their 'about' text."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            return None
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line must be the header {' | '.join(TABLE_HEADER)}")
    if not re.fullmatch(r"\|(---\|)+", lines[1]):
        raise DatasheetError(f"{path}: the second line must be the header's rule")

    rows = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        row = cells(line)
        if row is None or len(row) != len(TABLE_HEADER) or not all(row):
            raise DatasheetError(f"{path} line {number}: garbled table line {line!r}")
        about, limit, worst, unit, where, least, greatest, status = row
        try:
            numbers = {"worst": float(worst), "least": float(least), "greatest": float(greatest)}
        except ValueError:
            raise DatasheetError(f"{path} line {number}: a figure is not a number in {line!r}") from None
        if about in rows:
            raise DatasheetError(f"{path} line {number}: row {about!r} appears twice")
        rows[about] = dict(limit=limit, unit=unit, where=where, status=status, **numbers)
    return rows


def read_report(path):
    """Verdict, signoff's version and the text of every row's item."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item["text"] for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (KeyError, TypeError):
        raise DatasheetError(f"{path} holds no spec items") from None

    # stretch rows gate nothing, so signoff gives them as notes
    for note in notes:
        match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if match:
            items[match[1]] = match[2]
    return report["verdict"], str(report.get("version", "")), items


def outside_count(text):
    """Values outside the limit and values in all, as signoff counts them, or None."""
    match = OUTSIDE.search(text)
    return (int(match[2]), int(match[1])) if match else None


def log_figures(folder):
    """Every 'name = number' line of one run folder's logs."""
    folder = Path(folder)
    logs = [folder / name for name in LOG_NAMES if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds none of {', '.join(LOG_NAMES)}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LOG_FIGURE.match(line)
            if not match:
                continue
            name, value = match[1], float(match[2])
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{log}: {name} printed as {figures[name]} and {value}")
            figures[name] = value
    return figures


def run_folders(spec_dir, bench, corners):
    """Run folders of one bench with the corner and conditions of each."""
    bench_dir = Path(spec_dir) / bench
    if not bench_dir.is_dir():
        raise DatasheetError(f"no runs of bench {bench} in {spec_dir}")
    found = []
    for folder in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        corner = next((corner for corner in sorted(corners, key=len, reverse=True)
                       if folder.name == corner or folder.name.startswith(corner + "_")), None)
        if corner is None:
            raise DatasheetError(f"{folder} names no corner of {', '.join(corners)}")
        words = folder.name[len(corner):].strip("_").split("_") if folder.name != corner else []
        if len(words) % 2:
            raise DatasheetError(f"{folder}: unreadable run name")
        found.append((corner, tuple(zip(words[0::2], words[1::2])), folder))
    if not found:
        raise DatasheetError(f"no runs of bench {bench} in {spec_dir}")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_entry(entries, minimum=None, maximum=None):
    """The entry that comes closest to, or goes furthest past, its limit."""
    if not entries:
        raise DatasheetError("no entry to pick a worst from")
    if maximum is not None and minimum is None:
        return max(entries, key=lambda entry: entry.value)
    if minimum is not None and maximum is None:
        return min(entries, key=lambda entry: entry.value)
    if minimum is None:
        raise DatasheetError("a worst needs a min or a max")
    return max(entries, key=lambda entry: max(entry.value - maximum, minimum - entry.value))


def typical_value(row, entries):
    """The tt entry, or for mismatch seeds, which all run at tt, their median."""
    at_typical = [entry for entry in entries if entry.corner == TYPICAL_CORNER]
    if not at_typical:
        raise DatasheetError(f"row {row.name} has no {TYPICAL_CORNER} entry for its typical value")
    if any(entry.sample is not None for entry in at_typical):
        return statistics.median(entry.value for entry in at_typical)
    if len(at_typical) != 1:
        raise DatasheetError(f"row {row.name} has {len(at_typical)} {TYPICAL_CORNER} entries "
                             f"under the same conditions")
    return at_typical[0].value


def close(a, b, digits=TABLE_DIGITS):
    return math.isclose(a, b, rel_tol=10.0 ** (1 - digits), abs_tol=10.0 ** -digits)


def row_lines(row, entries, table, items):
    """One line per condition set of a row, checked against table.md."""
    if not entries:
        raise DatasheetError(f"row {row.name} of {row.config} is missing from values.csv")
    if row.about not in table:
        raise DatasheetError(f"row {row.name} of {row.config} is missing from table.md")
    if row.name not in items:
        raise DatasheetError(f"row {row.name} of {row.config} is missing from report.json")
    judged = table[row.about]
    status = judged["status"]
    outside = outside_count(items[row.name])
    if outside:
        status += f", {outside[0]} of {outside[1]} outside"
    for entry in entries:
        if row.unit and entry.unit != row.unit:
            raise DatasheetError(f"row {row.name}: values.csv gives {entry.unit!r}, "
                                 f"the configuration {row.unit!r}")

    values = [entry.value for entry in entries]
    worst = worst_entry(entries, row.minimum, row.maximum)
    if not (close(min(values), judged["least"]) and close(max(values), judged["greatest"])
            and close(worst.value, judged["worst"])):
        raise DatasheetError(f"row {row.name}: table.md and values.csv disagree "
                             f"({judged['least']} to {judged['greatest']} against "
                             f"{min(values)} to {max(values)})")

    groups = {}
    for entry in entries:
        groups.setdefault(entry.conditions, []).append(entry)
    lines = []
    for conditions, group in groups.items():
        group_values = [entry.value for entry in group]
        lines.append(Line(row=row, conditions=conditions, entries=tuple(group),
                          minimum=min(group_values), typical=typical_value(row, group),
                          maximum=max(group_values),
                          worst=worst_entry(group, row.minimum, row.maximum),
                          status=status))
    return lines


def config_lines(rows, entries, table, items):
    """Lines of every row, refusing figures that no row defines."""
    names = {row.name for row in rows}
    strays = sorted({entry.row for entry in entries} - names)
    if strays:
        raise DatasheetError(f"values.csv holds rows that the configuration does not: {', '.join(strays)}")
    lines = []
    for row in rows:
        lines += row_lines(row, [entry for entry in entries if entry.row == row.name], table, items)
    return lines


def source(row, netlists):
    words = []
    for netlist in netlists:
        name = NETLISTS[netlist]
        if row.bench in BENCH_SOURCES:
            words.append(BENCH_SOURCES[row.bench].format(netlist=name))
        elif name is None:
            raise DatasheetError(f"row {row.name}: no source is known for bench {row.bench} "
                                 f"on {netlist} netlists")
        else:
            words.append(name)
    return ", ".join(dict.fromkeys(words))


def condition_text(conditions):
    words = []
    for key, value in conditions:
        if key == "mode" and value in MODE_NAMES:
            words.append(f"mode {value} ({MODE_NAMES[value]})")
        elif key == "temp":
            words.append(f"{value} C")
        else:
            words.append(f"{key} {value}")
    return ", ".join(words)


def coverage_text(line, corners):
    samples = [entry.sample for entry in line.entries if entry.sample is not None]
    if samples:
        seed_corners = sorted({entry.corner for entry in line.entries})
        return f"{len(samples)} seeds at {', '.join(seed_corners)}"
    seen = [corner for corner in corners if any(entry.corner == corner for entry in line.entries)]
    return ", ".join(seen)


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {number(row.maximum)}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.stretch else text


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


# ----------------------------------------------------------------------------
# Run identity
# ----------------------------------------------------------------------------

def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {root} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def named_commit(commit, root=ROOT):
    """The full hash of a commit that the project's checkout knows."""
    if not re.fullmatch(r"[0-9a-fA-F]{7,40}", commit):
        raise DatasheetError(f"{commit!r} is not a commit hash")
    try:
        return git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    except DatasheetError:
        raise DatasheetError(f"commit {commit} is not known to {root}") from None


def clone_commit(run_dir, finished):
    """HEAD of the clean clone whose build/signoff folder holds the run."""
    run_dir = Path(run_dir).resolve()
    if run_dir.name != "signoff" or run_dir.parent.name != "build":
        raise DatasheetError(f"{run_dir} is not a clone's build/signoff folder, so give --commit")
    clone = run_dir.parent.parent
    try:
        top = Path(git(clone, "rev-parse", "--show-toplevel")).resolve()
    except DatasheetError:
        raise DatasheetError(f"{clone} is not a git checkout, so give --commit") from None
    if top != clone:
        raise DatasheetError(f"{run_dir} does not lie in its checkout's build folder, so give --commit")
    if git(clone, "status", "--porcelain"):
        raise DatasheetError(f"{clone} has changes that are not committed, so give --commit")
    commit = git(clone, "rev-parse", "HEAD")
    committed = datetime.datetime.fromtimestamp(int(git(clone, "log", "-1", "--format=%ct")),
                                                datetime.timezone.utc)
    if committed > finished:
        raise DatasheetError(f"HEAD of {clone} is newer than the run, so give --commit")
    return commit


@dataclasses.dataclass
class Run:
    name: str
    verdict: str
    version: str
    finished: datetime.datetime
    lines: list


def read_run(run_dir, config, root=ROOT):
    name, rows = config_rows(config, root)
    spec_dir = Path(run_dir) / name / "spec"
    values = spec_dir / "values.csv"
    entries = read_values(values)
    table = read_table(spec_dir / "table.md")
    verdict, version, items = read_report(Path(run_dir) / name / "report.json")
    finished = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    return Run(name=name, verdict=verdict, version=version, finished=finished,
               lines=config_lines(rows, entries, table, items))


def bench_lines(run_dir, config, root=ROOT, figures=None):
    """Lines of the bench figures that are printed beside the rows."""
    name, _ = config_rows(config, root)
    spec_dir = Path(run_dir) / name / "spec"
    corners = config_corners(config, root)
    lines = []
    for figure in BENCH_FIGURES if figures is None else figures:
        groups = {}
        for corner, conditions, folder in run_folders(spec_dir, figure.bench, corners):
            printed = log_figures(folder)
            if figure.figure not in printed:
                raise DatasheetError(f"{folder} printed no {figure.figure}")
            groups.setdefault(conditions, {})[corner] = printed[figure.figure]
        for conditions, by_corner in groups.items():
            if TYPICAL_CORNER not in by_corner:
                raise DatasheetError(f"bench {figure.bench} has no {TYPICAL_CORNER} run "
                                     f"under {condition_text(conditions) or 'its conditions'}")
            values = list(by_corner.values())
            lines.append(dict(figure=figure, conditions=conditions,
                              coverage=", ".join(corner for corner in corners if corner in by_corner),
                              minimum=min(values), typical=by_corner[TYPICAL_CORNER],
                              maximum=max(values)))
    return lines


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def group_of(line):
    if line.row.kind == "analog":
        return "drawn"
    if line.row.samples:
        return "seeds"
    if all(entry.netlist == "configured" for entry in line.entries):
        return "logic"
    return "corners"


GROUPS = (
    ("corners", "Whole circuit and blocks at the corners",
     "The rows below run at every corner that the row names, in both modes where it has them."),
    ("seeds", "Mismatch rows",
     "The rows below run fixed mismatch seeds at tt. The model rows take each seed's bit "
     "weights from the array simulated on that seed."),
    ("logic", "Sequencer",
     "The sequencer's rows run once, in Icarus around the model and in the OpenROAD flow at its "
     "own slow and fast Liberty corners."),
    ("drawn", "Drawn array",
     "The drawn array's own configuration judges the extracted array with its switches on the "
     "nominal seed at every corner."),
)


def ordered_lines(runs):
    lines = [line for run in runs for line in run.lines]
    return [line for key, _, _ in GROUPS for line in lines if group_of(line) == key]


def identity_sentences(commit, runs):
    parts = [f"{run.name} (verdict {run.verdict}, values written {run.finished:%Y-%m-%d %H:%M} UTC)"
             for run in runs]
    versions = sorted({run.version for run in runs if run.version})
    tool = f" with signoff {', '.join(versions)}" if versions else ""
    return (f"The figures come from one sign-off run of commit {commit[:7]} ({commit}){tool}: "
            f"{' and '.join(parts)}.")


TYPICAL_SENTENCE = ("Min and Max are taken over every corner and seed of a line. Typ is its tt "
                    "entry, or for rows over mismatch seeds, which all run at tt, the median of "
                    "the seeds. Status is signoff's verdict on the whole row, with its count of "
                    "values outside the limit.")

POWER_SENTENCE = ("The power rows come from the array's schematic, which carries none of the "
                  "drawn array's wiring. With the drawn array the switch drivers draw more, and "
                  "the 20 uW tracking stretch is missed.")


def power_sentences(runs):
    """The power caveat, when the run's power rows simulated the array's schematic."""
    netlists = {entry.netlist for run in runs for line in run.lines
                if line.row.figure.startswith("power.") for entry in line.entries}
    return " " + POWER_SENTENCE if netlists == {"schematic"} else ""


RST_WIDTHS = "14 24 16 11 8 8 8 6 14 14 15"
RST_HEADER = ("Row", "Parameter", "Conditions", "Limit", "Min", "Typ", "Max", "Unit",
              "Source", "Netlist", "Status")


def rst_list_table(header, widths, rows, indent="   "):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            text = str(cell).replace("\n", " ") or "\\ "
            out.append(f"{indent}{'* -' if index == 0 else '  -'} {text}")
    return out


def line_cells(line, corners):
    conditions = condition_text(line.conditions)
    coverage = coverage_text(line, corners)
    netlists = list(dict.fromkeys(entry.netlist for entry in line.entries))
    return [line.row.name, f"{conditions} at {coverage}" if conditions else coverage,
            limit_text(line.row), number(line.minimum), number(line.typical),
            number(line.maximum), line.row.unit, source(line.row, netlists),
            ", ".join(netlists), line.status]


def rst_title(text):
    return [text, "-" * len(text), ""]


def rst_text(commit, runs, corners, extra):
    out = [f".. Generated by {COMMAND} (python3 -m kavringtune.datasheet) from a sign-off run.",
           ".. Do not edit by hand.", ""]
    out += [identity_sentences(commit, runs) + " " + TYPICAL_SENTENCE + power_sentences(runs)
            + " The Netlist column "
            "is the one that signoff writes beside each figure (configured is a command bench's "
            "own netlist).", ""]

    number_in_section = 1
    for key, heading, sentence in GROUPS:
        chosen = [line for line in ordered_lines(runs) if group_of(line) == key]
        if not chosen:
            continue
        number_in_section += 1
        out += rst_title(f"{SECTION}.{number_in_section} {heading}")
        out += [sentence, ""]
        rows = []
        for line in chosen:
            cells = line_cells(line, corners)
            rows.append([f"``{cells[0]}``", line.row.about, *cells[1:]])
        out += rst_list_table(RST_HEADER, RST_WIDTHS, rows) + [""]

    number_in_section += 1
    out += rst_title(f"{SECTION}.{number_in_section} Bench figures beside the rows")
    out += ["The figures below are printed by the same runs but judged by no row. The noise "
            "row is the root sum of squares of the two noise parts.", ""]
    rows = []
    for item in extra:
        figure = item["figure"]
        conditions = condition_text(item["conditions"])
        coverage = f"{conditions} at {item['coverage']}" if conditions else item["coverage"]
        rows.append([f"``{figure.bench}.{figure.figure}``", figure.about, coverage,
                     number(item["minimum"]), number(item["typical"]), number(item["maximum"]),
                     figure.unit])
    out += rst_list_table(("Figure", "Parameter", "Conditions", "Min", "Typ", "Max", "Unit"),
                          "18 34 20 8 8 8 6", rows)
    return "\n".join(out) + "\n"


def markdown_text(commit, runs, corners):
    out = [f"<!-- Generated by {COMMAND} (python3 -m kavringtune.datasheet). Do not edit by hand. -->",
           "",
           identity_sentences(commit, runs) + " " + TYPICAL_SENTENCE + power_sentences(runs),
           "",
           "| Row | Figure | Conditions | Limit | Min | Typ | Max | Unit | Source | Status |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for line in ordered_lines(runs):
        cells = line_cells(line, corners)
        out.append("| " + " | ".join([cells[0], f"`{line.row.figure}`", *cells[1:8], cells[9]]) + " |")
    return "\n".join(out) + "\n"


def replace_block(text, block):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"the README must hold {README_BEGIN} and {README_END} once each")
    if text.index(README_END) < text.index(README_BEGIN):
        raise DatasheetError(f"{README_END} comes before {README_BEGIN}")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{block}{README_END}{tail}"


def write(path, text):
    path = Path(path)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("run", help="a clone's build/signoff folder")
    parser.add_argument("--commit", help="commit of the run (default: HEAD of the clean clone that holds it)")
    parser.add_argument("--config", action="append", help="configuration (default: both of signoff/)")
    parser.add_argument("--root", default=str(ROOT), help="project root that the configurations name")
    parser.add_argument("--rst", default=RST_OUTPUT, help="rst file of the tables")
    parser.add_argument("--readme", default=README, help="README whose results table is rewritten")
    return parser.parse_args(argv)


def generate(run_dir, configs, root, commit, rst_path, readme_path, figures=None):
    """Both outputs, written only once every input has been read."""
    runs = [read_run(run_dir, config, root) for config in configs]
    corners = list(dict.fromkeys(corner for config in configs for corner in config_corners(config, root)))
    extra = bench_lines(run_dir, configs[0], root, figures)
    if commit:
        commit = named_commit(commit)
    else:
        commit = clone_commit(run_dir, min(run.finished for run in runs))
    readme_path = Path(readme_path)
    try:
        readme = readme_path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {readme_path}: {error}") from error
    readme = replace_block(readme, markdown_text(commit, runs, corners))
    write(rst_path, rst_text(commit, runs, corners, extra))
    write(readme_path, readme)
    return commit, sum(len(run.lines) for run in runs)


def main(argv=None):
    options = arguments(argv)
    try:
        commit, count = generate(options.run, options.config or list(CONFIGS), Path(options.root).resolve(),
                                 options.commit, options.rst, options.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {count} lines of commit {commit[:7]} into {options.rst} and {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
