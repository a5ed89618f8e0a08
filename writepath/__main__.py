import argparse
import importlib
import sys

from .bench import Environment

BENCHES = ("lane", "pi", "mismatch", "drift", "idle")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m writepath", description="write-path benches")
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args(argv)
    env = Environment.from_signoff()
    module = importlib.import_module(f"writepath.{args.bench}")
    module.run(env)
    return 0


if __name__ == "__main__":
    sys.exit(main())
