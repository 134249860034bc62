import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daslice import rules as rule_table  # noqa: E402


@pytest.fixture(scope="session")
def rules():
    return rule_table.load()


@pytest.fixture(scope="session")
def table_text():
    return rule_table.TABLE.read_text()
