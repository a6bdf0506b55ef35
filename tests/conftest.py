"""Shared test settings"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def pytest_configure(config):
    # Name every test as it runs
    config.option.verbose = max(config.option.verbose, 1)
