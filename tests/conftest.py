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

# Low cut-off model parameters near the typical corner's fit (rounded): the
# reference set of the model tests.
MODEL_PARAMS = {
    "held": 0, "vcoarse": 0.15, "irep": 5.0e-12, "kvc": 0.0, "voff": 0.37e-3,
    "dv0": 8.0e-3, "dv1": 16.0e-3, "dv2": 32.0e-3, "dv3": 64.0e-3, "dv4": 128.0e-3,
    "dv5": 256.0e-3, "tcdv": 1.9e-3,
    "vcm": 0.9, "g0": 2.3e-9, "xg": 6.7, "vt0": 0.608, "kvt": 0.68e-3, "n": 1.28,
    "gj0": 9.8e-14, "ea": 0.92,
    "aj_inner": 0.0882, "aj_well4": 0.1218, "aj_far4": 0.1218,
    "cf": 226e-15, "cin": 21.1e-12, "cpar": 0.71e-12, "a": 2930.0, "cint": -2.4e-15,
    "rel": 100e6, "cel": 1e-9, "tnom": 27.0,
}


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
