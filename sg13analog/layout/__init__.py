from .cap_array import cap_array
from .diff_pair import diff_pair
from .draw import Port, Primitive, contact, label, strap, via, via_stack, write_gds
from .guard_ring import guard_ring
from .kit import load_pcells, new_layout
from .ladder import resistor_ladder
from .mirror import cascode_mirror, mirror

__all__ = [
    "cap_array", "cascode_mirror", "contact", "diff_pair", "guard_ring", "label", "load_pcells", "mirror", "new_layout",
    "Port", "Primitive", "resistor_ladder", "strap", "via", "via_stack", "write_gds",
]
