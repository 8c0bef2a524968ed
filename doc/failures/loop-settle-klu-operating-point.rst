Settling deck's operating point
===============================

The loop's settling run (behavioural ring and dividers, with the refbuf, sampler,
charge pump, filter, PFD and bias cell as transistors) stopped before its first
time point at tt. With ``.option noopiter klu``, dynamic gmin stepping, true gmin
stepping and source stepping all failed on "singular matrix" warnings, at nodes
that moved from run to run (inside the charge pump's pumps, the sampler's slave and
level shifter, an rppd's inner node), and VBIC's temperature limiting received NaN.
Taking out the behavioural ring, the ring's injected stage, the sampler or the
XSPICE divider one at a time did not cure it, and neither did ``rshunt``.

The first build of the behavioural ring gave NaN by itself: its unit pair was
normalised by its own length, which is zero at the first iteration. With that
fixed and the default solver, the operating point converged by source stepping in
one of the two settling runs of ``python -m benches.loop --corner tt`` and failed
in the other, whose only difference was the .ic of vctl and of the ring's starting
phase. Without noopiter the outcome was the other way round. The model's CML
levels were stiff voltages on the bases of the sampler's inputs and of the ring's
injected stage, which gmin stepping starts with every other node at zero.

The model's levels now scale with vcc and leave through 50 ohm each. With that, dynamic
gmin stepping completes in both runs, under the default solver. KLU still fails, so
the settling deck keeps the default solver, while the whole transistor deck converges
under KLU. A development run of eight reference cycles at tt cost about 6 s of CPU a
simulated ns, at 8.3 ps steps almost throughout.

A second try with KLU
---------------------

The decks were tried once more with ``.option noopiter klu`` at tt, by hand on the decks
that the loop bench wrote on commit 24455c4 (schematic blocks, behavioural ring fitted to
that run's tuning and kicks). Two of the three runs failed.

.. list-table::
   :header-rows: 1

   * - deck
     - operating point under KLU
     - transient under KLU
   * - rest search (pump's tracking input off, vctl forced along its ramp)
     - converged by dynamic gmin stepping, after a singular matrix at the injected
       stage's steering switch
     - aborted at 2.73 ns, at the first pulse, with "timestep too small" at node
       ``trk_en``, after 164 s of CPU
   * - settling run built from the same deck, vctl 0.5867 V, 4 ns
     - converged by dynamic gmin stepping, after singular matrices in the bias cell
       and the sampler
     - ran its 4 ns, in 35.5 s of CPU against 24.7 s under the default solver
   * - the bench's settling run from below the rest point, vctl 0.5901 V, 30 cycles
     - dynamic gmin, true gmin and source stepping and the transient operating
       point all failed, on singular matrices at ``inj_p``, in the pump's tracking
       gate, the bias cell and the sampler's slave
     - not run

Both solvers print VBIC's message that its temperature limiting received NaN during
gmin stepping, so that message does not tell them apart. Whether the operating point
converges under KLU still depends on the start's vctl and ring phase, and where it does
the transient is no faster in the one case measured. The settling deck and the rest
search keep the default solver.
