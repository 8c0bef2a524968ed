Settling run judged before its decisions turned
===============================================

The loop bench at tt and fast (``signoff sim signoff/drynx.toml loop``, commit
8c8906c, schematic) judged its settling run after 24 reference cycles. At both
corners CAL found its code (63 at tt, 52 at fast), the run started 120 ppm below
the rest point, and the decisions read, cycle by cycle, ``ELLLLLLLLLLLLLLLLLLLLLLL``:
after the two ignored cycles every decision was late. At tt the pump raised vc1 in
22 of 22 counted decisions, by about 13.5 ppm of free-running error each, and the
verdict was "not locked": no decision of the other sign. The 40 held cycles after it
locked (0.76 ppm), and the transistor run started from the verdict's state read 8
late and 2 early decisions, locked, with 16 edges on every phase in each of its ten
cycles: the loop was reaching the turn as the verdict fell.

Cause: the run needed more decisions than the verdict allowed. It starts with vctl and
vc1 equal, and vctl then settles below vc1, by 0.22 mV at tt and 0.14 mV at fast
after 20 cycles (the deck's readings at each reference edge), about 80 ppm more
offset for the pump to remove than the 120 ppm of the start.

Fix: the verdict comes after 36 reference cycles, with the last 20 judged for a
settled phase; the 40 held cycles follow it as before.
