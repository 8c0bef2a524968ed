Pump deck's operating point under KLU
=====================================

The model bench's pump deck (charge pump, filter, two V-to-I copies and the bias
cell, with an operating point, an ac probe and an 87 ns transient) was tried with
``.option klu noopiter`` in place of ``.option noopiter``. At tt and fast the
operating point converged, the pump currents and admittances matched the default
solver's to all printed digits, and at tt the tracking charges agreed to a part in
1e9. At slow, dynamic gmin
stepping, true gmin stepping and source stepping all failed on "singular matrix"
warnings at ``xcp.xacqup.on``, inside the bias cell (``xbias.base``,
``xmoff_collector``, ``xmcp``) and at the V-to-I's resistor, and the deck stopped
before its first figure. The default solver converged at all three corners.

Fix: none needed in the circuit. The deck keeps the default solver, which costs
little: at tt the whole deck took 10.09 s of CPU with it and 9.84 s with KLU. The
runs were the pump deck of a model bench run at tt (vctl held at 0.5941 V), run again
by hand with each solver, and the same deck through the bench runner at slow and fast
with vctl held at 0.6 V.
