"""Write doc/results.md and the datasheet's results table from the last `signoff run signoff/sapct.toml`.

Usage: python3 scripts/results.py [RUN_NAME]
RUN_NAME names the run in the documents, for example the date and commit it was made at.
"""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapct.measure import MeasureError  # noqa: E402
from sapct.post import run_value  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "sapct" / "spec"
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN, END = "<!-- results table, written by scripts/results.py -->", "<!-- end of results table -->"
CORNERS = ("tt", "slow", "fast")

# Datasheet rows: specification row, words, limit, which run
ROWS = [
    ("swing_fast_int1", "First integrator peak, fast mode, -3 dBFS at 60 kHz", "at most 0.64 V", "transistors"),
    ("swing_fast_int2", "Second integrator peak, fast mode", "at most 0.64 V", "transistors"),
    ("swing_slow_int1", "First integrator peak, slow mode, -3 dBFS at 15 kHz", "at most 0.64 V", "transistors"),
    ("swing_slow_int2", "Second integrator peak, slow mode", "at most 0.64 V", "transistors"),
    ("tone_gain", "Tone gain, fast mode", "0.97 to 1.03", "transistors"),
    ("tone_gain_slow", "Tone gain, slow mode", "0.97 to 1.03", "transistors"),
    ("sndr_transistors", "SNDR at -6 dBFS, 12.5 kHz, 4096 cycles", "at least 68 dB", "transistors"),
    ("sndr_fast", "SNDR at -6 dBFS, 80 kHz band, 65,536 cycles", "at least 68 dB", "model"),
    ("sndr_slow", "SNDR at -6 dBFS, 20 kHz band, 65,536 cycles", "at least 68 dB", "model"),
    ("sndr_fast_stretch", "Stretch: SNDR at -6 dBFS, fast mode", "at least 72 dB", "model"),
    ("model_segment_gap_fast", "Mean of 16 records of 4096 cycles against 65,536 cycles, fast mode", "at most 1 dB",
     "model"),
    ("model_segment_gap_slow", "Mean of 16 records of 4096 cycles against 65,536 cycles, slow mode", "at most 1 dB",
     "model"),
    ("swing_agreement", "First integrator peak, model against transistors", "within 10%", "model and transistors"),
    ("hd3_minus3dbfs", "Third harmonic at -3 dBFS, 15 kHz, 2048 cycles", "at most -80 dBc", "transistors"),
    ("convert_time", "Wake-up time, enable until the loop converts", "at most 1.2 us", "transistors"),
    ("convert_time_mismatch", "Wake-up time until the loop converts, worst of 5 mismatch samples", "at most 1.2 us",
     "transistors"),
    ("wake_time", "Common modes within 20 mV of settled after enable", "at most 4 us", "transistors"),
    ("wake_cm_error", "Common-mode error 4 us after enable", "at most 20 mV", "transistors"),
    ("wake_peak", "Peak over 256 cycles after wake-up", "at most 0.64 V", "transistors"),
    ("wake_mean_error_mismatch", "Bitstream mean error after wake-up, worst of 5 mismatch samples", "at most 2%",
     "transistors"),
    ("pm_int1_fast", "First integrator phase margin, fast mode", "at least 55 deg", "transistors"),
    ("pm_int1_slow", "First integrator phase margin, slow mode", "at least 55 deg", "transistors"),
    ("pm_int2_fast", "Second integrator phase margin, fast mode", "at least 55 deg", "transistors"),
    ("pm_int2_slow", "Second integrator phase margin, slow mode", "at least 55 deg", "transistors"),
    ("bias_start_time", "Bias start-up time", "at most 2 us", "transistors"),
    ("wake_vcm_hold", "Reference midpoint deviation from 1 us after enable", "at most 5 mV", "transistors"),
    ("wake_ready_cm", "Output common-mode error when ready rises", "at most 20 mV", "transistors"),
    ("noise_fast", "Input-referred noise, 10 Hz to 80 kHz", "at most 60 uV (budget 34 uV at tt)", ".noise estimate"),
    ("power_fast", "Power, fast mode", "at most 1.2 mW", "transistors"),
    ("power_fast_corners", "Power, fast mode, every corner", "at most 1.5 mW", "transistors"),
    ("power_slow", "Power, slow mode", "at most 0.4 mW", "transistors"),
    ("power_slow_corners", "Power, slow mode, every corner", "at most 0.45 mW", "transistors"),
    ("dc_offset_mismatch", "Offset, 3 sigma band over 30 mismatch samples", "within ±8 mV", "transistors"),
    ("dc_gain_error_mismatch", "Gain error, 3 sigma band over 30 mismatch samples", "within ±2%", "transistors"),
    ("power_down_current", "Power-down current, 85 C, worst of 1.7 to 1.9 V", "at most 2 uA", "transistors"),
]


