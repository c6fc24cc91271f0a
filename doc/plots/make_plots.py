#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py: datasheet plots from the buffer's benches
# ---------------------------------------------------------------------------
# make plots: kick, loop and psrr through signoff sim at the four locked corners
# and offset's 40 samples at tt (the drawn core extracted); decks re-run with a
# wrdata line. Waveforms stay in build/plots; the PNGs go to doc/plots.
import os
import shutil
import subprocess

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(ROOT, "doc", "plots")
BUILD = os.path.join(ROOT, "build", "plots")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def simulate():
    subprocess.run(["signoff", "sim", "signoff/refbuf.toml", "kick", "loop", "psrr", "--corner",
                    ",".join(CORNERS), "--samples", "0", "-j", "4", "--out", BUILD], cwd=ROOT,
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["signoff", "sim", "signoff/refbuf.toml", "offset", "--corner", "tt",
                    "-j", "4", "--out", BUILD + "_offset"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def rerun(bench, corner, after, line):
    """Re-run the assembled deck with `line` inserted after the first line starting with `after`."""
    folder = os.path.join(BUILD, "spec", bench, corner)
    with open(os.path.join(folder, "run.sp")) as f:
        lines = f.read().splitlines()
    i = next(k for k, s in enumerate(lines) if s.lstrip().startswith(after))
    lines.insert(i + 1, line)
    with open(os.path.join(folder, "plot.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    # the kit's models and OSDI devices, as signoff set them up for this run
    shutil.copy(os.path.join(BUILD, "spice", ".spiceinit"), folder)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return np.loadtxt(os.path.join(folder, "wave.txt"))


def kick():
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        d = rerun("kick", corner, "tran ", "wrdata wave.txt v(vout)")
        t, v = d[:, 0], d[:, 1]
        for ax, t0 in zip(axes, (2e-6, 5e-6)):
            pre = np.interp(t0 - 1e-9, t, v)
            m = (t > t0 - 20e-9) & (t < t0 + 400e-9)
            ax.plot((t[m] - t0) * 1e9, (v[m] - pre) * 1e3, label=corner, lw=1)
    for ax, title in zip(axes, ("kick 1: 1 pF discharged", "kick 2: 1 pF at 2.4 V")):
        ax.axhspan(-0.6, 0.6, color="0.85")
        ax.set_ylim(-3, 3)
        ax.set_xlabel("time after the connecting edge (ns)")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT - pre-kick value (mV)")
    axes[1].legend(fontsize=8)
    fig.suptitle("benches/kick.sp, core extracted, four corners (band: +-0.6 mV)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "kick.png"), dpi=90)


def loop():
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        d = rerun("loop", corner, "let tph = ", "wrdata wave.txt tdb tph")
        f, mag, ph = d[:, 0], d[:, 1], d[:, 3]
        a1.semilogx(f, mag, label=corner, lw=1)
        a2.semilogx(f, ph, lw=1)
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180 + 55, color="r", lw=0.5, ls="--")
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase of T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.set_title("benches/loop.sp, core extracted: loop gain T = -V(vout)/V(fb), 5 pF", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "loop.png"), dpi=90)


def psrr():
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for k, corner in enumerate(CORNERS):
        avdd = rerun("psrr", corner, "let rej = ", "wrdata wave.txt rej")
        avss = rerun("psrr", corner, "let rejs = ", "wrdata wave.txt rejs")
        color = "C%d" % k
        ax.semilogx(avdd[:, 0], avdd[:, 1], color=color, lw=1, label=corner + ", AVDD")
        ax.semilogx(avss[:, 0], avss[:, 1], color=color, lw=1, ls="--", label=corner + ", AVSS")
    ax.axhline(30, color="r", lw=0.5)
    ax.axvline(100e3, color="0.5", lw=0.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection at VOUT (dB)")
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    ax.set_title("benches/psrr.sp, core extracted: AVDD (solid) and AVSS (dashed) ripple", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "psrr.png"), dpi=90)


def offset():
    values = []
    folder = os.path.join(BUILD + "_offset", "spec", "offset")
    for name in sorted(os.listdir(folder)):
        with open(os.path.join(folder, name, "run.log")) as f:
            found = [float(line.split("=")[1]) for line in f if line.startswith("vos_mv =")]
        if len(found) != 1:
            raise SystemExit(f"make_plots.py: {name} printed {len(found)} vos_mv lines")
        values.append(found[0])
    if len(values) != 40:
        raise SystemExit(f"make_plots.py: {len(values)} offset samples, not 40")
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(values, bins=12, color="C0")
    for x in (mean - 3 * sigma, mean + 3 * sigma):
        ax.axvline(x, color="k", lw=0.8, ls="--")
    for x in (-9, 9):
        ax.axvline(x, color="r", lw=0.8)
    ax.set_xlabel("VOUT - VIN (mV)")
    ax.set_ylabel("samples")
    ax.set_title("offset.sp, core extracted, tt, 40 seeds:\nmean %.2f mV, sigma %.2f mV"
                 % (mean, sigma), fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "offset.png"), dpi=90)


if __name__ == "__main__":
    simulate()
    kick()
    loop()
    psrr()
    offset()
