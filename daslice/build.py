import argparse
import sys
from pathlib import Path

from daslice import rules as rule_table
from daslice.cells import GENERATORS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    args = parser.parse_args(argv)

    rules = rule_table.load()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in GENERATORS:
            parser.error(f"unknown cell {name}")
        canvas = GENERATORS[name](rules)
        if args.view == "gds":
            canvas.write(args.out / f"{name}.gds")
        else:
            from daslice import lef
            (args.out / f"{name}.lef").write_text(lef.write(canvas))
        print(f"{args.view} {name}: {args.out / (name + '.' + args.view)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
