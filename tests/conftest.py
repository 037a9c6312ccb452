import shutil

import pytest


def need(tool):
    """EDA tools are part of the machine; a missing one is a failure, not a skip."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH")
