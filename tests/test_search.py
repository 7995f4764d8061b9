"""The trim search's reading of a DC sweep's device vectors."""

import numpy as np
import pytest

from micobal import raw
from micobal.search import swept


def test_swept_reads_the_name_as_saved_or_as_spicelib_names_it():
    vectors = {"v(x1.sa)": np.array([1.0, 2.0]), "i(@n.x1.xcore.x0.nsg13_lv_nmos[ids])": np.array([3.0, 4.0])}
    assert list(swept(vectors, "v(x1.sa)")) == [1.0, 2.0]
    assert list(swept(vectors, "@n.x1.xcore.x0.nsg13_lv_nmos[ids]")) == [3.0, 4.0]


def test_swept_names_a_missing_vector():
    with pytest.raises(raw.RawFileError, match="x9"):
        swept({"v(x1.sa)": np.array([1.0])}, "@n.x1.xcore.x9.nsg13_lv_nmos[ids]")
