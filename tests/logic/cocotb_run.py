"""Builds a block on Verilator and runs its cocotb tests, known misses apart"""

import os
import time
import xml.etree.ElementTree as ElementTree

import cocotb_tools.runner as runner

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
BUILD = os.path.join(ROOT, "build", "logic")
KNOWN_MISSES = os.path.join(HERE, "known_misses.txt")

# two cores for the C++ build, as the machine is shared
runner.MAX_PARALLEL_BUILD_JOBS = 2


def sources():
    with open(os.path.join(ROOT, "rtl", "sources.f")) as f:
        return [os.path.join(ROOT, line.strip()) for line in f if line.strip()]


def known_misses():
    """Test names (module.test) listed as known misses, with their reasons."""
    misses = {}
    with open(KNOWN_MISSES) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if line:
                name, _, reason = line.partition(" ")
                misses[name] = reason.strip()
    return misses


def results(xml_file):
    """(test name, passed) for each test case in a cocotb results file."""
    tree = ElementTree.parse(xml_file)
    cases = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def run(top, module):
    """Build top, run the cocotb module against it; fail on a test not listed as a known miss."""
    build_dir = os.path.join(BUILD, top)
    simulator = runner.get_runner("verilator")
    start = time.time()
    print(f"{module}: building {top} on Verilator", flush=True)
    simulator.build(
        sources=[runner.VerilatorControlFile(os.path.join(ROOT, "rtl", "lint.vlt"))] + sources(),
        hdl_toplevel=top,
        build_dir=build_dir,
        build_args=["--timing"],
        timescale=("1ns", "1ps"),
    )
    print(f"{module}: built in {time.time() - start:.0f} s, running", flush=True)

    # The runner exits on a failure under pytest; read its results file here
    # instead, so that known misses are told apart.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        xml_file = simulator.test(
            test_module=module,
            hdl_toplevel=top,
            build_dir=build_dir,
            test_dir=os.path.join(build_dir, module),
            extra_env={"PYTHONPATH": os.pathsep.join([HERE, ROOT])},
        )
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test

    cases = results(xml_file)
    misses = known_misses()
    for name, passed in cases:
        listed = f"{module}.{name}" in misses
        print(f"{module}.{name}: {'pass' if passed else 'FAIL'}{' (known miss)' if listed and not passed else ''}")
    print(f"{module}: {len(cases)} tests in {time.time() - start:.0f} s", flush=True)
    assert cases, f"{module}: no test ran"
    unlisted = [name for name, passed in cases if not passed and f"{module}.{name}" not in misses]
    assert not unlisted, f"{module}: failing tests not listed as known misses: {unlisted}"
