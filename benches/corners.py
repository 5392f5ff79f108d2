"""Corner tables for the two-tone and droop make targets, and the two-tone record."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import record  # noqa: E402

USAGE = "usage: corners.py twotone|droop BUILD CORNER... [--record FILE]"
GENERATOR = "make twotone (benches/corners.py)"


def post_log(build, target, bench, corner):
    return os.path.join(build, f"{target}_{corner}", "spec", bench, corner, "post.log")


def single(path, name):
    values = measure.printed_values(path, name)
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def pair(path, name):
    values = measure.printed_values(path, name)
    if len(values) != 2:
        raise measure.MeasureError(f"{path}: {name} printed {len(values)} times, not once for I and once for Q")
    return values


def droop(gain_low, gain_high):
    """Signed droop of I and Q: the gain at the low IF less the gain at the high IF."""
    if len(gain_low) != 2 or len(gain_high) != 2:
        raise measure.MeasureError("droop needs the gains of I and Q")
    return [low - high for low, high in zip(gain_low, gain_high)]


LEVEL_FIGURES = ["tone_dbm", "i_3mhz_mv", "i_5mhz_mv", "i_im3_1mhz_uv", "i_im3_7mhz_uv", "i_floor_1mhz_uv",
                 "i_floor_7mhz_uv", "q_3mhz_mv", "q_5mhz_mv", "q_im3_1mhz_uv", "q_im3_7mhz_uv", "q_floor_1mhz_uv",
                 "q_floor_7mhz_uv", "iip3_level_dbm"]
# the model computes its IIP3 at this level, so the record holds the transistors' figure there too
SPECIFIED_LEVEL = -25.0
SLOPES = ["slope_i_1mhz", "slope_i_7mhz", "slope_q_1mhz", "slope_q_7mhz"]


def twotone_figures(build, corner):
    """The two levels' figures, the slopes and the verdict of one corner's run."""
    path = post_log(build, "twotone", "twotone", corner)
    levels = {name: pair_of_levels(path, name) for name in LEVEL_FIGURES}
    summary = {name: single(path, name) for name in SLOPES + ["iip3_bound", "iip3_dbm"]}
    if summary["iip3_bound"] not in (0.0, 1.0):
        raise measure.MeasureError(f"{path}: iip3_bound is {summary['iip3_bound']:g}, not 0 or 1")
    return levels, summary


def pair_of_levels(path, name):
    values = measure.printed_values(path, name)
    if len(values) != 2:
        raise measure.MeasureError(f"{path}: {name} printed {len(values)} times, not once for each level")
    return values


def twotone_kind(summary):
    return "bound" if summary["iip3_bound"] else "figure"


def twotone_row(build, corner):
    levels, summary = twotone_figures(build, corner)

    def both(name_a, name_b, digits):
        return " ; ".join(f"{a:.{digits}f} / {b:.{digits}f}" for a, b in zip(levels[name_a], levels[name_b]))

    return [
        " / ".join(f"{value:.1f}" for value in levels["tone_dbm"]),
        both("i_im3_1mhz_uv", "i_im3_7mhz_uv", 2),
        both("i_floor_1mhz_uv", "i_floor_7mhz_uv", 3),
        both("q_im3_1mhz_uv", "q_im3_7mhz_uv", 2),
        both("q_floor_1mhz_uv", "q_floor_7mhz_uv", 3),
        " / ".join(f"{summary[name]:.2f}" for name in SLOPES),
        " / ".join(f"{value:+.2f}" for value in levels["iip3_level_dbm"]),
        f"{summary['iip3_dbm']:+.2f}",
        twotone_kind(summary),
    ]


def twotone_record(build, corners, path, root=ROOT):
    """Write the record from every corner's run; nothing is written unless every corner has its figures."""
    rows = {}
    for corner in corners:
        levels, summary = twotone_figures(build, corner)
        if SPECIFIED_LEVEL not in levels["tone_dbm"]:
            raise measure.MeasureError(f"{corner}: no run at {SPECIFIED_LEVEL:g} dBm a tone")
        specified = levels["iip3_level_dbm"][levels["tone_dbm"].index(SPECIFIED_LEVEL)]
        rows[corner] = (specified, twotone_kind(summary), summary["iip3_dbm"])
    record.write(path, rows, GENERATOR, root=root)


def droop_row(build, corner):
    gain_low = pair(post_log(build, "droop", "droop", corner), "gain_db")
    gain_high = pair(post_log(build, "droop", "mixer", corner), "gain_db")
    signed = droop(gain_low, gain_high)
    return [
        f"{gain_low[0]:.2f} / {gain_low[1]:.2f}",
        f"{gain_high[0]:.2f} / {gain_high[1]:.2f}",
        f"{signed[0]:+.3f} / {signed[1]:+.3f}",
        f"{abs(signed[0]):.3f} / {abs(signed[1]):.3f}",
        f"{max(abs(value) for value in signed):.3f}",
    ]


TABLES = {
    "twotone": (twotone_row, [
        "Corner", "Tone (dBm)", "I IM3 at 1 / 7 MHz (uV), each level", "I floor at 1 / 7 MHz (uV)",
        "Q IM3 at 1 / 7 MHz (uV), each level", "Q floor at 1 / 7 MHz (uV)", "Slope I 1, I 7, Q 1, Q 7 MHz",
        "iip3_level_dbm, each level", "iip3_dbm", "Kind"]),
    "droop": (droop_row, [
        "Corner", "gain_db at 1 MHz, I / Q", "gain_db at 20 MHz, I / Q", "droop_db, I / Q",
        "abs droop_db, I / Q", "abs droop_db, worst"]),
}


def main(argv):
    argv = list(argv)
    record_path = None
    if "--record" in argv:
        index = argv.index("--record")
        if index + 1 >= len(argv):
            print(USAGE, file=sys.stderr)
            return 2
        record_path = argv[index + 1]
        del argv[index:index + 2]
    if len(argv) < 3 or argv[0] not in TABLES or (record_path and argv[0] != "twotone"):
        print(USAGE, file=sys.stderr)
        return 2
    target, build, corners = argv[0], argv[1], argv[2:]
    row, header = TABLES[target]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failed = 0
    for corner in corners:
        try:
            lines.append("| " + " | ".join([corner] + row(build, corner)) + " |")
        except measure.MeasureError as error:
            lines.append(f"| {corner} | failed: {error} |")
            failed += 1
    print("\n".join(lines))
    if failed:
        print(f"{target}: {failed} of {len(corners)} corners gave no figures", file=sys.stderr)
        if record_path:
            print(f"{target}: {record_path} not written", file=sys.stderr)
        return 1
    if record_path:
        try:
            twotone_record(build, corners, record_path)
        except (measure.MeasureError, record.RecordError) as error:
            print(f"{target}: {record_path} not written: {error}", file=sys.stderr)
            return 1
        print(f"{target}: wrote {record_path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
