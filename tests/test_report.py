"""Tests of the report that collects signoff's tables"""

import pathlib

import pytest

from tvfc import report

FIXTURE = pathlib.Path(__file__).with_name("fixtures") / "signoff_table.md"


def test_markdown_rows_of_signoff_table():
    rows = report.markdown_rows(FIXTURE.read_text())
    assert rows[0][:3] == ["Row", "Limit", "Worst"]
    assert len(rows) == 2
    assert rows[1][2] == "1.0323"
    assert rows[1][-1] == "met on the schematic"


def test_list_table_keeps_every_cell():
    lines = report.list_table([["Row", "Limit"], ["power", ""]])
    assert "   * - Row" in lines and "     - Limit" in lines and "   * - power" in lines
    assert lines.count("     -  ") == 1


def test_crossings_without_a_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        report.crossings(tmp_path, tmp_path / "out.rst", "commit 1a2b3c4", ["ss_hot"])


def test_crossings_collects_each_corner(tmp_path):
    for corner in ("ss_hot", "ff_cold"):
        (tmp_path / corner / "spec").mkdir(parents=True)
        (tmp_path / corner / "spec" / "table.md").write_text(FIXTURE.read_text())
        (tmp_path / f"{corner}.log").write_text(f"ipd {corner}: i_pd_ua=1.0\nrow i_powerdown, met\n")
    out = tmp_path / "crossings.rst"
    report.crossings(tmp_path, out, "commit 1a2b3c4", ["ss_hot", "ff_cold"])
    text = out.read_text()
    assert "at commit 1a2b3c4" in text.splitlines()[3]
    assert text.index("ss_hot\n------") < text.index("ff_cold\n-------")
    assert "   ipd ff_cold: i_pd_ua=1.0" in text
    assert "row i_powerdown" not in text
