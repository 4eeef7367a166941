# ==============================================================================
# __init__.py: measurement code called by the bench post scripts
# ==============================================================================


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""
