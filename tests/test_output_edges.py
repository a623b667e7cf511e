# ============================================================================
# test_output_edges.py    controller output edges against their record
# ============================================================================

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "output_edges.py"

spec = importlib.util.spec_from_file_location("output_edges", SCRIPT)
output_edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(output_edges)

LOG = """\
low 1 pd 0
low 1 drive 1
low 721 drive 0
low 1441 drive 1
high 1 pd 0
"""


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def test_known_summary():
    rows = output_edges.summarize(output_edges.read_log(LOG))
    assert [row[:5] for row in rows] == [
        ("high", "pd", 1, 1, 1),
        ("low", "drive", 3, 1, 1441),
        ("low", "pd", 1, 1, 1),
    ]
    # digest of "1 1\n721 0\n1441 1\n"
    assert rows[1][5] == "222740484c2ef635"


def test_an_edge_one_cycle_late_differs():
    rows = output_edges.summarize(output_edges.read_log(LOG))
    moved = output_edges.summarize(output_edges.read_log(LOG.replace("low 721", "low 722")))
    found = output_edges.differences(moved, rows)
    assert len(found) == 1 and found[0].startswith("low drive")
    assert output_edges.differences(rows, rows) == []


def test_a_missing_or_extra_row_differs_in_both_orders():
    rows = output_edges.summarize(output_edges.read_log(LOG))
    fewer = [row for row in rows if row[0] != "high"]
    assert len(output_edges.differences(fewer, rows)) == 1
    assert len(output_edges.differences(rows, fewer)) == 1


def test_record_round_trip():
    rows = output_edges.summarize(output_edges.read_log(LOG))
    assert output_edges.read_record(output_edges.format_record(rows, "abc1234")) == rows


@pytest.mark.parametrize("line", ["low 1 pd", "low one pd 0", "low 1 ref 0", "low 1 pd x"])
def test_garbled_log_fails(line):
    with pytest.raises(ValueError):
        output_edges.read_log(LOG + line + "\n")


def test_empty_log_and_garbled_record_fail():
    with pytest.raises(ValueError):
        output_edges.read_log("")
    with pytest.raises(ValueError):
        output_edges.read_record("# only a comment\n")
    with pytest.raises(ValueError):
        output_edges.read_record("low drive 3 1 1441 5bd2bf2f\n")


def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        output_edges.simulate(tmp_path / "nothing.sv", tmp_path)


# ----------------------------------------------------------------------------
# The controller
# ----------------------------------------------------------------------------

def test_controller_edges_match_the_record(tmp_path):
    rows = output_edges.summarize(output_edges.read_log(output_edges.simulate(output_edges.RTL, tmp_path)))
    record = output_edges.read_record(output_edges.RECORD.read_text())
    assert output_edges.differences(rows, record) == []
