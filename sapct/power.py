"""Power bench: the fast-mode and the slow-mode deck at one corner, one modulator each."""
import re
import sys
import time
from pathlib import Path

from sapct import blocks
from sapct.measure import MeasureError
from sapct.modelbench import environment

ROOT = Path(__file__).resolve().parent.parent
MODES = ("fast", "slow")
# Either deck runs in under 2 minutes on one core; the bench gives both 15.
MINUTES = 6


def deck_path(mode):
    return ROOT / "benches" / f"power_{mode}.sp"


def deck_text(mode, header, netlist):
    """The mode's deck as signoff would compose it, with its project includes made absolute for the run folder."""
    header_text = Path(header).read_text()
    # The integration settings are the [spice] options that signoff writes into the header.
    if not re.search(r"(?im)^\s*\.options?\s+\S", header_text):
        raise blocks.BlockError(f"{header} holds no .option line, so the deck would not run with the sign-off settings")
    text = blocks.compose(deck_path(mode), header, netlist)

    def absolute(match):
        path = Path(match[2])
        return match[0] if path.is_absolute() else f"{match[1]}{ROOT / path}"

    return re.sub(r'(?im)^(\.include\s+)"?([^"\s]+)"?[ \t]*$', absolute, text)


def read_figure(text, mode):
    """The power that a mode's log prints, in mW; raises on an ngspice error or a figure that is not a power."""
    blocks.check_log(text)
    name = f"{mode}_mw"
    value = blocks.parse_figures(text, [name])[name]
    if value <= 0:
        raise blocks.BlockError(f"{name} = {value:g} is not a power drawn from the supply")
    return value


def run_mode(mode, folder, header, netlist):
    """Run one mode's deck in the folder and return its power in mW."""
    name = f"power_{mode}"
    print(f"power: running {name} at the corner of {header}", flush=True)
    start = time.monotonic()
    log = blocks.run_text(name, deck_text(mode, header, netlist), folder, minutes=MINUTES)
    figure = read_figure(log, mode)
    print(f"power: {name} done in {time.monotonic() - start:.1f} s", flush=True)
    return figure


def main():
    try:
        folder, header, netlist = environment()
        figures = {mode: run_mode(mode, folder, header, netlist) for mode in MODES}
    except (MeasureError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for mode, value in figures.items():
        print(f"{mode}_mw = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
