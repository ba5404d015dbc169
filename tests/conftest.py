# ==============================================================================
# conftest.py  fixtures that several test files share
# ==============================================================================

import pytest

import op_runs


@pytest.fixture(scope="session")
def op_drawn_tt(tmp_path_factory):
    """The op bench at tt on the drawn core, searched to its band edges."""
    return op_runs.run_drawn("tt", tmp_path_factory.mktemp("op_drawn_tt"), required=("gneg_ratio",))
