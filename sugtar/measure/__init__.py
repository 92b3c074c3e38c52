# =============================================================================
# __init__.py : measurements that the benches' post scripts make
# =============================================================================


class MeasureError(Exception):
    """A bench output that can't be measured: missing, garbled or incomplete."""
