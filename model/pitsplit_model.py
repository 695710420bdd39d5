# ---------------------------------------------------------------------------
# pitsplit_model.py: pitsplit's slow- and fast-switching converter model
# ---------------------------------------------------------------------------
# Sources: architecture sections 2 (ring, schedule), 4 (switch table), 7 (losses), 8 (conditions);
# M. D. Seeman and S. R. Sanders, "Analysis and Optimization of Switched-Capacitor DC-DC
# Converters" (charge multipliers, slow- and fast-switching limits).
import math

import numpy as np


class ModelError(ValueError):
    pass


# ---- topology: architecture, sections 2 and 4 ----
# sources are ideal in the two limits; GND is 0 V
RING = {
    "nphase": 3,
    "vin": "VIN",
    "outputs": ("VH", "VL"),
    # flying capacitor: top, bottom
    "caps": (("C1", "T1", "B1"), ("C2", "T2", "B2"), ("C3", "T3", "B3")),
    # switch: X, Y, class, phases on (0 = phase 1)
    "switches": (
        ("G1", "GND", "B1", "g", (0,)),
        ("G2", "GND", "B2", "g", (1,)),
        ("G3", "GND", "B3", "g", (2,)),
        ("R1", "B1", "T3", "r", (1, 2)),
        ("R2", "B2", "T1", "r", (2, 0)),
        ("R3", "B3", "T2", "r", (0, 1)),
        ("INA", "B3", "VIN", "in", (0,)),
        ("INB", "VIN", "T3", "in", (2,)),
        ("LA", "VL", "T1", "l", (0,)),
        ("LB", "VL", "T2", "l", (1,)),
        ("H1", "T3", "VH", "h", (0,)),
        ("H2", "T1", "VH", "h", (1,)),
        ("H3", "T2", "VH", "h", (2,)),
    ),
}
CLASSES = ("g", "r", "in", "l", "h")
RATED = {"VH": 20e-6, "VL": 50e-6}        # specification: 20 uA, 50 uA


def _sources(topo):
    return ("GND", topo["vin"]) + tuple(topo["outputs"])


