Headroom
========

Every stack of Ratlaf has to fit 1.62 V at ss, -20 C, with the signal on top. The windows below are
computed by ``ratlaf/headroom.py`` from the project's gm/ID tables at ss_cold (``make headroom``), and the
saturation margins that the ``headroom`` bench simulates in the whole ladder are given beside them. The
tables are the design estimate and the bench is the figure that counts.

We size every window twice. With the part trimmed (code 32 at ss_cold, from the trim bench on the
extracted core, the clean-clone signoff run of 7f9755c) the signal peaks are those of the THD tone and the
two tones. XF of I1 swings up to 75 mV, each state 50 mV, and the common mode of I1's first DVCC pair
90 mV. At code 63 the bias is highest (IB = ID = 7.6 uA) and the signals are the small ones of the ``tune``
bench. A window must leave 50 mV.

VCM moved once, from 0.95 V to 1.015 V, the centre of the windows at ss_cold when the fold was first
sized. With the fold mirror at W 5 L 2 and the fold sources at W 128 ``make headroom`` puts the centre at
1.006 V, where the tightest window that VCM moves keeps 89 mV, so VCM stays at 1.015 V. Its floor is now the
PMOS follower over the bottom mirror's diode (signal peaks) and the TA pair over its tail (code 63), and its
ceiling the X input branch's top, XMP_ib1 and the native diode stack above XF. The same VCM serves every
supply.

Reading the tables
------------------

Each device is read at its own current density and length, with its source-to-body voltage rounded to the
nearest sweep (0, 0.4 or 0.8 V, and 1.0 V for the native stack). The native half of the translinear loop is
three nfet_03v3_nvt of L 0.9 in series, because the model has no longer bin. ``make gmid`` sweeps that stack
as one device of L 2.7 (``nfet_03v3_nvt_stack``, also at L 1.8 and 3.6), and its Vdsat there includes what
the lower devices drop in triode, so the follower rows need no correction.

The followers' currents move with the signal, since the class-AB loop carries the X current on top of its
quiescent current. The table takes i = Iq (1 +- ix / 4 Iq)^2, the square-law form, with ix the XF swing over
Rx. The fold's common gate and fold2's cascode sit on vcas, which a native follower on ngate and a replica
of the common gate's VSG hang under ngate. ndrain therefore sits near ngate and follows XF. At the peak of
XF the follower carries its peak current and the common gate its least, and the other way round, so the
follower's window is read at XF's peak and the fold sources' at whichever end leaves ndrain higher.

The Z node's copies are cascoded. The fold mirror's cascodes sit on REF and take both its drains to REF
less a cascode VGS, which sets the floor of VCM. The bottom mirror's copy has a native cascode on a replica
stack fed from the IB diode, so its drain sits at the diode's VGS. The TA pair's cascodes sit on vtop, and
the TA mirror's drains sit a pfet_01v8 cascode's VSG above vcp, a long pfet_01v8 diode's VSG under VDD.

The reference buffer
--------------------

The buffer's output stage is a PMOS follower with its source and well on REF, a current source from VDD
and an NMOS shunt whose gate is the follower's drain. The follower's drain therefore sits at the shunt's VGS
(0.66 V at ss_cold), which leaves the follower about 0.35 V of VSD, and its gate sits a VSG under REF, at
0.29 V at ss_cold and 0.59 V at ff_hot. The shunt is an L 0.25 device, whose VGS is close to that of the
former L 0.5 shunt at its higher current density.

