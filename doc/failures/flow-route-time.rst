Logic flow over its CPU budget in detailed routing
==================================================

The first whole run of the logic's flow (by hand, two threads, PLACE_DENSITY 0.60,
no cell padding, fill cells placed before detailed routing) met timing at both
Liberty corners with no route or antenna violation, but took 1437 s of CPU (919 s
of wall time) against a budget of 900 s. Detailed routing took 1088 s of it and
global routing 178 s, of which 147 s went to pin access. The router's first pass
left 980 violations, nearly all shorts and spacing faults on Metal2 near the pins,
although global routing had filled only a quarter of Metal2's tracks. Each of its
first three passes took about four minutes of CPU.

Two causes showed. The fill cells add their rails to every region the router
searches: the route step alone, rerun on the same global route without them, spent
219 s instead of 319 s on its first pass and 100 s instead of 151 s on pin access.
The fill cells now go in at the stock flow's own step, after routing. The cells
also abut with their pins close together. With one site of padding on each side of
every cell in global and detailed placement and PLACE_DENSITY 0.45, the first two
passes left 752 and 182 violations instead of 982 and 330, and the whole flow took
633 s of CPU on one thread, of which 434 s was detailed routing. Without the
padding, the same single-thread flow took 1299 s, 807 s of it in detailed routing.
The core keeps its utilisation of 40%, and the cell area grows by 2%, mostly in the
clock tree.

With these settings, ``make flow`` on two threads took 579 s of CPU and 346 s of
wall time, and ``signoff sim`` of the flow bench 615 s and 380 s, both with the same
slacks and no violation.
