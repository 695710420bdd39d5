# ---------------------------------------------------------------------------
# datasheet_table.py: the datasheet's table of rows from a sign-off run
# ---------------------------------------------------------------------------
# usage: python3 scripts/datasheet_table.py CONFIG.toml RUN/spec/values.csv PENDING
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in their order."""
    data = tomllib.loads(Path(config).read_text())
    specs = []
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        specs += rows_of(ROOT / path)
    return specs + data.get("spec", [])


def pending_keys(path):
    keys = set()
    for ln in Path(path).read_text().splitlines():
        if ln.strip():
            keys.add(ln.split()[0])
    return keys


def cell(text):
    return str(text).replace("|", "\\|")


# the netlist a figure was taken on, as signoff's values.csv names it
SOURCES = {"schematic": "schematic", "extracted": "extracted layout",
           "configured": "the bench's own netlists"}


def source_of(spec, netlist):
    """What a row's figure comes from; a model row's figure sets the model against a run."""
    if netlist not in SOURCES:
        sys.exit(f"datasheet_table.py: row {spec['name']}: unknown netlist {netlist!r}")
    src = SOURCES[netlist]
    return f"model against the {src}" if spec["figure"].startswith("model.") else src


def fmt(x):
    return f"{x:.4g}"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_table.py CONFIG.toml VALUES.csv PENDING")
    config, values, pending = sys.argv[1:]
    name = Path(config).stem
    pend = pending_keys(pending)
    got = {}
    with open(values) as f:
        for rec in csv.DictReader(f):
            try:
                got.setdefault(rec["row"], []).append((float(rec["value"]), rec["where"], rec["netlist"]))
            except ValueError:
                sys.exit(f"datasheet_table.py: {values}: row {rec['row']} has no number ({rec['value']!r})")
    print("| row | what | limit | worst | where | range | source | status |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in rows_of(config):
        row, unit = spec["name"], spec.get("unit", "")
        lo, hi = spec.get("min"), spec.get("max")
        limit = " ".join(p for p in (f">= {lo}" if lo is not None else "",
                                      f"<= {hi}" if hi is not None else "") if p) + f" {unit}"
        vals = got.get(row)
        key = f"{name}:spec:{row}"
        if not vals:
            print(f"| {row} | {cell(spec.get('about', ''))} | {limit.strip()} | - | - | - | - | "
                  f"{'pending' if key in pend else 'no figure'} |")
            continue
        worst = min(vals) if lo is not None else max(vals)
        ok = (lo is None or worst[0] >= lo) and (hi is None or worst[0] <= hi)
        status = "met" if ok else ("stretch, missed" if spec.get("stretch") else
                                   "out of reach" if spec.get("out_of_reach") else "missed")
        if key in pend and ok:
            status = "met (listed)"
        span = f"{fmt(min(vals)[0])}-{fmt(max(vals)[0])}" if len(vals) > 1 else "-"
        print(f"| {row} | {cell(spec.get('about', ''))} | {limit.strip()} | {fmt(worst[0])} | {worst[1]} | "
              f"{span} | {source_of(spec, worst[2])} | {status} |")


if __name__ == "__main__":
    main()
