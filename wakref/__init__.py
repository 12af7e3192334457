# ------------------------------------------------------------------------------
# __init__.py  wakref package
# ------------------------------------------------------------------------------


class WakrefError(Exception):
    """A failure that the wakref command reports in one line rather than a traceback."""
