# =============================================================================
# conftest.py               shared helpers of the measurement tests
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def write_wrdata(path, names, columns):
    """Write columns as ngspice does with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return path


@pytest.fixture
def wrdata_file(tmp_path):
    def make(names, columns, name="run.dat"):
        return str(write_wrdata(tmp_path / name, names, columns))
    return make


def figures(text):
    """name = value lines of a script's output as a dict of floats."""
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name.strip()] = float(value)
    return result
