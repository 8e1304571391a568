import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import pytest


@pytest.fixture(scope="session")
def kit():
    from ivsyncwindow import kit as kitlib
    return kitlib.open_kit()


@pytest.fixture(scope="session")
def cells():
    from ivsyncwindow import cells as celllib
    return celllib.load()
