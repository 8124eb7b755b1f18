class LutrimError(Exception):
    """An error that the command line reports in one line."""


class ConfigError(LutrimError):
    pass


class KitError(LutrimError):
    pass


class DataError(LutrimError):
    pass


class SimulationError(LutrimError):
    def __init__(self, message, deck=None, log_tail=""):
        text = message
        if deck:
            text += f"\n  deck: {deck}"
        if log_tail:
            text += "\n  last lines of the log:\n    " + "\n    ".join(log_tail.splitlines())
        super().__init__(text)
        self.deck = deck
