# ----------------------------------------------------------------------------
# test_raw.py -- raw file reader
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure import raw
from tests import rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "a.raw"
    rawfile.write(path, {"time": time, "v(out)": 2 * time, "i(vm)": -time}, binary)
    vectors = raw.read(path)
    assert list(vectors) == ["time", "v(out)", "i(vm)"]
    assert np.allclose(vectors["v(out)"], 2 * time)
    assert np.allclose(vectors["i(vm)"], -time)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


@pytest.mark.parametrize("name", ["garbled_header.raw", "truncated.raw", "no_data.raw"])
def test_broken_files_fail(name):
    with pytest.raises(raw.RawError):
        raw.read(os.path.join(CASES, name))


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.raw"
    rawfile.write(path, {"time": [0.0, 1.0], "v(a)": [0.0, float("nan")]})
    with pytest.raises(raw.RawError):
        raw.read(path)