def _groups(topo, k):
    """Nodes joined by the switches on in phase k: {node: group index}."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for _, x, y, _, on in topo["switches"]:
        find(x), find(y)
        if k in on:
            parent[find(x)] = find(y)
    for _, t, b in topo["caps"]:
        find(t), find(b)
    roots = sorted({find(n) for n in parent})
    return {n: roots.index(find(n)) for n in parent}


def _source_of(topo, grp, g):
    src = [s for s in _sources(topo) if grp.get(s) == g]
    if len(src) > 1:
        raise ModelError(f"sources {src} shorted together")
    return src[0] if src else None


# ---- slow-switching limit (complete charge transfer) ----
def ssl(topo, c, f):
    """Slow-switching limit. c: capacitance of each flying capacitor (F), f: switching
    frequency. Each phase ends with every capacitor's voltage set by KVL around its group of
    joined nodes; KCL holds on each group with no source. Solved as a linear map from the
    source voltages to the charges; returns
      ratio[o]   the no-load output of each output / VIN
      r[o][p]    the output drop matrix: V_o = ratio_o VIN - sum_p r[o][p] I_p (ohm)
      a[p]       charge-flow vectors: charge into each capacitor in each phase (phase x cap)
                 per unit charge delivered to output p (Seeman and Sanders' a_c)."""
    caps, nk, outs = topo["caps"], topo["nphase"], topo["outputs"]
    c = np.asarray(c, float)
    if c.shape != (len(caps),) or np.any(~np.isfinite(c)) or np.any(c <= 0):
        raise ModelError(f"flying capacitances {c} are not {len(caps)} positive values")
    srcs = _sources(topo)
    grps = [_groups(topo, k) for k in range(nk)]
    # unknown: the potential of each group without a source, each phase
    free = [(k, g) for k in range(nk) for g in sorted(set(grps[k].values()))
            if _source_of(topo, grps[k], g) is None]
    nx, ns = len(free), len(srcs)

    def pot(k, n):                        # potential of node n at the end of phase k
        v = np.zeros(nx + ns)
        g = grps[k][n]
        s = _source_of(topo, grps[k], g)
        v[nx + srcs.index(s) if s else free.index((k, g))] = 1.0
        return v

    def volt(k, i):                       # capacitor i's voltage at the end of phase k
        return pot(k, caps[i][1]) - pot(k, caps[i][2])

    def dq(k, i):                         # charge into capacitor i's top plate in phase k
        return c[i] * (volt(k, i) - volt((k - 1) % nk, i))

    def into(k, g):                       # charge that group g's plates take in phase k
        v = np.zeros(nx + ns)
        for i, (_, t, b) in enumerate(caps):
            v += dq(k, i) * ((grps[k][t] == g) - (grps[k][b] == g))
        return v

    # KCL on each free group: its plates take no net charge
    kcl = np.array([into(k, g) for k, g in free]).reshape(nx, nx + ns)
    if nx and abs(np.linalg.det(kcl[:, :nx])) < 1e-300:
        raise ModelError("the phase table leaves a node undetermined")
    x_of_s = -np.linalg.solve(kcl[:, :nx], kcl[:, nx:]) if nx else np.zeros((0, ns))
    lift = np.vstack([x_of_s, np.eye(ns)])        # [x; s] from s

    # charge delivered to each output over a period, as a linear map of the sources
    y = np.array([-sum(into(k, grps[k][o]) for k in range(nk)) @ lift for o in outs]) * f
    iv, io = srcs.index(topo["vin"]), [srcs.index(o) for o in outs]
    y_oo, y_oi = y[:, io], y[:, iv]
    ratio = -np.linalg.solve(y_oo, y_oi)          # I = 0 at V_o = ratio VIN
    r = -np.linalg.inv(y_oo)                      # I = -y_oo^-1 ... drop = r I
    # flows per unit output charge: the sources at VIN = 0, V_o = -r e_p f (a drop of r I)
    a = []
    for p in range(len(outs)):
        s = np.zeros(ns)
        s[io] = -r[:, p] * f
        xs = lift @ s
        a.append(np.array([[dq(k, i) @ xs for i in range(len(caps))] for k in range(nk)]))
    s0 = np.zeros(ns)
    s0[iv], s0[io] = 1.0, ratio
    x0 = lift @ s0
    nodes = sorted({n for _, t, b in caps for n in (t, b)})
    levels = [{n: float(pot(k, n) @ x0) for n in nodes} for k in range(nk)]
    return {"ratio": ratio, "r": r, "a": a, "levels": levels}


def r_ssl_from_flows(a, c, f):
    """Drop matrix from the charge-flow vectors (Tellegen, each phase's final voltages against
    the flows of output p): r[o][p] = sum_k sum_i a_o[k,i] S_p[k,i] / (C_i f), S the running sum
    of a_p over the phases (the capacitor's charge at the end of phase k). For two phases,
    a[1] = -a[0], this is Seeman and Sanders' R_SSL = sum a_c^2 / (C f)."""
    c = np.asarray(c, float)
    return np.array([[float(np.sum(ao * np.cumsum(ap, axis=0) / c) / f) for ap in a] for ao in a])


# ---- switch charges and the fast-switching limit ----
def _side(start, edges):
    """Nodes reached from start over the given switch edges."""
    side, grow = {start}, True
    while grow:
        grow = False
        for a, b in edges:
            if (a in side) != (b in side):
                side |= {a, b}
                grow = True
    return side


def switch_charges(topo, flows):
    """Charge through each switch (X -> Y) in each phase, from the capacitors' flows (phase x
    cap): in each phase the switches on form trees, and a switch carries what the plates on its
    side away from the group's source take."""
    nk, caps = topo["nphase"], topo["caps"]
    srcs = _sources(topo)
    out = {}
    for name, x, y, _, on in topo["switches"]:
        q = np.zeros(nk)
        for k in on:
            take = {}
            for i, (_, t, b) in enumerate(caps):
                take[t] = take.get(t, 0.0) + flows[k][i]
                take[b] = take.get(b, 0.0) - flows[k][i]
            others = [(sx, sy) for n2, sx, sy, _, o2 in topo["switches"] if k in o2 and n2 != name]
            side_x, side_y = _side(x, others), _side(y, others)
            if side_x & side_y:
                raise ModelError(f"switch {name} closes a loop of switches in phase {k + 1}")
            if any(s in side_y for s in srcs):     # fed from Y's side: X's plates through it
                q[k] = -sum(take.get(n, 0.0) for n in side_x)
            else:
                q[k] = sum(take.get(n, 0.0) for n in side_y)
        out[name] = q
    return out


def fsl(topo, ron, t_on, f):
    """Fast-switching limit: the capacitors hold their voltages and each switch carries a
    constant current q / t over its window; the flows are the least-dissipation ones (Thomson's
    principle for the resistive network, the capacitors' mean voltages being the multipliers of
    their zero net charge). ron[class] in ohm; t_on[k] the conduction time of phase k (s).
    Returns r[o][p] = sum_s sum_k R_s a_s,o[k] a_s,p[k] / (f t_k) and the switch flows."""
    nk, caps, outs = topo["nphase"], topo["caps"], topo["outputs"]
    nc = len(caps)
    nv = nk * nc
    basis = np.eye(nv).reshape(nv, nk, nc)
    qs = [switch_charges(topo, b) for b in basis]           # linear in the flows
    names = [s[0] for s in topo["switches"]]
    cls = {s[0]: s[3] for s in topo["switches"]}
    for n in names:
        if cls[n] not in ron or not ron[cls[n]] > 0:
            raise ModelError(f"no on-resistance for class {cls[n]}")
    t_on = np.asarray(t_on, float)
    if t_on.shape != (nk,) or np.any(~(t_on > 0)):
        raise ModelError("each phase needs a positive conduction time")
    # dissipation per period: flows^T H flows
    h = np.zeros((nv, nv))
    for n in names:
        m = np.array([qs[j][n] for j in range(nv)])        # nv x nk
        h += ron[cls[n]] * (m / t_on) @ m.T
    # constraints: KCL on groups without a source, zero net charge, output totals
    rows = []
    for k in range(nk):
        grp = _groups(topo, k)
        for g in sorted(set(grp.values())):
            if _source_of(topo, grp, g) is None:
                row = np.zeros((nk, nc))
                for i, (_, t, b) in enumerate(caps):
                    row[k, i] = (grp[t] == g) - (grp[b] == g)
                rows.append(row.ravel())
    for i in range(nc):
        row = np.zeros((nk, nc))
        row[:, i] = 1.0
        rows.append(row.ravel())
    nfix = len(rows)
    for o in outs:
        row = np.zeros((nk, nc))
        for k in range(nk):
            grp = _groups(topo, k)
            for i, (_, t, b) in enumerate(caps):
                row[k, i] -= (grp[t] == grp[o]) - (grp[b] == grp[o])
        rows.append(row.ravel())
    a_c = np.array(rows)
    # KKT: minimise q^T H q subject to A q = e_p (output p), 0 elsewhere; least-squares form
    # tolerates the redundant rows of KCL and zero net charge
    hs = h / np.max(np.abs(h))
    kkt = np.block([[2 * hs, a_c.T], [a_c, np.zeros((len(rows), len(rows)))]])
    flows = []
    for p in range(len(outs)):
        rhs = np.zeros(nv + len(rows))
        rhs[nv + nfix + p] = 1.0
        sol = np.linalg.lstsq(kkt, rhs, rcond=None)[0]
        if np.linalg.norm(kkt @ sol - rhs) > 1e-6:
            raise ModelError("no charge flow meets the phase table's constraints")
        flows.append(sol[:nv].reshape(nk, nc))
    sw = [switch_charges(topo, fl) for fl in flows]
    r = np.array([[sum(ron[cls[n]] * float(np.sum(sw[o][n] * sw[p][n] / t_on)) for n in names) / f
                   for p in range(len(outs))] for o in range(len(outs))])
    return {"r": r, "a": flows, "a_switch": sw}


# ---- the two limits together: the switched RC network, solved exactly ----
# Each interval between switch edges is a linear RC network, C dv/dt = -G v + u. With
# C = L L^T and L^-1 G L^-T = U diag(lam) U^T, w = L^T v moves exactly as
#   w(t) = U e^(-lam t) U^T w0 + U phi(lam, t) U^T L^-1 u,  phi = (1 - e^(-lam t)) / lam,
# and the periodic steady state is the fixed point of the period's affine map. It holds both
# limits (R_SSL as R_on -> 0, R_FSL as C -> infinity) and the ripple, the bottom plates and the
# output capacitors between them.
def _phi(lam, t):
    x = lam * t
    small = np.abs(x) < 1e-9
    return np.where(small, t * (1 - x / 2), -np.expm1(-np.where(small, 1.0, x)) / np.where(small, 1.0, lam))


def _psi(lam, t):
    """Integral of phi over 0..t."""
    x = lam * t
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, lam)
    return np.where(small, t * t / 2 * (1 - x / 3), (t - _phi(lam, t)) / safe)


