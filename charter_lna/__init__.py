class MeasureError(Exception):
    """A raw file or a figure that can't be read or computed."""
