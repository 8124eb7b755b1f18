import os
import re
from functools import cached_property
from pathlib import Path

from lutrim.errors import KitError
from lutrim.kits.spice import model_value_pattern


class Sky130:
    """Where the SKY130 files are and how a deck names their devices.

    Decks carry W and L in microns, as the kit's subcircuits take them.
    """

    name = "sky130"

    def __init__(self, config):
        self.config = config
        kit = config.raw["kit"]
        self.pdk = kit["pdk"]
        self.section = kit["section"]
        self.temp = kit["temp"]
        self.vdd = kit["vdd"]

    @cached_property
    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        path = Path(root) / self.pdk
        if not path.is_dir():
            raise KitError(f"PDK root {root} has no {self.pdk}")
        return path

    @property
    def lib_file(self):
        path = self.pdk_root / self.config.raw["kit"]["lib"]
        if not path.is_file():
            raise KitError(f"kit library {path} is missing")
        return path

    @property
    def models_file(self):
        path = self.pdk_root / self.config.raw["kit"]["models"]
        if not path.is_file():
            raise KitError(f"kit model file {path} is missing")
        return path

    def model_lines(self):
        return f'.lib "{self.lib_file}" {self.section}'

    def model_files(self):
        """The files that define the kit's devices: the library, the files its section
        includes, and the model file whose subcircuits the cards rewrite."""
        text = self.lib_file.read_text()
        block = re.search(rf"^\.lib\s+{re.escape(self.section)}\s*$(.*?)^\.endl",
                          text, re.M | re.S | re.I)
        if block is None:
            raise KitError(f"{self.lib_file.name} has no section {self.section}")
        found = [self.lib_file]
        for name in re.findall(r"^\.include\s+\"?([^\s\"]+)", block.group(1), re.M | re.I):
            path = self.lib_file.parent / name
            if not path.is_file():
                raise KitError(f"{self.lib_file.name} section {self.section} includes "
                               f"{name}, which is missing")
            found.append(path)
        if self.models_file not in found:
            found.append(self.models_file)
        return found

    def device_name(self, device, card=None):
        return device.model if card is None else f"{device.model}__{card}"

    def instance(self, name, drain, gate, source, body, device, geometry, card=None):
        return (f"x{name} {drain} {gate} {source} {body} "
                f"{self.device_name(device, card)} l={geometry.l:g} w={geometry.w:g}")

    @cached_property
    def _model_text(self):
        return self.models_file.read_text()

    def subckt(self, device):
        """The kit's subcircuit of one device, as lines."""
        lines = self._model_text.splitlines()
        head = re.compile(rf"^\.subckt\s+{re.escape(device.model)}\s", re.IGNORECASE)
        for start, line in enumerate(lines):
            if head.match(line):
                break
        else:
            raise KitError(f"{self.models_file.name} has no subcircuit {device.model}")
        for end in range(start, len(lines)):
            if lines[end].lower().startswith(".ends"):
                return lines[start:end + 1]
        raise KitError(f"subcircuit {device.model} has no .ends")

    def bins(self, device):
        """(lmin, lmax, wmin, wmax) of each model bin, in microns."""
        text = "\n".join(self.subckt(device))
        found = []
        for block in re.split(r"\n\.model\s+", text)[1:]:
            limits = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                match = model_value_pattern(key).search(block)
                if match is None:
                    raise KitError(f"{device.model}: a bin lacks {key}")
                limits[key] = float(match.group(3)) * 1e6
            found.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
        if not found:
            raise KitError(f"{device.model}: no model bins found")
        return found

    def check_geometry(self, device, geometry):
        tolerance = 1e-9
        for lmin, lmax, wmin, wmax in self.bins(device):
            if (lmin * (1 - tolerance) <= geometry.l <= lmax * (1 + tolerance)
                    and wmin * (1 - tolerance) <= geometry.w <= wmax * (1 + tolerance)):
                return
        raise KitError(f"no bin of {device.model} covers {geometry.name} "
                       f"(W = {geometry.w:g} um, L = {geometry.l:g} um)")

    def spiceinit(self):
        return ""
