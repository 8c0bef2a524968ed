Delay mismatch of the inverter chain
====================================

The first converter (follower, coupling capacitor, one self-biased inverter,
then three inverters at minimum length) met duty cycle and power at tt, but a
mismatch run of eight buffers on one ring stand-in (five seeds, kit mismatch
libraries, stand-in devices without mismatch) gave a rising-edge delay spread
of 1.9 ps rms between buffers. Adjacent phases differ by two buffers, so that
spread alone gives about 2.7 ps rms of spacing error, far beyond what the 5 ps
worst-case spacing limit allows.

Per-device perturbation runs named three causes. The self-biased first stage
puts its own trip-point offset on its output at DC, and the second stage reads
that offset against a slow sine. The kit draws the channel length of each
instance with 2 nm rms whatever its width, and at L = 0.13 um a pmos current
moves 2.1% for 2 nm (an nmos 0.2%), so each minimum-length pmos added close to
1 ps. The nmos devices were small for the kit's 3.9 mV um threshold mismatch.

The second stage is now AC coupled and self-biased, the nmos devices run at
0.26 um or longer with larger area, and every pmos of the chain is drawn as
separate instances (six for the minimum-length ones), which is how the kit sees
the length averaging of a wide device. The same mismatch run (ten seeds) now
gives 1.2 ps rms, at 1.5 mW. That is still above the roughly 0.9 ps the spacing
limit needs with the ring's own spread added, and the remaining terms fall
only as the square root of the device area, so closing the gap costs about
twice the CMOS area and power in the first three stages, or a bipolar
pre-amplifier with gain ahead of the coupling.