def windows(topo, period, d_on, d_off):
    """Conduction window of each switch: from its first phase's start + d_on[class] to its last
    phase's end + d_off[class] (its enable's delays: the level shifter's dead time and the
    switch's own gate edges). Returns {switch: (start, end)} in s, start in [0, period)."""
    nk = topo["nphase"]
    tk = period / nk
    out = {}
    for name, _, _, cl, on in topo["switches"]:
        first, last = on[0], on[-1]
        n = (last - first) % nk + 1
        if sorted((first + j) % nk for j in range(n)) != sorted(on):
            raise ModelError(f"switch {name}: phases {on} are not consecutive")
        start = first * tk + d_on[cl]
        end = first * tk + n * tk + d_off[cl]
        if not end - start > 0:
            raise ModelError(f"switch {name} has no conduction window")
        out[name] = (start % period, start % period + (end - start))
    return out


def periodic(topo, net, period, win, n_samples=60):
    """Periodic steady state of the switched network.
    net: {"nodes": [...], "cap": C matrix, "g_fixed": G always present, "u": source vector,
          "g_switch": {switch: (i, j, conductance)} with i/j node index or None for a source}
    win: {switch: (start, end)}. Returns the period's mean node voltages, and samples (t, v)."""
    nn = len(net["nodes"])
    edges = {0.0, period}
    for s, (a, b) in win.items():
        for t in (a, b):
            edges.add(t % period)
    edges = sorted(e for e in edges if 0 <= e <= period)
    try:
        lcap = np.linalg.cholesky(net["cap"])
    except np.linalg.LinAlgError as e:
        raise ModelError("a node has no capacitance to ground") from e
    linv = np.linalg.inv(lcap)
    steps = []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        if t1 - t0 < 1e-15:
            continue
        tm = 0.5 * (t0 + t1)
        g = net["g_fixed"].copy()
        for s, (a, b) in win.items():
            on = (a <= tm < b) or (a <= tm + period < b)
            if on:
                i, j, gs = net["g_switch"][s]
                for p_, q_ in ((i, i), (j, j)):
                    if p_ is not None:
                        g[p_, q_] += gs
                if i is not None and j is not None:
                    g[i, j] -= gs
                    g[j, i] -= gs
        m = linv @ g @ linv.T
        lam, u = np.linalg.eigh(0.5 * (m + m.T))
        lam = np.clip(lam, 0.0, None)
        steps.append((t0, t1 - t0, lam, u, u.T @ (linv @ net["u"])))
    # the period's affine map w -> P w + p
    pmat, pvec = np.eye(nn), np.zeros(nn)
    for _, dt, lam, u, bu in steps:
        e = np.exp(-lam * dt)
        pmat = u @ (e[:, None] * (u.T @ pmat))
        pvec = u @ (e * (u.T @ pvec) + _phi(lam, dt) * bu)
    w = np.linalg.solve(np.eye(nn) - pmat, pvec)
    if not np.all(np.isfinite(w)):
        raise ModelError("the network has no periodic steady state")
    acc = np.zeros(nn)
    ts, vs = [], []
    for t0, dt, lam, u, bu in steps:
        c0 = u.T @ w
        acc += u @ (_phi(lam, dt) * c0 + _psi(lam, dt) * bu)
        # samples: dense near the edge, where the fast modes move
        tt = np.unique(np.concatenate((dt * np.geomspace(1e-5, 1, n_samples), dt * np.linspace(0, 1, n_samples))))
        ex = np.exp(-np.outer(tt, lam))
        ph = _phi(lam[None, :], tt[:, None])
        ws = (ex * c0 + ph * bu) @ u.T
        ts.append(t0 + tt)
        vs.append(ws @ linv)        # v = L^-T w: rows of w times L^-1
        w = u @ (np.exp(-lam * dt) * c0 + _phi(lam, dt) * bu)
    mean_v = linv.T @ acc / period
    return mean_v, np.concatenate(ts), np.vstack(vs)


