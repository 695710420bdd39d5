"""Command bench of the core's row gate_drive_h: the whole macro (cells/pitsplit.spice, the
controller in d_cosim, benches/fixture.inc, rated loads) with the core as signoff supplies it
(the project's extraction of the drawn core, SIGNOFF_NETLIST), a cold start run for 7 us.

    python3 benches/drive.py

Prints vgs_h_ratio: the least gate-to-source voltage of the three h switches, the source being
the lower of each switch's two terminals (T and VOUT_H), from 20 ns after each rise of its enable
at the switch until that enable falls, over the mean VIN at the pin; taken over the whole
windows from 4.0 to 7.0 us, 12 steady 4 MHz cycles. The gate nets are labelled G_H1..G_H3 in the
layout (architecture PC4). Any failed simulation or measurement exits non-zero, and so does a
run whose VOUT_H period means move by more than 2 mV over that window or sit below 1.85 VIN
(design review DC4: the row's case, full overdrive at the running 2 VIN, is then undecided)."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import whole                                   # noqa: E402
from pmeas import measure as m                 # noqa: E402
from pmeas.drive import doubler_settled, least_vgs   # noqa: E402
from pmeas.wave import column, read_wrdata     # noqa: E402

whole.LISTED = {"core"}        # the core from SIGNOFF_NETLIST; lvlshift and precharge from cells/
T_END, T0 = 7e-6, 4e-6
H = {"h1": "t3", "h2": "t1", "h3": "t2"}       # each h switch's X terminal in the ring (Y = VOUT_H)
VH_RUNNING = 1.85   # x VIN: the vout_h row's limit; below it the doubler is not at its level
VH_DRIFT = 2e-3     # V: VOUT_H's period means over the window; a few mV moves no gate drive


def main():
    run = Path(whole.env("SIGNOFF_DIR"))
    whole.spiceinit(run)
    vecs = ["v(vin)", "v(vout_h)"]
    for h, x in H.items():
        vecs += [f"v(xdut.xring.xcore.g_{h})", f"v(xdut.xring.{x})", f"v(xdut.en_{h})"]
    vl = " ".join(vecs)
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               f"save {vl}\nrun\nwrdata drive.txt {vl}\n.endc\n")
    tran = f".tran 1n {T_END * 1e6:g}u 0 1n uic\n"
    log = whole.ngspice(run, "drive", whole.deck("drive", whole.RUNNING, whole.RATED_LOADS, tran, control),
                        3 * 3600)
    # ngspice goes on without the controller when d_cosim can't load it, and the ring then never
    # switches: no figure of that run means anything
    if re.search(r"d_cosim failed to load|Cannot open shared library", log):
        sys.exit("drive.py: the controller's d_cosim library did not load (make cosim); see drive.log")
    w = read_wrdata(run / "drive.txt")
    t = w["time"]
    if t[-1] < T_END * (1 - 1e-6):
        sys.exit(f"drive.py: the run stopped at {t[-1]:.3g} s")
    vin = m.mean(t, column(w, "v(vin)"), T0, T_END)
    vh = column(w, "v(vout_h)")
    worst = None
    for h, x in H.items():
        v, n = least_vgs(t, column(w, f"v(xdut.xring.xcore.g_{h})"), column(w, f"v(xdut.xring.{x})"),
                         vh, column(w, f"v(xdut.en_{h})"), vin / 2, 20e-9, T0, T_END)
        print(f"note: {h}: least Vgs {v:.4f} V over {n} windows", file=sys.stderr)
        worst = v if worst is None else min(worst, v)
    print(f"note: VIN mean {vin:.4f} V", file=sys.stderr)
    # the row's case is the running macro, each h switch conducting at its 2 VIN level: a
    # collapsed or still-moving VOUT_H gives a gate drive against the wrong level
    try:
        ratio, d = doubler_settled(t, vh, vin, T0, T_END, whole.PERIOD, VH_DRIFT, VH_RUNNING)
    except m.MeasureError as e:
        sys.exit(f"drive.py: {e} (least Vgs {worst / vin:.4f} x VIN)")
    print(f"note: VOUT_H mean {ratio:.4f} x VIN, drift {d * 1e3:.3f} mV", file=sys.stderr)
    print(f"vgs_h_ratio = {worst / vin:.5f}")


if __name__ == "__main__":
    main()
