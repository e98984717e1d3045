"""Corner header for runs outside signoff

Reads the corners of signoff/sieslice.limits.toml and writes the header that
signoff would hand a bench: model file, temperature and the corner's
parameters.  Used by `make lane` and the tests, never by signoff runs.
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


def header(entry, overrides=None):
    params = dict(entry["params"])
    params.update(overrides or {})
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* {entry['name']}",
        f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n", params


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: corner.py CORNER HEADER_PATH [key=value ...]")
    entry = corner(argv[1])
    overrides = dict(item.split("=", 1) for item in argv[3:])
    text, params = header(entry, overrides)
    with open(argv[2], "w") as f:
        f.write(text)
    # shell assignments for the caller, as signoff's environment would give them
    print(f"SIGNOFF_CORNER={entry['name']}")
    print(f"SIGNOFF_PROCESS={entry['process']}")
    print(f"SIGNOFF_VDD={entry['vdd']}")
    print(f"SIGNOFF_TEMP={entry['temp']}")
    for key, value in params.items():
        print(f"SIGNOFF_{key.upper()}={value}")


if __name__ == "__main__":
    main(sys.argv)