# ---- pitsplit's parameters and network ----
NEEDED = {
    "vin": "V, the source behind r_src (the corner's vdd)",
    "r_src": "ohm, the cell's internal resistance",
    "f_sw": "Hz, each flying capacitor's switching frequency",
    "c_fly": "F, [C1, C2, C3]",
    "c_node": "F, parasitic to ground of B1 T1 B2 T2 B3 T3 (plates, wires)",
    "c_vin": "F, the VIN pin's own capacitance",
    "c_out": "F, [VOUT_H, VOUT_L] load capacitors",
    "ron": "ohm, each class",
    "t_ls_rise": "s, level shifter: enable edge to its output, turn-on (the dead time)",
    "t_ls_fall": "s, the same, turn-off",
    "t_gate_on": "s, each class: enable to the gate at 90 %",
    "t_gate_off": "s, each class: enable to the gate below conduction",
    "pgd_vin": "W, each class's gate drive from VIN, a switch",
    "pgd_y": "W, each class's gate drive from its terminals, a switch",
    "p_ls": "W, one level shifter switching at f_sw, its load included",
    "p_ls_static": "W, the PRE shifter, held",
    "p_logic": "W, the controller and its 14 kit inverters (VLOGIC)",
}
PER_CLASS = ("ron", "t_gate_on", "t_gate_off", "pgd_vin", "pgd_y")
RING_NODES = ("B1", "T1", "B2", "T2", "B3", "T3")
NODES = ("VIN", "B1", "B2", "B3", "T1", "T2", "T3", "VH", "VL")
# the r class's domain rides its X, the B node: R1 on B1, R2 on B2, R3 on B3 (section 4a)
R_DOMAIN = {"R1": "B1", "R2": "B2", "R3": "B3"}


