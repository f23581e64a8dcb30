# The model bench reads the cells' views through this name.
from rising_octave.record import RecordError as CrossingError, cell_views  # noqa: F401
