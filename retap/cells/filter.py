"""Loop-filter capacitor: an array of the kit's MiM device, sized by design_filter.

Equal square plates (mim_array): the layout tiles them, and the capacitance per plate stays
inside the device's characterised side range. Bottom plate on vss, top plate is vctrl."""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.kits import Kit
from retap.loop.design import FilterDesign


def filter_cap(kit: Kit, design: FilterDesign) -> Cell:
    if design.kit != kit.name:
        from retap.errors import InputError
        raise InputError("filter", f"design is for {design.kit}, not {kit.name}", kit.name)
    side = design.mim_side_um
    devs = tuple(Device(f"C{k}", "mim", ("vctrl", "vss"), side, side) for k in range(design.mim_units))
    return Cell("rt_filter", ("vctrl", "vss"), devs,
                params={"units": design.mim_units, "side_um": side, "c_f": design.c_filter_f})
