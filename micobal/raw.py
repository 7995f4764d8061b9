"""ngspice raw files, binary or ASCII, read through spicelib."""

from pathlib import Path

import numpy as np


class RawFileError(RuntimeError):
    pass


def read(path):
    """Return {vector name: numpy array} for the first plot of a raw file.

    Names are lower-case, as ngspice writes them (time, frequency, v(ifp), i(vdd)).
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: empty raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        vectors = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except Exception as error:  # spicelib raises several kinds for a damaged file
        raise RawFileError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    if not vectors:
        raise RawFileError(f"{path}: raw file holds no vectors")
    lengths = {len(v) for v in vectors.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: vectors of unequal or zero length {sorted(lengths)}")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector {name} holds values that are not finite")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise RawFileError(f"no vector {name} in raw file (has {', '.join(sorted(vectors))})") from None