def _number(v, what, positive=False, allow_zero=True):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ModelError(f"{what}: {v!r} is not a finite number")
    if positive and not (v > 0 or (allow_zero and v == 0)):
        raise ModelError(f"{what}: {v!r} must be {'non-negative' if allow_zero else 'positive'}")
    return float(v)


def check_params(p):
    """The parameters, each present and a finite number of the right sign; raises ModelError."""
    if not isinstance(p, dict):
        raise ModelError("parameters must be a mapping")
    missing = [k for k in NEEDED if k not in p]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    for key in ("vin", "f_sw", "c_vin"):
        _number(p[key], key, True, False)
    for key in ("r_src", "t_ls_rise", "t_ls_fall", "p_ls", "p_ls_static", "p_logic"):
        _number(p[key], key, True)
    for key, n in (("c_fly", 3), ("c_node", 6), ("c_out", 2)):
        v = p[key]
        if not isinstance(v, (list, tuple)) or len(v) != n:
            raise ModelError(f"{key}: needs {n} values")
        for j, x in enumerate(v):
            _number(x, f"{key}[{j}]", True, key != "c_fly")
    for key in PER_CLASS:
        if not isinstance(p[key], dict):
            raise ModelError(f"{key}: needs a value for each class")
        for cl in CLASSES:
            if cl not in p[key]:
                raise ModelError(f"{key}: class {cl} missing")
            if key == "pgd_y":          # a terminal may take charge back
                _number(p[key][cl], f"{key}[{cl}]")
            else:
                _number(p[key][cl], f"{key}[{cl}]", True, key != "ron")
    return p


