# =============================================================================
# jobs.py    One job count for every parallel step
# =============================================================================

import argparse
import os


def default_jobs():
    """The cores this process may run on, which taskset can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def job_count(text):
    try:
        count = int(str(text).strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"a job count must be a whole number, not '{text}'") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"a job count must be 1 or more, not {count}")
    return count


def add_argument(parser):
    parser.add_argument("--jobs", "-j", type=job_count, default=default_jobs(), metavar="N",
                        help="parallel runs (default: the cores this process may use)")
