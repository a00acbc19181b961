# ----------------------------------------------------------------------------
# overload.py   strong-tone survival runs at two corners
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.overload [CORNER ...]` from the project root
(make overload). Writes build/overload/CORNER.txt for each corner and
build/overload/summary.txt. The corners are the fast one at the highest
supply, where the devices see the largest swings, and the slow one at
85 C, where the bias settles slowest."""

import sys
from pathlib import Path

from .p1db import aligned, bench_at_corner, corners_run
from .post import RATING_V
from .trim import binary
from .worst import worst

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "overload/orcette_overload.toml"
CORNERS = ("ff_n40C_1v98", "ss_85C_1v62")
OUT = ROOT / "build" / "overload"
FIGURES = ("code", "devices_1v8", "peak_1v8_v", "devices_over_rating",
           "esd_pw2nd_peak_ma", "esd_pd2nw_peak_ma", "input_below_vss_v",
           "gain_before_db", "gain_strong_db", "rail_overshoot_mv", "recovery_ns")


def run_corner(corner):
    return bench_at_corner(CONFIG, "overload", corner, OUT, FIGURES, ("-j", "1"))


def main(argv):
    results, commit = corners_run("overload", argv[1:] or list(CORNERS), run_corner, OUT)

    header = ["Corner", "Code", "Peak 1.8 V (V)", "Over rating", "pw2nd (mA)",
              "pd2nw (mA)", "Pin below vss (V)", "Gain before (dB)",
              "Gain at 0 dBm (dB)", "Rail overshoot (mV)", "Recovery (ns)", "Run (min)"]
    rows = [[corner, binary(int(found['code'])), f"{found['peak_1v8_v']:.3f}",
             f"{int(found['devices_over_rating'])} of {int(found['devices_1v8'])}",
             f"{found['esd_pw2nd_peak_ma']:.3g}", f"{found['esd_pd2nw_peak_ma']:.3g}",
             f"{found['input_below_vss_v']:.3f}", f"{found['gain_before_db']:.2f}",
             f"{found['gain_strong_db']:.2f}", f"{found['rail_overshoot_mv']:.0f}",
             f"{found['recovery_ns']:.1f}", f"{seconds / 60:.1f}"]
            for corner, (found, _, seconds) in results.items()]
    table = aligned(header, rows)
    highest, at = worst({c: r[0]["peak_1v8_v"] for c, r in results.items()}, "largest")
    slowest, late = worst({c: r[0]["recovery_ns"] for c, r in results.items()}, "largest")
    text = [f"Strong-tone runs of bench/overload.sp, commit {commit}, extracted core.",
            "", *table, "",
            f"Highest 1.8 V device peak: {highest:.3f} V at {at}, against {RATING_V} V.",
            f"Slowest recovery within 0.5 dB: {slowest:.1f} ns at {late}."]
    (OUT / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as e:
        print(f"orcette.overload: {e}", file=sys.stderr)
        sys.exit(1)
