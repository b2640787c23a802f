"""ENC of the noise bench from the files that its deck writes in $SIGNOFF_DIR."""

import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import enc  # noqa: E402

SPECTRUM = "noise_spectrum.txt"
TRANSFER = "transfer.txt"
CONTRIBUTIONS = "noise_contrib.txt"
NETLISTS = ("cells.spice", "run.sp")
LARGEST_DEVICES = 10


def report_split(folder, spectrum, result):
    """Print the ENC by block, by device and by device group, in lines that signoff does not read as figures."""
    path = folder / CONTRIBUTIONS
    if not path.exists():
        print(f"enc split: not available, the deck wrote no {CONTRIBUTIONS}")
        return

    freq, vectors = enc.read_contributions(path)
    enc.check_same_grid(freq, spectrum[0], f"{CONTRIBUTIONS} and {SPECTRUM}")
    if not np.allclose(vectors["onoise_spectrum"], spectrum[1], rtol=1e-6, atol=0):
        raise enc.EncError(f"{CONTRIBUTIONS} and {SPECTRUM} hold different total noise")
    shares = enc.split(freq, vectors, result.peak)

    blocks, devices = defaultdict(float), defaultdict(float)
    for source, share in shares:
        blocks[(enc.block_of(source.device), source.kind)] += share
        devices[(source.device, source.kind)] += share

    print("enc split: block, kind, e rms")
    for (block, kind), share in sorted(blocks.items(), key=lambda item: -item[1]):
        if share > 0:
            print(f"enc split: {block} {kind} {math.sqrt(share):.1f} e")
    print(f"enc split: largest {LARGEST_DEVICES} devices, kind, e rms")
    for (device, kind), share in sorted(devices.items(), key=lambda item: -item[1])[:LARGEST_DEVICES]:
        if share > 0:
            print(f"enc split: {device} {kind} {math.sqrt(share):.1f} e")
    added = math.sqrt(sum(share for _, share in shares))
    print(f"enc split: sources add up to {added:.1f} e against {result.electrons:.1f} e")

    groups = enc.group_split(shares, enc.circuit_elements([folder / name for name in NETLISTS]))
    print("enc group: white, flicker and both together, e rms")
    for group in enc.GROUPS:
        white, flicker = groups[group]["white"], groups[group]["flicker"]
        print(f"enc group: {group}, white {math.sqrt(white):.1f} e, flicker {math.sqrt(flicker):.1f} e, "
              f"together {math.sqrt(white + flicker):.1f} e")
    white = sum(kinds["white"] for kinds in groups.values())
    flicker = sum(kinds["flicker"] for kinds in groups.values())
    print(f"enc group: all groups, white {math.sqrt(white):.1f} e, flicker {math.sqrt(flicker):.1f} e, "
          f"together {math.sqrt(white + flicker):.1f} e")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise enc.EncError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    spectrum = enc.read_spectrum(folder / SPECTRUM)
    transfer = enc.read_transfer(folder / TRANSFER)
    result = enc.equivalent_noise_charge(*spectrum, *transfer)

    peak = result.peak
    print(f"enc signal: shaped peak {peak.value * 1e6:.5g} uV per electron at {peak.time * 1e6:.4g} us")
    print(f"enc noise: {result.noise_rms * 1e6:.5g} uV rms after the shaper")
    report_split(folder, spectrum, result)
    print(f"enc_e = {result.electrons:.6g}")


if __name__ == "__main__":
    try:
        main()
    except enc.EncError as error:
        print(f"noise_post: no ENC: {error}", file=sys.stderr)
        sys.exit(1)
