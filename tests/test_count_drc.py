"""zebsel flow DRC count tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/count_drc.py"
DENSITY = (
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g"]
    + [f"M{n}.j/k" for n in range(1, 6)]
    + [f"M{n}Fil.h/k" for n in range(1, 6)]
    + ["TM1.c/d", "TM2.c/d"]
)


def report(markers, items=True, rules=DENSITY + ["M1.b"]):
    """A KLayout report database with the given markers, {rule: count}."""
    categories = "".join(f"<category><name>{rule}</name><description>rule {rule}</description></category>"
                         for rule in rules)
    entries = "".join(
        f"<item><category>'{rule}'</category><cell>top</cell><values>"
        + "<value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>" * count + "</values></item>"
        for rule, count in markers.items())
    body = f"<items>{entries}</items>" if items else ""
    return f"<?xml version='1.0'?><report-database><categories>{categories}</categories>{body}</report-database>"


def count(tmp_path, text, flow_count):
    (tmp_path / "drc.lyrdb").write_text(text)
    (tmp_path / "count.rpt").write_text(f"{flow_count}\n")
    print(f"test_count_drc: counting a report that the flow counts as {flow_count}")
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "drc.lyrdb"), str(tmp_path / "count.rpt")],
                          capture_output=True, text=True)


def test_clean_report_counts_zero(tmp_path):
    result = count(tmp_path, report({}), 0)
    assert result.returncode == 0 and result.stdout.strip() == "0"


def test_markers_are_counted_by_value(tmp_path):
    result = count(tmp_path, report({"M1.b": 2, "M2.j/k": 1}), 3)
    assert result.returncode == 0 and result.stdout.strip() == "3"


@pytest.mark.parametrize("text, flow_count, message", [
    (report({}, items=False), 0, "no items section"),
    (report({"M1.b": 2}), 1, "2 markers in the report, 1"),
    (report({}, rules=["M1.b"]), 0, "no density rule"),
    (report({"M9.x": 1}), 1, "unknown rule"),
    ("<report-database><items>", 0, "cannot read"),
])
def test_incomplete_or_inconsistent_reports_fail(tmp_path, text, flow_count, message):
    result = count(tmp_path, text, flow_count)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_flow_count_fails(tmp_path):
    (tmp_path / "drc.lyrdb").write_text(report({}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "drc.lyrdb"), str(tmp_path / "absent.rpt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stderr
