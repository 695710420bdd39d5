# maxsel_low, attempt 3

Row maxsel_low (M never more than 0.3 V below max(A, B); architecture section 3), maxsel bench: A and B slow triangles crossing at every level, 50 fF on M, no user hold; schematic, at tt / ss_1v40_0c / ff_1v65_70c.

Kit dpantenna p+/n-well diodes from each input to M.

20x20 um meets the row (233 / 276 / 179 mV); 10x10 um misses at ss (314 mV), 5x5 um at tt too (316 mV). The 20x20 um diodes hold 0.2-0.3 pF (kit dparea, cj 0.83 fF/um2) between each input and M, that is across VIN-T3, VIN-T2 and T1-B2 in the precharge, which swing by up to 2 VIN each cycle: about 13 uW of ring-node loss at tt (1/2 C dV^2 f over the three selectors' swings), a third of the 40 uW no-load row. Not adopted.
