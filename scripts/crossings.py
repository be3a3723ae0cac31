"""Recorded runs at corners that the locked three do not cross."""
import dataclasses
import itertools
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapct.configs import write_configuration  # noqa: E402
from sapct.post import log_figures  # noqa: E402

WORK = ROOT / "build" / "crossings"
PROJECT = ROOT / "signoff" / "sapct.toml"
LIMITS = ROOT / "signoff" / "sapct.limits.toml"
DOCUMENT = ROOT / "doc" / "crossings.md"
DESIGN = ["cells", "benches", "layout", "signoff", "scripts/reduce_extracted.py", "Makefile"]
WORKERS = 4
PERIOD_US = 1 / 10.24
INTEGRATOR_NODES = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n",
                    "xdut.xint1.sump", "xdut.xint1.sumn", "xdut.xint2.sump", "xdut.xint2.sumn"]

# Crossing corners
# ss_rc_low and ff_rc_high set the passives against the transistors, for the largest and the smallest
# loop coefficients.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.7, "temp": -40},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.7, "temp": 85},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.7, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"},
]

# Shortest bench of each block
# The whole loop comes first, since its runs are the longest.
SHORTEST = ["swing_fast", "wakeup", "startup", "ota_ac", "ota_start", "stability_int1", "stability_int2",
            "comparator", "comparator_slow", "dac_ron", "vcm", "noise"]


@dataclasses.dataclass(frozen=True)
class Case:
    bench: str
    deck: str
    corner: str
    path: str
    unjudged: str = ""


def replace(text, pattern, new, count=1):
    changed, found = re.subn(pattern, new, text, count=count, flags=re.M)
    if not found:
        sys.exit(f"crossings: benches/wakeup.sp no longer matches {pattern!r}, so the variant would be the plain deck")
    return changed


def wakeup_variant(name, enable_us=1.0, full_scale=False, start=None, unjudged=""):
    """A copy of the wakeup deck with its enable time, input level or starting node voltages changed."""
    text = (ROOT / "benches" / "wakeup.sp").read_text()
    if enable_us != 1.0:
        text = replace(text, r"^(\.param fclk=\S+ fastpin=\S+ ten=)1u", rf"\g<1>{enable_us}u")
        text = replace(text, r'^echo "enable_s = 1e-6"', f'echo "enable_s = {enable_us}e-6"')
        text = replace(text, r"^(let t_stop = )1u", rf"\g<1>{enable_us}u")
        text = replace(text, r"^\.tran 5n \S+", f".tran 5n {enable_us + 29.5:.4f}u")
        text = replace(text, r"\bfrom=1u", f"from={enable_us}u", count=0)
    if full_scale:
        text = replace(text, r"^\.param udc=.*$", ".param udc=0.8")
    if start is not None:
        nodes = " ".join(f"v({node})={start}" for node in INTEGRATOR_NODES)
        text = replace(text, r"^\.tran", f".ic {nodes}\n.tran")
    (WORK / f"{name}.sp").write_text(text)
    return Case(name, "wakeup", "tt", f"build/crossings/{name}.sp", unjudged)


def rows_of(case, rows):
    """The rows that judge a figure of the case's deck at its corner, mismatch and stretch rows left out."""
    if case.unjudged:
        return []
    return [row for row in rows
            if row["figure"].partition(".")[0] == case.deck and not row.get("stretch") and not row.get("samples")
            and case.corner in row.get("corners", [case.corner])]


def configuration(project, cases, rows):
    """The project's settings, the crossing corners, a bench for each case and its rows."""
    benches = {entry["name"]: entry for entry in project["bench"]}
    tables = [("[[corner]]", corner) for corner in CROSSINGS]
    for case in cases:
        tables.append(("[[bench]]", benches[case.deck] | {"name": case.bench, "deck": case.path}))

    # Each row of the case's deck, renamed to the case, so signoff judges it
    for case in cases:
        for row in rows_of(case, rows):
            deck, _, name = row["figure"].partition(".")
            copy = {"name": f"{row['name']}__{case.bench}", "figure": f"{case.bench}.{name}", "corners": [case.corner]}
            copy |= {key: row[key] for key in ("min", "max", "unit") if key in row}
            tables.append(("[[spec]]", copy))
    return write_configuration(WORK / "crossings.toml", project, tables, "crossings")


def printed(case):
    """Every figure that the case's deck and post script printed, the last value of each name.

    Read from the run folder, because signoff's summary line shortens a long list of figures.
    """
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{case.bench}" / "spec" / case.bench / case.corner
    figures = {}
    for log in ("run.log", "post.log"):
        if (folder / log).exists():
            for name, value in log_figures(folder, log):
                figures[name.lower()] = value.rstrip(",")
    if not figures:
        return figures, f"no figures in {folder.relative_to(ROOT)}"
    return figures, ""


def run(config, case, finished, rows):
    """One signoff sim, with the figures it printed, signoff's verdicts and why it failed."""
    print(f"crossings: {case.bench} at {case.corner} started", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), case.bench, "--corner", case.corner, "-j", "1"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        figures, reason = {}, f"signoff could not start: {error}"
    else:
        found = re.search(rf"^{re.escape(case.bench)} {re.escape(case.corner)}: (.*)$", done.stdout, re.M)
        lines = (done.stdout + done.stderr).strip().splitlines()
        # A missed row also makes signoff exit non-zero; only a run with no summary line failed.
        if not found:
            figures = {}
            reason = lines[-1] if lines else f"signoff exited with {done.returncode}"
        else:
            figures, reason = printed(case)
    verdicts = []
    if not reason:
        verdicts, reason = judged(case, done.stdout, rows)
    print(f"crossings: {case.bench} at {case.corner} {'failed' if reason else 'done'} ({next(finished)} finished)", flush=True)
    return figures, reason, verdicts


