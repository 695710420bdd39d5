"""Short tests of the device-stress measurement (pmeas/stress.py) on synthetic listings,
rawfiles and waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import stress as st   # noqa: E402

# lines as ngspice 45 prints them in `listing e`, parameters shortened
LISTING = """\
	pitsplit stress

     1 : pitsplit stress
   187 : .model xdut.xa.xm1:sg13g2_hv_nmos_psp psp103va type=+1 level=103.60 tr=27.0
   217 : n.xdut.xa.xm1.nsg13_hv_nmos xdut.y xdut.xa.g xdut.x 0 xdut.xa.xm1:sg13g2_hv_nmos_psp w=    1.0e-06     nf=    2.0e+00
   340 : n.xdut.xa.xp1.nsg13_hv_pmos XDUT.XA.C XDUT.XA.G vin XDUT.XA.CT xdut.xa.xp1:sg13g2_hv_pmos_psp w=    1.0e-06
   341 : n.xdut.xi1.xmn.nsg13_lv_nmos xdut.l xdut.i 0 0 xdut.xi1.xmn:sg13g2_lv_nmos_psp w=    3.0e-07
   342 : c.xdut.xa.xcb.c1 xdut.xa.ct xdut.xa.cb 8e-12
   356 : .end
"""


def test_listing_gives_each_hv_device_with_d_g_s_b_in_order():
    devs = st.hv_devices(LISTING)
    assert devs == [
        st.Device("xdut.xa.xm1", "nmos", "xdut.y", "xdut.xa.g", "xdut.x", "0"),
        st.Device("xdut.xa.xp1", "pmos", "xdut.xa.c", "xdut.xa.g", "vin", "xdut.xa.ct"),
    ]


@pytest.mark.parametrize("line", [
    # three nodes: the model stands where the bulk should
    "n.xdut.xb.xm1.nsg13_hv_nmos xdut.y xdut.g xdut.x xdut.xb.xm1:sg13g2_hv_nmos_psp w=1e-06",
    # five nodes
    "n.xdut.xb.xm1.nsg13_hv_nmos a b c 0 e xdut.xb.xm1:sg13g2_hv_nmos_psp w=1e-06",
    # cut short before the model
    "n.xdut.xb.xm1.nsg13_hv_nmos a b c",
    # an nmos instance with a pmos model
    "n.xdut.xb.xm1.nsg13_hv_nmos a b c 0 xdut.xb.xm1:sg13g2_hv_pmos_psp w=1e-06",
    # not an OSDI device
    "m.xdut.xb.m1 a b c 0 sg13g2_hv_nmos_psp w=1e-06",
])
def test_malformed_device_line_raises(line):
    with pytest.raises(st.StressError):
        st.hv_devices(LISTING + f"   400 : {line}\n")


def test_listing_without_hv_device_or_with_a_duplicate_raises():
    with pytest.raises(st.StressError):
        st.hv_devices("     1 : title\n   2 : r.xdut.r1 a b 1k\n")
    dup = "   217 : n.xdut.xa.xm1.nsg13_hv_nmos p q r 0 xdut.xa.xm1:sg13g2_hv_nmos_psp w=1e-06\n"
    with pytest.raises(st.StressError):
        st.hv_devices(LISTING + dup)


# ---- rawfile ----
def write_raw(path, names, data, flags="real", npts=None, nvar=None, tail=b""):
    """A rawfile laid out as ngspice 45 writes one (`write` after a transient)."""
    data = np.asarray(data, "<f8")
    vars_ = "".join(f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}\n" for k, n in enumerate(names))
    head = ("Title: pitsplit stress\nDate: Wed Dec 23 06:09:23  2026\n"
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\n"
            f"Flags: {flags}\nNo. Variables: {nvar or len(names)}\nNo. Points: {npts or data.shape[0]}\n"
            f"Variables:\n{vars_}Binary:\n")
    Path(path).write_bytes(head.encode() + data.tobytes() + tail)
    return path


def test_rawfile_reads_back_each_vector_by_name(tmp_path):
    t = np.array([0.0, 1e-9, 2.5e-9, 4e-9])
    a, b = np.array([0.0, 1.5, 3.25, -0.1]), np.array([1.65, 1.65, 1.6, 1.7])
    w = st.read_raw(write_raw(tmp_path / "s.raw", ["time", "v(XDUT.A)", "v(vin)"], np.c_[t, a, b]))
    assert sorted(w) == ["time", "v(vin)", "v(xdut.a)"]
    assert np.array_equal(w["time"], t)
    assert np.array_equal(w["v(xdut.a)"], a)
    assert np.array_equal(w["v(vin)"], b)


@pytest.mark.parametrize("kw", [
    {"tail": b"\0" * 8},                 # a byte count that is not the header's
    {"npts": 5},                         # more points announced than written
    {"nvar": 2},                         # fewer variables announced than listed
    {"flags": "complex"},                # an AC plot
])
def test_garbled_rawfile_raises(tmp_path, kw):
    data = np.c_[[0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [1.0, 1.0, 1.0]]
    with pytest.raises(st.StressError):
        st.read_raw(write_raw(tmp_path / "s.raw", ["time", "v(a)", "v(b)"], data, **kw))


def test_rawfile_that_is_missing_ascii_nan_or_backwards_raises(tmp_path):
    with pytest.raises(st.StressError):
        st.read_raw(tmp_path / "none.raw")
    (tmp_path / "a.raw").write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\n"
                                    "Variables:\n\t0\ttime\ttime\nValues:\n0\t0\n1\t1e-9\n")
    with pytest.raises(st.StressError):
        st.read_raw(tmp_path / "a.raw")
    for data in (np.c_[[0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0]], np.c_[[0.0, 2e-9, 1e-9], [0.0, 1.0, 1.0]]):
        with pytest.raises(st.StressError):
            st.read_raw(write_raw(tmp_path / "b.raw", ["time", "v(a)"], data))


# ---- stress ----
T = np.arange(7) * 1e-9
# one device with a different worst for each pair, each at a known time; vgs and vgd are worst
# with the gate below the other terminal, so a signed maximum reads far lower
WAVE = {
    "time": T,
    "v(d)": np.array([0, 3.0, 0, 0, 0, 0, 0]),
    "v(g)": np.array([0, 1.0, -1.7, 0, 0, 0, 0]),
    "v(s)": np.array([0, 0.5, 1.0, 2.2, 0.3, 0, 0]),
    "v(b)": np.array([0, 0, 0, 0.4, -1.9, 0, 0]),
}
KNOWN = {"vds": (2.5, 1), "vgs": (2.7, 2), "vgd": (2.0, 1),
         "vdb": (3.0, 1), "vsb": (2.2, 4), "vgb": (1.9, 4)}


def test_each_pair_has_its_known_worst_and_time():
    peaks = st.device_stress([st.Device("x1", "nmos", "d", "g", "s", "b")], WAVE)["x1"]
    for pair, (value, k) in KNOWN.items():
        assert peaks[pair].value == pytest.approx(value, abs=1e-12), pair
        assert peaks[pair].time == pytest.approx(T[k], abs=1e-18), pair
        assert peaks[pair].device == "x1"


def test_ground_node_is_zero_and_a_missing_node_raises():
    peaks = st.device_stress([st.Device("x2", "nmos", "d", "g", "0", "0")], WAVE)["x2"]
    assert peaks["vds"].value == pytest.approx(3.0, abs=1e-12)
    assert peaks["vgs"].value == pytest.approx(1.7, abs=1e-12)
    with pytest.raises(st.StressError):
        st.device_stress([st.Device("x3", "pmos", "d", "g", "s", "nwell")], WAVE)
    with pytest.raises(st.StressError):
        st.device_stress([st.Device("x1", "nmos", "d", "g", "s", "b")],
                         {k: v for k, v in WAVE.items() if k != "time"})


@pytest.mark.parametrize("order", [("lo", "hi"), ("hi", "lo")])
def test_worst_over_devices_picks_the_larger_in_either_order(order):
    wave = dict(WAVE, **{"v(d2)": np.array([0, 0, 0, 0, 0, 3.1, 0]),
                         "v(b2)": np.array([0, 0, 0, 0, 0, 0, -3.4])})
    devs = {"lo": st.Device("lo", "nmos", "d", "g", "s", "b"),
            "hi": st.Device("hi", "pmos", "d2", "0", "0", "b2")}
    per = st.device_stress([devs[k] for k in order], wave)
    w = st.worst(per)
    assert (w["vds"].device, w["vds"].value, w["vds"].time) == ("hi", pytest.approx(3.1), T[5])
    assert (w["vgs"].device, w["vgs"].value) == ("lo", pytest.approx(2.7))
    assert (w["vgd"].device, w["vgd"].value) == ("hi", pytest.approx(3.1))
    # hi: |Vdb| = 3.4 at 6 ns, above lo's 3.0; bulk is the worst of vdb, vsb, vgb
    assert (w["vdb"].device, w["vdb"].value, w["vdb"].time) == ("hi", pytest.approx(3.4), T[6])
    assert (w["vbulk"].device, w["vbulk"].value, w["vbulk"].time) == ("hi", pytest.approx(3.4), T[6])
    top = st.most_stressed(per, 10)
    assert [(pair, pk.device, pk.value) for pair, pk in top] == [
        ("vdb", "hi", pytest.approx(3.4)), ("vdb", "lo", pytest.approx(3.0))]
    assert len(st.most_stressed(per, 1)) == 1


# ---- well junctions ----
# an isolbox as ngspice 45 prints it in `listing e`: the kit's diodes flattened, parameters shortened
ISO_LISTING = """\
   600 : d.xdut.xh1.xiso.xdpwdnw.dinner xdut.w xdut.ni xdut.xh1.xiso.xdpwdnw:dinner_mod area=    6.6696e+01     pj=0
   602 : d.xdut.xh1.xiso.xdpwdnw.dinrevl xdut.ni xdut.w xdut.xh1.xiso.xdpwdnw:dinrevl_mod area=    6.6696e+01     pj=0
   605 : d.xdut.xh1.xiso.xdpwdnw.dincaparea xdut.w xdut.ni xdut.xh1.xiso.xdpwdnw:dincaparea_mod area=    6.6696e+01     pj=    2.968e+01
   606 : .model xdut.xh1.xiso.xdpwdnw:dinner_mod d tnom=27 level=1 tlevc=0 tlev=2 is=1.5e-19 n=1.02
   626 : d.xdut.xh1.xiso.xdnwpsub.douter 0 xdut.ni xdut.xh1.xiso.xdnwpsub:dsub_mod area=    1.0542e+02     pj=0
   628 : d.xdut.xh1.xiso.xdnwpsub.douteredge0 0 xdut.ni xdut.xh1.xiso.xdnwpsub:dsubedge0_mod area=    4.108e+01     pj=    4.108e+01
