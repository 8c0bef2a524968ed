Sampler level-shift follower past its Vce limit at fast
=======================================================

The first ramp bench at the fast corner (vcc 2.625 V, -40 C) stopped with "has exceeded
Vce_max=1.6" on the emitter followers that take the slave outputs down to the hv nmos
pair of the CMOS converter. With the collector at vcc, the follower's Vce is its Vbe
(about 0.93 V when cold) plus the slave's 0.35 V common drop and its 0.28 V swing, and
the first clock after power-up added a few tens of millivolts. The two followers now
share a 4 kohm rppd to vcc (0.4 V at their 100 uA), decoupled by 50 fF, which leaves
their base-collector junction at about zero bias when the base is high.
