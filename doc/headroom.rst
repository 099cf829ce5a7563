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

VCM stays at 0.95 V. Its floor is the DVCC pair and tail under the lowest common mode, which keeps 148 mV
with the signal peaks, and its ceiling is the X input branch above XF, which keeps 165 mV. Moving VCM down
by 50 mV would give the NMOS follower (the one stack that fails, below) 50 mV, and take the same from the
DVCC, TA and X-branch floors, which would keep about 98, 53 and 53 mV. That does not close the follower's
window under signal, which the bench puts 90 mV short, so VCM was not moved.

Reading the tables
------------------

Each device is read at its own current density and length, with its source-to-body voltage rounded to the
nearest sweep (0, 0.4 or 0.8 V). The native half of the translinear loop is a stack of four nfet_03v3_nvt at
L = 0.9 um, because the model has no longer bin, and the table has no device to match it. We read the stack
as one device of a quarter of the width. That misses what the three lower devices drop in triode, about
50 mV in the simulated operating point, so the table is optimistic for the two follower rows by that much.

The followers' currents rise at the signal peaks, since the class-AB loop carries the X current on top of
its quiescent current. The table takes i = Iq (1 + ix / 4 Iq)^2, the square-law form, with ix the XF swing
over Rx.

.. include:: headroom_windows.rst

Simulated margins
-----------------

The ``headroom`` bench trims the part and then records VDS - VDSAT of every saturated device in the four
cells (the X stage, the DVCC and the TA of the two lossy cells) through a transient with the THD tone, one
with the two tones, and a short one at rest at code 63. The lower three devices of each native stack run in
triode by design and are left out, and so is the TA of a lossless cell, whose output is open.

.. list-table:: Smallest margin, schematic, ``signoff sim signoff/ratlaf.toml headroom --corner C --samples 0``
   :header-rows: 1

   * - Corner
     - THD tone
     - Two tones
     - Code 63 at rest
     - Device
   * - tt
     - 117 mV
     - 114 mV
     - 136 mV
     - I1 native diode
   * - ss_cold
     - -61 mV
     - -90 mV
     - 14 mV
     - I1 NMOS follower
   * - ff_hot
     - 0 mV
     - -22 mV
     - 19 mV
     - I1 top Z mirror input

Open windows
------------

Two windows do not leave 50 mV, and the project's own row ``headroom`` (ss_cold, at least 50 mV) stays in
the pending list until they do.

The NMOS follower at ss_cold is the one that matters. Its drain hangs from VDD through the level-shifted
top mirror, while its source sits at X, so its VDS is VDD less the mirror's VSG plus the shifter's VGS, less
0.95 V. At ss_cold that leaves about 20 mV at rest once the stack's triode drops are counted, and at the
peaks of the X current the follower leaves saturation by 60 to 90 mV. The THD at ss_cold (-24 dB, second
harmonic) comes from this. The input of the same mirror is the tight window at ff_hot, where VDD is high,
VSG is low and the shifter's VGS is about the same, so the two windows pull the shifter in opposite
directions. The way out is a drain bias for the follower that follows X instead of VDD, for example a
native cascode whose gate is generated from X, and its headroom has to be found first.
