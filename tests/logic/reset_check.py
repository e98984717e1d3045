"""Reset test of sieslice_logic in Icarus"""

import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "tests", "logic", "reset_tb.sv")


def sources(root):
    with open(os.path.join(root, "rtl", "sources.f")) as f:
        return [os.path.join(root, line.strip()) for line in f if line.strip()]


def run(root=ROOT, work=None):
    """Elaborate, compile and run the reset bench; (passed, log text)."""
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            return False, f"{tool} not found: the reset test cannot run"
    work = work or tempfile.mkdtemp(prefix="reset_")
    netlist = os.path.join(work, "sieslice_logic_elab.v")
    image = os.path.join(work, "reset.vvp")
    log = []

    # Icarus 13 refuses the unpacked structs of the PeakRDL register block,
    # so Yosys elaborates the design (read_slang, proc, no optimisation) and
    # writes it as Verilog for Icarus.
    script = f"read_slang {' '.join(sources(root))}; hierarchy -top sieslice_logic; proc; bwmuxmap; write_verilog -noattr {netlist}"
    steps = [
        ("elaborate (yosys read_slang, proc)", ["yosys", "-q", "-p", script]),
        ("compile (iverilog -g2012)", ["iverilog", "-g2012", "-o", image, "-s", "reset_tb", BENCH, netlist]),
        ("run (vvp)", ["vvp", "-n", image]),
    ]
    for name, command in steps:
        print(f"reset test: {name}", flush=True)
        out = subprocess.run(command, capture_output=True, text=True, timeout=600)
        log.append(out.stdout + out.stderr)
        if out.returncode != 0:
            return False, "\n".join(log) + f"\n{name} exited {out.returncode}"
    text = "\n".join(log)
    passed = "RESET PASS" in text and "RESET FAIL" not in text
    return passed, text


def run_with_patch(patch):
    """The reset test on a copy of rtl/ and regmap/ with a patch applied."""
    with tempfile.TemporaryDirectory(prefix="reset_fault_") as copy:
        for folder in ("rtl", "regmap"):
            shutil.copytree(os.path.join(ROOT, folder), os.path.join(copy, folder))
        out = subprocess.run(["patch", "--fuzz=0", "-p1", "-d", copy, "-i", patch], capture_output=True, text=True)
        if out.returncode != 0:
            return None, out.stdout + out.stderr
        return run(copy, work=copy)


if __name__ == "__main__":
    passed, text = run()
    print(text)
    sys.exit(0 if passed else 1)
