#!/usr/bin/env python3
"""PSRR at 1 kHz and 100 kHz from the psrr bench's AC sweep of |VREF/VDD|."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("psrr_post: SIGNOFF_DIR is not set")
    try:
        frequencies, gains = measure.read_columns(os.path.join(folder, "psrr_ac.txt"), 2)[:2]
        operating = measure.read_figures(os.path.join(folder, "run.log"))
        psrr_1k = measure.psrr_db_at(frequencies, gains, 1e3)
        psrr_100k = measure.psrr_db_at(frequencies, gains, 100e3)
    except measure.MeasureError as error:
        sys.exit(f"psrr_post: {error}")
    faults = measure.operating_faults(operating)
    if faults:
        print("psrr_post: wrong operating point: " + ", ".join(faults))
        psrr_1k = psrr_100k = -100.0
    print(f"psrr_1k_db = {psrr_1k:.2f}")
    print(f"psrr_100k_db = {psrr_100k:.2f}")
    if faults:
        sys.exit(1)


if __name__ == "__main__":
    main()
