# =============================================================================
# model_records.py  Spectrum, DNL and INL of the model bench
# =============================================================================

"""Usage: python3 scripts/plots/model_records.py MODEL_FOLDER RUN SPECTRUM.png LINEARITY.png

MODEL_FOLDER is the folder in which scripts/model_run.tcl wrote tone.txt and
ramp.txt, such as build/signoff/sirca/spec/model/tt/model. RUN names the run
in the footnotes.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

CODES       = 1024
SAMPLE_RATE = 8.0e6


def read_record(path):
    header = []
    rows   = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                header.append(line)
                continue
            if not line.strip():
                continue
            voltage, code = line.split()
            code = int(code)
            if not 0 <= code < CODES:
                raise ValueError(f"{path}: code {code} is beyond the {CODES} codes")
            rows.append((float(voltage), code))
    if not rows:
        raise ValueError(f"{path}: no codes")
    return header, rows


def tone_cycles(header, path):
    for line in header:
        found = re.search(r"tone of (\d+) cycles in (\d+) codes", line)
        if found:
            return int(found.group(1))
    raise ValueError(f"{path}: no line names the tone's cycles")


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def spectrum(folder, run, output):
    path = os.path.join(folder, "tone.txt")
    header, rows = read_record(path)
    cycles = tone_cycles(header, path)
    codes  = numpy.array([code for voltage, code in rows], dtype=float)
    count  = len(codes)

    # Coherent record, so no window
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    noise  = power.sum() - signal
    sndr   = 10 * numpy.log10(signal / noise)
    relative = 10 * numpy.log10(numpy.maximum(power, 1e-20) / signal)
    frequency = numpy.arange(len(power)) * SAMPLE_RATE / count

    figure, axis = plot.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency / 1e6, relative, linewidth=0.5)
    axis.set_xlim(0, SAMPLE_RATE / 2e6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Power to the tone (dB)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Sirca model, {count} codes of a {cycles * SAMPLE_RATE / count / 1e6:.2f} MHz tone, "
                   f"SNDR {sndr:.2f} dB", fontsize=9)
    figure.text(0.01, 0.005, f"scripts/plots/model_records.py from the {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)
    return sndr


# -----------------------------------------------------------------------------
# DNL and INL from the ramp's code density
# -----------------------------------------------------------------------------
def linearity(folder, run, output):
    header, rows = read_record(os.path.join(folder, "ramp.txt"))
    counts = numpy.bincount([code for voltage, code in rows], minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = counts[1:-1]
    dnl   = inner / inner.mean() - 1.0
    inl   = numpy.cumsum(dnl)
    inl  -= numpy.linspace(inl[0], inl[-1], len(inl))
    code  = numpy.arange(1, CODES - 1)

    figure, (dnl_axis, inl_axis) = plot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    dnl_axis.plot(code, dnl, linewidth=0.6)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.grid(True, linewidth=0.3)
    dnl_axis.set_title(f"Sirca model, ramp of {len(rows)} conversions, worst DNL "
                       f"{numpy.abs(dnl).max():.3f} LSB, worst INL {numpy.abs(inl).max():.3f} LSB",
                       fontsize=9)
    inl_axis.plot(code, inl, linewidth=0.6)
    inl_axis.set_xlabel("Code")
    inl_axis.set_ylabel("INL, end points (LSB)")
    inl_axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, f"scripts/plots/model_records.py from the {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)


def main(arguments):
    if len(arguments) != 4:
        sys.exit(__doc__)
    folder, run, spectrum_path, linearity_path = arguments
    spectrum(folder, run, spectrum_path)
    linearity(folder, run, linearity_path)


if __name__ == "__main__":
    main(sys.argv[1:])
