Acquisition charge of the cp_step bench against its step
========================================================

The cp_step bench integrates the currents of the acquisition pumps' ammeters over
fifteen 1 ns pulses, with the maximum step at 50 ps. Changing only that step in a
copy of the deck moves the down charge and the mismatch far more than the solver
does. These runs are ``python -m benches.spice`` at tt on the schematics, without
KLU.

.. list-table::
   :header-rows: 1

   * - maximum step
     - q_up_fc
     - q_dn_fc
     - q_mismatch_pct
     - step_up_uv
   * - 50 ps (the deck)
     - 33.53
     - 31.26
     - 7.01
     - 42.91
   * - 45 ps
     - 33.72
     - 30.14
     - 11.22
     - 43.48
   * - 25 ps
     - 33.65
     - 30.18
     - 10.88
     - 42.96

The deck's own step gives the outlying down charge, so the 31.3 fC and 7% given in
"Acquisition steering broke before it made" are not settled in the step. At 45 and
25 ps the mismatch is about 11%. The tracking step moves by 1.3% at most. We have not
looked for the cause, and the bench is unchanged.
