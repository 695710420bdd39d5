"""The ring's schedule (architecture section 2 and the switch table of section 4): which of the
13 switches conduct in each phase, and at each phase edge which open and which close."""

SWITCHES = ["G1", "G2", "G3", "R1", "R2", "R3", "INA", "INB", "LA", "LB", "H1", "H2", "H3"]

ON = {
    1: {"G1", "INA", "LA", "H1", "R2", "R3"},
    2: {"G2", "LB", "H2", "R3", "R1"},
    3: {"G3", "INB", "H3", "R1", "R2"},
}

# The first RUN edge (the controller's ready) is not a phase edge: the bootstrap refresh had G1,
# G2, G3 and R2 on, and at ready G2, G3 open while G1 and R2 simply stay on (nothing closes onto
# them). Gaps are read from the next edge on, half a 12 MHz clock period after ready; every pair
# of that first edge recurs at the third edge after it.
SKIP_FIRST_EDGE = 41.7e-9


def edge_pairs():
    """Every (opening, closing) pair at each of the three phase edges Φk -> Φk+1: each switch
    that stops conducting against each switch that starts, output switches included."""
    pairs = []
    for k in (1, 2, 3):
        nxt = k % 3 + 1
        opening = sorted(ON[k] - ON[nxt])
        closing = sorted(ON[nxt] - ON[k])
        pairs += [(a, b) for a in opening for b in closing]
    return pairs
