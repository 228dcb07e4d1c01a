# ==============================================================================
# time_lut.py  Wall time of the gm/ID table sweeps
# ==============================================================================
"""Sweep into a scratch folder and print the wall time of a full build and of one table.

This is a record for the datasheet, not a test: nothing passes or fails on time.
"""
import argparse
import os
import platform
import tempfile
import time

from altphase_sizer import lut


def timed(selected, jobs):
    with tempfile.TemporaryDirectory() as folder:
        start = time.monotonic()
        lut.build(selected, folder, jobs=jobs, report=lambda line: None)
        return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, action="append", help="ngspice runs at once (default: 2 and every core)")
    args = parser.parse_args()
    cores = lut.default_jobs()
    jobs = args.jobs or sorted({2, cores})

    print(f"machine: {platform.node()}, {cores} cores usable, {os.cpu_count()} in all")
    one = lut.keys(["nfet_01v8_lvt"], ["tt"], [27])
    print(f"one table ({one[0]}), 1 job: {timed(one, 1):.1f} s")
    every = lut.keys()
    for count in jobs:
        print(f"all {len(every)} tables, {count} jobs: {timed(every, count):.1f} s")


if __name__ == "__main__":
    main()
