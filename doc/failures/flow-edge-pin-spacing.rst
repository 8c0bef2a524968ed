Logic flow stuck on two pins at the die's edge
==============================================

The first run with cell padding (by hand, one thread, the stock core margin of
17.5 um) came down to two violations after its fifth routing pass and kept them
through the sixth. The first stubborn-tiles pass had run for two minutes without
removing them when the run was stopped. Both were Metal3 spacing faults between VDD and the input pins div_clk and
ref_clk on the die's left edge, at x = 1.06 to 1.36 um. The platform's power ring
lies 16.5 um outside the core, so at that margin its outer ring starts 1.26 um from
the die's edge, and its via stacks from the Metal1 rails to TopMetal1 leave no room
for the router to leave a pin there. With CORE_MARGIN at 37.5 um the ring lies
21.4 um inside the die, and the next run routed with no violation after its sixth
pass.
