"""Post script of the modulator benches: reads mod.txt from the run folder, prints figures."""

import argparse
import os
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ophrel.modulator import (Clocks, mean_power, peak_differential, segment_figures,  # noqa: E402
                              wrong_decisions)
from ophrel.waves import WaveError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--target", action="append", required=True,
                        help="expected mean of each 256-clock segment, e.g. -1/2 or 1/11")
    parser.add_argument("--names", default="", help="suffixes of each segment's figures, e.g. cm,dc")
    parser.add_argument("--swing", action="store_true", help="print u1_pk_v and u2_pk_v")
    parser.add_argument("--power", action="store_true", help="print p_uw")
    parser.add_argument("--file", default=None, help="default: $SIGNOFF_DIR/mod.txt")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file or os.path.join(folder, "mod.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    targets = [float(Fraction(text)) for text in args.target]
    names = args.names.split(",") if args.names else [""] * len(targets)
    if len(names) != len(targets):
        parser.error("one name for each target")

    # every figure is measured before any is printed, so a failed measure prints none
    try:
        table = read_table(path)
        clocks = Clocks(table, vdd)
        lines = []
        for segment, (target, name) in enumerate(zip(targets, names)):
            figures = segment_figures(table, vdd, segment, target)
            suffix = f"_{name}" if name else ""
            lines.append(f"mean{suffix} = {figures['mean']:.6f}")
            lines.append(f"err{suffix} = {figures['err']:.6f}")
            first = segment * 256 + 1
            wrong = wrong_decisions(table, clocks, first, first + 255, vdd)
            lines.append(f"wrong{suffix} = {len(wrong)}")
            if wrong:
                print(f"mod_post: decisions against u2 in clocks {wrong[:8]}", file=sys.stderr)
            if args.swing:
                for index in (1, 2):
                    peak = peak_differential(table, f"u{index}p", f"u{index}n",
                                             figures["t_start"], figures["t_stop"])
                    lines.append(f"u{index}_pk_v{suffix} = {peak:.5f}")
            if args.power:
                watts = mean_power(table, figures["t_start"], figures["t_stop"])
                lines.append(f"p_uw{suffix} = {watts * 1e6:.3f}")
    except (WaveError, KeyError) as error:
        print(f"mod_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
