#!/usr/bin/env python3
"""Noise spectrum of the charge amplifier with each block's part."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import noise_shares  # noqa: E402


def block_spectra(frequency, sources):
    """Output noise density of each block, summed in power over its devices and mechanisms."""
    spectra = {}
    for path, part, column in sources:
        block, mechanism = noise_shares.classify(path, part)
        power = spectra.setdefault(block, [0.0] * len(frequency))
        for index, value in enumerate(column):
            power[index] += value ** 2
    return {block: [math.sqrt(value) for value in power] for block, power in spectra.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a noise run, with noise_band.raw and run.log")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="the run that made the data")
    parser.add_argument("--blocks", type=int, default=5, help="blocks drawn, largest at 25 kHz first")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the swept noise and split it by block
    run = pathlib.Path(arguments.run)
    print(f"reading {run / 'noise_band.raw'}")
    names, columns = noise_shares.read_raw(run / "noise_band.raw")
    frequency, total, sources = noise_shares.parts(names, columns)
    spectra = block_spectra(frequency, sources)
    near = min(range(len(frequency)), key=lambda index: abs(frequency[index] - 25e3))
    ranked = sorted(spectra, key=lambda block: spectra[block][near], reverse=True)[:arguments.blocks]

    # Draw the total and the largest blocks in nV/rtHz of outn - outp
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequency, [value * 1e9 for value in total], color="black", linewidth=2, label="total")
    for block in ranked:
        axes.loglog(frequency, [value * 1e9 for value in spectra[block]], linewidth=1, label=block)
    axes.axvline(25e3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise of outn - outp (nV/rtHz)")
    axes.set_title(arguments.title, fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}, {len(frequency)} points, {len(ranked)} blocks")


if __name__ == "__main__":
    main()
