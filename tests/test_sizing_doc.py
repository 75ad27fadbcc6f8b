# ============================================================================
# test_sizing_doc.py : sizing tables of the document against the commands
# ============================================================================

import os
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
    result = command("blocksizer.report", "equations")
    assert result.returncode == 0, result.stderr
    assert result.stdout == report.equations_report()
    assert result.stderr == ""


def test_command_without_a_report_prints_usage():
    result = command("blocksizer.report")
    assert result.returncode == 2
    assert result.stdout.startswith("usage: python -m blocksizer.report [-h] report ...")


@pytest.mark.parametrize("argv", [["equation"], ["montecarlo", "--reprot"], ["equations", "montecarlo"]],
                         ids=["unknown", "flag", "two"])
def test_unknown_command_fails(argv):
    with pytest.raises(SystemExit) as failure:
        report.main(argv)
    assert failure.value.code == 2


@pytest.mark.parametrize("name", ["equations", "montecarlo"])
@pytest.mark.parametrize("setting, message", [
    (lambda empty: {"PDK": "nokit"}, "blocksizer: kit 'nokit' is not supported"),
    (lambda empty: {"PDK_ROOT": str(empty)}, "blocksizer: kit folder .* has no libs.tech/klayout"),
], ids=["nokit", "empty_root"])
def test_command_without_the_kit_fails_in_one_line(tmp_path, name, setting, message):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.update(setting(tmp_path))
    result = subprocess.run([sys.executable, "-m", "blocksizer.report", name], cwd=PROJECT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert re.match(message, result.stderr), result.stderr
