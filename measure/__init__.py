from measure.errors import MeasureError
from measure import loop, netlist, post, response, step, stress, tail, wrdata

__all__ = ["MeasureError", "loop", "netlist", "post", "response", "step", "stress", "tail", "wrdata"]
