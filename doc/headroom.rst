Headroom
========

Every stack of Ratlaf has to fit 1.62 V at ss, -20 C, with the signal on top. The windows below are
computed by ``ratlaf/headroom.py`` from the project's gm/ID tables at ss_cold (``make headroom``), and the
saturation margins that the ``headroom`` bench simulates in the whole ladder are given beside them. The
tables are the design estimate and the bench is the figure that counts.

We size every window twice. With the part trimmed (code 53 at ss_cold, from the trim bench on the
schematic) the signal peaks are those of the THD tone and the two tones. XF of I1 swings up to 75 mV,
each state 50 mV, and the common mode of I1's first DVCC pair 90 mV. At code 63 the bias is highest
(IB = ID = 7.9 uA) and the signals are the small ones of the ``tune`` bench. A window must leave 50 mV.

VCM moves to 1.015 V, the centre of the windows that it moves at ss_cold, computed by ``make headroom``
and printed under the tables. Its floor is the PMOS follower over the bottom mirror's diode and its ceiling
the native stack above XF, and each keeps about 41 mV in the table at the trimmed code with the peaks. The
DVCC and TA floors keep more than 120 mV there. The same VCM serves every supply.

Reading the tables
------------------

Each device is read at its own current density and length, with its source-to-body voltage rounded to the
nearest sweep (0, 0.4 or 0.8 V, and 1.0 V for the native stack). The native half of the translinear loop is
three nfet_03v3_nvt of L 0.9 in series, because the model has no longer bin. ``make gmid`` sweeps that stack
as one device of L 2.7 (``nfet_03v3_nvt_stack``, also at L 1.8 and 3.6), and its Vdsat there includes what
the lower devices drop in triode, so the follower rows need no correction.

The followers' currents move with the signal, since the class-AB loop carries the X current on top of its
quiescent current. The table takes i = Iq (1 +- ix / 4 Iq)^2, the square-law form, with ix the XF swing over
Rx. The fold's common gate shares the sources' gate, so the follower's drain sits the sources' VSG less the
common gate's VSG under VDD. It is lowest at the follower's current peak, which is the follower's case, and
highest at its valley, which is the source's case.

.. include:: headroom_windows.rst

Simulated margins
-----------------

The ``headroom`` bench trims the part and then records VDS - VDSAT of every saturated device in the four
cells (the X stage, the fold, the DVCC and the TA of the two lossy cells) through a transient with the THD
tone, one with the two tones, and a short one at rest at code 63. The lower two devices of each native stack
run in triode by design and are left out, and so is the TA of a lossless cell, whose output is open.

With the folded X stage and the first cut's TA on a 25 uA tail, the trim refuses the part at ss_cold (code
65 is outside 0..63), so the bench has no trimmed code there yet. The TA's gm is then 1.28/Rx, which damps
the lossy integrators and lowers the cutoff, and tt already trims to code 47. The cell alone at ss_cold
and code 32 leaves 63 mV to the fold source, the tightest device at rest.

Open windows
------------

Two windows keep less than 50 mV in the tables at ss_cold. The fold source at the follower's valley keeps
about 32 mV, and the native stack and the PMOS follower about 41 mV each with the peaks at code 53. The
project's own row ``headroom`` (ss_cold, at least 50 mV) stays in the pending list until the bench reads
the whole ladder.
