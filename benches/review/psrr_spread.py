"""Supply rejection at three times the rms ripple gain of the psrr row's samples, by corner."""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spectrum import MeasurementError

WHERE = re.compile(r"^(\S+) sample (\d+)$")


def rejections_by_corner(values_csv):
    """Each corner's psrr rejections in dB, by sample, from a signoff run's spec/values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    corners = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "psrr":
                continue
            match = WHERE.match(row.get("where") or "")
            if not match:
                raise MeasurementError(f"{path}: psrr row at '{row.get('where')}' names no sample")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: psrr value '{row.get('value')}' is not a number") from None
            samples = corners.setdefault(match.group(1), {})
            if match.group(2) in samples:
                raise MeasurementError(f"{path}: {match.group(1)} sample {match.group(2)} appears twice")
            samples[match.group(2)] = value
    if not corners:
        raise MeasurementError(f"{path}: no psrr row")
    return {corner: list(samples.values()) for corner, samples in corners.items()}


def three_rms_db(rejections_db):
    """Rejection in dB at three times the rms of the samples' ripple gains."""
    if len(rejections_db) < 2:
        raise MeasurementError("an rms needs two or more samples")
    gains = [10 ** (-value / 20) for value in rejections_db]
    rms = math.sqrt(sum(gain ** 2 for gain in gains) / len(gains))
    return -20 * math.log10(3 * rms)


def main(values_csv):
    corners = rejections_by_corner(values_csv)
    for corner, values in corners.items():
        print(f"{corner}: {len(values)} samples, worst {min(values):.2f} dB", file=sys.stderr)
        print(f"psrr_3rms_{corner}_db = {three_rms_db(values):.2f}")
    print(f"psrr_3rms_min_db = {min(three_rms_db(values) for values in corners.values()):.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: psrr_spread.py RUN/spec/values.csv")
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        sys.exit(f"psrr_spread: {error}")
