Timed branch ended by two kicks a degree apart
==============================================

In the clean-clone run of commit f03bd9b the range bench at fast found its upper
edge at only +0.321%, against +1.493% at tt and +1.605% at slow. Its kicks had one
stable zero at 30.0 degrees, but the timed branch began at 6.0 degrees with only
+21.1 degrees of advance, so the map's plus edge was +0.367%, and the run at +0.413%
locked at 2.1 degrees, just before the branch's start, and was counted off the
branch.

Cause: the kicks at 5.0 and 6.0 degrees read 20.73 and 21.08 degrees of shift. A
kick repeats to about half a degree (the refbuf's falling edge alone moves one by up
to a degree), so two kicks a degree apart can show a slope of the wrong sign, and
the branch ends where c(phi) first turns. Kicks closer than one degree were averaged,
but these two were just outside that.

Fix: kicks closer than 2 degrees are averaged into one point. On the same kicks the
branch then runs from 301.0 degrees (+82.6 degrees of advance, no runt) through the
zero to the wrap at 204.4 degrees, with the map's plus edge at +1.454%. The range
bench's figures at fast after the fix are in the README.
