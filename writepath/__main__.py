import argparse
import sys

from .bench import Environment


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m writepath", description="write-path benches")
    parser.add_argument("bench", choices=["lane"])
    args = parser.parse_args(argv)
    env = Environment.from_signoff()
    if args.bench == "lane":
        from .lane import run_lane
        run_lane(env)
    return 0


if __name__ == "__main__":
    sys.exit(main())
