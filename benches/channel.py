"""Package channel: S-parameters, pulse response and FFT check."""

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
PKG = REPO / "lane" / "pkg.sp"
PLOT = REPO / "doc" / "channel_loss.png"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
Z0 = 50.0

CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rfac=1.00, cfac=1.00),
    "ss": dict(vdd=0.665, temp=100, rfac=1.15, cfac=1.15),
    "ff": dict(vdd=0.735, temp=0, rfac=0.85, cfac=0.85),
}

# Single-UI test pulse: 62.5 ps between the 50 % points, 10 ps linear edges,
# 1 V open-circuit behind 50 ohm.
UI = 62.5e-12
EDGE = 10e-12
PULSE_T0 = 20e-12

# How lane/pkg.sp was sized (per 0.625 mm segment, 40 segments; tt values):
#   Z0 50 ohm and 6.5 ps/mm give L = 325 pH/mm and C = 130 fF/mm.
#   Conductor: R(f) = sqrt(Rdc^2 + Rs^2 f/1GHz), Rdc = 0.08 ohm/mm; two R||L skin
#   branches fitted to it in log error over 0.2-20 GHz (within 15 %); Rs then set
#   so that the trace alone loses 5.0 dB at 8 GHz: Rs = 0.621 ohm/mm at 1 GHz.
#   Only Re Z is fitted: a sqrt(f) conductor has wL_int = R_ac, so the branches'
#   large internal inductance below 1 GHz is physical (the line is about 70 ohm
#   below 200 MHz, where it is electrically short).
#   Dielectric: G(f) = 2 pi f C tan(d), tan(d) = 0.02; two series R-C branches
#   fitted over 0.3-25 GHz (within 20 %). Their capacitance at 8 GHz is taken
#   out of the ground capacitor, and the skin branches' inductance at 8 GHz out
#   of the outer inductor, so that Z0 is 50 ohm at 8 GHz.
#   Coupling: Cm/C = 0.025; the inductive coupling then set for -25 dB FEXT at
#   8 GHz: K = 0.0525 (far-end crosstalk follows Lm/L - Cm/C of a microstrip
#   pair, so K near 0 would give the same |FEXT| with the opposite sign).
# The fit is a few lines of scipy least_squares on these closed forms; the
# values are rounded to three digits in the file.


class SpiceError(RuntimeError):
    """ngspice failed, or printed no usable data."""


def deck_header(corner="tt", title="sieslice package channel"):
    c = CORNERS[corner]
    return (
        f"* {title}\n"
        f".param vdd={c['vdd']} rfac={c['rfac']} cfac={c['cfac']} "
        f"cwire=1.5e-16 mm_sigma=0 gbps=16\n"
        f".temp {c['temp']}\n"
    )


