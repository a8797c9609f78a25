# ---------------------------------------------------------------------------
# test_wrdata.py -- reader: good files load, broken files fail
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from llacap_measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    data = read_wrdata(CASES / "ac_complex.dat", need=("frequency", "vout"))
    assert np.iscomplexobj(data["vout"])
    assert data["vout"][1] == pytest.approx(0.5 - 0.5j)
    assert data["frequency"][0] == pytest.approx(1e3)


@pytest.mark.parametrize("name, words", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty"),
    ("empty_rows.dat", "0 data rows"),
    ("truncated.dat", "truncated"),
    ("garbled.dat", "not a number"),
    ("headless.dat", "header"),
    ("nan.dat", "nan"),
])
def test_broken_files_fail_clearly(name, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(CASES / name)


def test_missing_vector_is_named():
    with pytest.raises(MeasureError, match="loop"):
        read_wrdata(CASES / "ac_complex.dat", need=("frequency", "loop"))
