"""HAWTC loop model at the reference rate, fitted per corner from the block benches."""


class ModelError(RuntimeError):
    """An input of the model is missing, garbled or out of range."""
