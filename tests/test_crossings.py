# ============================================================================
# test_crossings.py  crossing configuration and result reader
# ============================================================================

import shutil
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402


@pytest.fixture
def runs(cases, tmp_path):
    shutil.copytree(cases / "crossings", tmp_path / "runs")
    return tmp_path / "runs"


def read_loop(runs, crossings_list=("ss_hot",)):
    return crossings.outcomes(runs, runs / "crossings.toml", ["loop"], list(crossings_list), root=runs)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_config_corners_and_benches():
    config = tomllib.loads(crossings.crossing_config())
    source = tomllib.loads((crossings.ROOT / crossings.SOURCE_CONFIG).read_text())

    assert config["include"] == source["include"]
    assert config["name"] == "crossings"
    assert [bench["name"] for bench in config["bench"]] == \
        [bench["name"] for bench in source["bench"] if bench["name"] in crossings.BENCHES]
    assert config["cell"] == source["cell"]
    assert config["spice"] == source["spice"]

    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_hot"] == dict(name="ss_hot", process="ss", vdd=1.71, temp=85, res="high", cap="high")
    assert corners["ff_cold"]["temp"] == -20 and corners["ff_cold"]["process"] == "ff"
    assert corners["ff_hot_low_vdd"]["vdd"] == 1.71
    assert corners["ff_hot_passives_high"]["res"] == "high"
    assert corners["ss_cold_passives_low"]["cap"] == "low"


def test_config_rows_on_the_nominal_seed_keep_their_bounds():
    config = tomllib.loads(crossings.crossing_config())
    source = crossings.all_rows(crossings.ROOT / crossings.SOURCE_CONFIG, crossings.ROOT)
    sampled = {row["name"]: row for row in source
               if row.get("samples") and row["figure"].split(".")[0] in crossings.BENCHES}
    copies = {row["name"]: row for row in config.get("spec", [])}

    assert "dnl_carries" in sampled
    for name, row in sampled.items():
        copy = copies[name + "_nominal"]
        assert "samples" not in copy
        assert copy["figure"] == row["figure"]
        assert (copy.get("min"), copy.get("max")) == (row.get("min"), row.get("max"))


def test_config_refuses_a_missing_bench():
    with pytest.raises(crossings.CrossingError, match="no bench"):
        crossings.crossing_config(benches=("loop", "absent"))


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def test_rows_read_as_printed(runs):
    found, broken = read_loop(runs)
    assert broken == []
    rows = {outcome.row: outcome for outcome in found}

    assert rows["phase_margin"].status == "met"
    assert rows["phase_margin"].limit == "at least 60"
    assert rows["phase_margin"].values == [("ss_hot mode=0", 82.0807), ("ss_hot mode=1", 83.1376)]
    assert rows["cmfb_stability"].status == "missed"
    assert rows["cmfb_stability"].values[0] == ("ss_hot mode=0", 40.5)
    assert rows["cmfb_stability"].netlist == "schematic"


def test_results_files(runs, tmp_path):
    found, broken = read_loop(runs)
    text = crossings.write_results(found, broken, tmp_path / "out")
    assert "| ss_hot | ss 1.71 V 85 C passives high | loop | cmfb_stability |" in text
    assert "mode=0: 40.5; mode=1: 76.2 deg | at least 45 | missed |" in text
    assert (tmp_path / "out" / "results.csv").read_text().count("\n") == 5


def test_missing_run_fails(runs):
    found, broken = read_loop(runs, ("ss_hot", "ff_cold"))
    assert len(found) == 2
    assert broken[0][:2] == ("ff_cold", "loop") and "missing" in broken[0][2]


def test_unfinished_run_fails(runs):
    log = runs / "loop.ss_hot.log"
    log.write_text(log.read_text().replace("exit = 1\n", ""))
    found, broken = read_loop(runs)
    assert found == [] and "did not finish" in broken[0][2]


def test_garbled_row_line_fails(runs):
    log = runs / "loop.ss_hot.log"
    log.write_text(log.read_text().replace("row phase_margin, met", "row phase_margin met"))
    found, broken = read_loop(runs)
    assert found == [] and "cannot read the row line" in broken[0][2]


def test_garbled_value_fails(runs):
    values = runs / "loop.ss_hot" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("82.0807", "82.0x"))
    found, broken = read_loop(runs)
    assert found == [] and "not a number" in broken[0][2]


def test_failed_exit_with_every_row_met_fails(runs):
    log = runs / "loop.ss_hot.log"
    log.write_text(log.read_text().replace("missed on the schematic: 40.5", "met on the schematic: 40.5"))
    found, broken = read_loop(runs)
    assert len(found) == 2 and "exit 1 with every row met" in broken[0][2]


def test_run_without_rows_fails(runs):
    log = runs / "loop.ss_hot.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("row ")))
    found, broken = read_loop(runs)
    assert found == [] and "no row was judged" in broken[0][2]


def test_collect_exit_code(runs, tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CROSSINGS", crossings.CROSSINGS[:1])
    assert crossings.main(["collect", "--dir", str(runs), "--config", str(runs / "crossings.toml"),
                           "--benches", "loop"]) == 1
    log = runs / "loop.ss_hot.log"
    log.write_text(log.read_text().replace("missed on", "met on").replace("exit = 1", "exit = 0"))
    assert crossings.main(["collect", "--dir", str(runs), "--config", str(runs / "crossings.toml"),
                           "--benches", "loop"]) == 0
