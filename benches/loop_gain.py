# ==============================================================================
# loop_gain.py   phase margins from Middlebrook probe runs
# ==============================================================================
#
# Usage: python3 benches/loop_gain.py FIGURE:LOOP[:GAIN_FIGURE] ...
# reads LOOP_v.txt (v(drive), v(load)) and LOOP_i.txt (i(probe)) in $SIGNOFF_DIR.
# GAIN_FIGURE, where given, is the loop gain in dB at the lowest frequency run.

import os
import sys

import numpy

import measure


def phase_margins(pairs, where):
    figures = {}
    for pair in pairs:
        fields = pair.split(":")
        if len(fields) not in (2, 3) or not all(fields):
            raise measure.MeasureError(f"'{pair}' is not FIGURE:LOOP or FIGURE:LOOP:GAIN_FIGURE")
        figure, loop, gain_figure = fields[0], fields[1], fields[2:]
        frequency, (drive, load) = measure.complex_vectors(os.path.join(where, f"{loop}_v.txt"), 2)
        frequency_i, (probe,) = measure.complex_vectors(os.path.join(where, f"{loop}_i.txt"), 1)
        if len(frequency) != len(frequency_i) or not (frequency == frequency_i).all():
            raise measure.MeasureError(f"{loop}: the two runs have other frequencies")
        gain = measure.loop_gain(drive, load, probe)
        figures[figure] = measure.phase_margin(frequency, gain)
        if gain_figure:
            figures[gain_figure[0]] = float(20 * numpy.log10(abs(gain[0])))
    if not figures:
        raise measure.MeasureError("no loop named")
    return figures


if __name__ == "__main__":
    measure.main(lambda: phase_margins(sys.argv[1:], measure.folder()))
