import argparse
import importlib
import os
import sys

from .bench import Environment, figure, own_cpu_seconds

BENCHES = ("zq", "sampler", "blocks", "lane", "pi", "mismatch", "drift", "idle", "crossed", "logic", "flow")
# the lane runs its decks one after another and is the longest chain of the sign-off, while the other
# benches run theirs side by side, so they give way to it
YIELDING_NICENESS = 10


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m writepath", description="write-path benches")
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args(argv)
    env = Environment.from_signoff()
    if args.bench != "lane":
        os.nice(YIELDING_NICENESS)
    module = importlib.import_module(f"writepath.{args.bench}")
    try:
        module.run(env)
    except BaseException:
        # a bench that stops still says what it cost
        figure("cpu_seconds", own_cpu_seconds())
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
