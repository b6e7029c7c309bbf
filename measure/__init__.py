class MeasureError(Exception):
    """An input is missing, truncated or garbled, or a figure cannot be measured from it."""
