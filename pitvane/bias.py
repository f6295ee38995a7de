# ------------------------------------------------------------------------------
# bias.py    bias generator over DC sweeps of VDD
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from pitvane import measure, model_fit

STEP    = 0.01      # V a point of each sweep
AGREE   = 0.01      # V of VBN within which the two sweeps count as one state
BOTTOM  = 0.95 / 1.05


def deck(environ, vdd):
    """The bias generator with three stages as its loads, the filter, the preset holding VCTRL and the
    idle pumps, swept up from 0 V and down from the corner supply.

    A zero-current state holds VBN near VSS. The sweep up follows it as far as it exists, and the
    sweep down starts in the running state, so the two part wherever a second state holds.
    """
    loads = "\n".join(f"XLOAD{k} vdd vdd s{k}p s{k}n vbp vbn b0 b1 vdd 0 vco_stage" for k in (1, 2, 3))
    return f"""* Pitvane bias generator over DC sweeps of VDD
{model_fit.header(environ)}
VSUP vdd 0 {vdd:g}

* PRESET is high from the logic's reset; the pumps idle and the band bits follow VDD
RPRE preset vdd 1k
RB0  b0  vdd 1k
RB1  b1  vdd 1k
RUPB upb vdd 1k
RDNB dnb vdd 1k
RUP  up  0   1k
RDN  dn  0   1k

* three stages with their inputs tied draw the ring's current without oscillating
XBIAS   vctrl vbp vbn vdd 0 biasgen
{loads}
XFILTER vctrl vbp vdd filter
XPRESET preset 0 0 0 0 0 0 vdd vctrl vbp tap vdd 0 preset
XPUMPS  up upb dn dnb vctrl vbp vbn b0 b1 vdd 0 pumps
XWCTRL  vctrl 0 cparasitic c=15f
XWVBP   vbp   0 cparasitic c=15f
XWVBN   vbn   0 cparasitic c=15f

.control
set num_threads=1
dc VSUP 0 {vdd + STEP / 2:g} {STEP:g}
wrdata up.txt v(vbn)
dc VSUP {vdd:g} {-STEP / 2:g} {-STEP:g}
wrdata down.txt v(vbn)
.endc
.end
"""


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    model_fit.simulate(deck(environ, vdd), folder, "sweeps", environ)
    up = measure.read_wrdata(folder / "up.txt", ["vbn"])["vbn"]
    down = measure.read_wrdata(folder / "down.txt", ["vbn"])["vbn"]
    split, agree = measure.sweep_split(up, down, vdd * BOTTOM, vdd, AGREE)
    print(f"vbn_split_mv = {split * 1e3:.6g}")
    if math.isfinite(agree):
        print(f"sweeps_agree_from_v = {agree:.6g}")
    else:
        print("bias: the sweeps part at the corner supply", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_fit.FitError, KeyError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