def delays(p):
    """Each class's conduction window against the phase edges: it starts when the gate is half
    way up (the shifter's dead time, then half the gate's rise) and ends when the gate has
    fallen below conduction (the shifter's fast edge, then the gate's fall)."""
    d_on = {c: p["t_ls_rise"] + 0.5 * p["t_gate_on"][c] for c in CLASSES}
    d_off = {c: p["t_ls_fall"] + p["t_gate_off"][c] for c in CLASSES}
    return d_on, d_off


def counts(topo=RING):
    n = {c: 0 for c in CLASSES}
    for _, _, _, c, _ in topo["switches"]:
        n[c] += 1
    return n


def r_domain_c(p):
    """The r class's driver domain as capacitance on its B node: its terminal power on the bsw
    bench, where X swings 0 -> 1.5 VIN once a cycle, is C (1.5 VIN)^2 f (section 4a)."""
    return p["pgd_y"]["r"] / (p["f_sw"] * (1.5 * p["vin"]) ** 2)


def driver_currents(p):
    """Mean currents that the drivers take from the outputs: the h domain is switched between
    GND and VOUT_H, the l domain between GND and VOUT_L (section 4a), so their terminal power on
    the bsw bench (terminals at 2 VIN and 0.5 VIN) is drawn from the outputs."""
    n = counts()
    return {"VH": n["h"] * p["pgd_y"]["h"] / (2.0 * p["vin"]),
            "VL": n["l"] * p["pgd_y"]["l"] / (0.5 * p["vin"])}


def fixed_vin_power(p):
    """Power that VIN gives besides the ring: each class's drive from VIN (the in class's
    terminals sit on VIN-level nodes, so its terminal part is counted here too), 13 level
    shifters switching and PRE's held."""
    n = counts()
    gd = sum(n[c] * p["pgd_vin"][c] for c in CLASSES) + n["in"] * p["pgd_y"]["in"]
    ls = sum(n.values()) * p["p_ls"] + p["p_ls_static"]
    return {"gate_drive_vin": gd, "level_shifters": ls}


def build_network(topo, c_fly, ron, vin, r_src, c_vin, c_out, c_node=None, r_load=None,
                  i_load=None, sinks=None):
    """A topology as a switched RC network: nodes VIN (the pin, behind r_src from the source),
    the capacitors' nodes, the outputs (each with its c_out and a resistor r_load or a current
    i_load); c_node: {node: F to ground}; sinks: {node: A drawn}; ron: {switch class: ohm}."""
    vnode, outs = topo["vin"], tuple(topo["outputs"])
    inner = sorted({n for _, t, b in topo["caps"] for n in (t, b)} - {"GND", vnode} - set(outs))
    nodes = (vnode,) + tuple(inner) + outs
    idx = {n: j for j, n in enumerate(nodes)}
    nn = len(nodes)
    cap, g, u = np.zeros((nn, nn)), np.zeros((nn, nn)), np.zeros(nn)
    for (_, t, b), cf in zip(topo["caps"], c_fly):
        i, j = idx.get(t), idx.get(b)
        for a_, b_, s in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if a_ is not None and b_ is not None:
                cap[a_, b_] += s * cf
    for n, cx in (c_node or {}).items():
        cap[idx[n], idx[n]] += cx
    cap[idx[vnode], idx[vnode]] += c_vin
    g[idx[vnode], idx[vnode]] += 1.0 / r_src
    u[idx[vnode]] += vin / r_src
    for o, co in zip(outs, c_out):
        cap[idx[o], idx[o]] += co
    for n, i_ in (sinks or {}).items():
        u[idx[n]] -= i_
    if r_load is not None:
        for o, r in zip(outs, r_load):
            g[idx[o], idx[o]] += 1.0 / r
    if i_load is not None:
        for o, i_ in zip(outs, i_load):
            u[idx[o]] -= i_
    gsw = {name: (idx.get(x), idx.get(y), 1.0 / ron[cl]) for name, x, y, cl, _ in topo["switches"]}
    return {"nodes": nodes, "cap": cap, "g_fixed": g, "u": u, "g_switch": gsw}


