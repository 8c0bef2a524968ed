Sampler bench operating point ends in NaN
=========================================

The first sampler bench stopped before its transient with "Transient op failed" and
every node at NaN, while each half of the circuit (ring stand-in, latches, CMOS logic)
converged on its own. The direct Newton iteration of the whole deck produces a NaN in the
VBIC self-heating node of the first npn13G2 it evaluates ("The temperature limiting
function received NaN"), and gmin and source stepping start from that NaN state and fail
as well. The sampler bench sets ``.option noopiter``, so that ngspice goes straight to gmin
stepping, which converges at tt and fast. At the slow corner that deck still fails, and
with the KLU solver it converges at slow and fast but fails at tt; starting the run from
0 V instead trips the npn13G2 Vce check at the first time point, because the supplies are
already up. The ramp bench therefore starts from 0 V with vcc ramping, and the sampler bench
keeps ``noopiter``, so that it does not run at the slow corner. The block itself carries no
option.
