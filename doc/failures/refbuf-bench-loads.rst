refbuf bench: samp_clk loaded lighter than the top level
========================================================

The refbuf bench loaded samp_clk with one 6 um nmos gate and no route, and the
injection lines with two 20 um switches that stood in for the ring before it existed.
The top level puts the sampler's four clock gates on samp_clk (3 um and 3 um of nmos,
two 1.5 um pmos) with 16 fF of route, and the ring's 8.36 um injection pair with 12 fF
of route on each line. Pulse timings from the bench therefore sat off the top's.

The bench now carries those loads, each pair of the sampler's gates drawn as an
inverter. ``python -m benches.refbuf --corner C`` on the circuit of commit 9243b9a,
schematic, first with that commit's bench and then with the bench of commit c753b97,
gave the pulse's start after samp_clk's rising edge at code 1:

.. list-table::
   :header-rows: 1

   * - corner
     - old loads
     - new loads
   * - tt
     - 161.4 ps
     - 146.5 ps
   * - slow
     - 222.2 ps
     - 202.4 ps
   * - fast
     - 121.4 ps
     - 109.9 ps

The refbuf's power at code 1 and tt rose from 211.4 to 217.4 uW with the heavier loads.
The bench also prints the pulse's start, centre and end after samp_clk's rising edge at
dly code 0, since the sampler's calibration window is read against them.
