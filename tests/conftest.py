# ----------------------------------------------------------------------------
# conftest.py    import path and wrdata writer for the tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def wrdata_text(freq, *vectors):
    """Rows as ngspice wrdata writes them: frequency, real, imaginary per vector."""
    rows = []
    for i, f in enumerate(freq):
        fields = []
        for vector in vectors:
            fields += [f, vector[i].real, vector[i].imag]
        rows.append("".join(f" {field:.8e} " for field in fields))
    return "\n".join(rows) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, freq, *vectors):
        path = tmp_path / name
        path.write_text(wrdata_text(np.asarray(freq), *[np.asarray(v, dtype=complex) for v in vectors]))
        return path
    return write
