Second review of the plan
=========================

Cases found by reading the plan and the specification, before any simulation, and checked
against the design as it now stands (schematic). Each entry says whether the case held for the
plan, what the design does about it and what shows it. The project's review table
(``doc/review.md``) carries the same cases beside the first review's findings.

1. HV NMOS beyond 3.3 V to a grounded bulk
------------------------------------------
Held. An h switch that is on at VOUT_H = 2 VIN has its gate near 3 VIN over a bulk at GND, and
its drain and source at 2 VIN; driver devices on that gate see the same to their bulk. Stacking
lowers the drain-source share but not the junction or gate to bulk. The plan's stress check
looked at |Vds|, |Vgs| and |Vgd| only. The check now takes every terminal pair, bulk included,
over a whole cold start at the fast corner (``stress`` bench, rows ``stress_vds``, ``stress_vgs``,
``stress_vgd`` and ``stress_bulk``), and it finds the case: 4.8 V between an h switch's gate
and its bulk. Still open: the switches keep their bulk on the substrate (no isolated p-wells
yet), so ``stress_bulk`` stands pending.

2. H switches at wake with X far above Y
-----------------------------------------
Held for the plan, where the bootstrap capacitor was referred to M = max(X, Y): after a long
sleep T3 rises towards 2 VIN while VOUT_H is near 0, so the gate would go to max + VIN over a
low terminal, and the hold NMOS that ties M to Y would pull the selector's n-well below X.
Fixed in the circuit: each switch's bootstrap capacitor is referred to Y itself by the NMOS
gated by the boosted gate, with no selector in the switch, so the gate is Y + VIN at most and
there is no well on the low terminal. The same stress check runs over a wake from a long
power-down (``stress_wake`` bench and rows): its worst figures equal those of steady switching,
so what it still finds is case 1's bulk stress.

3. Non-overlap leaving out the edges that join the outputs
----------------------------------------------------------
Held: the plan's list of edge types had no L->H or IN->H pair, so La and H2 overlapping at
Φ1->Φ2 (VOUT_H joined to VOUT_L) would not be measured. Fixed: the non-overlap measurement
takes, at each of the three phase edges, every pair of one switch that opens and one that
closes (``pmeas.schedule.edge_pairs``), and a test checks that La->H2, Lb->H3 and INb->H1 are
among them.

4. No bench for the output rows on the extracted core
-----------------------------------------------------
Held: the specification asks for the VOUT_H and VOUT_L rows with the drawn core extracted, and a
configuration of kind models judges only what it simulates. Not built yet: the core has no
layout, so the rows run on its schematic; ``layout_core`` and ``extracted_rows`` stand pending.

5. Power-down current without the logic's leakage
-------------------------------------------------
Held: d_cosim draws no supply current, so a transient of the macro alone leaves out the
controller's leakage. Fixed: the ``pdn`` bench adds the leakage of the synthesised controller,
its sg13g2 netlist simulated in transistors in power-down at the same corner, to the current of
the VIN and VLOGIC pins.
