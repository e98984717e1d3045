"""Corner header for runs outside signoff

Reads the corners of signoff/sieslice.limits.toml and writes the header that
signoff would hand a bench: model file, temperature and the corner's
parameters.  Used by `make lane` and the tests, never by signoff runs.

A run outside signoff may cross a named corner with temp=, vdd= and vdd_tx=
(the transmit die's supply: driver and aggressor) on top of its parameters.
"""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sieslice.limits.toml")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name):
    with open(LIMITS, "rb") as f:
        limits = tomllib.load(f)
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corner.py: no corner {name} in {LIMITS}")


# keys that replace a corner's own temperature or supply
CROSSING = ("temp", "vdd", "vdd_tx")


def crossed(entry, overrides):
    """The corner with its temperature and supplies replaced, and the rest"""
    entry = dict(entry)
    rest = {}
    for key, value in (overrides or {}).items():
        if key in CROSSING:
            try:
                entry[key] = float(value)
            except ValueError:
                raise SystemExit(f"corner.py: {key}={value} is not a number")
        else:
            rest[key] = value
    return entry, rest


def header(entry, overrides=None):
    entry, rest = crossed(entry, overrides)
    params = dict(entry["params"])
    params.update(rest)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    label = " ".join(f"{key}={overrides[key]}" for key in CROSSING if key in (overrides or {}))
    lines = [
        f"* {entry['name']} {label}".rstrip(),
        f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    if "vdd_tx" in entry:
        lines.append(f".param vdd_tx={entry['vdd_tx']}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n", params


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: corner.py CORNER HEADER_PATH [key=value ...]")
    entry = corner(argv[1])
    overrides = dict(item.split("=", 1) for item in argv[3:])
    text, params = header(entry, overrides)
    entry, _ = crossed(entry, overrides)
    with open(argv[2], "w") as f:
        f.write(text)
    # shell assignments for the caller, as signoff's environment would give them
    print(f"SIGNOFF_CORNER={entry['name']}")
    print(f"SIGNOFF_PROCESS={entry['process']}")
    print(f"SIGNOFF_VDD={entry['vdd']}")
    print(f"SIGNOFF_TEMP={entry['temp']}")
    if "vdd_tx" in entry:
        print(f"SIESLICE_VDD_TX={entry['vdd_tx']}")
    for key, value in params.items():
        print(f"SIGNOFF_{key.upper()}={value}")


if __name__ == "__main__":
    main(sys.argv)
