"""Lane bench's pipe-mode run and aggressor mux on toy decks"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_deck import tcl as deck_tcl  # noqa: E402

PAUSING = """* toy: a divider that pauses
v1 a 0 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
set num_threads=1
stop when time > 1n
tran 10p 5n 0 10p uic
delete all
let n = length(time) - 1
let x = v(b)[n]
echo x_v = $&x
echo sieslice paused first
.endc
.end
"""


def tcl(script, tmp_path):
    """A Tcl script with the runner's procedures loaded, ngspice at nice 0."""
    return deck_tcl(f"set ::nice 0\n{script}", tmp_path)


def toy_run(tmp_path, deck):
    run = tmp_path / "run"
    run.mkdir()
    (run / "deck.sp").write_text(deck)
    return run


def test_pipe_pauses_takes_commands_and_ends(tmp_path):
    print("the deck pauses with its figure read at 1 ns; the bench's commands go on; the run ends complete")
    run = toy_run(tmp_path, PAUSING)
    out = tcl(f"""
set run {{{run}}}
pipe_start $run
pipe_wait first
puts "paused x_v = [dict get $::pipe(figures) x_v]"
pipe_send "alter v1 dc = 2\\nresume\\nmeas tran y find v(b) at=4.5n\\necho y_v = \\$&y\\necho sieslice run complete\\nquit\\n"
pipe_wait done
check_log $run
puts "y_v = [dict get [measures $run] y_v]"
""", tmp_path)
    assert out.returncode == 0, out.stderr
    # 500 ohm and 1 pF from zero, read at 1 ns: 0.5 (1 - exp(-2))
    assert abs(float(re.search(r"paused x_v = (\S+)", out.stdout).group(1)) - 0.4323) < 0.005
    assert abs(float(re.search(r"^y_v = (\S+)", out.stdout, re.M).group(1)) - 1.0) < 0.01
    log = (run / "run.log").read_text()
    commands = (run / "commands.log").read_text()
    assert "alter v1 dc = 2" not in log and "alter v1 dc = 2" in commands
    assert re.search(r"^sieslice run complete$", log, re.M)
    assert re.search(r"^sieslice paused first$", log, re.M)


def test_pipe_ending_before_its_pause_fails(tmp_path):
    run = toy_run(tmp_path, PAUSING.replace("echo sieslice paused first", "quit"))
    out = tcl(f"pipe_start {{{run}}}\npipe_wait first\nputs reached", tmp_path)
    assert out.returncode != 0 and "reached" not in out.stdout
    assert "ended before" in out.stderr


def test_pipe_complete_marker_only_as_output(tmp_path):
    print("a run whose complete marker is only a command it was sent fails its log check")
    run = toy_run(tmp_path, PAUSING)
    out = tcl(f"""
set run {{{run}}}
pipe_start $run
pipe_wait first
pipe_send "resume\\n* sieslice run complete\\nquit\\n"
pipe_wait done
check_log $run
puts checked
""", tmp_path)
    assert out.returncode != 0 and "checked" not in out.stdout
    assert "* sieslice run complete" in (run / "commands.log").read_text()
    assert "did not reach its end" in out.stderr


def mux_deck(select, switch_to):
    """Bits 1 and 15 high at 100 ps a UI; the aggressor at phases 0, 0.25 and 0.5 UI."""
    bits = " ".join("1" if k in (1, 15) else "0" for k in range(30))
    return f"""
set ::ui 100e-12
set ::vdd_tx 0.7
set text "* toy: aggressor mux\\n[aggressor_mux {{{bits}}} {{0 0.25 0.5}} {select}]rl ains 0 1k\\n"
append text ".control\\nset num_threads=1\\nstop when time > 1n\\ntran 1p 2.5n 0 1p uic\\ndelete all\\n"
append text "[aggressor_alters 3 {switch_to}]resume\\n"
append text "meas tran first when v(ains)=0.35 rise=1\\nmeas tran second when v(ains)=0.35 rise=2\\n"
append text "echo first_s = \\$&first\\necho second_s = \\$&second\\necho sieslice run complete\\n.endc\\n.end\\n"
puts $text
"""


def crossings(tmp_path, select, switch_to):
    made = tcl(mux_deck(select, switch_to), tmp_path)
    assert made.returncode == 0, made.stderr
    deck = tmp_path / f"mux_{select}_{switch_to}.sp"
    deck.write_text(made.stdout)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+_s) = (\S+)", run.stdout, re.M))
    assert set(figures) == {"first_s", "second_s"}, run.stdout + run.stderr
    return float(figures["first_s"]), float(figures["second_s"])


def test_aggressor_mux_follows_its_select(tmp_path):
    print("bit 1 crosses at 1 UI + phase + a tenth UI; after the switch bit 15 crosses at the new phase")
    first, second = crossings(tmp_path, 1, 2)
    assert abs(first - 135e-12) < 1.5e-12
    assert abs(second - 1560e-12) < 1.5e-12
    first, second = crossings(tmp_path, 2, 0)
    assert abs(first - 160e-12) < 1.5e-12
    assert abs(second - 1510e-12) < 1.5e-12


def test_aggressor_alters_select_one_phase(tmp_path):
    out = tcl("puts [aggressor_alters 4 2]", tmp_path)
    assert out.returncode == 0, out.stderr
    levels = re.findall(r"^alter vasel(\d) dc = (\d)$", out.stdout, re.M)
    assert levels == [("0", "0"), ("1", "0"), ("2", "1"), ("3", "0")]


def test_code_alters_match_the_clock_path_map(tmp_path):
    out = tcl("""
set ::vdd 0.7
foreach code {0 5 16 31 47 63} { puts "$code [code_alters $code]" }
puts "levels [code_levels 5]"
""", tmp_path)
    assert out.returncode == 0, out.stderr
    blocks = re.findall(r"^(\d+) (alter vw0 .*?)(?=^\d+ alter|^levels)", out.stdout, re.M | re.S)
    assert len(blocks) == 6
    for code, text in blocks:
        code = int(code)
        levels = dict(re.findall(r"alter v(\w+) dc = (\S+)", text))
        units = sum(float(levels[f"w{k}"]) > 0 for k in range(16))
        quadrant = code // 16
        expected = code % 16 if quadrant in (1, 3) else 16 - code % 16
        assert units == expected, code
        assert (float(levels["s0"]) > 0, float(levels["s1"]) > 0) == \
            {0: (False, False), 1: (True, False), 2: (True, True), 3: (False, True)}[quadrant], code
