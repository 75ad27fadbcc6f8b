# ============================================================================
# test_sizing_doc.py : sizing tables of the document against the commands
# ============================================================================

import re
from pathlib import Path

import pytest

from blocksizer import equations, montecarlo

DOCUMENT = Path(__file__).resolve().parents[1] / "doc" / "sizing.rst"


def tables(text: str) -> dict:
    """{title: table text} of every list-table in text."""
    found = {}
    for match in re.finditer(r"^\.\. list-table:: (.*)\n(?:^(?: .*|)\n)*", text, re.MULTILINE):
        found[match.group(1)] = match.group(0).rstrip("\n")
    return found


@pytest.fixture(scope="module")
def document():
    return tables(DOCUMENT.read_text())


@pytest.mark.parametrize("module", [equations, montecarlo])
def test_document_tables_equal_the_commands(document, module):
    printed = tables(module.report())
    assert printed, f"{module.__name__} printed no table"
    for title, table in printed.items():
        assert title in document, f"doc/sizing.rst has no table '{title}'"
        assert document[title] == table, f"doc/sizing.rst differs from its command in table '{title}'"


def test_table_reader_sees_a_changed_figure(document):
    title = next(title for title in document if title.startswith("Linearity of the port"))
    changed = tables(DOCUMENT.read_text().replace("     - 61.97", "     - 61.98"))
    assert changed[title] != document[title]