def read_values():
    """Every row's values at each corner, from signoff's values.csv."""
    path = SPEC / "values.csv"
    if not path.exists():
        sys.exit(f"results: {path} is missing; run make signoff first")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[\s,]+", record["where"].strip())[0]
            try:
                number = float(record["value"])
            except ValueError:
                sys.exit(f"results: row {record['row']} at {record['where']} has no number ({record['value']!r})")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return values


def worst(row, numbers):
    """The value nearest its limit: the largest for an upper limit, the smallest for a lower one, the
    largest magnitude for a band about zero."""
    if row[2].startswith("within ±"):
        return max(numbers, key=abs)
    lower = "at least" in row[2]
    return min(numbers) if lower else max(numbers)


def record_spread(folder):
    """Label words giving the model's spread of one 4096-cycle record at tt in fast mode."""
    try:
        spread = run_value(folder, "segment_std_fast_db", "command.log")
    except MeasureError as error:
        sys.exit(f"results: {error}")
    return f" (one such record spreads {spread:.2f} dB std in the model at tt)"


def table(values, run_name, spread=""):
    lines = [f"Figures from {run_name}. A dash marks a corner where the row is not judged.", "",
             "| Row | Limit | tt | slow | fast | Run |", "|---|---|---|---|---|---|"]
    for row in ROWS:
        if row[0] not in values:
            sys.exit(f"results: row {row[0]} has no value in the run")
        cells = []
        for corner in CORNERS:
            numbers = values[row[0]].get(corner)
            cells.append(f"{worst(row, numbers):.4g}" if numbers else "-")
        words = row[1] + (spread if row[0] == "sndr_transistors" else "")
        lines.append(f"| {words} | {row[2]} | {' | '.join(cells)} | {row[3]} |")
    return "\n".join(lines)


def main(run_name):
    full = SPEC / "table.md"
    if not full.exists():
        sys.exit(f"results: {full} is missing; run make signoff first")
    lines = [
        "# Sign-off results",
        "",
        f"Generated by scripts/results.py from the table of `signoff run signoff/sapct.toml` ({run_name}).",
        "Every whole-modulator figure comes from a transistor simulation of the drawn macro's flat extraction",
        "(Magic, capacitance only, parallel units and series strips merged by scripts/reduce_extracted.py), and",
        "every block bench simulates that block's own extraction, reduced the same way. Rows of the model",
        "bench come from the error-and-noise model, whose block figures are simulated on the same netlists at each",
        "corner, and the agreement row compares that model with the transistors.",
        "",
        full.read_text().strip(),
        "",
    ]
    (ROOT / "doc" / "results.md").write_text("\n".join(lines))
    print("results: wrote doc/results.md")

    # datasheet table between its markers
    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: the datasheet has no results table markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    written = table(read_values(), run_name, record_spread(SPEC / "model" / "tt"))
    DATASHEET.write_text(f"{head}{BEGIN}\n{written}\n{END}{tail}")
    print("results: wrote the results table of doc/datasheet.md")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "unnamed run")
