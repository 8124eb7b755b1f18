class LutrimError(Exception):
    """An error that the command line reports in one line."""


class ConfigError(LutrimError):
    pass


class KitError(LutrimError):
    pass


class DataError(LutrimError):
    pass
