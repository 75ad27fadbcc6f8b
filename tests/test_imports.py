# ============================================================================
# test_imports.py : package imports of kit and the sizing modules
# ============================================================================

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "blocksizer"
ALLOWED = {
    "checks":      set(),
    "kit":         {"blocksizer.checks"},
    "equations":   {"blocksizer.checks"},
    "montecarlo":  {"blocksizer.checks", "blocksizer.equations"},
    "devicedata":  {"blocksizer.checks"},
    "ramp":        {"blocksizer.checks", "blocksizer.equations", "blocksizer.kit"},
}


def package_imports(path: Path) -> set:
    """blocksizer modules a file imports, in functions and its main guard too."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module == "blocksizer":
            found |= {f"blocksizer.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
    return {name for name in found if name.split(".")[0] == "blocksizer"}


@pytest.mark.parametrize("module", sorted(ALLOWED))
def test_module_imports_only_its_leaves(module):
    assert package_imports(PACKAGE / f"{module}.py") <= ALLOWED[module]


def test_reader_sees_an_import_in_a_function(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("def f():\n    from blocksizer.equations import lsb\n")
    assert package_imports(path) == {"blocksizer.equations"}


def test_reader_sees_an_import_in_a_main_guard(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("if __name__ == '__main__':\n    from blocksizer.report import main\n")
    assert package_imports(path) == {"blocksizer.report"}
