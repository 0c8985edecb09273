"""PNG plots of the main curves from signoff sim run folders.

    python3 -m halic.plots --dc DIR --zcd DIR --out docs/figures
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from halic import raw, zcd

US = 1e-6


def transfer(folder, out):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, style in (("up.raw", "-"), ("down.raw", "--")):
        plot = raw.read_one(Path(folder) / name)
        axis.plot(np.real(plot.scale) * 1e6, plot["v(out)"], style, label=name[:-4])
    axis.set_xlabel("sense source current (uA)")
    axis.set_ylabel("out (V)")
    axis.set_xlim(9, 11)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def decisions(folder, out):
    import matplotlib.pyplot as plt

    plot = raw.read_one(Path(folder) / "zcd.raw")
    schedule = zcd.Schedule()
    time = np.real(plot.scale)
    cycle = zcd.FIRST_CYCLE
    test = schedule.test_spans[0]
    windows = (("power-up and cycles", 0, schedule.stop),
               ("first sense cycle", cycle - 0.1 * US, cycle + 1.0 * US),
               ("test mode", test[0], test[1]))
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), dpi=100)
    for axis, (title, start, stop) in zip(axes, windows):
        inside = (time >= start) & (time <= stop)
        moments = time[inside]
        axis.plot(moments / US, plot["v(vdd)"][inside], color="0.6", label="vdd")
        axis.plot(moments / US, plot["v(out)"][inside], label="out")
        axis.plot(moments / US, plot["v(tout)"][inside], label="tout")
        current = axis.twinx()
        programmed = [max(schedule.level("isns", when), schedule.level("itest", when)) for when in moments]
        current.plot(moments / US, programmed, color="tab:red", alpha=0.5, label="isns, itest")
        current.set_ylabel("uA")
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dc", required=True, help="dc_trip run folder")
    parser.add_argument("--zcd", required=True, help="zcd run folder")
    parser.add_argument("--out", default="docs/figures")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    transfer(args.dc, out / "transfer_tt.png")
    decisions(args.zcd, out / "zcd_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
