"""u1, u2 and the bits of one modulator run, as a small PNG beside its table (make run)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ophrel.cleanrun import VREF, edges  # noqa: E402
from ophrel.waves import WaveError, read_table, value_at  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the run folder that holds mod.txt")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("mod_plot: matplotlib is not installed (make setup)", file=sys.stderr)
        return 1
    try:
        table = read_table(folder / "mod.txt")
        rise = edges(table, args.vdd)
    except WaveError as error:
        print(f"mod_plot: {error}", file=sys.stderr)
        return 1
    time = table["time"]
    position = value_at(rise, range(len(rise)), time)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 1]})
    for name in ("u1", "u2"):
        wave = (table[f"{name}p"] - table[f"{name}n"]) / VREF
        top.plot(position, wave, linewidth=0.4, label=f"{name}")
    top.set_ylabel("u / Vref")
    top.legend(loc="upper right", fontsize=7)
    top.grid(linewidth=0.3)
    # the bit of each clock on CLK's falling edge, drawn across that clock
    levels = value_at(time, table["dout"], rise[:-1] + (rise[1] - rise[0]) / 2)
    bottom.step(range(len(levels)), [1 if level > args.vdd / 2 else -1 for level in levels],
                where="post", linewidth=0.5)
    bottom.set_ylabel("bit")
    bottom.set_xlabel("clocks from the first CLK edge")
    bottom.set_yticks([-1, 1])
    figure.tight_layout()
    path = folder / "mod.png"
    figure.savefig(path)
    print(f"mod_plot: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
