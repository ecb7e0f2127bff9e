Operating-point transients repeated in the psrr and noise decks
================================================================

The psrr and noise benches were plain decks with two instances of the reference, one in each
range, and an optran setting for the first operating point. ngspice runs that transient again
before every analysis in the deck, not once, so the psrr deck ran the 300 us supply ramp of
both instances twice (ac and op) and the noise deck three times (two noise analyses and op).
On the extracted core every such ramp cost one to two minutes, and in a whole CI run the two
decks took 7 to 10 minutes a corner.

Fix
---

Both are now command benches (benches/psrr.py and benches/noise.py) with one instance a deck
and one range at a time. Each range first gets its own operating point as in the trim bench,
a 150 us supply ramp with Newton in front, and its node voltages become a nodeset. The
analysis deck carries that nodeset with the setting that starts Newton from it, so the
operating point that ngspice makes again before each analysis costs seconds instead of a
ramp. The 1 kHz and 10 kHz figures keep their own single-point sweeps, and the curves for the
datasheet come from a second sweep in the same deck.

The wall times of ``signoff sim signoff/beicor.toml BENCH --corner CORNER --samples 0`` on the
extracted core, with other jobs sharing the machine, were:

========  ============  ====================  ==========================
Bench     Corner        Decks (de33eb5)       Command benches (0e674e7)
========  ============  ====================  ==========================
psrr      tt_27C_1v20   4 min 18 s            2 min 38 s
noise     tt_27C_1v20   6 min 19 s            2 min 52 s
psrr      ss_m20C_1v14                        7 min 12 s
noise     ss_m20C_1v14                        7 min 5 s
psrr      ff_100C_1v32                        2 min 49 s
noise     ff_100C_1v32                        2 min 28 s
========  ============  ====================  ==========================

Most of the new time is the first operating point of the 0.25 V range. In the psrr bench it
took 107 s at tt and 377 s at ss, against 35 s and 37 s in the 0.50 V range and 5 s for each
analysis deck. Its ramp is not the slow part. With the ramp alone the same deck took 33 s at
tt and 38 s at ss and reached the same solution. Newton from nothing gives up there after 75
iterations, but it leaves a pivot order with 59261 fill-ins against 5029, so every
factorization of the ramp that follows costs twenty times as much (matrix factor time 70.8 s
against 3.1 s at tt). Newton from the 0.50 V range's nodeset with the range pin low converged
in 33 iterations (2.5 s at ss) to the point of the analysis deck. The benches still put Newton
in front of the ramp in both ranges.

At ff_100C_1v32 Newton from the nodeset does not converge before the analyses, and gmin
stepping from the nodeset follows each time, so there an analysis deck takes 37 to 46 s.

Figures
-------

The figures moved as well, because the decks linearized at the last point of the ramp and the
benches linearize at the converged DC solution. For one instance at tt the two agree within
3 uV on the analog nets, but at the end of the decks' 300 us ramp the decoder's unselected
select lines still sat up to 94 mV from their DC level and the dummy collectors' open emitter
(``dum_e``) 85 mV. That instance read a third value with the decks' ramp in front of the same
analyses, so the old figures depended on where the ramp stopped. The DC solution is the state
that the reference holds in use.

========================  ==============  ==================  =======================
tt_27C_1v20               Deck (de33eb5)  One instance, ramp  Command bench (0e674e7)
========================  ==============  ==================  =======================
psrr_db, 0.50 V range     66.05           66.91               64.46
psrr_db, 0.25 V range     74.06                               72.32
density_uv, 0.50 V range  0.869           0.846               0.958
density_uv, 0.25 V range  0.456                               0.496
========================  ==============  ==================  =======================

The middle column is the analysis deck of commit 0e674e7 run by hand, with the decks' setting
(the 300 us ramp alone) in place of the nodeset. At ss_m20C_1v14 the benches read 58.98 and
69.69 dB and 1.050 and 0.533 uV/rtHz, and at ff_100C_1v32 55.79 and 62.86 dB and 0.824 and
0.437 uV/rtHz.

A failed Newton from nothing costs more than its own iterations: it leaves ngspice a pivot
order with about twelve times the fill-ins (59,261 against 5,029), and the ramp behind it then
factors at about a twentieth of the speed. The first operating point of the 0.25 V range took
377 s at ss that way. Every bench with more than one first point now takes one from the ramp
and starts the others by Newton from its nodeset (``first_nodeset`` with ``near`` in
beicor/bench.py), with gmin stepping behind Newton where the trim code differs. With that, at
ss_m20C_1v14 the psrr bench took 50 s, the settle bench 2.5 min (20 min in the whole CI run of
2dd32d4, where one final state alone ran 17 min), and at ff_100C_1v32 the stability bench 8 min
(14 min, of which 11 for one base point). Every figure of those runs matched the earlier ones
within 0.001 % (settle) and to the printed digit (stability).
