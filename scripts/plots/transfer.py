# =============================================================================
# transfer.py  Plot of the eight DC input codes at each corner
# =============================================================================

"""Usage: python3 scripts/plots/transfer.py SIGNOFF_FOLDER RUN OUTPUT.png

SIGNOFF_FOLDER is a sign-off folder such as build/signoff/sirca, whose
spec/conversion/CORNER/codes.txt the conversion bench wrote. RUN names the
run in the plot's footnote.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

LSB     = 1.0 / 585
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}


def read_codes(path):
    points = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            voltage, code = line.split()
            points.append((float(voltage), int(code)))
    if len(points) != 8:
        raise ValueError(f"{path}: {len(points)} codes, not 8")
    return points


def main(folder, run, output):
    figure, (codes_axis, error_axis) = plot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                                      gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        points = read_codes(os.path.join(folder, "spec", "conversion", corner, "codes.txt"))
        volts  = [voltage for voltage, code in points]
        codes  = [code for voltage, code in points]
        ideal  = [512 + voltage / LSB // 1 for voltage in volts]
        codes_axis.plot(volts, codes, MARKERS[corner], label=corner, fillstyle="none")
        error_axis.plot(volts, [c - i for c, i in zip(codes, ideal)], MARKERS[corner] + "-",
                        label=corner, fillstyle="none")

    # Ideal transfer
    span = [-0.875, 0.875]
    codes_axis.plot(span, [512 + v / LSB for v in span], "k:", linewidth=0.8, label="ideal")
    codes_axis.set_ylabel("Code")
    codes_axis.legend(loc="upper left")
    codes_axis.grid(True, linewidth=0.3)
    error_axis.set_xlabel("Differential input (V)")
    error_axis.set_ylabel("Code less ideal (LSB)")
    error_axis.grid(True, linewidth=0.3)
    figure.suptitle("Sirca, eight DC inputs on transistors with the extracted array and comparator")
    figure.text(0.01, 0.005, f"scripts/plots/transfer.py from the {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"transfer.py: {error}")
