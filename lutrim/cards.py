import json
import re
from pathlib import Path

from lutrim.errors import DataError
from lutrim.kits.sky130 import model_value_pattern

BINNING_PREFIXES = ("", "l", "w", "p")


def multiplier_name(param, device):
    return f"m_{param}_{device.name}"


def _bare(value):
    return value[1:-1] if value.startswith("{") else value


def _scaled(value, factor):
    text = _bare(value)
    try:
        number = float(text)
    except ValueError:
        return f"{{({text})*{factor!r}}}"
    return repr(number * factor)


def rewrite_subckt(lines, device, card, params, multipliers=None):
    """The kit's subcircuit renamed for a card, with each fitted value scaled.

    With multipliers the values are folded in (literal form), otherwise each
    becomes an expression of its .param multiplier (parametric form).
    """
    text = "\n".join(lines)
    text = re.sub(rf"^(\.subckt\s+){re.escape(device.model)}(\s)",
                  rf"\g<1>{device.model}__{card}\g<2>", text, count=1, flags=re.IGNORECASE)
    text = re.sub(rf"^(\.ends\s+){re.escape(device.model)}\b",
                  rf"\g<1>{device.model}__{card}", text, count=1,
                  flags=re.IGNORECASE | re.MULTILINE)

    # local model names too, so no scope rule of the simulator can mix them up
    models = sorted(set(re.findall(r"^\.model\s+(\S+?)\.\d+\s", text, re.MULTILINE)))
    for model in models:
        text = re.sub(rf"(?<![\w.]){re.escape(model)}(?=[\s.])", f"{model}__{card}", text)

    count = {}
    for param in params:
        for prefix in BINNING_PREFIXES:
            pattern = model_value_pattern(prefix + param)
            if multipliers is None:
                name = multiplier_name(param, device)
                repl = lambda m, n=name: f"{m.group(1)}{m.group(2)}{{({_bare(m.group(3))})*{n}}}"
            else:
                factor = float(multipliers[param])
                repl = lambda m, f=factor: f"{m.group(1)}{m.group(2)}{_scaled(m.group(3), f)}"
            head, sep, body = text.partition("\n.model")
            body, hits = pattern.subn(repl, body)
            text = head + sep + body
            count[prefix + param] = hits
        if count[param] == 0:
            raise DataError(f"{device.model} has no parameter {param}")
    return text, count


def render(adapter, card, multipliers, params, literal):
    """A card file: the renamed subcircuits of every device type."""
    lines = [f"* lutrim card {card} ({'literal' if literal else 'parametric'})", ""]
    if not literal:
        for device in adapter.config.devices:
            for param in params:
                value = multipliers.get(device.name, {}).get(param, 1.0)
                lines.append(f".param {multiplier_name(param, device)} = {float(value)!r}")
        lines.append("")
    for device in adapter.config.devices:
        folded = None
        if literal:
            folded = {p: multipliers.get(device.name, {}).get(p, 1.0) for p in params}
        text, _ = rewrite_subckt(adapter.subckt(device), device, card, params, folded)
        lines += [text, ""]
    return "\n".join(lines)


def write(adapter, folder, card, multipliers, params, literal=False, about=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{card}.spice"
    record = folder / f"{card}.json"
    text = render(adapter, card, multipliers, params, literal)
    data = {"card": card, "kit": adapter.config.kit, "form": "literal" if literal else "parametric",
            "parameters": list(params), "multipliers": multipliers}
    if about:
        data["about"] = about
    spice.with_suffix(".tmp").write_text(text)
    spice.with_suffix(".tmp").replace(spice)
    record.write_text(json.dumps(data, indent=2) + "\n")
    return spice


def read_multipliers(path, config):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DataError(f"card file {path} is missing") from None
    except json.JSONDecodeError as exc:
        raise DataError(f"card file {path}: {exc}") from None
    multipliers = data.get("multipliers") if isinstance(data, dict) else None
    if not isinstance(multipliers, dict):
        raise DataError(f"card file {path} has no multipliers table")
    names = {d.name for d in config.devices}
    for device, table in multipliers.items():
        if device not in names:
            raise DataError(f"card file {path}: unknown device type {device}")
        for param, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise DataError(f"card file {path}: {device}.{param} = {value!r} "
                                f"is not a positive number")
    return multipliers
