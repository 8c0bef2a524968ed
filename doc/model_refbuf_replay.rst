The idle refbuf in the ring's tuning and model runs
===================================================

In the model bench's ISF and supply decks the refbuf sits idle, with injection off and
the reference held, as in TRACK before inj_en. Its 127 MOSFETs held only two levels,
yet took about a third of each deck's device time. The bench now records the refbuf's
idle output at its corner and replays it through the refbuf's output impedance.

Recording
---------

``benches/model_refbuf.sp`` runs the idle refbuf into the ring, loaded as in the
ISF deck, with an ammeter in each injection line. Two ac runs at 2.4 GHz put 1 A into
one output at a time and give the refbuf's 2 x 2 output admittance, and a transient
with the ring running records both outputs and their currents for four ring cycles
after 2 ns. Each output is replayed as a level on its rail (inj_p on ground, inj_n on
vdd, so that it follows the supply deck's raised vdd) behind a resistor, with a
capacitor on the line. The bench stops where an output lies more than 5 mV from its
rail, where the level behind the impedance moves by more than 1 mV with the ring
running or differs by as much from the operating point, or where the outputs' mutual
admittance exceeds 5% of their own.

The recording at tt (band 4, vctl 0.5941 V), from the model bench's run of commit
85f4201 (``python -m benches.model_bench --corner tt``), schematic:

==========================================  ==========  ==========
figure                                      inj_p       inj_n
==========================================  ==========  ==========
rail                                        ground      vdd
level off the rail                          0.1 uV      -0.1 uV
resistance                                  41.41 ohm   89.29 ohm
capacitance                                 43.18 fF    41.70 fF
ripple with the ring running, peak-to-peak  0.013 mV    0.191 mV
level behind the impedance, peak-to-peak    2.5 uV      12.3 uV
==========================================  ==========  ==========

The mutual admittance is 0.53% of the smaller own one. The level behind the
impedance moves by 6% of inj_n's ripple and 19% of inj_p's, so the ripple is the
ring's own load current through the impedance, and the replayed deck makes it again.

Comparison at tt
----------------

``python -m benches.model_replay --corner tt --band 4 --vctl 0.594135 --beta 0.806``
runs the ISF, stage noise and supply decks once with the refbuf as transistors and
once replayed, at the band, vctl and beta of the same model bench run (commit 85f4201,
schematic, model figures). The resolution of a frequency is one standard error from
the scatter of the periods that it spans. The resolution of the ISF figures is the
spread of each figure over 200 draws of the ISF (seed 7), each kick moved by an
independent error of one standard error of its shift, which the crossings' scatter
gives for two lines of three crossings. The supply jitters take the relative
resolution of their sensitivity.

==========================  ===========  ========  ==========  ==========
figure                      transistors  replayed  difference  resolution
==========================  ===========  ========  ==========  ==========
isf_max_cycles_per_fc       0.00323      0.00323   2.8e-7      3.1e-6
isf_ring_ghz                2.4013       2.4013    9.5e-7      1.1e-5
stage_white_pa2_per_hz      215.1        215.1     2.6e-6
rj_ring_white_ps            0.938        0.938     2.8e-5      5.1e-4
rj_ring_free_ps             54.301       54.375    0.074       0.694
rj_ring_ps                  1.013        1.013     2.6e-4      2.3e-3
supply_ring_ghz             2.4012       2.4012    8.2e-7      3.7e-6
vcc_sensitivity_ppm_per_mv  -5.29        -5.29     -8.9e-4     0.108
supply_jitter_vcc_ps        0.619        0.619     1.0e-4      0.013
vdd_sensitivity_ppm_per_mv  -122.12      -122.10   0.015       0.131
supply_jitter_vdd_ps        14.287       14.285    -1.7e-3     0.015
supply_jitter_ps            14.287       14.285    -1.7e-3     0.015
==========================  ===========  ========  ==========  ==========

Every figure moves by a quarter of its resolution or less. rj_ring_free_ps and the vdd
figures move by more than their printed step. The free-running jitter is set by the
slow noise through the signed mean of the ISF, which nearly cancels over the cycle,
so it takes a move of the ISF of a ten-thousandth and gives 0.14%. The stage noise
has no resolution of its own, since ``.noise`` is exact at the bias points that the
ISF run gives. This comparison was run at tt only.

Cost
----

The two ISF decks of a first comparison run (vctl 0.5941 V) were run again side by
side, and then its two supply decks, with ngspice's ``rusage``. With the same time
points (9590 in the ISF deck, 1310 in the last supply run) the ISF deck took 211.9 s
of CPU with the refbuf and 146.4 s replayed, and the supply deck 97.0 s and 57.6 s.
Run one after the other in the comparison above they took 149.5 and 90.4 s, and 59.1
and 38.6 s. The CPU time of one deck moves by up to half with the load of the shared
machine. The recording took 10.5 to 11.7 s at tt and 13.8 s at fast (band 12,
vctl 0.6 V, where it also converges under KLU).

Band table and presets
----------------------

The band bench's tuning and divider decks and the band presets of the range, model,
kicks and loop benches hold the same idle refbuf, so they replay it too. The recording
is made once a bench, at the search's first code (band 16) and mid-range vctl, with
the recorder above.

Run at tt with ``python -m benches.band --corner tt`` (schematic), once just before
the replay went in, with the refbuf's transistors and otherwise the same decks and
search, and once replayed, every figure that the bench prints came out the same to its
last digit (``--refbuf transistors`` now gives the first way): the bands visited, both bands, their
margins (9.35% and 9.64%), vctl, K_ring, the spans and swings, the ring's power and
all 16 and 12 ring cycles a div_clk cycle at band 0. The bench's CPU time went from
712.1 s to 576.6 s. This comparison was run at tt only.

