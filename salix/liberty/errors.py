class LibertyError(Exception):
    pass


class HeaderError(LibertyError):
    pass