"""


def test_listing_gives_each_isolbox_with_its_three_nodes():
    assert st.isolboxes(LISTING + ISO_LISTING) == [st.Isolbox("xdut.xh1.xiso", "xdut.w", "xdut.ni", "0")]
    # the MOS reader does not take the diodes, and a listing without isolbox has none
    assert len(st.hv_devices(LISTING + ISO_LISTING)) == 2
    assert st.isolboxes(LISTING) == []


@pytest.mark.parametrize("line", [
    # three nodes: a node stands where the model should
    "d.xdut.xh1.xiso.xdpwdnw.dinneredge xdut.w xdut.ni 0 xdut.xh1.xiso.xdpwdnw:dinneredge_mod area=1",
    # one node
    "d.xdut.xh1.xiso.xdnwpsub.doutcaparea 0 xdut.xh1.xiso.xdnwpsub:doutcaparea_mod area=1",
    # cut short before the model
    "d.xdut.xh1.xiso.xdpwdnw.dinneredge xdut.w xdut.ni",
    # the model of another instance
    "d.xdut.xh1.xiso.xdpwdnw.dinneredge xdut.w xdut.ni xdut.xh2.xiso.xdpwdnw:dinneredge_mod area=1",
    # a diode that the kit's isolbox does not hold
    "d.xdut.xh1.xiso.xdpwdnw.dfoo xdut.w xdut.ni xdut.xh1.xiso.xdpwdnw:dfoo_mod area=1",
    # not a diode
    "r.xdut.xh1.xiso.xdpwdnw.r1 xdut.w xdut.ni 1k",
    # a reverse diode drawn the forward way: the junction on two node pairs
    "d.xdut.xh1.xiso.xdpwdnw.dinrevh xdut.w xdut.ni xdut.xh1.xiso.xdpwdnw:dinrevh_mod area=1",
    # the substrate junction on another isolation node
    "d.xdut.xh1.xiso.xdnwpsub.doutcaparea 0 xdut.nj xdut.xh1.xiso.xdnwpsub:doutcaparea_mod area=1",
    # a diode listed twice
    "d.xdut.xh1.xiso.xdpwdnw.dinner xdut.w xdut.ni xdut.xh1.xiso.xdpwdnw:dinner_mod area=1",
])
def test_garbled_isolbox_line_raises(line):
    with pytest.raises(st.StressError):
        st.isolboxes(ISO_LISTING + f"   700 : {line}\n")


def test_isolbox_with_one_junction_or_two_isolations_raises():
    pwell_only = "".join(ln + "\n" for ln in ISO_LISTING.splitlines() if "xdnwpsub" not in ln)
    with pytest.raises(st.StressError):
        st.isolboxes(pwell_only)
    with pytest.raises(st.StressError):
        st.isolboxes(ISO_LISTING.replace("0 xdut.ni", "0 xdut.nj"))



TW = np.arange(8) * 1e-9
# w over x by 0.35 V at 3 ns and by 0.3 V at 4 ns, x over w by 1.5 V at 5 ns; y 3 V above and z 3 V
# below every other node (reverse biases that |V| would take); the isolation n 0.2 V under w at
# 4 ns and 0.45 V under u, a substrate, at 6 ns; q 0.1 V over x at 2 ns
WWAVE = {
    "time": TW,
    "v(w)": np.array([0, 0, 0, 0.35, 0.3, 0, 0, 0]),
    "v(x)": np.array([0, 0, 0, 0, 0, 1.5, 0, 0]),
    "v(y)": np.array([0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 0]),
    "v(z)": np.array([0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0, 0]),
    "v(n)": np.array([0, 1.0, 1.0, 1.0, 0.1, 1.0, 1.0, 0]),
    "v(u)": np.array([0, 0, 0, 0, 0, 0, 1.45, 0]),
    "v(q)": np.array([0, 0, 0.1, 0, 0, 0, 0, 0]),
}
QUIET = st.Device("q0", "nmos", "y", "g", "y", "0")   # no forward bias: 0 V at 0 ns, reverse after


@pytest.mark.parametrize("dev, known", [
    # NMOS, bulk w: the source x forward 0.35 V at 3 ns; the drain y, 3 V reverse, never counts
    (st.Device("m", "nmos", "y", "g", "x", "w"), (0.35, 3, "bulk-source")),
    (st.Device("m", "nmos", "x", "g", "y", "w"), (0.35, 3, "bulk-drain")),
    # PMOS, n-well w: the sign turns, x over w by 1.5 V at 5 ns; the drain z, 3 V reverse
    (st.Device("m", "pmos", "z", "g", "x", "w"), (1.5, 5, "source-bulk")),
    (st.Device("m", "pmos", "x", "g", "z", "w"), (1.5, 5, "drain-bulk")),
])
def test_each_mos_junction_has_its_known_forward_bias_and_sign(dev, known):
    fw = st.well_forward([dev], [], WWAVE)
    assert (fw.value, fw.time, fw.device, fw.junction) == (
        pytest.approx(known[0], abs=1e-12), TW[known[1]], "m", known[2])


@pytest.mark.parametrize("box, known", [
    (st.Isolbox("iso", "w", "n", "u"), (0.45, 6, "substrate-isolation")),
    (st.Isolbox("iso", "w", "n", "0"), (0.2, 4, "pwell-isolation")),
    # turned round, the isolation w under the well x: 1.5 V at 5 ns
    (st.Isolbox("iso", "x", "w", "0"), (1.5, 5, "pwell-isolation")),
])
def test_each_isolbox_junction_has_its_known_forward_bias_and_sign(box, known):
    fw = st.well_forward([QUIET], [box], WWAVE)
    assert (fw.value, fw.time, fw.device, fw.junction) == (
        pytest.approx(known[0], abs=1e-12), TW[known[1]], "iso", known[2])


def test_reverse_bias_never_counts_as_its_magnitude():
    # isolation on y, 3 V over its well and substrate: the worst is 0 V at 0 ns, not 3 V
    fw = st.well_forward([QUIET], [st.Isolbox("iso", "w", "y", "n")], WWAVE)
    assert (fw.value, fw.time) == (pytest.approx(0.0, abs=1e-12), 0.0)
    # reverse throughout: the figure is the least reverse bias, negative
    wave = {"time": TW[:3], "v(a)": np.array([-1.0, -1.2, -1.1]), "v(b)": np.array([2.0, 2.0, 2.0])}
    fw = st.well_forward([st.Device("r", "nmos", "b", "b", "b", "a")], [], wave)
    assert (fw.value, fw.time, fw.junction) == (pytest.approx(-3.0, abs=1e-12), 0.0, "bulk-source")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_well_junction_is_the_larger_in_either_order(order):
    devs = [st.Device("lo", "nmos", "y", "g", "x", "q"),     # 0.1 V at 2 ns
            st.Device("hi", "nmos", "y", "g", "x", "w")]     # 0.35 V at 3 ns
    fw = st.well_forward([devs[k] for k in order], [], WWAVE)
    assert (fw.device, fw.value, fw.time) == ("hi", pytest.approx(0.35, abs=1e-12), TW[3])
    boxes = [st.Isolbox("lo", "w", "n", "0"),                # p-well 0.2 V at 4 ns
             st.Isolbox("hi", "q", "n", "u")]                # substrate 0.45 V at 6 ns
    fw = st.well_forward([QUIET], [boxes[k] for k in order], WWAVE)
    assert (fw.device, fw.value, fw.time, fw.junction) == (
        "hi", pytest.approx(0.45, abs=1e-12), TW[6], "substrate-isolation")
    # a MOS junction against an isolbox one
    fw = st.well_forward([devs[1]], [boxes[0]], WWAVE)
    assert (fw.device, fw.value) == ("hi", pytest.approx(0.35, abs=1e-12))


def test_missing_node_or_no_mos_raises():
    with pytest.raises(st.StressError):
        st.well_forward([st.Device("m", "nmos", "y", "g", "x", "pw")], [], WWAVE)
    with pytest.raises(st.StressError):
        st.well_forward([QUIET], [st.Isolbox("iso", "w", "nw", "0")], WWAVE)
    with pytest.raises(st.StressError):
        st.well_forward([], [st.Isolbox("iso", "w", "n", "0")], WWAVE)
    with pytest.raises(st.StressError):
        st.well_forward([QUIET], [], {k: v for k, v in WWAVE.items() if k != "time"})
