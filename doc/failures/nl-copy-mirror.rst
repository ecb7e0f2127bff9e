I_NL copy too large and rising with temperature
===============================================

Symptom
-------

The summer sinks a copy of one of the core's eight I_NL units from the top of R_ref. In the
terms bench at tt, code 17 (doc/temperature-terms.rst) that copy read 18 % above one eighth of
the current in R_NL at -20 and 27 C and 28 % above it at 100 C. Since I_NL itself grows from
10 to 39 nA over the range, the excess grew from 0.23 to 1.4 nA and took 0.15 to 0.65 mV off
the output, which cost 6.7 ppm/C after a 27 C trim (4.6 ppm/C at ss).

Cause
-----

The NMOS mirror of the copy (``xnl_d``, ``xnl_s``) was 1 um by 20 um, so at 2 nA its diode
sat at only 0.12 V at 27 C and 0.06 V at 100 C, while the sink's drain sat at the top of
R_ref, 0.5 V. With the diode's drain a few VT above its source, the channel current is not
saturated and the drain's pull on the barrier is large against a 0.4 V difference. A
single-mirror deck (2.4 nA in, sink at 0.5 V, tt) gave the sink 16 % more than its input at
-20 C, 18 % at 27 C and 45 % at 100 C. The PMOS copy unit itself matched the core's units
within 0.2 %.

Fix
---

The mirror is now 0.15 um by 100 um, which lifts the diode to 0.18 to 0.26 V between 1 and
6 nA and brings the sink within 0.6 to 1.9 % of its input over the range in the same deck.
A 200 um length overshoots to -0.7 to -2.3 %.
