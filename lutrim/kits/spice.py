"""SPICE text helpers shared by the kit adapters."""

import re

# a value on a model line: a brace expression or a bare token
VALUE = r"(\{[^}]*\}|[^\s{}=]+)"


def model_value_pattern(name):
    return re.compile(rf"(?<![\w.])({re.escape(name)})(\s*=\s*){VALUE}", re.IGNORECASE)
