# New design failures (cut-rail detector)

| block | failure | cause | fix |
|---|---|---|---|
| vlcpor | With the hysteresis device as five 0.15/20 um NMOS in series (gate on VLC), stress_wake read vds and bulk 6.669 V, vgs and vgd 5.564 V on MD5B4/MD5B5 at 2507 ns, the power-down release (ff_1v65_70c); alone in a scratch deck with VLC stepping to 1.26 V in 5 ns the stack's nodes reached 7.31 V (DNB4) and 3.34 V (DNB3), and the main stack's midpoint DN 2.19 V. | Each node between two long devices gated by VLC (DNB1-4, DN) is held by nothing while VLC = 0, and carries ~0.3 fF. At a VLC step the kit's quasi-static charge model asks the channel's drain share of each device at once, and in saturation that share does not shrink as the drain rises, so the node runs away; with the kit's non-quasi-static model (rfmode=1) the same stack stays under 1.2 V. The same charge, dumped back when VLC falls in 50 ns at an entry, pulled the nodes and DETN to -0.60..-0.74 V (junctions forward), and the VIN ramp pulled the PMOS stack's midpoint DP to -1.97 V. | Detector redrawn with no node between two devices that are off together: one 0.15/26 um NMOS on VLC (no inner node), a PMOS pair 8 + 40 um held on, the 8 um shorted by a GO-gated PMOS for the hysteresis, so DP sits at VIN whenever the rail is down. stress_wake at ff_1v65_70c: vds 3.244, vgs 3.269, vgd 3.280, bulk 3.269 V, all set by the core (R1's MS, H1's MNpb, H2's MNbm1), the detector's own worst 1.729 V at the release; stress at ff_1v65_70c unchanged (3.244/3.269/3.280/3.269 V); trips 0.997-1.064 V rising, 0.937-1.008 V falling (vlcpor bench). |
| vlcpor | Trial of that redraw without a capacitor on DETN: DETN fell to -0.62 V in the 200 ns VIN ramp (the NMOS's bulk-drain junction forward) and rose 0.13 V over VIN at the release (scratch deck of the stress_wake steps, ff_1v65_70c). | The 40 um PMOS's and the 26 um NMOS's channel charge is taken from DETN, ~1.5 fF, held only by tens of nA. | 5 fF MIM from DETN to VIN (Metal5 plate on VIN): DETN within -0.13..+0.09 V of the rails over the ramp, release and a 50 ns entry (scratch, ff_1v65_70c); vlcpor step_excursion_v 0.155-0.218 V with the macro's 30 ns entry (0.553-0.637 V before the redraw); -0.251 V in stress_pd at ff_1v65_70c; it moves the trips 4-8 mV outward and the release 0.02-0.11 us later. 10 fF held it within 0.10 V but moved the falling trip 13-15 mV. |
| vlcpor | Trial of that redraw with the NMOS at the old stack's 32 um and the shorted PMOS at 12.7 um: rising trip 1.106-1.108 V at tt and ss_1v40_0c, over the 1.09 V row. | With its midpoint held at VIN while the rail is down, the 40 um PMOS has no body effect and pulls harder than the old floating pair did. | NMOS 26 um, shorted PMOS 8 um: rising 0.997-1.064 V, falling 0.937-1.008 V. |