def judged(case, stdout, rows):
    """signoff's verdict on each row of the case, read from its 'row NAME, met ...' lines."""
    verdicts = []
    for row in rows_of(case, rows):
        name = f"{row['name']}__{case.bench}"
        found = re.search(rf"^row {re.escape(name)}, (.*)$", stdout, re.M)
        if not found:
            return [], f"signoff printed no verdict for {name}"
        words = found[1]
        verdicts.append((words.startswith("met"), f"{row['name']} {words}"))
    return verdicts, ""


def cell(text):
    return text.replace("|", r"\|")


def design_commit():
    """The commit whose design the runs record; a design with uncommitted changes has none."""
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"crossings: git cannot name the design's commit: {error}")
    if changed.strip():
        sys.exit("crossings: the design has uncommitted changes, so no commit would name it:\n" + changed)
    return commit


def document(cases, results, verdicts, config, commit):
    project, limits = PROJECT.relative_to(ROOT), LIMITS.relative_to(ROOT)
    lines = [
        "# Recorded runs outside CI",
        "",
        f"scripts/crossings.py generated this file from the runs of {config.relative_to(ROOT)}, a configuration it "
        f"writes with the [spice], [library] and [[cell]] tables of {project}. The runs record the design of commit "
        f"{commit}. Each case is one `signoff sim`, and its records "
        "are in build/signoff/crossings.sim.CASE. Run `make crossings` to record them again.",
        "",
        "Each block's shortest bench, and the whole loop's swing_fast and wakeup, ran once at each corner below, "
        "none of which the locked three cross. "
        "The wakeup bench also ran at tt with enable at four clock phases, with a full-scale DC input, and with "
        "the integrator nodes starting at 0 V and at vdd.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CROSSINGS:
        values = [corner["name"], corner["process"], corner["vdd"], corner["temp"],
                  corner.get("res", "nominal"), corner.get("cap", "nominal")]
        lines.append("| " + " | ".join(map(str, values)) + " |")
    lines += [
        "",
        "The figures are as the run printed them, and a failed run shows its reason in their place. The last column "
        f"is signoff's verdict on each row of {project} or {limits} that names a figure of the case's deck, copied "
        "into the configuration under the case's name at the case's corner (mismatch and stretch rows left out).",
        "",
        "| Case | Corner | Status | Figures | Rows |",
        "|---|---|---|---|---|",
    ]
    for case, (figures, reason), judged in zip(cases, results, verdicts):
        if reason:
            status, shown = "failed", reason
        else:
            status = "outside" if not all(within for within, _ in judged) else "within" if judged else "not judged"
            shown = ", ".join(f"{name}={value}" for name, value in figures.items())
        rows = ", ".join(words for _, words in judged) or case.unjudged or "none"
        lines.append(f"| {case.bench} | {case.corner} | {status} | {cell(shown)} | {cell(rows)} |")
    return "\n".join(lines) + "\n"


def cases_of(project, limits):
    """The wake-up cases at tt, then each shortest bench at each crossing corner."""
    cases = []

    # Enable at four clock phases
    for quarter in range(4):
        cases.append(wakeup_variant(f"wakeup_phase{quarter}", enable_us=round(1.0 + quarter * PERIOD_US / 4, 5)))

    # Full-scale input and either rail
    typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    cases.append(wakeup_variant("wakeup_full_scale", full_scale=True,
                                unjudged="listed, not judged: the wake-up rows are stated at a -6 dBFS DC input, and a "
                                         "full-scale DC input lies beyond the largest DC input that converts (the "
                                         "Overload page, DC input)"))
    cases.append(wakeup_variant("wakeup_from_ground", start=0))
    cases.append(wakeup_variant("wakeup_from_supply", start=typical["vdd"]))

    # Shortest benches at the crossings
    project_decks = {entry["name"]: entry["deck"] for entry in project["bench"] if "deck" in entry}
    for deck in SHORTEST:
        for corner in CROSSINGS:
            cases.append(Case(f"{deck}_{corner['name']}", deck, corner["name"], project_decks[deck]))
    return cases


def main():
    commit = design_commit()
    WORK.mkdir(parents=True, exist_ok=True)
    project = tomllib.loads(PROJECT.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    rows = [*project.get("spec", []), *limits.get("spec", [])]

    # Write decks and configuration
    cases = cases_of(project, limits)
    config = configuration(project, cases, rows)
    print(f"crossings: {len(cases)} cases in {config.relative_to(ROOT)}, {WORKERS} at a time", flush=True)

    # Run every case
    finished = itertools.count(1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda case: run(config, case, finished, rows), cases))

    # Write the document
    results = [(figures, reason) for figures, reason, _ in runs]
    verdicts = [judged for _, _, judged in runs]
    DOCUMENT.write_text(document(cases, results, verdicts, config, commit))
    failed = sum(bool(reason) for _, reason in results)
    outside = sum(not within for judged in verdicts for within, _ in judged)
    print(f"crossings: wrote {DOCUMENT.relative_to(ROOT)}, {failed} of {len(cases)} runs failed and {outside} judged figures are outside")
    return 1 if failed or outside else 0


if __name__ == "__main__":
    sys.exit(main())
