#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py: datasheet plots from the buffer's benches
# ---------------------------------------------------------------------------
# make plots: kick, loop, psrr and noise through signoff sim at the four locked corners
# (noise in both modes) and offset's 40 samples at tt (every drawn block extracted); decks
# re-run with a wrdata line. Waveforms stay in build/plots/BENCH; the PNGs go to doc/plots.
# Each plot's footer names its run folder and the date of its runs.
#   make_plots.py [--config FILE] [--jobs N] [--out FOLDER] [PLOT ...]
#   PLOT: kick loop psrr offset noise (default all); FOLDER: the runs, default build/plots
import argparse
import datetime
import os
import re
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
PLOTS = ["kick", "loop", "psrr", "offset", "noise"]


def sim(config, jobs, benches, corners, out, extra=()):
    subprocess.run(["signoff", "sim", config, *benches, "--corner", ",".join(corners),
                    *extra, "-j", str(jobs), "--out", out], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def runs(bench):
    """Each bench's runs in a folder of their own, so that re-making one plot keeps the others'."""
    return os.path.join(BUILD, bench)


def simulate(config, jobs, plots):
    for bench in ("kick", "loop", "psrr"):
        if bench in plots:
            sim(config, jobs, [bench], CORNERS, runs(bench), ("--samples", "0"))
    if "offset" in plots:
        sim(config, jobs, ["offset"], ["tt"], runs("offset"))
    if "noise" in plots:
        # the noise row runs both modes (at = {lp = [0, 1]})
        sim(config, jobs, ["noise"], CORNERS, runs("noise"))


def stamp(fig, out, bench, corner):
    """Footer: the run folder and the date of the run's log."""
    log = os.path.join(out, "spec", bench, corner, "run.log")
    day = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
    fig.text(0.99, 0.005, "run %s, %s" % (os.path.relpath(out, ROOT), day.strftime("%Y-%m-%d")),
             ha="right", va="bottom", fontsize=6, color="0.4")


def rerun(bench, corner, after, line):
    """Re-run the assembled deck with `line` inserted after the first line starting with `after`."""
    out = runs(bench)
    folder = os.path.join(out, "spec", bench, corner)
    with open(os.path.join(folder, "run.sp")) as f:
        lines = f.read().splitlines()
    i = next(k for k, s in enumerate(lines) if s.lstrip().startswith(after))
    lines.insert(i + 1, line)
    with open(os.path.join(folder, "plot.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    # the kit's models and OSDI devices, as signoff set them up for this run
    shutil.copy(os.path.join(out, "spice", ".spiceinit"), folder)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return np.loadtxt(os.path.join(folder, "wave.txt"))


def kick1(t, v, t0=2e-6):
    """Kick 1 from its connecting edge, in mV from the pre-kick value."""
    pre = np.interp(t0 - 1e-9, t, v)
    m = (t > t0 - 20e-9) & (t < t0 + 400e-9)
    return (t[m] - t0) * 1e9, (v[m] - pre) * 1e3


def figure(bench, run, name):
    """A figure that the bench printed once in a run's log."""
    with open(os.path.join(runs(bench), "spec", bench, run, "run.log")) as f:
        found = [float(line.split("=")[1]) for line in f if line.startswith(name + " =")]
    if len(found) != 1:
        raise SystemExit(f"make_plots.py: {bench} {run} printed {len(found)} {name} lines")
    return found[0]


def kick():
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.3))
    folder = os.path.join(runs("kick"), "spec", "kick")
    for k, corner in enumerate(CORNERS):
        d = rerun("kick", corner, "tran ", "wrdata wave.txt v(vout)")
        t, v = d[:, 0], d[:, 1]
        # full scale: kick 1's droop, and the overshoot while N1 recovers through Cc (the
        # bench's overshoot_mv); LP dashed where the configuration runs it (row settle_lp)
        axes[0].plot(*kick1(t, v), lw=1, color="C%d" % k)
        label = "%s (+%.0f mV" % (corner, figure("kick", corner, "overshoot_mv"))
        if os.path.isdir(os.path.join(folder, corner + "_lp_1")):
            lp = rerun("kick", corner + "_lp_1", "tran ", "wrdata wave.txt v(vout)")
            axes[0].plot(*kick1(lp[:, 0], lp[:, 1]), lw=1, ls="--", color="C%d" % k)
            label += ", LP +%.0f mV" % figure("kick", corner + "_lp_1", "overshoot_mv")
        axes[0].plot([], [], color="C%d" % k, label=label + ")")
        for ax, t0 in zip(axes[1:], (2e-6, 5e-6)):
            pre = np.interp(t0 - 1e-9, t, v)
            m = (t > t0 - 20e-9) & (t < t0 + 400e-9)
            ax.plot((t[m] - t0) * 1e9, (v[m] - pre) * 1e3, label=corner, lw=1)
    axes[0].set_title("kick 1, full scale: droop, then overshoot", fontsize=9)
    axes[0].set_ylabel("VOUT - pre-kick value (mV)")
    axes[0].legend(fontsize=7, title="corner (overshoot_mv)", title_fontsize=7)
    for ax, title in zip(axes[1:], ("kick 1: 1 pF discharged", "kick 2: 1 pF at 2.4 V")):
        ax.axhspan(-0.6, 0.6, color="0.85")
        ax.set_ylim(-3, 3)
        ax.set_title(title + " (band +-0.6 mV)", fontsize=9)
    axes[2].legend(fontsize=7)
    for ax in axes:
        ax.set_xlabel("time after the connecting edge (ns)")
        ax.grid(alpha=0.3)
    fig.suptitle("benches/kick.sp, every block extracted, 5 pF, four corners, normal mode "
                 "(LP dashed in the first panel)", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, runs("kick"), "kick", "tt")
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
    a1.set_title("benches/loop.sp, every block extracted: loop gain T = -V(vout)/V(fb), 5 pF", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, runs("loop"), "loop", "tt")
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
    ax.set_title("benches/psrr.sp, every block extracted: AVDD (solid) and AVSS (dashed) ripple", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, runs("psrr"), "psrr", "tt")
    fig.savefig(os.path.join(OUT, "psrr.png"), dpi=90)


def offset_samples(folder, prefix):
    """vos_mv of every sample folder PREFIX<n>, one line each."""
    values = []
    for name in sorted(os.listdir(folder)):
        if not re.fullmatch(re.escape(prefix) + r"\d+", name):
            continue
        with open(os.path.join(folder, name, "run.log")) as f:
            found = [float(line.split("=")[1]) for line in f if line.startswith("vos_mv =")]
        if len(found) != 1:
            raise SystemExit(f"make_plots.py: {name} printed {len(found)} vos_mv lines")
        values.append(found[0])
    return values


def offset():
    folder = os.path.join(runs("offset"), "spec", "offset")
    # normal mode, and LP where the configuration has its row (offset_lp)
    modes = [("normal", offset_samples(folder, "tt_sample_")),
             ("LP", offset_samples(folder, "tt_lp_1_sample_"))]
    for mode, values in modes:
        if len(values) not in ((40, 0) if mode == "LP" else (40,)):
            raise SystemExit(f"make_plots.py: {len(values)} offset samples in {mode}, not 40")
    modes = [(mode, values) for mode, values in modes if values]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    bins = np.linspace(-9, 9, 37)
    lines = []
    for k, (mode, values) in enumerate(modes):
        mean, sigma = np.mean(values), np.std(values, ddof=1)
        ax.hist(values, bins=bins, color="C%d" % k, alpha=0.6, label=mode)
        for x in (mean - 3 * sigma, mean + 3 * sigma):
            ax.axvline(x, color="C%d" % k, lw=0.8, ls="--")
        lines.append("%s: mean %.2f mV, sigma %.2f mV" % (mode, mean, sigma))
    for x in (-9, 9):
        ax.axvline(x, color="r", lw=0.8)
    ax.set_xlabel("VOUT - VIN (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.set_title("offset.sp, every block extracted, tt, 40 seeds (dashed: mean +- 3 sigma)\n"
                 + "; ".join(lines), fontsize=8)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, runs("offset"), "offset", "tt_sample_1")
    fig.savefig(os.path.join(OUT, "offset.png"), dpi=90)


