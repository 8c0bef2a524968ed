* div2: npn13G2 CML master-slave divide-by-2

.subckt div2 inp inn outp outn ibias_div vcc gnd

* input followers, the tap load that the ring copies as dummies
XQfp vcc inp clkp gnd npn13G2 Nx=1 $ Nx=1: the least base load on the ring
XQfn vcc inn clkn gnd npn13G2 Nx=1 $ as XQfp
XMfp clkp ibias_div gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ two units: follows the ring's edges without slewing
XMfn clkn ibias_div gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ as XMfp

* master, transparent while clkp is high
XLmaster clkp clkn outn outp masterp mastern ibias_div vcc gnd div2_latch

* slave, transparent while clkn is high
XLslave clkn clkp masterp mastern outp outn ibias_div vcc gnd div2_latch

* estimated wire
Cwclkp clkp gnd 4f
Cwclkn clkn gnd 4f

.ends div2

.subckt div2_latch track hold dp dn qp qn ibias_div vcc gnd

* loads
* w=1u l=4.15u: 1.14 kohm, 0.45 V at 400 uA
* The qn load is 2% longer, so that a latch never rests balanced when the
* bias comes up with the clock stopped (a noiseless simulation stays there).
XRp vcc qp gnd rppd w=1u l=4.15u
XRn vcc qn gnd rppd w=1u l=4.25u

* data pair, bases at the other latch's collectors
* Nx=1: 400 uA, the least load on the 1.14 kohm nodes
XQdp qn dp data gnd npn13G2 Nx=1
XQdn qp dn data gnd npn13G2 Nx=1

* hold pair
* Nx=1: as the data pair
XQhp qn qp latch gnd npn13G2 Nx=1
XQhn qp qn latch gnd npn13G2 Nx=1

* clocked pair, bases one Vbe down at the input followers
* With the bias off, its collector and emitter float up with the latch, so
* no HBT of the stack passes 1.6 V while vcc ramps.
* Nx=1: the least load on the 50 uA followers
XQct data track tail gnd npn13G2 Nx=1
XQch latch hold tail gnd npn13G2 Nx=1

* tail
* m=8: 400 uA, so two latches and the followers draw 0.9 mA
XMtail tail ibias_div gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=8

* estimated wire
Cwp qp gnd 4f
Cwn qn gnd 4f
Cwt tail gnd 3f

.ends div2_latch
