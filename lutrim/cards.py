import hashlib
import json
import math
import re
from pathlib import Path

from lutrim.errors import DataError
from lutrim.files import Outputs, read_json
from lutrim.kits.bsim4_dc import BINNING_PREFIXES, GEOMETRY_NAMES
from lutrim.kits.spice import VALUE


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

    forms = {}
    for param in params:
        for prefix in BINNING_PREFIXES:
            if not (prefix and prefix + param in GEOMETRY_NAMES):
                forms[(prefix + param).lower()] = param
    count = dict.fromkeys(forms, 0)
    if multipliers is None:
        factors = {p: multiplier_name(p, device) for p in params}
    else:
        factors = {p: float(multipliers[p]) for p in params}

    def scale(match):
        name = match.group(1).lower()
        param = forms[name]
        count[name] += 1
        if multipliers is None:
            value = f"{{({_bare(match.group(3))})*{factors[param]}}}"
        else:
            value = _scaled(match.group(3), factors[param])
        return f"{match.group(1)}{match.group(2)}{value}"

    head, sep, body = text.partition("\n.model")
    names = "|".join(sorted(map(re.escape, forms), key=len, reverse=True))
    pattern = re.compile(rf"(?<![\w.])({names})(\s*=\s*){VALUE}", re.IGNORECASE)
    text = head + sep + pattern.sub(scale, body)
    for param in params:
        if count[param.lower()] == 0:
            raise DataError(f"{device.model} has no parameter {param}")
    return text, count


def device_params(params, device):
    """A device's own parameters from a list for all types or a table by type."""
    if isinstance(params, dict):
        return list(params[device.name])
    return list(params)


def render(adapter, card, multipliers, params, literal, suffix=None, about=None):
    """A card file: the renamed subcircuits of every device type."""
    suffix = suffix or card
    lines = [f"* lutrim card {card} ({'literal' if literal else 'parametric'})"]
    if about:
        lines.append(f"* {about}")
    lines.append("")
    if not literal:
        for device in adapter.config.devices:
            for param in device_params(params, device):
                value = multipliers.get(device.name, {}).get(param, 1.0)
                lines.append(f".param {multiplier_name(param, device)} = {float(value)!r}")
        lines.append("")
    for device in adapter.config.devices:
        own = device_params(params, device)
        folded = None
        if literal:
            folded = {p: multipliers.get(device.name, {}).get(p, 1.0) for p in own}
        text, _ = rewrite_subckt(adapter.subckt(device), device, suffix, own, folded)
        lines += [text, ""]
    return "\n".join(lines)


def write(adapter, folder, card, multipliers, params, literal=False, about=None, suffix=None,
          outputs=None):
    """Writes NAME.spice and NAME.json. With outputs (files.Outputs) both go under
    temporary names that the stage renames when it ends, and the temporary card is
    returned for simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render(adapter, card, multipliers, params, literal, suffix, about)
    data = {"card": card, "devices": suffix or card, "kit": adapter.config.kit,
            "form": "literal" if literal else "parametric",
            "parameters": params if isinstance(params, dict) else list(params),
            "multipliers": multipliers}
    if about:
        data["about"] = about
    record = json.dumps(data, indent=2) + "\n"
    if outputs is not None:
        outputs.write_text(folder / f"{card}.json", record)
        return outputs.write_text(folder / f"{card}.spice", text)
    staged = Outputs()
    with staged:
        staged.write_text(folder / f"{card}.json", record)
        staged.write_text(folder / f"{card}.spice", text)
    return folder / f"{card}.spice"


def read_multipliers(path, config):
    return read_record(path, config)[1]


def read_record(path, config):
    """The parameters and multipliers of a card record, checked against each other."""
    data = read_json(path, "card file")
    multipliers = data.get("multipliers") if isinstance(data, dict) else None
    if not isinstance(multipliers, dict):
        raise DataError(f"card file {path} has no multipliers table")
    names = {d.name for d in config.devices}
    for device, table in multipliers.items():
        if device not in names:
            raise DataError(f"card file {path}: unknown device type {device}")
        if not isinstance(table, dict):
            raise DataError(f"card file {path}: {device} has no multiplier table")
        for param, value in table.items():
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise DataError(f"card file {path}: {device}.{param} = {value!r} "
                                f"is not a positive number")

    params = data.get("parameters")
    if isinstance(params, list):
        params = {d.name: list(params) for d in config.devices}
    if not isinstance(params, dict) or set(params) != names:
        raise DataError(f"card file {path} does not list the parameters of every device type")
    for device, own in params.items():
        if not (isinstance(own, list) and all(isinstance(p, str) for p in own)):
            raise DataError(f"card file {path}: the parameters of {device} are not a list")
        extra = sorted(set(multipliers.get(device, {})) - set(own))
        if extra:
            raise DataError(f"card file {path}: {device} has multipliers for "
                            f"{', '.join(extra)}, which its parameters do not hold")
    return params, multipliers


def write_fit(config):
    """The fit card, literal, written from the committed fit record alone and never from
    a run's own selection."""
    from lutrim import paths
    from lutrim.kits import adapter
    record = paths.committed_fit(config.kit)
    params, multipliers = read_record(record, config)
    return write(adapter(config), paths.cards(config.kit), "fit", multipliers, params,
                 literal=True, about=f"rebuilt from {record}")


def digest(adapter, params, multipliers):
    """One digest of what defines a card's devices: each device type's fitted
    parameters with the multipliers folded into them, and the digest of each of the
    kit's model files. The card file is left out, because its comment lines carry the
    checkout's path."""
    devices = {}
    for device in adapter.config.devices:
        own = sorted(device_params(params, device)) if params else []
        devices[device.name] = {
            param: repr(float(multipliers.get(device.name, {}).get(param, 1.0)))
            for param in own}
    models = {path.relative_to(adapter.pdk_root).as_posix():
              hashlib.sha256(path.read_bytes()).hexdigest()
              for path in adapter.model_files()}
    text = json.dumps({"kit": adapter.config.kit, "devices": devices, "models": models},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:DIGEST_LENGTH]


# hex digits of a card digest, as a library's comment carries it
DIGEST_LENGTH = 16
