"""Return loss from a pulsed and a quiet transient run"""

import argparse
import os
import sys

import numpy as np

STEP = 0.25e-12
WINDOW = 230e-12


def load(run):
    path = os.path.join(run, "wave.txt")
    if not os.path.exists(path):
        raise SystemExit(f"s11: {run} has no waveforms")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"s11: {path} is unreadable: {error}")
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise SystemExit(f"s11: {path} has {data.shape} values, expected time, pad, port")
    return data[:, 0], data[:, 1]


def triangle(t, centre, width, height):
    return height * np.clip(1 - np.abs(t - centre) / width, 0, None)


def gamma(freq, t_pulse, pad_pulse, t_quiet, pad_quiet, centre, width, height):
    """Reflection coefficient over frequency for the pulse at centre."""
    t = centre - 2 * width + STEP * np.arange(int(WINDOW / STEP))
    if t[-1] > min(t_pulse[-1], t_quiet[-1]):
        raise SystemExit("s11: the run ends inside a pulse window")
    response = np.interp(t, t_pulse, pad_pulse) - np.interp(t, t_quiet, pad_quiet)
    source = triangle(t, centre, width, height)
    kernel = np.exp(-2j * np.pi * np.outer(freq, t))
    return 2 * (kernel @ response) / (kernel @ source) - 1


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("pulse")
    parser.add_argument("quiet")
    parser.add_argument("--pulse", dest="height", type=float, required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--instants", required=True)
    parser.add_argument("--fmax", type=float, required=True)
    args = parser.parse_args(argv)

    t_pulse, pad_pulse = load(args.pulse)
    t_quiet, pad_quiet = load(args.quiet)
    freq = np.linspace(0.1e9, args.fmax, 80)
    worst = []
    for centre in (float(x) for x in args.instants.split(",")):
        g = gamma(freq, t_pulse, pad_pulse, t_quiet, pad_quiet, centre, args.width, args.height)
        loss = -20 * np.log10(np.abs(g))
        worst.append((loss.min(), freq[loss.argmin()]))
    # die capacitance with the clocks running, from the admittance at 2 GHz
    at2 = np.array([2e9])
    caps = []
    for centre in (float(x) for x in args.instants.split(",")):
        g = gamma(at2, t_pulse, pad_pulse, t_quiet, pad_quiet, centre, args.width, args.height)[0]
        admittance = (1 - g) / (1 + g) / 50.0
        caps.append(admittance.imag / (2 * np.pi * at2[0]))
    rl, at = min(worst)
    print(f"rl_db = {rl:.3f}")
    print(f"rl_worst_freq_ghz = {at / 1e9:.2f}")
    print("rl_each_db = " + ",".join(f"{w[0]:.2f}" for w in worst))
    print(f"cap_die_ff = {1e15 * max(caps):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
