# maxsel_low, attempt 2

Row maxsel_low (M never more than 0.3 V below max(A, B); architecture section 3), maxsel bench: A and B slow triangles crossing at every level, 50 fF on M, no user hold; schematic, at tt / ss_1v40_0c / ff_1v65_70c.

The pair at 4/0.4 um, two fingers.

398 / 489 / 267 mV. Four times the junction area and the subthreshold current buy ~80 mV; the drop is still a junction's at 25 nA.
