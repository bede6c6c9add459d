class MeasureError(Exception):
    """A measurement that can't be made from the given inputs."""
