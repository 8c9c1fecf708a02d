import json
from pathlib import Path

import pytest

from fukara import record

ROOT = Path(__file__).resolve().parent.parent
RECORD = "designs/folder4/sized.json"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def record_path():
    return ROOT / RECORD


@pytest.fixture
def record_data():
    return json.loads((ROOT / RECORD).read_text())


@pytest.fixture(scope="session")
def committed():
    return record.load(ROOT / RECORD)
