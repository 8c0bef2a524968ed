Converter on the followers fails the injected ring at slow
==========================================================

The trial buffer kept the input followers, on three units, and coupled each follower
through 40 fF into one gate of an NMOS pair (two 10 um / 0.2 um devices, 300 uA tail
from the bias line) with a PMOS mirror load. A weak diode-connected inverter held the
mirror's output near the output stage's trip point, and one output stage drove the
ADC's 50 fF. A 6.1 fF capacitor between the two emitters gave the ring the earlier
buffer's load at tt. The npn pre-amplifier and the four CMOS stages behind it were gone.

On the buffer bench (runs by hand on the trial netlist, the working tree on top of
commit e3f2425, schematic) it did what it was for at 2.4 GHz: a delay of 165 ps at tt
and 184 to 193 ps at slow against 285 and 349 to 358 ps, a duty cycle of 49.5, 52.1 and
47.8% at tt, slow and fast, and 1.38 mW at tt. The common-mode case moved its edges by
8.6 to 10.6 ps at tt, 14.4 to 16.0 ps at slow and 11.9 ps at fast over the trial's last
versions, against 18.6, 22.7 and 17.0 ps for the present buffer.

On the injected ring it did not. The eight-phase check at slow (band 4, pw code 1,
replayed refbuf) read a spacing error of -36.25 ps and duty cycles from 51.6 to 67.5%,
where the present buffer reads +9.77 ps and 49.8 to 54.4% in the same check. At tt it
read 11.14 ps.

Cause: three things together.

- The converter sees the ring's whole common mode, about 0.65 of it through the
  coupling. Driven alone from ideal sources with a 100 mV common-mode pulse, the
  converter moved its output by 3 to 5 ps with the diode-connected load and by 5 to
  14 ps without it, from the common mode's pull on its tail node and on the pair's
  drain voltages.
- One output stage cannot drive 50 fF rail to rail at 2.4 GHz at slow: on the ring its
  output swung from 0.20 to 1.12 V, so the duty cycle followed the converter's output
  level, which the ring's waveform moves. The kit's fan-out-of-four inverter delay, by
  hand, is 64, 90 and 47 ps at tt, slow and fast.
- The mirror is the slow path of a mirror-loaded output at slow: without the
  diode-connected load the bench's duty cycle at slow was 57%.

Adding an inverter after the converter restored full-swing edges but put the delay at
220 to 264 ps at slow, above half a ring period. Keeping the npn pair ahead of the
converter cut the common mode at the gates to about 15 mV but put the delay at 240 ps at
tt, because the pair's collectors carry 13 fF of their own four instances and the
coupling into the converter's 2 um2 gates.

Two smaller faults of the trial were fixed inside it and are kept here for the next
attempt. The coupled converter loaded the ring less than the pre-amplifier did: with
1.4 fF between the emitters the ring ran about 4000 ppm fast at tt with eight buffers,
and 6.1 fF brought it within about 100 ppm, but at slow it then ran 2640 ppm fast of the
present buffers (band 4, vctl 0.5396 V, the eight-phase check's free run). When the bias line came up, the overlap capacitance of the tail's reference
devices kicked their mirror nodes up to 75 mV past the supply; 37 fF on the PMOS
mirror's gates and 150 fF on the tail's held both nodes inside it.

Fix: not kept. The buffer stays as it was (``doc/failures/phbuf-common-mode-pulse.rst``).