def output_voltages(topo, c_fly, ron, f, i_load, d_on=None, d_off=None, vin=1.0, c_out=None):
    """Mean output voltages of a topology at current loads, ideal source, no parasitics: the
    exact switched-network solution between the two limits."""
    cls = {s[3] for s in topo["switches"]}
    d_on = d_on or {c: 0.0 for c in cls}
    d_off = d_off or {c: 0.0 for c in cls}
    c_out = c_out or [1e4 * max(c_fly)] * len(topo["outputs"])
    inner = {n for _, t, b in topo["caps"] for n in (t, b)} - {"GND", topo["vin"]} - set(topo["outputs"])
    # a node's least capacitance to ground (1e-6 of the flying capacitor's) keeps C definite
    net = build_network(topo, c_fly, ron, vin, 1e-3 * min(ron.values()), 1e-3 * min(c_fly), c_out,
                        {n: 1e-6 * min(c_fly) for n in inner}, i_load=i_load)
    win = windows(topo, 1.0 / f, d_on, d_off)
    mean_v, _, _ = periodic(topo, net, 1.0 / f, win)
    return mean_v[-len(topo["outputs"]):]


def network(p, r_load=None, i_load=None):
    """pitsplit's ring: the node capacitances (plates, wires, the r domains on their B nodes),
    the drivers' currents from the outputs and the fixed VIN current as sinks."""
    cn = {n: c for n, c in zip(RING_NODES, p["c_node"])}
    for sw, node in R_DOMAIN.items():
        cn[node] += r_domain_c(p)
    fixed = fixed_vin_power(p)
    sinks = dict(driver_currents(p))
    sinks["VIN"] = (fixed["gate_drive_vin"] + fixed["level_shifters"]) / p["vin"]
    net = build_network(RING, p["c_fly"], p["ron"], p["vin"], p["r_src"], p["c_vin"], p["c_out"],
                        cn, r_load, i_load, sinks)
    if net["nodes"] != NODES:
        raise ModelError(f"ring nodes {net['nodes']} are not {NODES}")
    return net


def operate(p, r_load=None, i_load=None, n_samples=60):
    """The macro at one load: resistors r_load = (R_H, R_L) or currents i_load = (I_H, I_L).
    Returns the outputs' means, ripple, powers, efficiency and the loss budget."""
    check_params(p)
    if (r_load is None) == (i_load is None):
        raise ModelError("give either r_load or i_load")
    if r_load is not None and not all(_number(r, "r_load", True, False) > 0 for r in r_load):
        raise ModelError("r_load must be positive")
    if i_load is not None:
        for i in i_load:
            _number(i, "i_load", True)
    period = 1.0 / p["f_sw"]
    d_on, d_off = delays(p)
    win = windows(RING, period, d_on, d_off)
    net = network(p, r_load, i_load)
    mean_v, t, v = periodic(RING, net, period, win, n_samples)
    ix = {n: j for j, n in enumerate(NODES)}
    vh, vl, vpin = mean_v[ix["VH"]], mean_v[ix["VL"]], mean_v[ix["VIN"]]

    def tmean(y):
        order = np.argsort(t, kind="stable")
        return float(np.trapezoid(y[order], t[order]) / period)

    i_src = (p["vin"] - v[:, ix["VIN"]]) / p["r_src"]
    i_src_mean = (p["vin"] - vpin) / p["r_src"]
    # the pin's power, as the transistor bench counts it (after r_src)
    p_pin = p["vin"] * i_src_mean - p["r_src"] * tmean(i_src ** 2)
    if r_load is not None:
        p_out = tmean(v[:, ix["VH"]] ** 2) / r_load[0] + tmean(v[:, ix["VL"]] ** 2) / r_load[1]
        i_out = (vh / r_load[0], vl / r_load[1])
    else:
        p_out = vh * i_load[0] + vl * i_load[1]
        i_out = tuple(i_load)
    p_in = p_pin + p["p_logic"]
    fixed = fixed_vin_power(p)
    n = counts()
    gd = sum(n[c] * (p["pgd_vin"][c] + p["pgd_y"][c]) for c in CLASSES)
    return {
        "vin_pin": vpin, "vout_h": vh, "vout_l": vl, "i_h": i_out[0], "i_l": i_out[1],
        "ripple_h": float(np.ptp(v[:, ix["VH"]])), "ripple_l": float(np.ptp(v[:, ix["VL"]])),
        "p_out": p_out, "p_in": p_in,
        "efficiency_pct": 100.0 * p_out / p_in,
        # where the input goes: the ring is what is left (conduction, charge sharing, plates)
        "loss": {"gate_drive": gd, "level_shifters": fixed["level_shifters"], "logic": p["p_logic"],
                 "ring": p_in - p_out - gd - fixed["level_shifters"] - p["p_logic"],
                 "bottom_plate_est": bottom_plate_loss(p)},
    }


