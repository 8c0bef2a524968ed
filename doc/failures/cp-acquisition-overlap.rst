Acquisition steering broke before it made
=========================================

The acquisition pumps' steering switches were driven by a gate output and its
inverse. On every edge the switch turning off went first, the node under both
switches had nothing to feed it for some 100 ps, and the 30 uA bottom device
pulled it into triode. A 1 ns pulse then gave 43.5 fC up and 20.5 fC down
against 31 fC, 72% apart.

Each acquisition pump now derives its two switch gates from the enable and a
copy delayed by one buffer, so that both switches conduct through each edge,
and half-size dummy switches driven in antiphase cancel the switches' gate
charge on the cascode sources. The cp_step bench at tt gives 33.5 fC up and
31.3 fC down for a 1 ns pulse. The remaining 7% only sets a static phase offset
of the acquisition loop, which the sampler's tracking replaces.
