Operating point warnings with the bias cell in the bench
========================================================

Once the benches took their bias lines from the bias cell instead of ideal 50 uA
sources, the band, ramp and divider decks stopped on "Warning: singular matrix"
with the node named inside an off npn13G2 (the bias cell's start-up sense diode)
or a divider's input follower. The warning came from the first Newton pass of the
operating point, before dynamic gmin stepping, which then converged every time.
With KLU the ramp deck also met it in the running part's operating point.

Fix: the decks use ``.option noopiter``, and the bench runner excuses a singular
pivot only when a completed gmin stepping follows it in the log. A singular
matrix with no such recovery, and every other error, still voids the run. The ramp deck
runs without KLU, because with KLU its running operating point stopped at the
same warning with no gmin stepping after it. The divider deck of the band bench
(ring at band 0, vctl 0.9 V, both div2, the divider's phase buffer and div34)
also runs without KLU: in the clean-clone run at tt with divide by 12, KLU's
dynamic gmin stepping, true gmin stepping and source stepping all failed on
singular pivots inside the div2 latches, while the default solver completed
dynamic gmin stepping on the same deck.
