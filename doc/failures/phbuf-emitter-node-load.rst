Capacitance on the pair's emitter moves the crossing
=====================================================

The buffer bench's common-mode case (``cm_2g4``) was probed at tt on three trial
versions of the two-stage buffer (input pair on the ring, matched pair behind it, the
earlier CMOS stages; runs by hand on the working tree on top of commit 823111a,
schematic). The figures are the worst moves of the input pair's differential output and
of the buffer's edges over the three pulse placements.

==========================================  ===============  ============
load on the input pair's emitter (e1)       c1p - c1n move   edge move
==========================================  ===============  ============
hv tail, 4 units, straight on e1            +2.08 ps         +4.55 ps
npn cascode, 300 kohm rhigh from e1 to gnd  +1.03 ps         +1.41 ps
npn cascode, nothing else on e1             +0.42 ps         -0.60 ps
==========================================  ===============  ============

Cause: e1 follows every step of the inputs' common mode, and the charge that its
capacitance takes comes out of the pair's current. Unless the step falls on a crossing,
it comes from the side that is on, so it reads as signal. The hv tail's drain and the
rhigh's own capacitance to the substrate (the area and perimeter terms of its model)
were most of that capacitance.

Fix, in the trial buffers: each CML stage's tail is an hv unit under an npn cascode, and
neither emitter node has a resistor. The DC path that the bias-off state needs sits on
the cascode's emitter instead (``doc/failures/phbuf-cascode-base-ramp.rst``). No trial
buffer was kept (``doc/failures/phbuf-input-pair-ring-load.rst``).
