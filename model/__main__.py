# ---------------------------------------------------------------------------
# __main__.py: the model's sweep from a parameter file to a CSV
# ---------------------------------------------------------------------------
# python3 -m model PARAMS.json OUT.csv [POINTS]
import json
import sys

from .pitsplit_model import ModelError, sweep, write_csv


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m model PARAMS.json OUT.csv [POINTS]")
    try:
        with open(argv[0]) as f:
            p = json.load(f)
    except (OSError, ValueError) as e:
        sys.exit(f"model: cannot read {argv[0]}: {e}")
    # a bench record holds the parameters under "params"
    p = p.get("params", p) if isinstance(p, dict) else p
    try:
        n = int(argv[2]) if len(argv) == 3 else 11
        rows = sweep(p, n)
    except (ModelError, ValueError) as e:
        sys.exit(f"model: {e}")
    write_csv(rows, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
