"""Bit fields of the packed structs in rtl/sieslice_pkg.sv"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PACKAGE = os.path.join(ROOT, "rtl", "sieslice_pkg.sv")


def _text():
    with open(PACKAGE) as f:
        return f.read()


def parameters():
    """localparam int NAME = value, and the enumerations' names."""
    values = {}
    text = _text()
    for name, value in re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text):
        values[name] = int(value)
    for name, value in re.findall(r"(\w+)\s*=\s*4'd(\d+)", text):
        values[name] = int(value)
    return values


def fields(struct):
    """{field: (lsb, width)} of a packed struct, first field at the top."""
    text = _text()
    body = re.search(r"typedef struct packed \{([^{}]*)\}\s*" + struct + ";", text).group(1)
    params = parameters()
    members = []
    for line in body.splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        match = re.match(r"logic\s*((?:\[[^\]]+\])*)\s*(\w+);", line)
        assert match, f"unparsed struct line: {line}"
        width = 1
        for low_high in re.findall(r"\[([^:\]]+):([^\]]+)\]", match.group(1)):
            high, low = (eval(x, {}, dict(params)) for x in low_high)
            width *= high - low + 1
        members.append((match.group(2), width))
    total = sum(width for _, width in members)
    layout, top = {}, total
    for name, width in members:
        top -= width
        layout[name] = (top, width)
    return layout, total


def pack(struct, **values):
    """An integer holding the named fields of a packed struct."""
    layout, _ = fields(struct)
    word = 0
    for name, value in values.items():
        lsb, width = layout[name]
        assert 0 <= value < (1 << width), f"{name} = {value} does not fit {width} bits"
        word |= value << lsb
    return word


def unpack(struct, word):
    layout, _ = fields(struct)
    return {name: (word >> lsb) & ((1 << width) - 1) for name, (lsb, width) in layout.items()}