The input pair (nfet_01v8) and its lvt cascodes both have their gates at VCM, so the pair's VDS is the
difference of the two types' VGS, about 0.13 V. This is the tightest stack of the first stage. The tables
put it about 100 mV over VDSAT at both corners, while the ``vcmbuf`` bench's operating point reads a VDS of
124 mV at ss_cold against a VDSAT of 78 mV (the pair's source sits near 0.29 V, the cascodes' near 0.41 V,
so the two devices see different body bias from the table's 0.4 V). In the same run XMN4 keeps 171 mV,
XMPF 249 mV and XMPS 436 mV. The windows are read at ss_cold and at ff_hot (1.98 V) with REF at VCM. They are left
out of the centre of VCM below, which the cells' windows set, because none of them keeps less than 90 mV.

.. include:: headroom_windows.rst

Simulated margins
-----------------

The ``headroom`` bench trims the part on the netlist that signoff gives (the extracted core), and then
records VDS - VDSAT of every saturated device in the four cells (the X stage, the fold, the DVCC and the TA
of the two lossy cells) through a transient with the THD tone, one with the two tones, and a short one at
rest at code 63. The extraction renumbers devices, so this part of the bench swaps the core's schematic in
for its extraction and says so in its log. The lower two devices of each native stack run in triode by
design and are left out, as is the DVCC's zero device, and so is the TA of a lossless cell, whose output
is open.

At ss_cold the bench reads 61.1 mV on the extracted core (the clean-clone ``signoff run signoff/ratlaf.toml``
of 7f9755c, row headroom, code 32). The tightest device is the sink of the DVCC zero device's replica
XMN_zbias in every case: in I1 under the two tones (61.1 mV), in I2 at rest at code 63 (65.2 mV) and in I4
with the THD tone (82.4 mV).

With the Z node's cascodes the schematic reads 54.7 mV at ss_cold (``signoff sim signoff/ratlaf.toml
headroom --corner ss_cold --schematic``, code 36), again at XMN_zbias: I1 under the two tones, 76.8 mV in
I4 with the THD tone and 64.9 mV in I2 at code 63. The same core before the change read 58.8 mV there at
code 35. At ff_hot, which the row does not hold, the TA mirror's diode-side cascode XMP_tac1 keeps 9.0 mV
under the two tones and 13.1 mV with the THD tone. Its bias leaves the mirror 0.25 V of VSD at ss_cold and
0.37 V at ff_hot, while the lvt mirror's VSG falls to 0.48 V there, so the two ends trade that margin.

The native diodes of the bottom cascode's replica stack are not in the bench's list. A diode-connected
native reads as triode once its VT turns negative, which moves the copy's drain by a few mV only.

The first fold left 45 mV to I1's native follower under the two tones. At the follower's current peak the
common gate carries little, its VSG drops and the follower's drain falls with it. Four source fingers
(16 uA at code 32) and a common gate of W 64 keep the common gate conducting and lower its VSG. Wider fold
sources at a higher gm/ID were tried first and made it worse (33 mV at the source), because the source's
margin is the difference of the two gates' VSG less its own Vdsat, and the wider source lost more VSG than
Vdsat.

That fold then failed at 85 C and 1.62 V. Its sources ran at gm/ID 8 (L 4), and their Vdsat of up to
280 mV at the highest codes came out of the follower's room, while the common gate, deep in weak
inversion, lost VSG faster with temperature than the sources did. The follower of every cell left
saturation at the codes that the hot, slow part needs, and the trim refused it (see Crossings). The
sources went to L 2 in 16 um fingers (gm/ID 13 at tt), so their VSG and Vdsat both fell, and the common
gate went to W 64 and L 0.35 (W/L 183 instead of 128), which takes its VSG down by about as much and gives
the source its margin back. An operating-point probe of the cell at code 63, at rest, reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Native follower (mV)
     - Fold source XMP_fold1 (mV)
   * - ss_cold
     - 224
     - 68
   * - ss, 1.62 V, 85 C
     - 96
     - 98

The follower's margin now falls with temperature and the source's rises, and at both ends of the range
neither is below 65 mV at rest. The probe was a scratch deck on the core's schematic and was not kept. The
filter's row cutoff_hot_low holds the case in CI.

At 85 C and 1.62 V the room went again, in the fold mirror and the fold sources. On the extracted core of
074bfbd the bench read -29.8 mV there at the slow corner (res and cap high): I1's fold mirror XMN_fd under
the two tones, whose Vdsat at W 2.5 L 2.5 had reached 371 mV at code 63 under its cascode on REF. The
fold mirror now runs at W 5 L 2 (225 mV) and the fold sources at W 128 (117 mV of Vdsat at code 63,
against 154 mV at W 64), and 3 % less capacitance lets the slow part trim to code 51 instead of 58
(operating points of the bench's code-63 deck). The row headroom_hot_low holds the bench at that corner.
It reads 20.5 mV (the clean-clone run of 7f9755c), at I1's PMOS follower XMP_follow over the bottom mirror's
diode under the two tones; the THD tone leaves 71.5 mV at the same device, and code 63 at rest 97.4 mV at
XMN_ib2. The row stays pending (see the datasheet's Limits and Design failures).