def noise_run(out, corner, lp):
    """The run folder of one corner and mode, as the row's at list names it."""
    for name in ("%s_lp_%d" % (corner, lp), "%s_lp_%d.0" % (corner, lp)):
        if os.path.isdir(os.path.join(out, "spec", "noise", name)):
            return name
    raise SystemExit(f"make_plots.py: no noise run for {corner} lp={lp} in {out}")


def noise():
    out = runs("noise")
    totals = {}
    for corner in CORNERS:
        for lp in (0, 1):
            totals[corner, lp] = figure("noise", noise_run(out, corner, lp), "vn_uvrms")
    worst = max(CORNERS, key=lambda c: max(totals[c, 0], totals[c, 1]))
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for k, corner in enumerate(dict.fromkeys(["tt", worst])):
        for lp, style in ((0, "-"), (1, "--")):
            d = rerun("noise", noise_run(out, corner, lp), "setplot noise1",
                      "wrdata wave.txt onoise_spectrum")
            ax.loglog(d[:, 0], d[:, 1] * 1e9, color="C%d" % k, ls=style, lw=1,
                      label="%s, %s: %.0f uVrms" % (corner, ("normal", "LP")[lp],
                                                    totals[corner, lp]))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise density (nV/rtHz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, title="0.1 Hz to 100 MHz", title_fontsize=7)
    ax.set_title("benches/noise.sp, every block extracted: noise at VOUT, VIN ideal, 5 pF;\n"
                 "tt and the worst corner (%s), normal (solid) and LP (dashed)" % worst, fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, out, "noise", noise_run(out, "tt", 0))
    fig.savefig(os.path.join(OUT, "noise.png"), dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="datasheet plots from the buffer's benches")
    parser.add_argument("--config", default="signoff/refbuf.toml")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=BUILD)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=" ".join(PLOTS))
    args = parser.parse_args()
    BUILD = os.path.abspath(args.out)
    plots = args.plots or PLOTS
    for name in plots:
        if name not in PLOTS:
            parser.error("unknown plot %s (one of %s)" % (name, " ".join(PLOTS)))
    simulate(args.config, args.jobs, plots)
    for name in plots:
        globals()[name]()
