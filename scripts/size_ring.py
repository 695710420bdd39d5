# ---------------------------------------------------------------------------
# size_ring.py: flying capacitors sized by the model
# ---------------------------------------------------------------------------
# usage: python3 scripts/size_ring.py MODEL_PARAMS_JSON [MARGIN_MV]
# MODEL_PARAMS_JSON: model_params.json of a model bench run (at ss_1v40_0c for the sizing)
import copy
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import pitsplit_model as pm     # noqa: E402

UNIT = 8.0e-12                  # one 73 x 73 um cap_cmim, nominal
PLATE = 46.1e-15                # its Metal5 plate to substrate, nominal
B_NODE = (0, 2, 4)              # B1, B2, B3 in pitsplit_model.RING_NODES
LIMIT = {"vout_h": 1.85, "vout_l": 0.44}


def load(path):
    d = json.loads(Path(path).read_text())
    for k in ("params", "transistors", "block_figures"):
        if k not in d:
            sys.exit(f"size_ring.py: {path} has no {k!r}")
    return d


def variant(d, n_new, decap=0):
    """The run's parameters with n_new instances in C1..C3 and decap instances on VOUT_L."""
    p0 = d["params"]
    scale_c = d["block_figures"]["caps"]["c_mim0_pf"] * 1e-12 / UNIT
    scale_p = d["block_figures"]["caps"]["c_para_scale"]
    n_old = [round(c / (UNIT * scale_c)) for c in p0["c_fly"]]
    p = copy.deepcopy(p0)
    p["c_fly"] = [UNIT * scale_c * k for k in n_new]
    for j, b in enumerate(B_NODE):
        p["c_node"][b] += (n_new[j] - n_old[j]) * PLATE * scale_p
    p["c_out"] = [p0["c_out"][0], p0["c_out"][1] + (decap - n_decap(d)) * UNIT * scale_c]
    return p, n_old


def n_decap(d):
    p0 = d["params"]
    scale_c = d["block_figures"]["caps"]["c_mim0_pf"] * 1e-12 / UNIT
    return round((p0["c_out"][1] - 100e-12) / (UNIT * scale_c))


def margins(d, p):
    """The model at the rated resistor loads, its outputs moved by the run's own model error:
    (result, VOUT_H margin, VOUT_L margin) in V above the rows' limits."""
    vin = d["params"]["vin"]
    r_load = (1.85 * vin / 20e-6, 0.44 * vin / 50e-6)
    base = pm.operate(d["params"], r_load=r_load)
    tr = d["transistors"]
    r = pm.operate(p, r_load=r_load)
    mh = r["vout_h"] + tr["vout_h"] - base["vout_h"] - LIMIT["vout_h"] * r["vin_pin"]
    ml = r["vout_l"] + tr["vout_l"] - base["vout_l"] - LIMIT["vout_l"] * r["vin_pin"]
    return r, mh, ml


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: size_ring.py MODEL_PARAMS_JSON [MARGIN_MV]")
    d = load(sys.argv[1])
    need = (float(sys.argv[2]) if len(sys.argv) == 3 else 10.0) * 1e-3
    total = None
    rows = []
    for n1 in range(2, 7):
        for n2 in range(5, 11):
            for n3 in range(5, 11):
                p, n_old = variant(d, (n1, n2, n3))
                total = sum(n_old) + n_decap(d)
                r, mh, ml = margins(d, p)
                rows.append(((n1, n2, n3), r, mh, ml))
    ok = sorted((x for x in rows if x[2] >= need and x[3] >= need), key=lambda x: -x[1]["efficiency_pct"])
    if not ok:
        sys.exit(f"size_ring.py: no array leaves {need * 1e3:g} mV on both outputs")
    print(f"corner VIN {d['params']['vin']} V; arrays now {n_old}, decoupling {n_decap(d)}; "
          f"{total} instances in all; margins >= {need * 1e3:g} mV")
    print("C1/C2/C3 pF | decap pF | efficiency % | VOUT_H margin mV | VOUT_L margin mV | VOUT_L ripple mV")
    for n, r, mh, ml in ok[:10]:
        free = total - sum(n)
        p, _ = variant(d, n, free)
        rd, _, mld = margins(d, p)
        print(f"{n[0] * 8}/{n[1] * 8}/{n[2] * 8} | {free * 8} | {rd['efficiency_pct']:.2f} | "
              f"{mh * 1e3:.1f} | {mld * 1e3:.1f} | {rd['ripple_l'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
