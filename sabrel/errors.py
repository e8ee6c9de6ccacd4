class MeasureError(Exception):
    """A measurement could not be made; the message names the file or quantity."""
