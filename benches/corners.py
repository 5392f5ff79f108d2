"""Corner tables for the two-tone and droop make targets."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

USAGE = "usage: corners.py twotone|droop BUILD CORNER..."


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


def twotone_row(build, corner):
    path = post_log(build, "twotone", "twotone", corner)
    level = {name: single(path, name) for name in [
        "tone_dbm", "i_3mhz_mv", "i_5mhz_mv", "i_im3_1mhz_uv", "i_im3_7mhz_uv",
        "q_3mhz_mv", "q_5mhz_mv", "q_im3_1mhz_uv", "q_im3_7mhz_uv",
        "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]}
    return [
        f"{level['tone_dbm']:.1f}",
        f"{level['i_3mhz_mv']:.2f} / {level['i_5mhz_mv']:.2f}",
        f"{level['i_im3_1mhz_uv']:.1f} / {level['i_im3_7mhz_uv']:.1f}",
        f"{level['q_3mhz_mv']:.2f} / {level['q_5mhz_mv']:.2f}",
        f"{level['q_im3_1mhz_uv']:.1f} / {level['q_im3_7mhz_uv']:.1f}",
        f"{level['iip3_low_dbm']:+.2f}",
        f"{level['iip3_high_dbm']:+.2f}",
        f"{level['iip3_dbm']:+.2f}",
    ]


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
        "Corner", "Tone (dBm)", "I at 3 / 5 MHz (mV)", "I IM3 at 1 / 7 MHz (uV)", "Q at 3 / 5 MHz (mV)",
        "Q IM3 at 1 / 7 MHz (uV)", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]),
    "droop": (droop_row, [
        "Corner", "gain_db at 1 MHz, I / Q", "gain_db at 20 MHz, I / Q", "droop_db, I / Q",
        "abs droop_db, I / Q", "abs droop_db, worst"]),
}


def main(argv):
    if len(argv) < 3 or argv[0] not in TABLES:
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
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
