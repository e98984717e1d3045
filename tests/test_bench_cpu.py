"""The benches' CPU time: the process's own and its waited-for children's"""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "benches", "sieslice.tcl")


def tcl(script, tmp_path):
    path = tmp_path / "driver.tcl"
    path.write_text(f"source {{{RUNNER}}}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def stat_line(name, utime, stime, cutime, cstime):
    # fields 3 to 13, then utime, stime, cutime, cstime, then the rest
    return f"4242 ({name}) S 1 4242 4242 0 -1 4194304 900 0 0 0 {utime} {stime} {cutime} {cstime} 20 0 1 0"


def stat_cpu(tmp_path, line, ticks=100):
    """stat_cpu on a line: the figure, or None where the proc failed"""
    out = tcl(f"puts [stat_cpu {{{line}}} {ticks}]", tmp_path)
    return float(out.stdout) if out.returncode == 0 else None


def test_sums_own_and_children_ticks(tmp_path):
    assert stat_cpu(tmp_path, stat_line("tclsh", 300, 20, 5000, 180)) == 55.0


def test_children_count_apart_from_own(tmp_path):
    # the same total from own time alone and from children's alone: no field counted twice
    own = stat_cpu(tmp_path, stat_line("x", 1000, 0, 0, 0))
    children = stat_cpu(tmp_path, stat_line("x", 0, 0, 0, 1000))
    assert own == children == 10.0


def test_name_with_spaces_and_parentheses(tmp_path):
    assert stat_cpu(tmp_path, stat_line("odd) name (x", 100, 0, 200, 0)) == 3.0


def test_ticks_scale_the_figure(tmp_path):
    assert stat_cpu(tmp_path, stat_line("tclsh", 250, 0, 0, 0), 250) == 1.0


def test_garbled_lines_fail(tmp_path):
    for line in ("4242 tclsh S 1 2", stat_line("tclsh", 1, 2, "x", 4), "4242 (tclsh) S 1 2 3"):
        out = tcl(f"puts [stat_cpu {{{line}}} 100]", tmp_path)
        assert out.returncode != 0, line
        assert "process stat" in out.stderr
    out = tcl(f"puts [stat_cpu {{{stat_line('tclsh', 1, 2, 3, 4)}}} 0]", tmp_path)
    assert out.returncode != 0


def test_a_waited_child_counts(tmp_path):
    # a child that burns half a second of CPU, waited for by exec
    burn = "import time\\nend = time.process_time() + 0.5\\nwhile time.process_time() < end: pass"
    script = (f"set before [bench_cpu]\n"
              f"exec python3 -c \"{burn}\"\n"
              f"puts \"$before [bench_cpu]\"")
    out = tcl(script, tmp_path)
    assert out.returncode == 0, out.stderr
    before, after = (float(word) for word in out.stdout.split())
    assert before < 0.3
    assert 0.45 <= after - before < 1.0


def test_logic_bench_counts_its_children():
    import sys
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import logic
    before = logic.cpu_seconds()
    burn = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"
    subprocess.run(["python3", "-c", burn], check=True)
    assert 0.45 <= logic.cpu_seconds() - before < 1.0
