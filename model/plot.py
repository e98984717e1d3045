"""Bathtub plot"""

import numpy as np

from .pda import BER_TARGET, PeakDistortion


def bathtub_png(lane, result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    peak = PeakDistortion(lane, result.tap, result.skew_ui)
    tub = peak.bathtub(lane.char.sigma_v)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # estimated error rate
    axes[0].plot(peak.s, np.log10(tub.ber), color="tab:blue", lw=1)
    axes[0].axhline(np.log10(BER_TARGET), color="gray", lw=0.5)
    for code, style in ((result.code - 1, ":"), (result.code, "-"), (result.code + 1, ":")):
        for s in lane.sampler_offsets(lane.char.code_time(code)):
            axes[0].axvline(s, color="tab:red", lw=0.6, ls=style)
    axes[0].set_ylim(-18, 0)
    axes[0].set_xlabel("sampling time from the main cursor (ps)")
    axes[0].set_ylabel("log10 BER (estimate)")
    axes[0].set_title(f"bathtub: tap {result.tap}, code {result.code}, skew {result.skew_ui:.3f} UI",
                      fontsize=9)

    # worst-case levels at the summer input
    axes[1].plot(peak.s, peak.U, color="tab:green", lw=1, label="worst one")
    axes[1].plot(peak.s, peak.L, color="tab:orange", lw=1, label="worst zero")
    axes[1].axhline(0, color="gray", lw=0.5)
    axes[1].set_xlabel("sampling time from the main cursor (ps)")
    axes[1].set_ylabel("summer input less threshold (mV)")
    axes[1].set_title("peak-distortion levels", fontsize=9)
    axes[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
