* ring_model: behavioural ring of the settling run, fitted to the transistor ring at the corner
* The driver fills in the figures of the corner's tuning and kicks runs.

.subckt ring_model inj_p vctl s0p s1p s2p s3p s0n s1n s2n s3n vcc gnd

* phase against N f_ref, as a turning pair
* A pair turning at the full 2.4 GHz would run about 1300 ppm slow under trap at 50
* points a cycle, so the pair turns only at the offset from N f_ref and the time
* term below adds the nominal phase exactly.
brate rate gnd v = ($f_free - $f_nominal)/1e9 + $k1*(v(vctl) - $v0)/1e9 + $k2*(v(vctl) - $v0)^2/1e9
+ + v(correction)*v(window)/($width*1e9)
bxs gnd xs i = 1p*(6.283185307e9*v(rate)*(-v(ys)) + 1e9*(1 - v(xs)^2 - v(ys)^2)*v(xs))
bys gnd ys i = 1p*(6.283185307e9*v(rate)*v(xs) + 1e9*(1 - v(xs)^2 - v(ys)^2)*v(ys))
cxs xs gnd 1p
cys ys gnd 1p

* whole phase, unit pair
bx x gnd v = (cos(6.283185307*$f_nominal*time)*v(xs) - sin(6.283185307*$f_nominal*time)*v(ys))/sqrt(v(xs)^2 + v(ys)^2 + 1e-12)
by y gnd v = (sin(6.283185307*$f_nominal*time)*v(xs) + cos(6.283185307*$f_nominal*time)*v(ys))/sqrt(v(xs)^2 + v(ys)^2 + 1e-12)

* pulse window, and a sample-and-hold of the slow pair that closes as inj_p rises
* through 38% of vdd, just ahead of the window
bwindow window gnd v = 0.5*(1 + tanh((v(inj_p)/$vdd - 0.5)/0.03))
btrack track gnd v = 0.5*(1 - tanh((v(inj_p)/$vdd - 0.38)/0.01))
bhx gnd hx i = 0.05*(v(xs) - v(hx))*v(track)
bhy gnd hy i = 0.05*(v(ys) - v(hy))*v(track)
chx hx gnd 1p
chy hy gnd 1p

* ring phase at the pulse centre, cycles since s0's rising crossing, and the correction
* Every pulse centre falls at the same phase of the nominal term, because N f_ref T_ref
* is whole; the driver adds that phase, taken from the refbuf's delay.
bphase phase gnd v = atan(v(hy)/(sqrt(v(hx)^2 + v(hy)^2) + v(hx) + 1e-12))/3.141592654 + $phase_offset
bcorrection correction gnd v = pwl(v(phase), $table)

* 1 where the kicks scan was filled in, 0 where the table rests on its coarse round only
binside inside gnd v = pwl(v(phase), $inside)

* stage outputs, CML levels, each through 50 ohm
* Stiff levels on the sampler's and the injected stage's bases drove their HBTs to NaN
* in gmin stepping; 50 ohm lets the operating point converge and, with some 10 fF of
* base load, delays the levels by under 1 ps. The levels scale with vcc for source
* stepping.
bu0 u0 gnd v = v(y)
bu1 u1 gnd v = v(y)*$cos1 - v(x)*$sin1
bu2 u2 gnd v = v(y)*$cos2 - v(x)*$sin2
bu3 u3 gnd v = v(y)*$cos3 - v(x)*$sin3
r0p_out s0p_source s0p 50
bs0p s0p_source gnd v = v(vcc)/$vcc*($common + $amplitude*tanh($gain*v(u0))/tanh($gain))
r0n_out s0n_source s0n 50
bs0n s0n_source gnd v = v(vcc)/$vcc*($common - $amplitude*tanh($gain*v(u0))/tanh($gain))
r1p_out s1p_source s1p 50
bs1p s1p_source gnd v = v(vcc)/$vcc*($common + $amplitude*tanh($gain*v(u1))/tanh($gain))
r1n_out s1n_source s1n 50
bs1n s1n_source gnd v = v(vcc)/$vcc*($common - $amplitude*tanh($gain*v(u1))/tanh($gain))
r2p_out s2p_source s2p 50
bs2p s2p_source gnd v = v(vcc)/$vcc*($common + $amplitude*tanh($gain*v(u2))/tanh($gain))
r2n_out s2n_source s2n 50
bs2n s2n_source gnd v = v(vcc)/$vcc*($common - $amplitude*tanh($gain*v(u2))/tanh($gain))
r3p_out s3p_source s3p 50
bs3p s3p_source gnd v = v(vcc)/$vcc*($common + $amplitude*tanh($gain*v(u3))/tanh($gain))
r3n_out s3n_source s3n 50
bs3n s3n_source gnd v = v(vcc)/$vcc*($common - $amplitude*tanh($gain*v(u3))/tanh($gain))

.ends ring_model
