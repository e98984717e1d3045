"""Deck runner: assembly of a hand deck and the check of its log, with no kit"""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "benches", "sieslice.tcl")

TOY = """* toy: one divider
.param ratio=0.5
.include ../lane/rx_retime.sp
.include lane/tx_path.sp
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 1k
.control
op
let x = v(b)
echo "half_v = $&x"
echo sieslice run complete
.endc
.end
"""


def tcl(script, tmp_path):
    """Run a Tcl script with the runner's procedures loaded."""
    path = tmp_path / "driver.tcl"
    path.write_text(f"source {{{RUNNER}}}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def assemble(text, tmp_path, overrides=""):
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    script = (
        f"puts -nonewline [deck_text {{{deck}}} /run/header.spice /run/cells.spice "
        f"{{{ROOT}}} {{{overrides}}}]"
    )
    return tcl(script, tmp_path)


def test_title_includes_and_levels(tmp_path):
    out = assemble(TOY, tmp_path)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert lines[0] == "* toy: one divider"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [
        ".include /run/header.spice",
        ".include /run/cells.spice",
        f".include {ROOT}/lane/rx_retime.sp",
        f".include {ROOT}/lane/tx_path.sp",
    ]
    assert lines.index(".include /run/header.spice") < lines.index(".param ratio=0.5")
    assert lines[-1] == ".end"


def test_overrides_follow_the_circuit(tmp_path):
    out = assemble(TOY, tmp_path, "ratio=0.25 mm_sigma=0.01")
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    control = lines.index(".control")
    assert lines[control - 2:control] == [".param ratio=0.25", ".param mm_sigma=0.01"]
    assert lines.index(".param ratio=0.5") < control - 2


@pytest.mark.parametrize(
    "line",
    [
        ".include ../build/netlist/tx_driver.spice",
        ".include /nokit/models/ngspice/7nm_TT.pm",
        ".lib /nokit/models/corners.lib tt",
        ".include lane/nolevel.sp",
        ".param vdd=0.7",
        ".param cwire=1.5e-16 gbps=16",
        ".temp 25",
        ".options temp=25",
        ".if (corner == 1)",
    ],
)
def test_corner_lines_refused(tmp_path, line):
    out = assemble(TOY.replace(".param ratio=0.5", line), tmp_path)
    assert out.returncode != 0
    assert "sieslice:" in out.stderr


def test_corner_loop_refused(tmp_path):
    out = assemble(TOY.replace("op\n", "foreach corner 0 1 2\nop\nend\n"), tmp_path)
    assert out.returncode != 0
    assert "one run is one corner" in out.stderr


def test_deck_without_end_marker_fails(tmp_path):
    out = assemble(TOY.replace("echo sieslice run complete\n", ""), tmp_path)
    assert out.returncode != 0
    assert "sieslice run complete" in out.stderr


def test_marker_must_be_last(tmp_path):
    text = TOY.replace("echo sieslice run complete\n", "echo sieslice run complete\nprint x\n")
    out = assemble(text, tmp_path)
    assert out.returncode != 0


def check(log, tmp_path, status="ok"):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(log)
    return tcl(f"array set ::status [list {{{run}}} {status}]\ncheck_log {{{run}}}\nputs passed", tmp_path)


def test_log_complete_passes(tmp_path):
    out = check("half_v = 0.35\nsieslice run complete\n", tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.strip() == "passed"


def test_log_with_error_line_fails(tmp_path):
    out = check("Error: no such vector x\nsieslice run complete\n", tmp_path)
    assert out.returncode != 0
    assert "no such vector" in out.stderr


def test_log_without_end_fails(tmp_path):
    out = check("half_v = 0.35\n", tmp_path)
    assert out.returncode != 0


def test_log_of_failed_exit_fails(tmp_path):
    out = check("sieslice run complete\n", tmp_path, status="exit")
    assert out.returncode != 0


def test_figures_are_echo_lines(tmp_path):
    log = "tr20                =  9.1e-10\nhalf_v = 0.35\nrise_ps = 7.09\n"
    out = tcl(f"puts [deck_figures {{{log}}}]", tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.split() == ["half_v", "0.35", "rise_ps", "7.09"]


def test_figure_named_error_refused(tmp_path):
    out = assemble(TOY.replace('echo "half_v', 'echo "errors = 0"\necho "half_v'), tmp_path)
    assert out.returncode != 0
    assert "must not hold 'error'" in out.stderr


STEPPED = """Warning: singular matrix:  check node xrt.xbuf2.m

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node pr1

Warning: True gmin stepping failed
Note: Starting source stepping
{end}

Initial Transient Solution
half_v = 0.35
{tail}sieslice run complete
"""


def test_log_operating_point_stepping_failed_fails(tmp_path):
    out = check(STEPPED.format(end="Warning: source stepping failed", tail=""), tmp_path)
    assert out.returncode != 0
    assert "singular matrix" in out.stderr


def test_log_singular_in_transient_fails(tmp_path):
    tail = "Warning: singular matrix:  check node p3\n"
    out = check(STEPPED.format(end="Note: Source stepping completed", tail=tail), tmp_path)
    assert out.returncode != 0
    assert "singular matrix" in out.stderr


SEEDED = """* seeds: two resistors with mismatch
.param s=0.1
v1 a 0 1
r1 a b {1k*(1+agauss(0,s,1))}
r2 b 0 {1k*(1+agauss(0,s,1))}
.control
foreach seed 1 2 3
  setseed $seed
  mc_source
  op
  let x = v(b)
  echo "seed{$seed}_v = $&x"
end
echo sieslice run complete
.endc
.end
"""

HEADER = "* tt\n.include /nokit/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"


def assemble_seeded(text, tmp_path):
    deck = tmp_path / "seeds.sp"
    deck.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    script = f"puts -nonewline [deck_text {{{deck}}} {{{header}}} /run/cells.spice {{{ROOT}}} {{}}]"
    return tcl(script, tmp_path)


def test_seeded_deck_gets_header_without_its_seed(tmp_path):
    out = assemble_seeded(SEEDED, tmp_path)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert not any("seed=" in line for line in lines if line.startswith("."))
    assert ".temp 25" in lines and ".param vdd=0.7" in lines
    assert ".include /run/cells.spice" in lines
    assert not any("header.spice" in line for line in lines)


def test_seeded_deck_own_seed_refused(tmp_path):
    out = assemble_seeded(SEEDED.replace(".param s=0.1", ".param s=0.1\n.option seed=5"), tmp_path)
    assert out.returncode != 0
    assert "setseed" in out.stderr


def seed_values(deck, tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    values = dict(line.split(" = ") for line in out.stdout.splitlines() if line.startswith("seed"))
    assert len(values) == 3, out.stdout
    return values


def test_header_seed_would_pin_every_draw(tmp_path):
    # the trap the runner avoids: with .option seed in the deck, setseed does nothing
    deck = SEEDED.replace(".param s=0.1", ".option seed=1\n.param s=0.1")
    values = seed_values(deck, tmp_path)
    assert len(set(values.values())) == 1


def test_seeded_run_draws_differ_by_seed(tmp_path):
    out = assemble_seeded(SEEDED, tmp_path)
    assert out.returncode == 0, out.stderr
    kitless = [line for line in out.stdout.splitlines() if not line.startswith(".include")]
    values = seed_values("\n".join(kitless) + "\n", tmp_path)
    assert len(set(values.values())) == 3
    # seed 1 draws what the header's .option seed=1 would have drawn
    single = SEEDED.replace(".param s=0.1", ".option seed=1\n.param s=0.1")
    assert values["seed1_v"] == seed_values(single, tmp_path)["seed1_v"]
