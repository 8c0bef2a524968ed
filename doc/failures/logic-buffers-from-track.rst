Phase buffers enabled only in TRACK and LOCK
============================================

The logic of commit e3f2425 raised buf_en in TRACK and LOCK only. Enabling the
buffers moves the ring by 590 to 800 ppm in the whole transistor deck split by
state (schematic, as the design review gives it in its review of the fourth
transistor build, row F5), so CAL trimmed the sampler on a ring loaded otherwise
than the one it then served, and TRACK began several hundred ppm from its rest.

Fix: buf_en now follows the control register's buffer bit in BAND, ACQ, CAL,
TRACK, LOCK and LOL, and is low in OFF, BIAS and FAIL and while the watchdog's
hold acts. Like every decoded control it follows the state one clk75 cycle late,
well before BAND's first count window, which opens after 15 clk75 cycles of
settling.

The logic bench now checks in every cold start without the band override that
buf_en is low before BAND and high from BAND's first clk75 cycle through lock,
and ``loss_and_recovery`` checks that it stays high through LOL and the retry.
That bench (``.venv/bin/python -B -m rtl.tb.run``, Icarus on the bench's plant,
the working tree on top of commit e3f2425) gave failures = 21 in 19 cases on the
RTL of commit e3f2425, every one a buffer check (in ``lock_2g4`` buf_en was low
on 1934 cycles between BAND and lock). With the fix it passes all 35 cases.
