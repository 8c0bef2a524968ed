Ring injection that steers s0's tail away from both loads
=========================================================

The first ring stage s0 had its whole tail current (switching pair and cross-coupled
pair) steered to vcc for the length of the injection pulse, away from both of its
loads. The kicks bench (ring_kicks) gave only retard with it. At typical, in band 9
at vctl 0.6 V (ring at 2.414 GHz) with a 79 ps pulse at inj_p, the 24 kicks shifted
the ring by -77.4 to -7.5 degrees, and no kick advanced it. The Drynx architecture
(Blocks, ring) asks for at least 70 degrees of advance and of retard at the slow
corner.

The cause is that a stage without current cannot move towards its next state. Its
outputs only relax towards vcc with the load time constant (about 85 ps), which is
slower than the stage's own transition, so cutting the current stalls the ring at
every phase. The kicks of that run were evenly spaced and landed at only six
distinct phases, because each kick pulled the ring towards the same orbit. Every one
of those phases retarded the ring, which agrees with this mechanism.

The fix is to steer the tail current into one load (s0n) for the pulse instead. This
forces s0 positive. The stage then advances when the pulse comes while s0 is
negative and retards when it comes while s0 is going negative, so the correction has
both signs. The dump cascode on s0n is matched by an idle cascode on s0p, and both
are copied on the dummy stages. With that stage the same bench gives +146 and -102
degrees at 75 ps at typical (band 7, 2.392 GHz). The kicks are now spaced by 10
periods plus a golden-ratio fraction of a period, so that their phases spread over
the cycle.
