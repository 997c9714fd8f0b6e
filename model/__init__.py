"""HAWTC loop model at the reference rate, fitted per corner from the block benches."""
import numpy as np


class ModelError(RuntimeError):
    """An input of the model is missing, garbled or out of range."""


def finite(where, *values, n=1, error=ModelError):
    """Raises error unless each of values holds at least n numbers, all finite."""
    for v in values:
        try:
            a = np.asarray(v, dtype=float)
        except (TypeError, ValueError):
            raise error(f"{where}: values that are not numbers") from None
        if a.size < n:
            raise error(f"{where}: {a.size} values, at least {n} needed")
        if not np.all(np.isfinite(a)):
            raise error(f"{where}: values that are not finite")
