Core offsets read without the buffer
====================================

Symptom
-------

The first cut of the model bench simulated the core with the summer and the start-up but no
buffer, since the buffer was to be characterised on its own. There A2 read -224 uV between c3
and e at 27 C, against -26 uV in the whole reference at the same code and supply, and A1 read
+49 against +31 uV. With those offsets the model sat 96 uV below the transistors at -20 C and
178 uV above them at 100 C in the 0.50 V range, 0.18 mV in all (model bench, tt_27C_1v20,
during the work of commit 6bc8da3).

Cause
-----

The buffer puts the gates of ten small PMOS copies, its tail and its lift devices on pg and pv.
Their tunnelling current is a few hundred pA at 27 C, and the leak devices in A1 and A2 are
sized to return the gate current of everything on the line, the buffer's included. Without the
buffer the amplifiers return current that nobody draws, and their outputs need an input offset
to sink it. pv moved by only 32 uV, so the operating point looked the same.

Fix
---

The bench reads the core at its own nodes inside the whole reference at code 16. The buffer is
still characterised alone, with its gate lines held at the core's voltages, which measures its
own offset and input current without the core's offsets in them.
