from .diff_pair import diff_pair
from .draw import Port, Primitive, label, write_gds
from .guard_ring import guard_ring
from .kit import load_pcells, new_layout

__all__ = ["diff_pair", "guard_ring", "label", "load_pcells", "new_layout", "Port", "Primitive", "write_gds"]
