class MeasureError(Exception):
    """A run folder that cannot be measured: missing or garbled input, or a figure without data."""
