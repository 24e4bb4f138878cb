# ============================================================================
# test_datasheet.py  datasheet tables from a sign-off run
# ============================================================================

import shutil
import subprocess

import pytest
from conftest import load_bench

from kavringtune import datasheet
from kavringtune.datasheet import DatasheetError, Entry

CONFIG = "signoff/demo.toml"
FIGURES = (datasheet.BenchFigure("loop", "ugf_mhz", "MHz", "Unity-gain frequency"),)
plot = load_bench("plot_datasheet")

README = f"# Demo\n\nBefore.\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\nAfter.\n"


@pytest.fixture
def case(cases, tmp_path):
    """A copy of the demo configuration and run that a test may spoil."""
    root = tmp_path / "case"
    shutil.copytree(cases / "datasheet", root)
    return root


def run_lines(root):
    return datasheet.read_run(root / "run", CONFIG, root).lines


def line_of(lines, name, conditions=()):
    found = [line for line in lines if line.row.name == name and line.conditions == conditions]
    assert len(found) == 1
    return found[0]


def entry(value, corner="tt"):
    return Entry("row", corner, corner, (), None, value, "LSB", "schematic")


def head_commit():
    return subprocess.run(["git", "-C", str(datasheet.ROOT), "rev-parse", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_corner_line_takes_min_max_and_the_tt_entry(case):
    lines = run_lines(case)
    offset = line_of(lines, "offset", (("mode", "0"),))
    assert offset.minimum == pytest.approx(-0.31, abs=1e-12)
    assert offset.typical == pytest.approx(0.52, abs=1e-12)
    assert offset.maximum == pytest.approx(2.15, abs=1e-12)
    assert offset.worst.where == "ff_hot mode=0"
    tracking = line_of(lines, "offset", (("mode", "1"),))
    assert (tracking.minimum, tracking.typical, tracking.maximum) == (0.38, 0.4, 0.45)
    assert offset.status == "missed on the schematic, 1 of 6 outside"


def test_min_limited_row_and_seed_median(case):
    lines = run_lines(case)
    margin = line_of(lines, "margin")
    assert (margin.minimum, margin.typical, margin.maximum) == (67.2, 78.0, 81.3)
    assert margin.worst.corner == "ss_cold"
    carry = line_of(lines, "carry")
    assert (carry.minimum, carry.typical, carry.maximum) == (0.47, 0.95, 4.62)
    assert carry.worst.sample == 2


def test_every_row_of_the_configuration_and_its_include(case):
    names = [line.row.name for line in run_lines(case)]
    assert names == ["offset", "offset", "margin", "carry", "slack"]


def test_sources_follow_the_bench_and_netlist(case):
    lines = run_lines(case)
    slack = line_of(lines, "slack")
    assert datasheet.source(slack.row, ["configured"]) == "routed sequencer, OpenROAD"
    margin = line_of(lines, "margin")
    assert datasheet.source(margin.row, ["layout"]) == "extracted layout"
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.source(margin.row, ["configured"])


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_pick_in_both_orders(values):
    entries = [entry(value) for value in values]
    assert datasheet.worst_entry(entries, maximum=1.5).value == 2.0
    assert datasheet.worst_entry(entries, minimum=1.5).value == 1.0


@pytest.mark.parametrize("values", [(0.5, 3.0), (3.0, 0.5)])
def test_worst_pick_between_two_bounds(values):
    entries = [entry(value) for value in values]
    assert datasheet.worst_entry(entries, minimum=1.0, maximum=2.0).value == 3.0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_row_fails(case):
    values = case / "run/demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("margin,")))
    with pytest.raises(DatasheetError, match="margin .* missing from values.csv"):
        run_lines(case)


@pytest.mark.parametrize("line", [
    "margin,tt,abc,deg,schematic",
    "margin,tt,nan,deg,schematic",
    "margin,tt,78.0,deg",
    "margin,tt,,deg,schematic",
    "margin,tt mode0,78.0,deg,schematic",
    "margin,tt sample x,78.0,deg,schematic",
    "margin,tt,78.0,deg,drawn",
])
def test_garbled_values_line_fails(case, line):
    values = case / "run/demo/spec/values.csv"
    values.write_text(values.read_text().replace("margin,tt,78.0,deg,schematic", line))
    with pytest.raises(DatasheetError):
        run_lines(case)


def test_values_header_and_unit_are_checked(case):
    values = case / "run/demo/spec/values.csv"
    text = values.read_text()
    values.write_text(text.replace("row,where,value,unit,netlist", "row,where,value"))
    with pytest.raises(DatasheetError, match="first line"):
        run_lines(case)
    values.write_text(text.replace("margin,tt,78.0,deg", "margin,tt,78.0,rad"))
    with pytest.raises(DatasheetError, match="'rad'"):
        run_lines(case)


def test_row_that_no_configuration_defines_fails(case):
    values = case / "run/demo/spec/values.csv"
    values.write_text(values.read_text() + "gain,tt,3.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="gain"):
        run_lines(case)


def test_table_that_disagrees_with_the_values_fails(case):
    table = case / "run/demo/spec/table.md"
    table.write_text(table.read_text().replace("| 67.2 | 81.3 |", "| 67.2 | 162.6 |"))
    with pytest.raises(DatasheetError, match="disagree"):
        run_lines(case)


@pytest.mark.parametrize("old, new", [
    ("| Phase margin | at least 60 |", "| Phase margin |"),
    ("| 67.2 | deg |", "| sixty | deg |"),
    ("| Worst setup slack |", "| Other row |"),
    ("| Row | Limit |", "| Row | Bound |"),
])
def test_garbled_or_missing_table_line_fails(case, old, new):
    table = case / "run/demo/spec/table.md"
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError):
        run_lines(case)


def test_missing_run_file_fails(case):
    report = case / "run/demo/report.json"
    report.write_text(report.read_text().replace('"name": "slack"', '"name": "other"'))
    with pytest.raises(DatasheetError, match="slack .* missing from report.json"):
        run_lines(case)
    report.unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        run_lines(case)


def test_bench_log_figures(case):
    lines = datasheet.bench_lines(case / "run", CONFIG, case, FIGURES)
    assert len(lines) == 1
    assert (lines[0]["minimum"], lines[0]["typical"], lines[0]["maximum"]) == (12.5, 18.1, 20.4)
    assert lines[0]["coverage"] == "tt, ss_cold, ff_hot"


def test_bench_log_that_contradicts_itself_or_lacks_the_figure_fails(case):
    log = case / "run/demo/spec/loop/ff_hot_mode_0/run.log"
    log.write_text("ugf_mhz = 20.4\nugf_mhz = 40.8\n")
    with pytest.raises(DatasheetError, match="printed as"):
        datasheet.bench_lines(case / "run", CONFIG, case, FIGURES)
    log.write_text("dc_gain_db = 56\n")
    with pytest.raises(DatasheetError, match="no ugf_mhz"):
        datasheet.bench_lines(case / "run", CONFIG, case, FIGURES)
    log.unlink()
    with pytest.raises(DatasheetError, match="holds none"):
        datasheet.bench_lines(case / "run", CONFIG, case, FIGURES)


# ----------------------------------------------------------------------------
# Outputs and the run's identity
# ----------------------------------------------------------------------------

def test_generated_files_name_their_command_and_commit(case, tmp_path):
    readme, rst = tmp_path / "README.md", tmp_path / "tables.rst"
    readme.write_text(README)
    commit = head_commit()
    datasheet.generate(case / "run", [CONFIG], case, commit[:10], rst, readme, FIGURES)

    text = rst.read_text()
    assert text.startswith(".. Generated by make datasheet")
    assert commit in text and "verdict FAIL" in text
    assert "Carry DNL, every seed" in text and "-0.31" in text
    titles = [line for line in text.splitlines() if line[:2] in ("4.", "5.")]
    assert titles == ["4.2 Whole circuit and blocks at the corners", "4.3 Mismatch rows",
                      "4.4 Sequencer", "4.5 Bench figures beside the rows"]

    text = readme.read_text()
    block = text.split(datasheet.README_BEGIN)[1].split(datasheet.README_END)[0]
    assert block.splitlines()[1].startswith("<!-- Generated by make datasheet")
    assert "old table" not in text and text.startswith("# Demo") and text.endswith("After.\n")
    assert "| offset | `loop.offset_mv` | mode 0 (acquisition) at tt, ss_cold, ff_hot | at most 1 " \
           "| -0.31 | 0.52 | 2.15 | mV |" in block
    assert "| carry | `weights.dnl_lsb` | 3 seeds at tt | at most 0.5 | 0.47 | 0.95 | 4.62 | LSB | " \
           "schematic | missed on the schematic, 3 of 3 outside |" in block


@pytest.mark.parametrize("text, message", [
    ("# Demo\n", "must hold"),
    (f"# Demo\n{datasheet.README_END}\n{datasheet.README_BEGIN}\n", "comes before"),
])
def test_readme_without_its_markers_is_left_alone(case, tmp_path, text, message):
    readme, rst = tmp_path / "README.md", tmp_path / "tables.rst"
    readme.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.generate(case / "run", [CONFIG], case, head_commit(), rst, readme, FIGURES)
    assert readme.read_text() == text and not rst.exists()


@pytest.mark.parametrize("commit", ["not-a-hash", "0" * 40])
def test_unknown_commit_fails(case, tmp_path, commit):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    with pytest.raises(DatasheetError, match="commit"):
        datasheet.generate(case / "run", [CONFIG], case, commit, tmp_path / "t.rst", readme, FIGURES)


def test_commit_is_never_guessed_outside_a_clone(case):
    with pytest.raises(DatasheetError, match="give --commit"):
        datasheet.clone_commit(case / "run", None)


def test_curves_take_the_worst_seed_of_a_row(case):
    lines = run_lines(case)
    assert plot.worst_sample(lines, "carry") == (2, 4.62)
    with pytest.raises(plot.PlotError, match="no mismatch seeds"):
        plot.worst_sample(lines, "margin")


def test_stretch_rows_are_read_from_the_notes(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "PASS", "checks": {"spec": {"items": [], "notes": ['
                      '"stretch row sfdr, met on the schematic: 66.4 dB (at least 64) at tt sample 14; '
                      '20 values from 66.4 to 76.1, 2 outside"]}}}')
    verdict, _, items = datasheet.read_report(report)
    assert verdict == "PASS"
    assert datasheet.outside_count(items["sfdr"]) == (2, 20)
