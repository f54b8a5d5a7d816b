"""Matching spreads and static coefficients"""

import os
import sys

sys.path.insert(0, "model")
import matching  # noqa: E402

UNITS = 16


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "mismatch.txt")
    print(f"mismatch_post: reading {path}", file=sys.stderr)
    figures = matching.read_figures(path)

    # Gather the separate units and the string taps
    try:
        units = [figures[f"i(vu{k})"] for k in range(UNITS)]
        taps = [figures[f"v(xref.tap{k})"] for k in range(matching.STRING_SEGMENTS + 1)]
        msb = figures["msb_ua"] * 1e-6
        fine_unit = figures["fine_mean_ua"] * 1e-6
        load_p = figures["load_p_ohm"]
        load_n = figures["load_n_ohm"]
    except KeyError as missing:
        raise SystemExit(f"mismatch_post: {path} lacks {missing}")

    # Spread within the run
    print(f"unit_spread = {matching.spread(units):.6e}")
    print(f"segment_spread = {matching.spread(matching.segment_drops(taps)):.6e}")

    # Correction at the two end levels, without the comparator
    for level in (0, 15):
        coefficient = matching.static_coefficient(level, msb, fine_unit, load_p, load_n, taps)
        print(f"coef{level}_lsb = {coefficient:.4f}")


if __name__ == "__main__":
    main()
