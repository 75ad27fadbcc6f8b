# ============================================================================
# conftest.py : shared fixtures of the blocksizer tests
# ============================================================================

import pytest

from blocksizer.cells.comparator import Comparator
from blocksizer.kit import MIM_LIBRARIES, model_folder


@pytest.fixture(scope="session")
def canvas():
    """The default comparator drawn once for the whole session."""
    return Comparator().layout()


@pytest.fixture
def mim_library(tmp_path):
    """A function that copies the kit's MIM libraries, with old replaced by new once in one of them."""
    def copy(name=None, old=None, new=None):
        for library in MIM_LIBRARIES:
            (tmp_path / library).write_text((model_folder() / library).read_text())
        if name:
            text = (tmp_path / name).read_text()
            assert old in text, f"{old!r} is not in the kit's {name}"
            (tmp_path / name).write_text(text.replace(old, new, 1))
        return tmp_path
    return copy
