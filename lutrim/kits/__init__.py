from lutrim.errors import KitError


def adapter(config):
    if config.kit == "sky130":
        from lutrim.kits.sky130 import Sky130
        return Sky130(config)
    raise KitError(f"no kit adapter for {config.kit!r}")
