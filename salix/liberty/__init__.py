from salix.liberty.errors import HeaderError, LibertyError

__all__ = ["HeaderError", "LibertyError"]
