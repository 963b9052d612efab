"""Compact RF layout primitives for IHP SG13G2."""
import importlib

# name to module, loaded on first use so that python -m madfeed.MODULE runs its module only once
API = {
    "HbtArrayParams": "madfeed.primitives.hbt_array", "hbt_array": "madfeed.primitives.hbt_array",
    "NmosMirrorParams": "madfeed.primitives.nmos_mirror", "nmos_mirror": "madfeed.primitives.nmos_mirror",
    "ResistorStringParams": "madfeed.primitives.resistor_string",
    "resistor_string": "madfeed.primitives.resistor_string",
    "MimArrayParams": "madfeed.primitives.mim_array", "mim_array": "madfeed.primitives.mim_array",
    "InductorParams": "madfeed.primitives.inductor", "inductor": "madfeed.primitives.inductor",
    "GuardRingParams": "madfeed.primitives.guard_ring", "guard_ring": "madfeed.primitives.guard_ring",
    "Primitive": "madfeed.primitive", "Pin": "madfeed.primitive", "DrawingError": "madfeed.primitive",
    "new_layout": "madfeed.primitive", "write_cell": "madfeed.build",
}

__all__ = sorted(API)


def __getattr__(name):
    if name not in API:
        raise AttributeError(f"module 'madfeed' has no attribute {name!r}")
    return getattr(importlib.import_module(API[name]), name)


def __dir__():
    return sorted(set(globals()) | set(API))
