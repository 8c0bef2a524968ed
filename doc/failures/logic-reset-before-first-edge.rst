Reset case blind to a register without reset
============================================

The reset case drove rst_n low at the time step of clk75's first rising edge. The
sequencer's flops then saw that edge while the synchronised reset was still
unknown, took their normal branch and cleared every register that branch writes,
so a register left out of the reset list came up known. With ``coarse_flag``
removed from the sequencer's reset list, the logic and bench of commit 9243b9a
(``reset_unknowns`` alone) passed with reset_unknowns = 0.

The case now holds both clocks low for 5 ns with rst_n low before their first
edge, so every register with a reset value takes it from the asynchronous reset,
and it reads every output, the state and the enable bit before the first edge as
well as at both ref_clk edges of every cycle. The mutant
``logic_coarse_flag_no_reset`` is one of the logic's planted faults and the case
must report its unknown trk_coarse.
