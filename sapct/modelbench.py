"""Model bench: block runs at the corner, then the loop in both modes."""
import os
import sys
from pathlib import Path

from sapct import blocks, model
from sapct.measure import MeasureError, segment_sndr, sndr_db

# Records and tone
# Bin 80 of 65,536 is bin 5 of 4096, the transistor record's tone, so both records hold it
# coherently. It lies below a fifth of the band, so the third and fifth harmonics stay in band.
LONG, LONG_BIN = 65536, 80
SHORT, SHORT_BIN = 4096, 5
SEGMENTS = LONG // SHORT
LEVEL_DBFS = -6.0
SEED = 1


def environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set, so there is no corner to characterise") from None


def report(figures):
    """SNDR of both modes from the block figures, printed as name = value."""
    for mode in ("fast", "slow"):
        loop = model.from_blocks(figures, mode)
        print(f"model: {mode} mode, K = {loop.input:.4f} {loop.dac1:.4f} {loop.coupling:.4f} {loop.dac2:.4f}, "
              f"resonator {loop.resonator:.3e}, delay zero {loop.delay_zero:.4f}, edge {loop.loop_delay:.4f} Ts",
              flush=True)
        long_reading, bits, x1_peak, x2_peak = model.sndr(loop, LONG, LONG_BIN, LEVEL_DBFS, seed=SEED)
        short_reading = sndr_db(bits[:SHORT], SHORT_BIN, model.OVERSAMPLING)
        segment_mean, segment_std, _ = segment_sndr(bits, SEGMENTS, SHORT, SHORT_BIN, model.OVERSAMPLING)

        print(f"k_input_{mode} = {loop.input:.5f}")
        print(f"delay_zero_{mode} = {loop.delay_zero:.5f}")
        print(f"x1_peak_{mode}_v = {x1_peak:.4f}")
        print(f"x2_peak_{mode}_v = {x2_peak:.4f}")
        print(f"sndr_{mode}_4096_db = {short_reading:.2f}")
        print(f"record_gap_{mode}_db = {abs(long_reading - short_reading):.2f}")
        print(f"segment_mean_{mode}_db = {segment_mean:.2f}")
        print(f"segment_std_{mode}_db = {segment_std:.2f}")
        print(f"segment_gap_{mode}_db = {abs(long_reading - segment_mean):.2f}")
        print(f"sndr_{mode}_db = {long_reading:.2f}", flush=True)


def main():
    try:
        folder, header, netlist = environment()
        figures = blocks.characterise(folder, header, netlist)
        for name in sorted(figures):
            print(f"{name} = {figures[name]:.6g}")
        report(figures)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
