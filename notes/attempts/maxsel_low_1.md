# maxsel_low, attempt 1

Row maxsel_low (M never more than 0.3 V below max(A, B); architecture section 3), maxsel bench: A and B slow triangles crossing at every level, 50 fF on M, no user hold; schematic, at tt / ss_1v40_0c / ff_1v65_70c.

The first cut: a cross-coupled pair of 1/0.4 um hv PMOS.

M falls 480 / 581 / 342 mV below max(A, B). Inside |A - B| < |Vtp| both PMOS are off and only the sources' p+/n-well junctions carry M, at the load's C dV/dt (~25 nA).
