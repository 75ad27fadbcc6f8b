# ============================================================================
# test_sizing_doc.py : sizing tables of the document against the commands
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocksizer import report

PROJECT  = Path(__file__).resolve().parents[1]
DOCUMENT = PROJECT / "doc" / "sizing.rst"


def tables(text: str) -> dict:
    """{title: table text} of every list-table in text."""
    found = {}
    for match in re.finditer(r"^\.\. list-table:: (.*)\n(?:^(?: .*|)\n)*", text, re.MULTILINE):
        found[match.group(1)] = match.group(0).rstrip("\n")
    return found


@pytest.fixture(scope="module")
def document():
    return tables(DOCUMENT.read_text())


@pytest.mark.parametrize("command", [report.equations_report, report.monte_carlo_report],
                         ids=["equations", "montecarlo"])
def test_document_tables_equal_the_commands(document, command):
    printed = tables(command())
    assert printed, f"{command.__name__} printed no table"
    for title, table in printed.items():
        assert title in document, f"doc/sizing.rst has no table '{title}'"
        assert document[title] == table, f"doc/sizing.rst differs from its command in table '{title}'"


def test_table_reader_sees_a_changed_figure(document):
    title = next(title for title in document if title.startswith("Linearity of the port"))
    changed = tables(DOCUMENT.read_text().replace("     - 61.97", "     - 61.98"))
    assert changed[title] != document[title]


# ---------------------------------------------------------------- commands ---

def command(*words) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *words], cwd=PROJECT, capture_output=True, text=True, timeout=120)


def test_equations_command_prints_the_report():
    result = command("blocksizer.equations", "--report")
    assert result.returncode == 0, result.stderr
    assert result.stdout == report.equations_report()
    assert result.stderr == ""


@pytest.mark.parametrize("module", ["blocksizer.equations", "blocksizer.montecarlo"])
def test_command_without_flag_prints_usage(module):
    result = command(module)
    assert result.returncode == 2
    assert result.stdout.startswith(f"usage: python -m {module} [-h] [--report]")


def test_unknown_command_fails():
    with pytest.raises(ValueError, match="blocksizer.equation"):
        report.main("blocksizer.equation", ["--report"])
    with pytest.raises(SystemExit):
        report.main("blocksizer.montecarlo", ["--reprot"])
