A tail with no kept units stops the band deck
=============================================

A trial of the latch tail with ``kept_units=0`` (all of its current from the tune
units) stopped the band deck at slow on its operating point: ngspice reported a
singular matrix at the internal body node of the ``m=0`` unit, then "Transient op
failed, timestep too small" (``runs/cc0.slow``, the design scan of band 0). The
kit's psp103 device with ``m=0`` leaves its internal nodes without any conductance.
The trial was not pursued, and the latch tail keeps one unit; a unit count that can
reach zero needs the device left out of the netlist instead.
