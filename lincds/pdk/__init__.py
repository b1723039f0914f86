"""Process kits known to lincds."""

import importlib


class KitError(ValueError):
    pass


KITS = ("sky130",)


def load(name):
    if name not in KITS:
        raise KitError(f"unknown process kit '{name}' (known: {', '.join(KITS)})")
    return importlib.import_module(f"lincds.pdk.{name}")
