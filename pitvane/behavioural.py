# ------------------------------------------------------------------------------
# behavioural.py    figures of the behavioural loop run
# ------------------------------------------------------------------------------

import sys

import numpy as np

from pitvane import measure

VDD, DIVIDE, REF_HZ, FOUT, MEASURED = 1.2, 20, 50e6, 1e9, 20


def figures(path):
    data = measure.read_wrdata(path, ["ref", "fb", "vctrl", "phase"])
    t, ref = data["ref"]
    ref_edges = measure.crossings(t, ref, VDD / 2)
    fb_edges = measure.crossings(*data["fb"], VDD / 2)
    window = ref_edges[-MEASURED - 1:-1]

    # Output edges fall where the oscillator's phase passes a whole cycle
    cycles = FOUT * data["phase"][0] + data["phase"][1]
    clk_edges = np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1])), cycles, data["phase"][0])
    return {
        "phase_error_ps": abs(measure.worst(measure.phase_errors(window, fb_edges))) * 1e12,
        "ratio": measure.cycle_ratio(clk_edges, window),
    }


if __name__ == "__main__":
    for name, value in figures(sys.argv[1]).items():
        print(f"{name} = {value:.6g}")
