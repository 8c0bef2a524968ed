Loop session: the spur segment's decisions read as TRACK's last cycle
=====================================================================

The first slow session with its spur segment (schematic, the working tree just before
commit 7734657) stopped in the analysis with "reference cycle 48 has both an early and a
late pulse". TRACK's decisions were binned from each pulse to the next, and the last bin ran
open to the end of the table, so at slow it took every decision of the four spur cycles
after TRACK, which by then read both ways.

Fix: the decisions are binned between consecutive bounds only, one less than the bounds
given, and whatever follows the last bound is not read. The session's table was analysed
again with the fix: locked, with the spur at -41.48 dBc, the figures that the clean-clone
run of commit 7734657 then printed.