def run_ngspice(deck, outputs, keep=None):
    """Run one deck in a fresh folder; return {file: (names, data)} of its wrdata files.

    Raises SpiceError when ngspice exits non-zero, reports an error, or leaves a
    data file missing, empty, non-numeric or non-finite.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")
    run = Path(tempfile.mkdtemp(prefix="sieslice_pkg_"))
    try:
        (run / ".spiceinit").write_text(f"osdi {OSDI}\n")
        (run / "deck.sp").write_text(deck)
        p = subprocess.run(
            [ngspice, "-b", "deck.sp"],
            cwd=run,
            capture_output=True,
            text=True,
            timeout=1800,
        )
        log = p.stdout + p.stderr
        (run / "deck.log").write_text(log)
        if p.returncode != 0:
            raise SpiceError(f"ngspice exit {p.returncode}:\n{log[-2000:]}")
        for line in log.splitlines():
            low = line.lower()
            if low.startswith("error") or "fatal" in low or "aborted" in low or "singular" in low:
                raise SpiceError(f"ngspice reported: {line}\n{log[-2000:]}")
        result = {}
        for name in outputs:
            result[name] = read_wrdata(run / name)
        return result
    finally:
        if keep:
            shutil.copytree(run, keep, dirs_exist_ok=True)
        shutil.rmtree(run, ignore_errors=True)


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no data file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path.name}: no data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as e:
        raise SpiceError(f"{path.name}: garbled data ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path.name}: {data.shape} does not match header {names}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: non-finite values")
    return names, data


def _instance(subckt, nodes):
    return f"X{subckt} {' '.join(nodes)} 0 {subckt}\n"


def s_params(subckt, nports, freqs, drive=None, corner="tt", netlist=None):
    """S-parameters of a subcircuit `subckt p1 .. pN vss` with 50 ohm ports.

    freqs: frequencies (Hz), 0 taken as 1 kHz. An even grid of three or more
    runs as one sweep, anything else point by point (ngspice's "ac lin 2"
    returns one point). Returns S[f, i, j] (complex), filled for the driven columns j
    (all ports when drive is None; port numbers from 1). Each driven port gets
    its own copy of the circuit: 1 V AC behind 50 ohm there, 50 ohm at the
    others; S_ij = 2 V_i / V_s and S_jj = 2 V_j / V_s - 1.
    """
    freqs = np.asarray(freqs, dtype=float)
    drive = list(range(1, nports + 1)) if drive is None else list(drive)
    want = np.where(freqs == 0.0, 1e3, freqs)
    if len(want) < 1 or np.any(want <= 0):
        raise ValueError("frequencies must be positive, or 0 for dc")
    dc = freqs[0] == 0.0
    fl = want[1:] if dc else want
    if len(fl) >= 3 and np.allclose(np.diff(fl), fl[1] - fl[0], rtol=1e-9):
        sweeps = ([(1, want[0])] if dc else []) + [(len(fl), fl[0], fl[-1])]
    else:
        sweeps = [(1, x) for x in want]
    deck = deck_header(corner, f"S-parameters of {subckt}")
    deck += netlist if netlist is not None else f".include {PKG}\n"
    probes = []
    for j in drive:
        nodes = [f"p{j}_{i}" for i in range(1, nports + 1)]
        deck += _instance(subckt, nodes).replace(f"X{subckt}", f"Xd{j}", 1)
        deck += f"Vs{j} s{j} 0 dc 0 ac 1\nRs{j} s{j} p{j}_{j} {Z0}\n"
        for i in range(1, nports + 1):
            if i != j:
                deck += f"Rt{j}_{i} p{j}_{i} 0 {Z0}\n"
        probes += [f"v({n})" for n in nodes]
    vecs = " ".join(probes)
    deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    files = []
    for k, sw in enumerate(sweeps):
        f1, f2 = sw[1], sw[-1]
        deck += f"ac lin {sw[0]} {f1:.9e} {f2:.9e}\nwrdata ac{k}.txt {vecs}\n"
        files.append(f"ac{k}.txt")
    deck += ".endc\n.end\n"
    out = run_ngspice(deck, files)
    rows = []
    for name in files:
        names, data = out[name]
        if names[0] != "frequency" or len(names) != 1 + 2 * len(probes):
            raise SpiceError(f"{name}: unexpected columns {names}")
        for k, pr in enumerate(probes):
            if names[1 + 2 * k] != pr:
                raise SpiceError(f"{name}: column {names[1 + 2 * k]} where {pr} expected")
        rows.append(data)
    data = np.vstack(rows)
    if len(data) != len(freqs):
        raise SpiceError(f"{len(data)} frequency points returned, {len(freqs)} asked")
    if not np.allclose(data[:, 0], want, rtol=1e-6):
        raise SpiceError("returned frequencies differ from those asked")
    v = data[:, 1::2] + 1j * data[:, 2::2]
    S = np.full((len(freqs), nports, nports), np.nan + 0j)
    for col, j in enumerate(drive):
        vj = v[:, col * nports:(col + 1) * nports]
        for i in range(1, nports + 1):
            S[:, i - 1, j - 1] = 2.0 * vj[:, i - 1] - (1.0 if i == j else 0.0)
    return S


def pulse_source(t, amp=1.0, width=UI, edge=EDGE, t0=PULSE_T0):
    """The trapezoid test pulse at times t (50 % points at t0 and t0 + width)."""
    pts = pulse_pwl(amp, width, edge, t0)
    return np.interp(t, pts[:, 0], pts[:, 1])


def pulse_pwl(amp=1.0, width=UI, edge=EDGE, t0=PULSE_T0):
    return np.array([
        [0.0, 0.0],
        [t0 - edge / 2, 0.0],
        [t0 + edge / 2, amp],
        [t0 + width - edge / 2, amp],
        [t0 + width + edge / 2, 0.0],
    ])


def pulse_spectrum(f, amp=1.0, width=UI, edge=EDGE, t0=PULSE_T0):
    """Fourier transform of the trapezoid: a width-long rectangle smoothed by an edge-long one."""
    return amp * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * (t0 + width / 2))


def pulse_response(subckt, nports, tstop=2e-9, tmax=0.5e-12, drive=1, sense=2, corner="tt",
                   netlist=None, amp=1.0):
    """Transient pulse through 50 ohm into port `drive`, 50 ohm at every other port.

    Returns (t, v_sense, seconds of ngspice wall time). Checks that the run
    reached tstop.
    """
    deck = deck_header(corner, f"pulse response of {subckt}")
    deck += netlist if netlist is not None else f".include {PKG}\n"
    nodes = [f"p{i}" for i in range(1, nports + 1)]
    deck += _instance(subckt, nodes)
    pwl = " ".join(f"{a:.6e} {b:.6e}" for a, b in pulse_pwl(amp))
    deck += f"Vs src 0 pwl({pwl})\nRs src p{drive} {Z0}\n"
    for i in range(1, nports + 1):
        if i != drive:
            deck += f"Rt{i} p{i} 0 {Z0}\n"
    deck += (
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}\n"
        f"wrdata tran.txt v(p{sense})\n.endc\n.end\n"
    )
    t_start = time.perf_counter()
    out = run_ngspice(deck, ["tran.txt"])
    elapsed = time.perf_counter() - t_start
    names, data = out["tran.txt"]
    if names != ["time", f"v(p{sense})"]:
        raise SpiceError(f"tran.txt: unexpected columns {names}")
    if abs(data[-1, 0] - tstop) > 1e-3 * tstop or len(data) < 10:
        raise SpiceError(f"transient stopped at {data[-1, 0]:.4e} s of {tstop:.4e} s")
    return data[:, 0], data[:, 1], elapsed


def pulse_from_s21(f, s21, t, amp=1.0):
    """Pulse at the far port predicted from S21 on the grid f = 0, df, .., N df.

    V_out(f) = V_source(f) S21(f) / 2 (50 ohm source and load); the inverse FFT
    runs over 1/df with the spectrum zero above f[-1]; returned at times t.
    """
    f = np.asarray(f)
    df = f[1] - f[0]
    if f[0] != 0.0 or not np.allclose(np.diff(f), df, rtol=1e-9):
        raise ValueError("S21 must be on an even grid from 0")
    dt = 0.25e-12
    m = int(round(1.0 / (df * dt)))
    if m // 2 + 1 < len(f):
        raise ValueError("time step too coarse for the frequency span")
    spec = np.zeros(m // 2 + 1, dtype=complex)
    spec[:len(f)] = pulse_spectrum(f, amp) * s21 / 2.0
    x = np.fft.irfft(spec / dt, n=m)
    tg = np.arange(m) * dt
    if np.max(t) > tg[-1]:
        raise ValueError("time beyond the FFT window")
    return np.interp(t, tg, x)


def compare_pulse(t, v_tran, v_fft):
    """Worst difference as % of the transient peak, and peak-time difference in ps."""
    pk = np.max(np.abs(v_tran))
    err = 100.0 * np.max(np.abs(v_tran - v_fft)) / pk
    dtp = (peak_time(t, v_fft) - peak_time(t, v_tran)) * 1e12
    return err, dtp


def peak_time(t, v):
    """Vertex of a parabola through the samples within 2 % of the peak.

    The sampled maximum alone wanders by a picosecond or more on a flat top.
    """
    i = int(np.argmax(v))
    lo, hi = i, i
    while lo > 0 and v[lo - 1] >= 0.98 * v[i]:
        lo -= 1
    while hi < len(v) - 1 and v[hi + 1] >= 0.98 * v[i]:
        hi += 1
    if hi - lo < 2:
        return t[i]
    tc = t[lo:hi + 1] - t[i]
    a, b, _ = np.polyfit(tc, v[lo:hi + 1], 2)
    return t[i] - b / (2 * a) if a < 0 else t[i]


def fft_grid(df=0.25e9, fmax=200e9):
    return np.arange(0, int(round(fmax / df)) + 1) * df


def pulse_check(subckt="pkg_channel", nports=4, corner="tt", tstop=1.5e-9, netlist=None):
    """Transient pulse against the FFT of the same netlist's S21.

    Returns dict with t, v_tran, v_fft, error (% of peak), peak shift (ps) and
    the transient wall time.
    """
    f = fft_grid()
    S = s_params(subckt, nports, f, drive=[1], corner=corner, netlist=netlist)
    t, v, sec = pulse_response(subckt, nports, tstop=tstop, corner=corner, netlist=netlist)
    tu = np.arange(0.0, tstop, 0.25e-12)
    vt = np.interp(tu, t, v)
    vf = pulse_from_s21(f, S[:, 1, 0], tu)
    err, dtp = compare_pulse(tu, vt, vf)
    return dict(t=tu, v_tran=vt, v_fft=vf, error_pct=err, peak_shift_ps=dtp, tran_s=sec)


def db(x):
    return 20.0 * np.log10(np.abs(x))


def at(f, y, f0):
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > 1e-6 * f0:
        raise ValueError(f"{f0} Hz not on the grid")
    return y[i]


def write_touchstone(path, corner="tt", f=None):
    """Write the 4-port S-parameters of pkg_channel (ports vtx vrx atx arx) to path."""
    f = np.arange(1, 801) * 50e6 if f is None else np.asarray(f)
    S = s_params("pkg_channel", 4, f, corner=corner)
    lines = [
        f"! sieslice pkg_channel, corner {corner}, 50 ohm ports",
        "! port 1 vtx, 2 vrx (victim), 3 atx, 4 arx (aggressor)",
        "# GHZ S RI R 50",
    ]
    for k, fk in enumerate(f):
        for i in range(4):
            row = " ".join(f"{S[k, i, j].real: .9e} {S[k, i, j].imag: .9e}" for j in range(4))
            lines.append((f"{fk / 1e9:.6f} " if i == 0 else "           ") + row)
    Path(path).write_text("\n".join(lines) + "\n")
    return S


def report(corner="tt", plot=PLOT):
    f = np.arange(1, 401) * 50e6
    St = s_params("pkg_trace", 4, f, drive=[1, 3], corner=corner)
    Sc = s_params("pkg_channel", 4, f, drive=[1, 3], corner=corner)
    pc = pulse_check(corner=corner)
    res = {
        "trace_loss_db_8g": -db(at(f, St[:, 1, 0], 8e9)),
        "channel_loss_db_8g": -db(at(f, Sc[:, 1, 0], 8e9)),
        "fext_db_8g": db(at(f, St[:, 1, 2], 8e9)),
        "channel_fext_db_8g": db(at(f, Sc[:, 1, 2], 8e9)),
        "trace_delay_ps": _delay(f, St[:, 1, 0], 8e9) * 1e12,
        "pulse_fft_error_pct": pc["error_pct"],
        "pulse_peak_shift_ps": pc["peak_shift_ps"],
        "pulse_tran_s": pc["tran_s"],
    }
    if plot:
        _plot(f, St, Sc, plot, corner)
    return res


def _delay(f, s21, f0):
    ph = np.unwrap(np.angle(s21))
    return -at(f, ph, f0) / (2 * np.pi * f0)


def _plot(f, St, Sc, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    g = f / 1e9
    ax.plot(g, db(St[:, 1, 0]), label="trace S21 (25 mm)")
    ax.plot(g, db(Sc[:, 1, 0]), label="channel S21 (pads, bumps, trace)")
    ax.plot(g, db(St[:, 1, 2]), label="trace FEXT")
    ax.plot(g, db(Sc[:, 1, 2]), "--", label="channel FEXT")
    ax.axvline(8, color="0.6", lw=0.8)
    ax.set_xlim(0, 20)
    ax.set_ylim(-50, 1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title(f"sieslice package, {corner}, 50 ohm ports")
    ax.grid(True, lw=0.4)
    ax.legend(loc="lower left", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("report", help="losses, FEXT, pulse check; writes doc/channel_loss.png")
    r.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    r.add_argument("--no-plot", action="store_true")
    s = sub.add_parser("touchstone", help="write the .s4p of pkg_channel")
    s.add_argument("path")
    s.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    p = sub.add_parser("tran", help="time a transient of pkg_channel")
    p.add_argument("--tstop", type=float, default=5e-9)
    p.add_argument("--tmax", type=float, default=0.5e-12)
    p.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    a = ap.parse_args(argv)
    if a.cmd == "report":
        res = report(a.corner, plot=None if a.no_plot else PLOT)
        for k, v in res.items():
            print(f"{k} = {v:.3f}")
    elif a.cmd == "touchstone":
        write_touchstone(a.path, a.corner)
        print(f"wrote {a.path}")
    elif a.cmd == "tran":
        _, _, sec = pulse_response("pkg_channel", 4, tstop=a.tstop, tmax=a.tmax, corner=a.corner)
        print(f"pkg_channel_tran_s = {sec:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
