class SalixError(Exception):
    pass


class KitError(SalixError):
    pass


class SimulationError(SalixError):
    pass
