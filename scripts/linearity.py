"""Harmonic distortion record for the datasheet.

Usage: python3 scripts/linearity.py RUN_FOLDER RUN_NAME [OUTPUT]
RUN_FOLDER holds one folder per input level of the linearity bench (signoff sim ... --at level=...),
each with the deck's run.log and the post script's post.log. RUN_NAME names that run in the page.
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sapct.loop import Coefficients, simulate, tone  # noqa: E402
from sapct.measure import MeasureError, harmonics, thd_db  # noqa: E402
from sapct.post import run_value  # noqa: E402

FIGURES = ["hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "thd_dbc", "sndr_db", "dac_edge_spread_ps"]
COUNT, TONE_BIN, PREROLL = 2048, 3, 256


def figures(folder, log_name, names):
    """The last value printed under each name in one log; every name must be there as a finite number."""
    found = {}
    for name in names:
        try:
            found[name] = run_value(folder, name, log_name)
        except MeasureError:
            raise
        except ValueError:
            raise MeasureError(f"{folder}/{log_name}: {name} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{folder}/{log_name}: {name} is not finite")
    return found


def read_runs(folder):
    """Level and figures of every run under the folder, lowest level first."""
    runs = []
    for run in sorted(Path(folder).iterdir()):
        if not run.is_dir():
            continue
        row = figures(run, "run.log", ["level_dbfs"])
        row.update(figures(run, "post.log", FIGURES))
        runs.append(row)
    if not runs:
        raise MeasureError(f"{folder} holds no runs")
    return sorted(runs, key=lambda row: row["level_dbfs"])


def ideal_thd(level):
    """THD that the same record and fit read on the ideal loop, the measurement's own floor."""
    bits, _, _ = simulate(Coefficients(), tone(COUNT + PREROLL, TONE_BIN / COUNT, level, phase=0.5))
    return thd_db(harmonics(bits[PREROLL:], TONE_BIN, 64))


def page(runs, run_name):
    lines = [
        "# Harmonic distortion",
        "",
        f"These figures come from the transistor loop, {run_name}. Each level is one 2048-cycle record "
        "in fast mode at tt, with a tone at bin 3 (15 kHz) so that its second to fifth harmonics fall "
        "in the 80 kHz band. The harmonics are fitted together with the tone under a Hann window, and "
        "THD sums the second to the fifth. The last column is the THD that the same record and fit "
        "read on the ideal loop, which is the floor of the measurement.",
        "",
        "| Input (dBFS) | HD2 (dBc) | HD3 (dBc) | HD4 (dBc) | HD5 (dBc) | THD (dBc) | SNDR (dB) | DAC edge spread (ps) | Ideal loop THD (dBc) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in runs:
        floor = ideal_thd(row["level_dbfs"])
        cells = [f"{row['level_dbfs']:g}"] + [f"{row[name]:.1f}" for name in FIGURES] + [f"{floor:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    output = Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "linearity.md"
    try:
        runs = read_runs(argv[0])
    except (MeasureError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for row in runs:
        print(f"linearity: {row['level_dbfs']:g} dBFS, HD3 {row['hd3_dbc']:.1f} dBc, THD {row['thd_dbc']:.1f} dBc")
    output.write_text(page(runs, argv[1]))
    print(f"linearity: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