def node_levels(topo=RING):
    """Each ring node's level (x VIN) in each phase at no load (architecture section 2's
    table), from the slow-switching solution at its ideal outputs."""
    return ssl(topo, [1.0] * len(topo["caps"]), 1.0)["levels"]


def bottom_plate_loss(p):
    """1/2 C sum dV^2 per cycle on each ring node's capacitance to ground (plates, wires), at
    the ideal levels (architecture section 7: 1.75 / 1.75 / 0.75 C_bp VIN^2 on B1 / B2 / B3)."""
    lev = node_levels()
    e = 0.0
    for j, n in enumerate(RING_NODES):
        sw = sum((lev[k][n] - lev[k - 1][n]) ** 2 for k in range(len(lev)))
        e += 0.5 * p["c_node"][j] * sw * p["vin"] ** 2
    return e * p["f_sw"]


def output_matrices(p):
    """R_SSL and R_FSL of the ring at these parameters (ohm), outputs VH, VL."""
    check_params(p)
    s = ssl(RING, p["c_fly"], p["f_sw"])
    d_on, d_off = delays(p)
    tk = 1.0 / p["f_sw"] / RING["nphase"]
    t_on = [tk - np.mean([d_on[c] - d_off[c] for _, _, _, c, on in RING["switches"] if on == (k,)])
            for k in range(RING["nphase"])]
    fs = fsl(RING, p["ron"], t_on, p["f_sw"])
    return {"r_ssl": s["r"], "r_fsl": fs["r"], "ratio": s["ratio"]}


def error_pct(model, transistors):
    """|model - transistors| in % of the transistors' figure."""
    for v in (model, transistors):
        _number(v, "figure")
    if transistors == 0:
        raise ModelError("the transistors' figure is zero")
    return 100.0 * abs(model - transistors) / abs(transistors)


SWEEP_COLUMNS = ("load_frac", "i_h_ua", "i_l_ua", "vout_h_v", "vout_l_v", "ripple_h_mv", "ripple_l_mv",
                 "p_out_uw", "p_in_uw", "efficiency_pct")


def sweep(p, n=11):
    """Efficiency, both outputs and the ripple from no load to the rated currents (both loads
    the same fraction of their rating). Returns a list of rows (dicts of SWEEP_COLUMNS)."""
    if n < 2:
        raise ModelError("a sweep needs at least two points")
    rows = []
    for x in np.linspace(0.0, 1.0, n):
        r = operate(p, i_load=(x * RATED["VH"], x * RATED["VL"]))
        rows.append({"load_frac": x, "i_h_ua": r["i_h"] * 1e6, "i_l_ua": r["i_l"] * 1e6,
                     "vout_h_v": r["vout_h"], "vout_l_v": r["vout_l"],
                     "ripple_h_mv": r["ripple_h"] * 1e3, "ripple_l_mv": r["ripple_l"] * 1e3,
                     "p_out_uw": r["p_out"] * 1e6, "p_in_uw": r["p_in"] * 1e6,
                     "efficiency_pct": r["efficiency_pct"]})
    return rows


def write_csv(rows, path):
    with open(path, "w") as f:
        f.write(",".join(SWEEP_COLUMNS) + "\n")
        for r in rows:
            f.write(",".join(f"{r[c]:.6g}" for c in SWEEP_COLUMNS) + "\n")
