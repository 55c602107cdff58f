class JorocheckError(Exception):
    """An error a user can act on: its message names the cause and the file or place, on one line."""
