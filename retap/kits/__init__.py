"""Kit descriptions as data. Ask ``get_kit(name)``; nothing kit-specific lives outside this folder."""
from retap.errors import InputError
from retap.kits.base import Corner, Kit, SUPPLY_LEVELS
from retap.kits.sg13g2 import KIT as SG13G2
from retap.kits.sky130 import KIT as SKY130

KITS = {k.name: k for k in (SKY130, SG13G2)}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise InputError("kit", f"{name!r} unknown", ", ".join(KITS)) from None


__all__ = ["Corner", "Kit", "KITS", "SUPPLY_LEVELS", "get_kit"]
