Loop session: the free ring slows for 20 ns after the operating point
=====================================================================

The first session read the free ring's frequency from 4 to 13 ns after the operating
point and corrected vctl from it. In that session (tt, schematic, the working tree on top
of commit e3f2425) the ring then ran 687 ppm slow of N f_ref from 13.5 to 20.3 ns instead of
at N f_ref.

A 40 ns free run of the same deck at tt (buffers on, injection off, vctl held at 0.5657 V)
shows why. The ring's frequency falls from -146 ppm at 4 ns to -803 ppm at 14 ns and -957 ppm
at 19 ns, and stays within 10 ppm of -916 ppm from 24 to 34 ns. Over the same time the bias
lines that the ring's taps and buffers load move from their operating-point values as the
ring's swing reaches them: ibias_smp falls 25 mV (most of it by 15 ns), ibias_div 4.0 mV,
ibias_buf 3.2 mV, and the ring's cascode line 8.6 mV with a time constant of about 25 ns. The
same run with the npn13G2 self-heating switched off (ring deck, scratch run) slows alike, so
it is not thermal.

Fix: the session reads the free frequency from 18 to 28 ns and corrects vctl at 28 ns; the
first pulse comes at 35.3 ns. The cascode line's slow tail is left, about 4 ppm over the
next 10 ns.
