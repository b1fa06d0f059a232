"""Mean supply current over two if periods after settling."""

import os
import sys
from pathlib import Path

from spectrum import MeasurementError, read_record, window_mean


def main(folder):
    record = read_record(Path(folder) / "idd_record")
    if "isup" not in record:
        raise MeasurementError("idd_record has no column isup")
    current = window_mean(record["time"], record["isup"], 5e-9, 25e-9)
    print(f"idd_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"idd: {error}")
