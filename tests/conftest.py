# ============================================================================
# conftest.py : shared fixtures of the blocksizer tests
# ============================================================================

import pytest

from blocksizer.cells.comparator import Comparator


@pytest.fixture(scope="session")
def canvas():
    """The default comparator drawn once for the whole session."""
    return Comparator().layout()
