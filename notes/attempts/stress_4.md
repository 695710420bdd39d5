# well_fwd, attempt 1

Row well_fwd (the worst forward bias of any well junction, 0.3 V; architecture section 4, second
review PC2), stress bench at ff_1v65_70c, schematic.

Before: 1.413 V, the h latch's MPc. Its drain c stands 1.1-1.4 V above its n-well CT for ~10 ns
after each turn-off.

Cause: c is tied to the ground-referenced ENB by its 4x4 um kick capacitor. At turn-off CB falls
from Y (2 VIN) to GND in ~3 ns and drags CT down with it, while c's only path to CT is the weak
keeper MPc (0.3/4 um). The junction carries the rest of c's ~75 fC. At turn-on the same happens
the other way: c lags CB by 1.1 V below it (MNc's drain junction).

Change tried: the bottom-plate pull-down's lower NMOS MNcb2 at 0.3/3 um (from 0.6/0.45 um), so CB
falls more slowly.

After: CB falls in ~5 ns and the figure reads 1.144 V. It still fails, and the refill of Cb starts
later. Not adopted. A fall slow enough for MPc (tens of ns) would eat the refill window at ss.
The fix belongs with the kick: a kick referenced inside the domain, or a keeper that is strong
only while the domain moves.
