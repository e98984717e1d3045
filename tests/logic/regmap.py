"""Register addresses and fields, from regmap/sieslice.rdl by the SystemRDL compiler"""

import os
from functools import lru_cache

from systemrdl import RDLCompiler
from systemrdl.node import FieldNode

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RDL = os.path.join(ROOT, "regmap", "sieslice.rdl")


@lru_cache(maxsize=1)
def registers():
    """{"status": (address, {field: (lsb, width)}), "step[2].took": ...}"""
    compiler = RDLCompiler()
    compiler.compile_file(RDL)
    root = compiler.elaborate()
    table = {}
    for node in root.descendants(unroll=True):
        if isinstance(node, FieldNode):
            register = node.parent
            path = register.get_path().split(".", 1)[1]
            address, fields = table.setdefault(path, (register.absolute_address, {}))
            fields[node.inst_name] = (node.lsb, node.width)
    return table


def address(name):
    return registers()[name][0]


def field(name, value, word):
    """A field's value out of a register word."""
    lsb, width = registers()[name][1][value]
    return (word >> lsb) & ((1 << width) - 1)


def word(name, **values):
    """A register word with the named fields set."""
    result = 0
    for key, value in values.items():
        lsb, width = registers()[name][1][key]
        assert 0 <= value < (1 << width)
        result |= value << lsb
    return result
