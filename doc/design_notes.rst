..
   ---------------------------------------------------------------------------
   design_notes.rst  Design failures met, with cause and fix
   ---------------------------------------------------------------------------

===================
jonosc design notes
===================

Each failure met while designing jonosc is kept here with its cause and its
fix. The figures name the run that gave them. Runs made before
jonosc_core was drawn (sections 1 to 3.2) are on the schematic netlists.
Later runs simulate the extracted core, and each names its view.

1 Reference
===========

1.1 Period too long at typical
------------------------------

The first whole-circuit run (``signoff sim signoff/jonosc.toml osc --corner
tt``) oscillated with a period of 0.863 us, above the 0.5 to 0.7 us of
period_typical. The iref bench at tt gave 1.54 uA for a two-unit copy of the
charging mirror, so each unit carried about 0.77 uA instead of 1.00 uA, and
the drift over temperature was far above the row.

The reference was redrawn around wider common-gate devices (MN1 and MN2 at
W = 16 um, L = 1 um) and longer resistors, sized so that one mirror unit
carries 1.00 uA at tt. The iref bench at tt then gave 2.009 uA for the
two-unit copy with 2.7 % drift, and the osc bench at tt a period of
0.671 us.

1.2 Start-up that watches the mirror gate
-----------------------------------------

The first reference had its start-up device sense the mirror gate PB. That
cannot tell the resistor-only state of the Banba core (diodes off, both
nodes at I * R2) from normal conduction, which is the failing case DR-8.

The start-up branch now compares the diode node emit1 with a threshold
made by a diode-connected lvt device on its own diode. The threshold is fed
from an always-on string of twelve long thick-oxide PMOS devices (about
19 nA at tt), so it has a sign at zero current (DR-10), and its diode runs
at a small fraction of the core diode's current density, so the branch turns
off once the core diode conducts (DR-11). While emit1 is below the
threshold, a mirror injects into the summing node sense. The iref bench
reads 15.8 nA in the branch after start at tt.

1.3 Slow settling of the reference
----------------------------------

With the new start-up the ref_start bench settled in 10.06 us at tt on the
1 us ramp and in 22 us at ss_cold. The PB diode carried an eighth of a
unit, and its pole needed a 5.4 pF compensation capacitor, which slowed the
last percent and let the loop crawl out of the resistor-only region at
ss_cold. The PB diode is now half a unit and the capacitor half its size.
ref_loop gives 75 deg of phase margin at tt, and ref_start 7.39 us at tt on
the 1 us ramp. Halving the capacitor alone gave 42 deg and ringing.

Injecting the start-up current into PB instead of sense was tried and
dropped, since at ss_cold the operating point then settled in the
resistor-only state at 0.25 uA.

1.4 Stress case without a model bin
-----------------------------------

The 2 % stress of the sense-branch mirror first altered its width to
1.96 um, for which the kit has no model bin, so every stressed run aborted.
The stress now alters the device multiplier to 0.98.

1.5 Start-up residue at the operating point
-------------------------------------------

At ff_hot the ref_start bench took 37.0 us to settle on the 1 ms ramp. The
threshold device MN6 was not fully off at the operating point and leaked
0.45 nA at 1.62 V and 1.77 nA at 1.98 V, which the injection mirror
multiplied about eight times into the summing node sense. The reference
current therefore rose 1.1 % across the supply range, and a slow ramp
reached the 1 % band long after VDD passed 1.62 V.

A long PMOS pull-up (MP9, gate on PB, about 1/25 of a unit) now holds the
injection mirror's input at VDD once the loop conducts, so the mirror is
off after start and only passes MN6's current while the mirror is off.
ref_start then settles in 0 us on the 1 ms ramp at every corner, and 7.58,
8.41 and 6.24 us on the 1 us ramp at tt, ss_cold and ff_hot. The iref
bench used to subtract the injection mirror's current from the start-up
branch current, which hid it, and now adds it (20.3 nA at tt, 35.0 nA at
ff_hot).

1.6 Settling of the mismatch samples at the slow corner
-------------------------------------------------------

At ss_cold the ref_start bench settled in 9.98 us on the 1 us ramp, and
the mismatch samples in the ss process at 125 C took up to 10.64 us on the
10 us ramp and 12.21 us on the 1 us ramp. The waveforms showed that
injection began only 3 to 5 us after VDD reached 1.62 V. Until then the
always-on string of twelve L = 20 um thick-oxide devices was still charging
its own channel, and detect stayed at 0.04 to 0.08 V.

A 200 fF cap_mim_m3_1 (C1, 10 um x 10 um) from VDD to detect now lifts the
threshold to its MN5 and Q10 clamp while the supply ramps, and the string
holds it afterwards. On the 1 ms ramp C1 carries about 0.3 nA, so that ramp
still starts on the string alone, and the planted fault with the string off
still fails ref_startup there. A 6 um x 6 um capacitor gave 6.74 us on the
worst sample (ss process, 125 C, 1 us ramp), against 5.02 us with C1. With
C1, ref_start at ss_cold gives 4.34, 3.15 and 0 us on the three ramps
(signoff sim at each corner, schematic), and
the samples on the 1 us ramp settle in 4.21 to 5.02 us at ss_cold, 3.84 to
4.78 us at ff_hot and 4.12 to 6.04 us at tt, each within 0.0073 % of its own
operating point. iref_drift, the phase margin and the operating current are
unchanged, and the osc period at tt stays at 0.628 us. The rest of the
settling time is one overshoot of the loop to about 2.7 uA and a second
injection after the dip that follows. The rows ref_start_mismatch_extremes
and ref_start_stress_extremes run these samples at ss_cold and ff_hot.

1.7 Current readout ringing in the start bench
----------------------------------------------

At ff_hot and -40 C, sample 7 of ref_start ended 1.29 % away from its
operating point and failed with 31.8 us, although every node matched the
operating point within 0.01 mV. Under the trapezoidal rule, the current in
the voltage source that holds the mirror copy alternated by about 1.3 %
from one time step to the next. The bench now integrates with Gear, and the
same sample then settles in 8.97 us (3.41 us with C1) within 0.0002 % of
its operating point.

2 Oscillator core
=================

2.1 Charging current taken from a replica
-----------------------------------------

The first core bench took ICH from a replica of the charging mirror held at
0.35 V and printed ICH and Ceff / C with the wrong sign. Ceff / C read 1.20
at tt, 1.11 at ss_cold and 0.75 at ff_hot, a spread that no parasitic
explains, because the replica sits at another drain voltage than the ramp.
The bench now takes ICH as the mean drain current of the charging mirror
during the ramp itself.

2.2 Sense mirror crushed at ss_cold
-----------------------------------

At ss_cold the core bench showed the common gate VG at 1.453 V on a 1.62 V
supply, which left the L = 4 um sense mirror 136 mV and its cascode 30 mV
of VSD. VD then fell 2.65 mV from 1.98 V to 1.62 V, so the sense current
was about 14 % low.

M2 to M4 are now W = 16 um, L = 0.35 um for a lower VGS, the diode has
eight pnp units for a lower VD, and MP3 and MP4 are W = 4 um, L = 0.5 um
for a low on-resistance in triode. The core bench at ss_cold then gives VG
at 1.417 V, 189 mV across the mirror, and VD 0.83 mV below its 1.8 V value,
with the osc period at tt still 0.669 us. The sense cascode still runs in
triode at 12 mV, so the item stays on signoff/pending.

Tying the bodies of M2 to M4 to their sources gave VG at 1.341 V and VD
flat within 0.25 mV in the core bench at ss_cold. It needs isolated
p-wells in deep n-well, which section 2.9 tried.

2.3 Supply sensitivity from the charging branch and the reset switches
-----------------------------------------------------------------------

The supply bench first gave 4.06 C/V at tt, 4.78 at ss_cold and 3.99 at
ff_hot against 3 C/V, with the tt period 0.4 % long at 1.62 V. Splitting
each half period showed two causes. With VSW near 1.30 V the charging
branch lost its headroom while R swung up at 1.62 V, so ICH fell from 1.99
to 1.55 uA and tSW grew by 1.5 ns per half. The latch's lvt inputs (section
3.1) removed that term and left 1.83 C/V. The rest came from the charge of
the W = 1 um reset switches at release, which moved the ramp start by
0.41 ns per half from 1.62 to 1.98 V. The switches are now W = 0.42 um,
and M2 to M4 have two fingers, whose shared drain halves the junction on R
and S and takes about 0.9 ns off tSW. The supply bench then gives 0.544,
0.563 and 0.521 C/V at tt, ss_cold and ff_hot.

2.4 Temperature error that grows on mismatch samples
----------------------------------------------------

With the nominal temp_error at 1.48 C at tt, the ten mismatch samples read
0.48 to 3.47 C, and two fail the 2 C of temp_error_mismatch. The trimmed
error tracks the ratio of the cold and hot periods at about 0.9 C per 1 %,
since a linear tilt of the current times a linear period gives a quadratic
bow. Swapping single measured terms of the worst sample (sample 4) into
the nominal curve gave 3.57 C for the reference current, 2.00 C for the
charging mirror ratio, 1.76 C for VD and 1.85 C for the delays, so the
reference carries most of the growth. In the reference, the voltage across
R1 of sample 4 is 4.1 % low at -40 C and 1.1 % low at 125 C, a near-constant
offset against only 41.5 mV at -40 C.

Three changes were tried on sample 4 in scratch decks. The reference PMOS
mirror at four times its area cut the sample's excess over nominal from
2.01 C to 1.22 C, but moved the nominal to 2.34 C because the core's units
no longer matched the longer master. MN1 and MN2 at four times their area
left the excess at 1.93 C. R1 at sixteen times its area left it unchanged.

The fourth change, made on the committed design, took the reference
mirror (MP1, MP2 and the PB master MP6) and the core's sense and charging
units to W = 4 um, L = 8 um together, four times the area, so that the
core's units still match the master. With MP6 at W = 4 um, L = 16 um
(attempt 4a) the nominal error fell to 0.57 C and the worst sample to
1.14 C, but ref_start at tt took 11.69 us and the phase margin fell to
51 deg from the larger gate load on PB. With MP6 a full unit (attempt 4b)
the worst sample read 1.27 C, but the supply bench gave 7.20 C/V at tt,
since MN7 carried twice the current and left the sense cascode MC2 in
triode at 1.62 V. Widening MN7 fixed that. At W = 2 um the phase margin
fell to 53.5 deg and ref_start at ss_cold took 11.77 us, and at W = 1 um
the startup bench at ff_hot took 42.65 us from an extra short period near
50 us. MN7 is now W = 0.84 um. The temp_error bench then gives 0.63 C at
tt, 0.58 C at ss_cold and 0.70 C at ff_hot, and the ten samples at tt
0.53 to 1.14 C. ref_start at ss_cold is left with 9.98 us on the 1 us
ramp against 10 us, and the cause of the extra period at W = 1 um was not
found.

2.5 Sense mirror headroom at ss_cold, third attempt
---------------------------------------------------

The cause of the short headroom is the cascode bias, not VG alone. In the
iref bench at ss_cold and -40 C, PC sits at 0.138 V and the reference's own
mirror copy at 240 mV of VSD. The sense cascodes MP3 and MP4 can only
saturate with their drain below PC + |VT|, far below any VG that the
diode and M2 can give, so they work as series switches and the sense
mirror takes what is left of VDD - VG. The figure that matters is the
mirror's VSD against the 240 mV of the reference's copy, which needs VG
near 1.36 V.

The fixes of the headroom plan were tried in scratch copies of the core
netlist with the core bench at ss_cold (VG, mirror VSD, spread of VD from
1.62 to 1.98 V):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Core
     - VG (V)
     - Mirror VSD (mV)
     - VD spread (mV)
     - Other effect
   * - As built (8 pnp units, 2 uA sense)
     - 1.418
     - 191
     - 0.78
     -
   * - 16 pnp units
     - 1.403
     - 205
     - 0.54
     - twice the diode area
   * - 16 pnp units, 1 uA sense, M2 at half width
     - 1.388
     - 223
     - 0.35
     - temp_error 0.82 C at tt, mismatch worst 1.37 C
   * - As above, M2 to M4 twice as wide
     - 1.366
     - 243
     - 0.22
     - Ceff / C 1.15, tSW 21.3 ns

The third row was run through the temp_error bench at tt, where the
nominal error rose from 0.63 to 0.82 C and the worst of the ten samples
from 1.14 to 1.37 C, because one sense unit mismatches the charging pair
more than two do. The last row meets the 240 mV but raises Ceff and tSW,
which move the period's temperature terms that the model and the trim
must follow. None of the three is taken. The spread of VD over the supply
range at ss_cold is 0.78 mV, about 0.4 C at -40 C, and supply_sensitivity
stays at 0.95 C/V against 3 C/V. With the two attempts of section 2.2,
three attempts are recorded, and the item stays on signoff/pending with
its best figure.

2.6 Period of the drawn core
----------------------------

With jonosc_core drawn and its extracted netlist in every bench, the
whole-circuit period at tt was 0.744 us against 0.628 us on the schematic,
outside the 0.5 to 0.7 us of period_typical. The ramp from release to
VC1 = VD (core_ramp bench of the core's own configuration) was 328 ns
instead of 272 ns. The routing channels ran in alphabetical order, so each
phase ran beside the other, and the extracted netlist held 10.4 fF from C1
to C2, 13.0 fF from R to S and 13.3 fF from S to VG. At release the falling
C2 and S pushed C1 down by about 33 mV. Magic also extracts about 19 fF of
met4-to-met3 fringe on each MIM unit, and the long trunks added more.

Each channel now has a fixed order in which VSS shield tracks keep C1, C2,
R, S and VG apart, R and S rise beside the input row, and C1 and C2 drop
straight to the capacitor array. C1 to C2 fell to 2.3 fF and R to S to
0.2 fF, and the kick at release to -7 mV, less than the schematic's own
reset-switch kick. The two added shield tracks first pushed MP12 and the
steering devices more than 15 um from an n-tap, and DRC gave nine LU.3
marks, so an n-tap strip now runs under the cascode row. The capacitor
units were then reduced from 14.5 um to
13.75 um square in the same 2 x 2 common-centroid array, so the units are
sized for the extracted core. The extracted core gives a period of
0.629 us at tt, 0.903 us at ss_cold and 0.372 us at ff_hot, and a ramp of
271, 374 and 159 ns against 245, 343 and 141 ns on the schematic. The rows
core_ramp_tt, core_ramp_ss_cold and core_ramp_ff_hot hold each corner's
ramp within 10 %. In trial edits of the layout script, a capacitor unit
left open gave 147 ns and a charging mirror unit left out 563 ns at tt,
both outside the band.

2.7 Charging cascode crushed by its steering device
---------------------------------------------------

At the headroom corner (ss, res and cap low) the supply bench read
8.05 C/V against 3 C/V at 27 C, with the reading at 1.62 V 2.9 C below the
one at 1.80 V and the readings at 1.80 and 1.98 V within 0.01 C. Node
voltages read in scratch whole-circuit runs of the schematic at 27 C, 1.62
and 1.80 V, averaged over the ramp, gave the cause. A steering device that
passes the charging current has its gate on VSS, so it works as a source
follower and holds charge1 at its own VSG, 1.21 V for a standard-VT PMOS at
ss. That left 0.41 V for the charging mirror and its cascode. The cascode
MP7 had 112 mV of VSD against a VDSAT of 154 mV, and ICH fell by 0.68 %
from 1.80 to 1.62 V. The sense cascode and the reference's own cascode MC2
were in triode too, with 39 and 112 mV. The latch input stage kept its
headroom.

MS1 to MS4 are now pfet_01v8_lvt at the same W and L. charge1 then sits
near 0.8 V during the ramp and MP7 keeps 487 mV of VSD at 1.62 V. ICH then
follows the reference current alone, which still falls by 0.50 % from 1.80
to 1.62 V (section 2.8). The supply bench on the extracted core gives 1.03,
1.27, 0.81 and 5.99 C/V at tt, ss_cold, ff_hot and ss_cold_lowres
(``signoff run signoff/jonosc.toml`` with the lvt steering and the first
reference).

2.8 Reference current that falls at 1.62 V
------------------------------------------

With slow transistors and low resistors the reference's PB sits at only
0.31 V at 1.62 V and 27 C, since the mirror needs 1.31 V of VSG. PB is the
drain of the thick-oxide MN7, which then runs near triode, and the sense
node that drives it rises by 10 mV from 1.80 to 1.62 V. MC2 has 112 mV
against its VDSAT of 154 mV, MP2 300 mV and MP1, without a cascode,
513 mV. The reference current falls by 0.50 % from 1.80 to 1.62 V, about
2 C of reading. The attempts below were run in scratch copies of the
reference with the lvt steering of section 2.7, each with the supply bench
at ss_cold_lowres and the ref_start bench with its mismatch rows (schematic
reference, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Reference
     - Supply (C/V)
     - Other effect
   * - As built
     - 5.99
     -
   * - MN7 W = 1.68 um and a cascode MC1 under MP1
     - 1.49
     - mismatch samples stick at 30 to 60 % of the current at -40 C, temp_error 1.37 to 1.58 C
   * - MN7 W = 1.68 um
     - 3.08
     - ref_start_mismatch_extremes fails, 10 samples stuck at ff_hot and -40 C
   * - MN7 W = 1.2 um
     - 3.69
     -
   * - MN7 W = 1.68 um, MC2 removed
     - 2.16
     - 9 samples stuck at ff_hot and -40 C, temp_error 0.93 C at tt
   * - MC2 removed
     - 5.33
     - temp_error 1.03 C at tt
   * - MC1 and MC2 hvt, W = 8 um, R2 and R3 at 1530 um
     - 2.61
     - temp_error 1.56 C at tt, because the current lost its bow
   * - As taken (below), MP8 at W = 4.2 um
     - 2.60
     - mismatch samples at -40 C enter a limit cycle of about 4.3 us

A wider MN7 lowers the sense node by 120 mV, and then a second state
appears at -40 C. The sense node sits near 0.82 V with MN2 in triode, the
current settles at 30 to 60 % of its operating point, and emit1 stays about
8 mV above the start-up threshold, so the start-up branch stays off. With
a cascode under MP1 the failing samples instead cycle. The injection lifts
the current to about 3 uA, it falls back to about 0.35 uA, and the
start-up fires again.

The design taken keeps MN7 at W = 0.84 um and the sense node near 1.2 V.
MC1 (standard VT, W = 1.5 um, L = 1 um) now holds MP1's VSD apart from
VDD, and its width sets MP1's VSD so that the current keeps the bow that
cancels the period's own. MC2 is an hvt device at W = 8 um, whose VDSAT of
about 80 mV keeps it saturated at 1.62 V. R2 and R3 are 1530 um long for
the cascoded MP1, MN3 and MN4 are 4 um wide so that MN4 stays saturated at
PC = 0.12 V, and the start-up injector MP8 is halved to W = 2.1 um to
avoid the limit cycle. The supply bench then gives 2.66 C/V at
ss_cold_lowres, where the reading at 1.62 V is still 0.68 C below the one
at 1.80 V, so supply_low_step stays on signoff/pending.

2.9 Sense mirror headroom on the extracted core
------------------------------------------------

The sense mirror's drains are labelled in the layout, so the osc bench
reads their VSD on the extracted core at the decision (row core_headroom).
It reads 193 mV at ss_cold and 186 mV at ss_cold_lowres against 240 mV,
with VG at about 1.43 V.

Tying the bodies of M2 to M4 to their own sources removes their body
effect. Each finger of M2, M3 and M4 was drawn in its own isolated p-well
over one deep n-well, with its p-tap on the device's source and the
interdigitated order and dummies kept. The core's own configuration passed
(zero DRC errors, LVS match, ramps of 265.8, 364.9, 157.8 and 287.9 ns on
a cell of 9 276 um2), and ``signoff run signoff/jonosc.toml`` gave a
sense mirror VSD of 280 and 279 mV at ss_cold and ss_cold_lowres. The same
run gave supply_sensitivity 0.5 C/V higher at ss_cold_lowres, 6.56 against
5.99 C/V with the old reference and 3.16 against 2.66 C/V with the
reference of section 2.8, and 0.3 to 0.4 C/V higher at the other corners.
A scratch whole-circuit run of the schematic at ss_cold_lowres and 27 C
showed the same trend without the wells' parasitics (period step from 1.62
to 1.80 V of 0.10 % against 0.02 %), so it comes from the bodies on the
sources, and its mechanism was not found. The locked supply row is worth
more than the own headroom row, so the isolated p-wells are not taken, and
core_headroom stays on signoff/pending. With sections 2.2 and 2.5 this is
the fourth recorded attempt.

2.10 Trimmed error spread on mismatch samples
---------------------------------------------

A fresh draw of 40 mismatch samples at tt (``signoff sim signoff/jonosc.toml
temp_error --corner tt --samples 40 --seed 101``, extracted core of
04eca96) read 0.39 to 1.24 C after the two-point trim. The signed error
at the worst temperature had a mean of -0.44 C and a sigma of 0.43 C, with
the nominal at -0.53 C. The goal of 1.0 C on every sample needs that sigma
cut to about 0.17 C.

The spread was split by device group on the three worst samples (1010025,
1010018 and 1010031). Every device outside the group was given
mult = 1e12, which enters only the kit's mismatch terms, so the group kept
its own draw and the others none. The table below gives each group's
excess over the nominal curve in C.

===============================  =======  =======  =======
Group kept with mismatch         1010025  1010018  1010031
===============================  =======  =======  =======
Reference cascodes MC1, MC2      +0.37    +0.02    not run
Reference mirror MP1, MP2        +0.26    +0.08    +0.25
MN1, MN2                         +0.18    +0.12    -0.01
pnp array                        +0.08    +0.11    -0.01
R1 to R3                         -0.03    +0.03    +0.07
Core sense and charging units    -0.01    -0.02    +0.01
===============================  =======  =======  =======

The cascodes matter because MP1 and MP2 run close to triode. At -40 C and
1.8 V their VSD is 0.24 V against a VDSAT of 0.19 V, with gds / ID of
0.31 /V, so a shift of a cascode's VSG moves its mirror's current, and MC1
(standard Vt, W = 1.5 um) has a VT sigma of 4.8 mV. The reference current
also follows the ratio of the two stacks almost one to one. An op at tt
with MP2 1 % stronger raised the current by 0.98 %.

The chop options were first emulated on the 40 samples by swapping drain
connections in a copy of each sample's netlist, which keeps the order of
the mismatch draws. Each chopped figure is the trimmed error of the mean
of the two states' periods.

1. The mirror alone chopped (MP1 and MP2 drains swapped between the two
   cascodes), on the first 8 samples: sigma 0.40 C against 0.39 C
   unchopped. The cascode share stays.
2. MC1 made the twin of MC2 (pfet_01v8_hvt, W = 8 um), unchopped: sigma
   0.29 C, with the nominal moved to -1.59 C. The unequal cascodes had
   been cancelling the period's own bow through MP1's VSD (section 2.8).
3. Twin cascodes, with the two mirror-plus-cascode stacks swapped between
   the MN1 diode and the sense node: sigma 0.23 C.
4. As 3, with MN1 and MN2 also swapped: sigma 0.22 C, so the pair carries
   little of what is left.
5. A 1:24 pnp ratio (R1 at 144 um) on top of 3, run on 5 samples in the
   built circuit: nominal -0.75 C, but samples read -6.16, -2.38, -0.65,
   -0.89 and -1.97 C. Its cause was not found and it was not taken.

Option 3 was built first, with four PMOS switches (W = 2 um, L = 0.15 um)
at the cascode drains and a divide-by-16 of the output from four kit flops
(jonosc_chop), so each state holds 8 periods. R1 at 88 um and R2 and R3 at
1660 um bring the nominal bow at tt to -0.08 C (runs of 88.5 / 1645 and
87 / 1680 um read -0.18 and +0.32 C). Its chop bench at ff_hot read 0.27 %
between the chopped and the static mean without mismatch. At 125 C the MN1
diode sits 0.26 V below the sense node, so at every swap each cascode
drain node is recharged across that step, and the sense node loses the
charge in both directions. The four periods after each swap read 0.36 %,
0.50 %, 0.28 % and 0.09 % long, and switches of W = 0.42 um still left
0.09 %.

The switches were then moved to the cascode sources, between MP1 and MP2
and the twin cascodes (option 6). tail1 and tail2 sit within 1 mV of each
other, so a swap moves no node, and the chop bench reads 0.0003 % at tt and
0.0009 % at ff_hot without mismatch. The cascodes are no longer chopped,
but as twins of W = 8 um their VT spread is 2.5 times below the old MC1's.
On CI's ten samples at tt, temp_error_mismatch reads 0.11 to 0.38 C with a
signed sigma of 0.22 C in the CI run of 7e05877 (nominal 0.13 C), against
0.10 to 0.64 C and 0.27 C with option 3 (``signoff sim`` of temp_error at
tt before the switches moved) and 0.46 to 1.19 C before.

With twin cascodes, sample 5 of ref_start_mismatch_extremes at ff, -40 C
rang for 26.4 us after the 1 us ramp (18.4 us in state B), with the current
swinging between 0.3 and 2.5 uA at a 6.5 us period while the start-up
branch switched in and out. The old MC1 gave 6.2 us on the same sample.
MP8 at half its width (1.05 um) gave 5.6 us, and at twice (4.2 um) the
run did not settle within 30 us, so MP8 is now 1.05 um.

On the three samples of chop_mean_mismatch the two static states differ
by 2.7 to 8.2 % of the period, and the chopped run settles within three
periods of each swap (section 4.14 for the bench).

2.11 Mismatch spread on 100 samples
-----------------------------------

``make montecarlo`` ran temp_error on 100 mismatch samples at tt (seeds
140001 to 140100, none of which CI draws) on the circuits of commit
7e05877, with jonosc_core extracted. The table below gives the trimmed
error over the samples.

==========================  ========
Figure                      Value
==========================  ========
Mean                        0.256 C
Sigma                       0.163 C
Worst (sample 140095)       0.851 C
Mean plus three sigma       0.745 C
==========================  ========

Both goals hold: 2.0 C on every sample and 1.0 C at three sigma. The
signed error at the worst temperature spans -0.85 to +0.53 C with a sigma
of 0.29 C, against 0.43 C on the 40 samples of 04eca96 (section 2.10).
The mismatch share is therefore cut about 1.5 times, not the threefold
that the plan's 0.5 C at three sigma asks for. The goals are met because
the nominal bow now sits near zero (0.13 C at tt). The rest of the spread
comes from the unchopped parts (cascodes, MN1 and MN2, the pnp array),
which section 2.10 measured on three samples only.

The same target ran again on the circuits of commit b6e3db9, with the
supply path, M2S in the core's input row and the mended gate selector of
section 7.7, on the same 100 samples and with sen low. The table below
gives its figures.

==========================  ========
Figure                      Value
==========================  ========
Mean                        0.247 C
Sigma                       0.144 C
Worst (sample 140095)       0.634 C
Mean plus three sigma       0.680 C
==========================  ========

The spread is a little smaller than at 7e05877, and sample 140095 is still
the worst. Both goals hold.

3 Latch
=======

3.1 Latch threshold at the top of its window
--------------------------------------------

With standard-VT input and level-shift devices the latch bench gave a DC
VSW of 1.337 V at ss_cold, 33 mV under the 1.37 V ceiling of the window.
The core bench at ss_cold showed R reaching 1.436 V at the decision with
the charging cascode at 21 mV of VSD, so R decided against a crushed
charging branch and tSR rose from 4.94 ns at 1.98 V to 9.34 ns at 1.62 V.
The input and level-shift devices (MR1, MR2, MS1 and MS2) are now
nfet_01v8_lvt. The DC VSW is 1.097 V at ss_cold, 0.920 V at tt and 0.689 V
at ff_hot. The latch's static current at ff_hot and 1.98 V stayed at
1.78 uA.

3.2 Set-reset delay above its budget
------------------------------------

The latch bench gave tSR of 5.13 ns at tt and 5.81 ns at ss_cold against
the 1 ns of DR-2, with a supply slope of 1.40 ns/V at tt and 3.72 ns/V at
ss_cold against 0.6 ns/V. The L = 1 um reset-delay inverters MD0 and MD1
added 0.9 to 1.2 ns after the decision and most of the ss_cold slope. They
are now L = 0.15 um, and the reset margin stays above 29 because the input
hold comes from the input stage's own recovery. tSR is then 4.28 ns at tt,
4.95 ns at ss_cold and 4.35 ns at ff_hot, with slopes of 0.612, 2.63 and
0.173 ns/V. The supply bench at tt went from 0.544 to 1.71 C/V with this
change, because the latch's falling tSR had offset the reference's share.
That figure was superseded by the later changes, and the current figures
are in the README.

Most of what is left is the decision lag of the starved input stage, 3.2
to 3.8 ns and nearly flat with supply. Three input-stage changes were tried
in a scratch copy of the bench. A 2 uA load made the lag longer (4.08 ns
at ss_cold, 1.62 V). A wider input device with the 2 uA load gave slopes
of 5.3 to 6.5 ns/V at ss_cold. A standing 1 uA into the level-shift node
cut the lag from 3.46 to 3.38 ns only. Every change that raised VSW made
the lag longer at 1.62 V, because the charging cascode runs out of
headroom near VSW. An lvt sharpening inverter cut the slope to 1.45 ns/V
at ss_cold but flipped Q before the input stage's output reached mid-rail,
so the osc bench counted a pulse without exactly one Q transition, and it
was removed. A second gain stage after the input is the next step. Both
rows stand on signoff/pending.

3.3 Set-reset delay, second gain stage and direct drivers
---------------------------------------------------------

The next step of section 3.2 was taken in a scratch copy of the tree, with
the latch bench at tt, ss_cold and ff_hot (schematic latch) and the
whole-circuit benches on the extracted core. The worst tSR and its slope
were, at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Latch
     - tSR (ns)
     - Slope (ns/V)
   * - Committed before this section
     - 4.28, 4.95, 4.35
     - 0.612, 2.63, 0.173
   * - Cascode on each input device, 2 uA load, 50 nA bleed, wide
       level-shift diode, Q from a second NOR
     - 1.12, 1.35, 1.05
     - 0.322, 1.01, 0.745
   * - The same, with Q and QN each driven by its own NOR
     - 0.886, 1.054, 0.794
     - 0.409, 0.645, 0.780
   * - The same, with an lvt sharpen PMOS
     - 0.953, 0.724, 0.998
     - 0.675, 0.212, 0.869

The cascode keeps the input device's drain off the level-shift node XR, so
XR no longer rises above VDD with R, and the decision lag fell from 3.2 to
3.8 ns to 0.1 to 0.6 ns. Without the bleed the cascode source had to fall
by about 0.6 V before XR moved, which cost about 1.5 ns. The lvt sharpen
PMOS tripped before XR crossed mid-rail, so the osc bench counted pulses
without exactly one Q transition at tt and ff_hot, and the latch's
current at ff_hot rose from 15 to 22 uA. It was not taken. A cascode gate
on a fixed two-diode bias and a load share cut when RI rises both made the
input stage slower.

What is left of the slope at ff_hot is in the input stage, from R at VSW
to RI (0.35, 0.51 and 0.65 ns at 1.62, 1.80 and 1.98 V). XR starts at VDD
and falls against the 2 uA load, so the stage's delay grows with VDD,
while at ss_cold it falls with VDD.

The direct drivers were then taken without the always-on tails that had
kept two benches' start nodes alive. Without them Q flipped sooner, and the
osc bench at ff_hot counted five pulses without exactly one Q transition.
The NOR pull-ups gated by RI and SI went to W = 1 um, which cuts the load
on RI and SI from 5.42 to 3.42 um of gate, and the sharpen PMOS to
W = 1.26 um, so that it trips below mid-rail. The latch bench then gives
tSR of 0.832, 0.908 and 0.766 ns at tt, ss_cold and ff_hot and slopes of
0.492, 0.537 and 0.866 ns/V, with VSW at 0.954, 1.124 and 0.738 V and a
reset margin of 7.5 at least. The osc bench keeps one Q transition per
pulse at every corner (period 0.623, 0.897 and 0.365 us), and the supply
bench gives 0.955, 1.037 and 1.171 C/V. latch_tsr is met, and
latch_tsr_slope stays on signoff/pending for ff_hot. Seven more trials
(a 4 uA load, a narrower sharpen device, a standing current into the
input node, a wider level-shift diode, a three-diode clamp on XR, and two
lvt sharpen variants) each either slowed ss_cold or raised the ff_hot
slope, since the lag from R at VSW to XR at mid-rail at ff_hot rose by
about 0.36 ns from 1.62 to 1.98 V whatever the load.

3.4 Set-reset delay at slow NMOS with fast PMOS
-----------------------------------------------

At the fifth corner, sf_cold_lowres (sf, 1.62 V, -40 C, low passives), the
latch bench reads a tSR of 1.17 ns against the 1 ns of DR-2, while its
slope is 0.04 ns/V and VSW is 0.995 V (signoff sim of latch with the
selector mend of section 7.7, schematic latch). Of the R side's 1.16 ns at
1.62 V, 0.56 ns is the lag from R at VSW to the decision node, 0.40 ns the
rise of RI and 0.13 ns the fall of Q. The slow NMOS input device and its
cascode carry the first share.

Three changes were run with the latch bench at the five corners, in a
scratch copy of the tree at commit b6e3db9 (schematic latch). The table
below gives tSR and its slope at sf_cold_lowres and at the corner that
failed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - sf_cold_lowres tSR / slope
     - Failing figure
   * - 1. Input devices MR1 and MS1 at W = 4 um instead of 8
     - 0.802 ns / 0.222 ns/V
     - slope 1.605 ns/V at ss_cold_lowres, and worse than today at tt and
       ss_cold
   * - 2. Input devices at W = 6 um, their cascodes MR7 and MS7 at
       W = 0.42 um instead of 1
     - 0.887 ns / 0.198 ns/V
     - slope 1.860 ns/V at ss_cold_lowres
   * - 3. As 2, with the bleed devices MR8 and MS8 at L = 1 um instead of 4
     - 0.896 ns / 0.574 ns/V
     - Q fell before R reached VSW at ss_cold and ss_cold_lowres

Most of the delay at sf_cold_lowres comes after XR crosses mid-rail,
while XR still pulls the cascode source down, so less capacitance on XR
and the cascode source helps there. The same change lets the input stage
at the ss corners decide at 1.62 V before it has recovered from the last
pulse of the bench's ring, whose period is about a tenth of the
oscillator's, so tSR at 1.62 V falls to 0.1 ns while it stays near 0.75 ns
at 1.98 V, and the slope row fails. Whether those early decisions would
occur at the oscillator's own period was not run. Attempt 2 kept one Q
transition per pulse in the osc bench at tt and sf_cold_lowres, with the
period 0.4 % shorter. None was taken, and latch_tsr stands on
signoff/pending at sf_cold_lowres with these three attempts recorded.

4 Benches
=========

4.1 Mid-rail taken from a parameter
-----------------------------------

The first osc bench computed its mid-rail crossing level from the deck
parameter vdd inside the control block, where parameters are not vectors,
so every measure failed. The level is now half of the supply vector at the
first time point.

4.2 Periods averaged inside the start transient
-----------------------------------------------

The whole-circuit runs first averaged periods 2 to 4 after the known
starting state. Those periods still settled and read 0.4 ns long at 125 C
at tt, 0.24 C at the trim point. The runs now average periods 4 to 6,
which matched a 16-period run within 0.01 ns.

4.3 Latch bench on a fourth crossing
------------------------------------

The first latch bench waited for a fourth Q crossing that a working latch
never makes, so it failed at every corner. It now counts Q transitions
against the input pulses, as the osc bench does, and prints a wrong count
as the figure q_bad_pulses.

4.4 Latch ring faster than its inputs recover
---------------------------------------------

Driven by copies of the core's charging branches with no capacitor phase,
the latch ran as a ring of about 30 ns, faster than the 13 ns recovery of
the starved input stage. R and S then overlapped at the NOR and the flip
figures were false. A hold stage in the bench keeps each input low for 20
to 60 ns, as the capacitor ramp does in the oscillator.

4.5 Slow latch bench
--------------------

Every point of the latch bench's 1 mV DC sweep of VSW ran gmin stepping,
so each supply cost about 40 s and the bench 4 min 15 s at tt. The sweep
now steps 20 mV to find the crossing and then 1 mV over 30 mV on each side
of it, which gives the same VSW to the microvolt, and the bench takes 22 s.

4.6 Reference start bench reading a lost plot
---------------------------------------------

The ref_start bench read the ramp time from the plot of the first
operating point, which the stressed operating point replaces, and the path for a
current that ends outside the band read the stop time from the operating
point's plot after the transient had replaced it, so those runs failed.
The ramp time is now read from the plot of the last operating point, and
that path takes the last time point of the transient.

4.7 Crossing rows judged at the wrong crossing
----------------------------------------------

The first crossings run passed ``--corner`` to signoff sim, which replaces
each row's own corners, so the -40 C threshold window of the latch was
judged at a 125 C crossing and reported a false miss. The crossings target
now passes no corner and lets each row keep its own. The core bench reads
a device by name, which the extracted core renumbers, so the target runs
it with ``--schematic``.

4.8 One stand-in written twice
------------------------------

The ramp bench of the drawn core first carried its own copy of the core
bench's reference stand-in and phase drivers, with the drive level taken
from a different parameter. Both benches now instantiate one subcircuit in
spice/jonosc_core_drive.spice, whose drivers follow the level of its VDD
pin. The core bench at ss_cold (schematic) and the ramp rows at the three
corners gave the same figures as before to four digits.

4.9 Settling restart judged against the steady period
-----------------------------------------------------

The first cut of the logic bench restarted the model 10 % slow with a
5 us time constant and checked each first code against the steady
period, within 2 counts. The startup row allows the period 20 us to settle
within 1 %, and at that profile (a time constant of 8.7 us) the settling
left about 2.8 counts in a 256-period code and 1.9 in a 16-period one, so
the worst legal restart would have failed a correct counter. The bench now
restarts at the 8.7 us profile and computes each expected code from the
model's own rising edges that opened and closed the conversion. The first
codes after the two restarts then matched within a count (1 009 against
1 009.3, 18 923 against 18 922.3, ``tclsh benches/logic.tcl``).

4.10 Model bench kicked by its phase drive
------------------------------------------

The first cut of the model bench drove the core's phases at fixed times,
with swaps at 1.0 and 2.5 us, and the model came out 5.1 to 8.4 % short of
the whole circuit at tt. ICH read 2.20 uA in the bench against 2.04 uA in
the circuit at 20 C. A charging branch that sat at the top of its swing for
about 1 us before each swap pulled PB down by 8 mV (0.514 against
0.522 V), and PB took hundreds of ns into the next ramp to recover. The
bench now swaps the phases about 21 ns after R or S passes VSW, through
the circuit's own inverter sizes, and measures in the second period. ICH,
tSW and tSR then agree with the whole circuit within 0.1 ns, and the model
within 0.06 % at tt (``signoff sim signoff/jonosc.toml model --corner tt``
before the latch of section 3.3). The core bench of section 2 still uses
the fixed drive with its 1 uA stand-in bias. A scratch copy of its deck at
tt (schematic, commit 1bd372e) that also read PB showed the same kick. PB
sat at 0.532 V before the release, fell to 0.501 V 3.5 ns after it and
averaged 0.518 V over the ramp, and the bench read ICH as 2.216 uA against
the 2.0 uA of its mirror ratio. Its ich_ua and ceff_ratio therefore read
about 10 % high, and its Ceff / C figures in sections 2.1 and 2.5 and in
the design review are upper bounds. The model bench's figures, taken with
the circuit's own phase timing, are the ones that judge the model.

4.11 Latch pulse read at the input stage's output
--------------------------------------------------

The osc and latch benches counted a latch input pulse when xr or xs fell
through VDD / 2. xr swings only from about 1.6 V to 0.63 V, so the latch's
NOR can flip before xr reaches mid-rail, and the check then counts a pulse
without its Q transition although the latch made exactly one. At the four
corners of CI both definitions gave one Q transition per pulse, so the
failing case was not reproduced here. A pulse is now ri or si, the latch's
own decision nodes, rising through mid-rail, and the osc bench takes
VC1 - VD at the same instant.

4.12 make run on a fresh clone
------------------------------

``make run`` built only the netlists, but the models configuration holds
the core's layout, so on a fresh clone signoff found no GDS and every row
read 'not measured'. The run target now builds the layout first.

4.13 Charging current probes that named the old steering model
---------------------------------------------------------------

After the steering devices became pfet_01v8_lvt, the model bench stopped
at every corner with a missing vector, because it built its charging
current probes with the standard pfet_01v8 model name, and the core bench
saved the same stale name. Both now name pfet_01v8_lvt, and the model
bench still finds the devices by their nets on the extracted core.

4.14 Divider flop flipped by a trapezoidal step
-----------------------------------------------

The first chopped run at tt, on mismatch sample 2, read 0.34 % away from
the static mean. The divider's third stage had flipped 21.9 us into the
run with no clock edge, in one time step, while its outputs rang by 2 mV
from step to step, so the fifth swap came 6 periods early. With Gear
integration the same deck swaps at edges 8, 16, 24 and 32, the periods
agree with the trapezoidal run within 0.1 ns, and the chopped mean is
within 0.02 % of the static one. Every point that tcl/oscrun.tcl runs
(temp_error, supply, model and chop benches) now uses Gear, while the osc,
idd and startup decks keep the trapezoidal rule.

Gear alone did not hold at the header's relative tolerance of 1e-4. In
the chop bench at tt on mismatch sample 2 the fourth state lasted 4
periods, and the chopped mean read 0.99 % off. At 1e-5 the same run swaps
on time and reads 0.010 %, so the chop bench runs at 1e-5, which doubles
its CPU time. The osc, idd and startup benches also hold the divider and
run at 1e-4. In the startup bench at ff_hot CH toggled every 2 to 3
periods instead of every 8. Without mismatch a swap changes the period by
under 0.001 % (chop_mean), so those rows do not see it.

The divider's flops also made a static point 2.3 times slower (12.2 s
against 5.3 s of CPU at tt). Between swaps they only hold CH and CHB at
the rails, so the static points run jonosc_static, the same instances
without the divider and with the chop lines held by sources. The chop
bench runs the whole top level, and tests/netlist.test checks that the two
tops keep the same instances.

4.15 Supply resolution bench past its time-out at the fifth corner
------------------------------------------------------------------

The first run of supply_resolution at sf_cold_lowres (signoff sim at commit
042d2c8 with the lock's fifth corner) was stopped by signoff after its 10
minutes. Every point of the decision decks' DC sweeps fell back to gmin
stepping there, and each deck took 9 minutes alone and 13 minutes on a
loaded machine. The bench had 45 minutes, and read 1.30 mV in the CI
run of commit 3829b15, where it finished last. Section 8.2 replaced the
sweep by a coarse and a fine one, the deck took 74 s there in the CI run
of 0d807f7, and the bench has 10 minutes again.

4.16 Datasheet curves on a fresh tree
-------------------------------------

``make plots`` failed three ways on a fresh machine. gnuplot was missing,
so the target now installs Debian's gnuplot-nox when run as root and
otherwise stops with the package's name. The runs' log folder did not
exist, so tcl/plots.tcl creates it. signoff sim exits 1 when a row misses
(supply_low_step at ss_cold), so a run whose log shows a missed row and no
unmeasured one now counts, while any other failure still stops the plots.


5 Crossings
===========

5.1 Block benches at the corner crossings
-----------------------------------------

Each block's shortest bench was run once at the crossings that the
specification's supply and temperature ranges allow, by ``make crossings``
(crossings/jonosc_crossings.toml, outside CI) at commit 52feb80. The osc
and latch benches hold the extracted core, and the core bench runs on the
schematic, since it reads a device by name. The crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Crossing
     - Process
     - VDD
     - Temp
     - Res and cap
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high_cold
     - ff
     - 1.62 V
     - -40 C
     - high
   * - ff_rc_high_hot
     - ff
     - 1.98 V
     - 125 C
     - high

The passive crossings were run at the ends of the ranges because 1.8 V and
27 C were milder in trial runs. With slow transistors on low resistors the
sense cascode kept 207 mV at 1.8 V and 27 C but 9.5 mV at 1.62 V and
-40 C. With fast transistors on high resistors the cold end gave the least
phase margin and the smallest VC1 - VD, and the hot end at 1.98 V the
largest start-up residue.

The figures of the run are given below, with each crossing's worst value.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high_cold
     - ff_rc_high_hot
   * - iref drift (%)
     - 4.42
     - 4.36
     - 4.36
     - 4.22
     - 4.37
   * - ref_start, 1 us / 10 us / 1 ms ramp (us)
     - 4.34 / 3.15 / 0
     - 4.20 / 0.67 / 0
     - 3.56 / 3.19 / 0
     - 4.27 / 3.03 / 0
     - 4.61 / 1.82 / 0
   * - Phase margin (deg)
     - 64.7
     - 70.9
     - 71.2
     - 62.2
     - 68.0
   * - Start-up residue (nA)
     - 10.4
     - 15.2
     - 10.3
     - 15.3
     - 35.8
   * - Core mirror / cascode VSD (mV)
     - 191 / 8.8
     - 440 / 335
     - 197 / 9.5
     - 235 / 15.5
     - 443 / 679
   * - Latch VSW (V)
     - 1.097
     - 0.692
     - 1.097
     - 0.994
     - 0.689
   * - Latch tSR worst (ns)
     - 4.95
     - 4.35
     - 4.94
     - 3.77
     - 4.35
   * - Latch tSR slope (ns/V)
     - 2.63
     - 0.17
     - 2.62
     - 0.39
     - 0.25
   * - Period (us)
     - 0.903
     - 0.371
     - 0.563
     - 0.948
     - 0.594
   * - VC1 - VD at the decision (mV)
     - 22.1
     - 36.5
     - 24.8
     - 18.0
     - 28.5

The reference and the oscillator met every row at every crossing, with
one Q transition per pulse and the shortest Q pulse at 0.499 of the period
or more. The latch met its threshold windows (0.92 to 1.37 V at the cold
crossings, 0.56 to 1.37 V at ff_hot_low and 0.56 to 1.73 V at
ff_rc_high_hot, from the window rule of the headroom plan) and its reset
margin (28.9 at least), but missed latch_tsr at every crossing and
latch_tsr_slope at both slow ones. Those two rows are on signoff/pending
(section 3.2). The sense cascode of the core ran in triode at both slow
crossings, which section 2.5 explains. At ff_rc_high_cold the latch bench
took several minutes of repeated operating-point stepping before its
transient, and then gave figures in line with the other crossings. The
latch and core benches feed their bias from a 1 uA stand-in, so the
resistor corner reaches them only through the osc bench.

5.2 Crossings with the lvt steering and the cascoded reference
---------------------------------------------------------------

``make crossings`` ran again at commit 99694a6, now with the supply and
temp_error benches, on the same five crossings. The target ends in failure
because the latch and supply benches miss rows, which are listed below.
Each crossing's worst value is given.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high_cold
     - ff_rc_high_hot
   * - iref drift (%)
     - 3.37
     - 3.94
     - 4.43
     - 3.66
     - 3.74
   * - ref_start, worst of three ramps (us)
     - 5.10
     - 6.22
     - 3.39
     - 5.18
     - 5.36
   * - Phase margin (deg)
     - 63.8
     - 70.1
     - 71.2
     - 60.0
     - 67.4
   * - Core mirror / cascode VSD, 1 uA stand-in (mV)
     - 192 / 8.6
     - 444 / 332
     - 198 / 9.3
     - 237 / 14.5
     - 447 / 675
   * - Latch VSW (V)
     - 1.124
     - 0.741
     - 1.124
     - 1.026
     - 0.738
   * - Latch tSR worst (ns)
     - 0.908
     - 0.766
     - 0.935
     - 0.871
     - 0.697
   * - Latch tSR slope (ns/V)
     - 0.537
     - 0.866
     - 0.573
     - 0.411
     - 0.913
   * - Period (us)
     - 0.919
     - 0.370
     - 0.562
     - 0.960
     - 0.594
   * - VC1 - VD at the decision (mV)
     - 21.2
     - 34.3
     - 24.9
     - 17.4
     - 29.2
   * - temp_error (C)
     - 0.63
     - 0.77
     - 0.39
     - 0.72
     - 0.72
   * - supply_sensitivity (C/V)
     - 2.23
     - 0.24
     - 2.64
     - 1.07
     - 1.07
   * - Reading at 1.62 V against 1.80 V (C)
     - 0.45
     - 0.06
     - 0.68
     - 0.17
     - 0.17

The supply and temp_error benches take only the process and passives of a
crossing and sweep supply and temperature themselves, so the two crossings
with fast transistors on high resistors give the same figures, and
ff_hot_low gives those of ff_hot. Every reference, oscillator and reading
row was met at every crossing except supply_low_step at ss_cold (0.45 C)
and ss_rc_low (0.68 C), which stands on signoff/pending. The latch met its
windows, its reset margin (7.50 at least) and latch_tsr, and missed
latch_tsr_slope at ff_hot_low (0.866 ns/V) and ff_rc_high_hot
(0.913 ns/V), both hot crossings, which is the pending item of section
3.3. The core bench feeds its bias from a 1 uA stand-in, so its mirror
VSD does not see the higher reference current of ss_rc_low, where the osc
bench reads 186 mV (section 2.9).

5.3 Crossings at the fifth corner, with the supply phase
--------------------------------------------------------

``make crossings`` ran a third time on the circuits of commit b6e3db9, with the mended gate
selector of section 7.7, on thirteen crossings. The eight new ones pair
slow NMOS with fast PMOS (sf) and the reverse (fs), cold at 1.62 V and hot
at 1.98 V, each on low and on high passives. The vsense, vs_cross and
vsense_settle benches ran at every crossing, and jonosc_core was the
extracted one. The target ends in failure, because the latch and supply
benches miss rows. Each crossing's worst value is given.

The reference, latch and oscillator figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Crossing
     - iref drift (%)
     - ref_start (us)
     - Phase margin (deg)
     - Latch tSR (ns)
     - tSR slope (ns/V)
     - Period (us)
     - VC1 - VD (mV)
   * - ss_cold
     - 1.49
     - 7.71
     - 56.4
     - 0.908
     - 0.537
     - 0.914
     - 21.5
   * - ff_hot_low
     - 1.28
     - 7.80
     - 66.0
     - 0.766
     - 0.866
     - 0.363
     - 35.0
   * - ss_rc_low
     - 1.39
     - 5.45
     - 64.1
     - 0.935
     - 0.573
     - 0.566
     - 25.3
   * - ff_rc_high_cold
     - 1.34
     - 7.41
     - 54.0
     - 0.871
     - 0.411
     - 0.964
     - 17.6
   * - ff_rc_high_hot
     - 1.37
     - 6.67
     - 62.9
     - 0.697
     - 0.913
     - 0.583
     - 29.9
   * - sf_cold_rc_low
     - 1.40
     - 5.20
     - 65.7
     - 1.171
     - 0.042
     - 0.570
     - 19.9
   * - sf_cold_rc_high
     - 1.60
     - 7.45
     - 56.6
     - 1.127
     - 0.019
     - 0.920
     - 16.1
   * - sf_hot_rc_low
     - 1.45
     - 6.91
     - 64.1
     - 0.967
     - 0.851
     - 0.347
     - 32.5
   * - sf_hot_rc_high
     - 1.54
     - 7.19
     - 62.9
     - 0.899
     - 0.913
     - 0.556
     - 27.0
   * - fs_cold_rc_low
     - 1.20
     - 5.42
     - 57.9
     - 0.835
     - 1.566
     - 0.592
     - 26.5
   * - fs_cold_rc_high
     - 1.18
     - 7.61
     - 54.4
     - 0.265
     - 0.185
     - 0.957
     - 22.7
   * - fs_hot_rc_low
     - 1.17
     - 6.34
     - 64.9
     - 0.537
     - 0.650
     - 0.367
     - 41.9
   * - fs_hot_rc_high
     - 1.20
     - 7.51
     - 63.7
     - 0.470
     - 0.708
     - 0.586
     - 36.1

The reading and supply-phase figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11 11

   * - Crossing
     - temp_error (C)
     - Supply sens. (C/V)
     - 1.62 against 1.80 V (C)
     - supply_error_27 (mV)
     - supply_error (mV)
     - VC2 - VS (mV)
     - G4 gap (mV)
     - vs_settle (us)
   * - ss_cold
     - 0.48
     - 1.42
     - 0.32
     - 0.52
     - 7.39
     - 35.6
     - 0.22
     - 3.42
   * - ff_hot_low
     - 0.41
     - 0.91
     - 0.25
     - 0.49
     - 8.09
     - 36.6
     - 0.10
     - 3.56
   * - ss_rc_low
     - 0.12
     - 2.53
     - 0.74
     - 2.08
     - 8.13
     - 40.7
     - 0.29
     - 2.59
   * - ff_rc_high_cold
     - 0.13
     - 1.11
     - 0.18
     - 0.33
     - 9.05
     - 32.8
     - 0.24
     - 3.73
   * - ff_rc_high_hot
     - 0.13
     - 1.11
     - 0.18
     - 0.33
     - 9.05
     - 25.6
     - 0.05
     - 3.76
   * - sf_cold_rc_low
     - 0.13
     - 2.16
     - 0.65
     - 1.48
     - 6.06
     - 36.2
     - 0.41
     - 2.60
   * - sf_cold_rc_high
     - 0.49
     - 1.21
     - 0.28
     - 0.31
     - 5.72
     - 31.3
     - 0.36
     - 3.45
   * - sf_hot_rc_low
     - 0.13
     - 2.16
     - 0.65
     - 1.48
     - 6.06
     - 28.6
     - 0.12
     - 3.52
   * - sf_hot_rc_high
     - 0.49
     - 1.21
     - 0.28
     - 0.31
     - 5.72
     - 23.1
     - 0.07
     - 4.00
   * - fs_cold_rc_low
     - 0.71
     - 1.72
     - 0.44
     - 1.04
     - 7.55
     - 41.9
     - 0.16
     - 3.29
   * - fs_cold_rc_high
     - 0.45
     - 1.41
     - 0.23
     - 0.52
     - 9.20
     - 36.7
     - 0.15
     - 3.71
   * - fs_hot_rc_low
     - 0.71
     - 1.72
     - 0.44
     - 1.04
     - 7.55
     - 38.2
     - 0.08
     - 3.54
   * - fs_hot_rc_high
     - 0.45
     - 1.41
     - 0.23
     - 0.52
     - 9.20
     - 32.5
     - 0.06
     - 3.84


The vsense and supply benches take only the process and passives of a
crossing and sweep supply and temperature themselves, so crossings that
differ only in supply and temperature give the same reading figures.
Every supply-phase row was met at every crossing: supply_error reads 5.7
to 9.2 mV, supply_error_27 0.3 to 2.1 mV and the G4 gap 0.41 mV at most.
temp_error, supply_sensitivity, the reference rows and the oscillator rows
were met everywhere. Three latch and reading rows were missed, and they
stand on signoff/pending:

* latch_tsr at sf_cold_rc_low (1.171 ns) and sf_cold_rc_high (1.127 ns),
  the case of section 3.4.
* latch_tsr_slope at all six hot crossings (0.650 to 0.913 ns/V) and at
  fs_cold_rc_low (1.566 ns/V), the case of section 3.3 and a new worst.
* supply_low_step at ss_cold (0.32 C), ss_rc_low (0.74 C), sf_cold_rc_low
  (0.65 C) and fs_cold_rc_low (0.44 C), all on low resistors or slow
  transistors at -40 C, the case of section 2.8.

6 Counter
=========

6.1 A high OUT at the release of reset taken for an edge
--------------------------------------------------------

The model first started osc low, while the circuit's start state has OUT
high with C1 ramping first. With the model set to start high as the
circuit does, the logic bench failed holdoff_release_before_edge: valid
rose 187.07 us after the first real edge, 4.4 us before its window. The
synchroniser flops reset to 0, so an OUT that was already high when rst_n
was released gave a rising edge two cycles later, and the hold-off counted
from the release instead of the first edge (DR-12). Edges now count only
from the third cycle after the release, once the flop before the edge
detector holds a sampled level. The bench then passed every check
(``tclsh benches/logic.tcl``), the planted logic fault still failed three,
and the flow met timing with 2.216 ns of setup and 0.110 ns of hold slack
(``tclsh flow/flow.tcl``).

7 Supply-sensing phase
======================

7.1 Tap buffer that oscillated
------------------------------

The first buffer had no compensation: an lvt PMOS pair on one mirror unit,
an NMOS mirror load, and an NMOS sink on VSX at the load's current density.
In the first whole-circuit run at tt (scratch deck on the schematic core
with M2S added, sen high, vsel low) VSX swung from 0.05 to 0.99 V in a
limit cycle of about 4 us, while an operating point of the same path held
VSX within 0.14 mV of the tap. M2S's drain and gate sit on a current
source, so from VSX the diode looks like a capacitor (the VGS node's) in
series with 1/gm, not like 1/gm. VSX is then a second high-impedance node
with a slow pole, beside the sink's gate. A 10 x 10 um cap_mim_m3_1 from
the sink's gate to VSX splits the two poles. The limit cycle was gone in
the next run, and VSX read 0.45003 V against a tap of 0.45023 V, averaged
over periods 3 to 12. An ideal 5 mV step on the tap (scratch deck with
the buffer, M2S and an M4 gate as its load, schematic) then overshot by 24
to 27 % at tt, ss_cold and ff_hot, a margin near 40 degrees. The capacitor
is now 14 um square, about 0.4 pF, and the same step overshoots by 4.9,
5.4 and 6.6 %.

7.2 Diode slope of the supply trim
----------------------------------

The supply trim reads VDD = a + b * r * (1 + k * (T - 27)) + c * (T - 27),
with k a design constant. The error at -40 C moves by about 88 mV for
each 0.001 per C of k, because the 125 C point fits c but not k. On the
tables of the vsense bench (signoff sim at commit 4d4fba1, extracted core,
all four corners) k = -0.0035 gave 13.4 to 15.4 mV, worst at -40 C and
1.80 V, and k = -0.0032 gave 5.8 to 6.8 mV, the residual then being a gain
error at 125 C of opposite sign at 1.62 and 1.98 V. The value -0.0032 was
taken at tt, where it read 6.7 mV, and is used unchanged at the other
three corners. With the larger Miller capacitor of section 7.1 the same
k read 6.4 mV at tt and 6.3 to 8.6 mV at the other corners (signoff sim at
commit fca82e1), and a scan in steps of 0.00005
per C still gave its smallest tt error at -0.0032. On the schematic core
the best value was -0.00335, so k follows the drawn core's parasitics and
must be taken again when the core's layout changes. It was taken again
for the mended gate selector of section 7.7 and is now -0.00306.

7.3 A tap at VDD / 3 does not fail the threshold row
----------------------------------------------------

The plan moved the tap from VDD / 3 to VDD / 4 because at VDD / 3 M4 was
expected to leave saturation before S crossed VSW at 125 C. With the tap
moved one unit up the string (VDD / 3) on a scratch copy, vs_cross still
read VC2 - VS = 11.8 mV at ff_hot, 13.3 mV at tt and 14.3 mV at ss_cold on
the schematic, at 125 C and 1.98 V, so the decision still came with VC2
above VS. The tap stays at VDD / 4, which leaves 31 to 37 mV (run of
commit 4d4fba1). The planted fault of the supply path therefore draws the
tap at the string's midpoint, where vs_cross reads -204 mV at ff_hot.

7.4 Temperature reading with sen high
-------------------------------------

With sen high the period of conversion A moved by 0.013 % at tt and
0.026 % at ff_hot against sen low (scratch deck on the schematic core), and
the trimmed temperature error with sen high read 0.17, 0.48, 0.32 and
0.17 C at tt, ss_cold, ff_hot and ss_cold_lowres (signoff sim of
temp_error with sen = 1 at commit 65b1361, extracted core), against 0.13,
0.50, 0.32 and 0.13 C with sen low in the CI run of 7e05877. A part can
therefore use one temperature trim in both modes.

7.5 Supply resolution of independent conversions
------------------------------------------------

The first supply resolution estimate took conversions A and B as
independent in every term. It read 1.91, 2.09, 1.80 and 2.12 mV rms at
tt, ss_cold, ff_hot and ss_cold_lowres (supply_resolution, signoff sim at
commit 420eba3 with the bench not yet committed), over the 2 mV row at
both cold corners. The ICH term carried most of it, mostly flicker from
the reference's pnp and mirror devices. ICH enters r = 2 TB / TA - 1 only
through the difference of its means over the two windows, and the counter
runs B right after A, so the slow part of that noise is common to the
pair. The ICH term now takes the correlation of two adjacent windows,
while the VD, VS and count terms stay independent. The estimate reads 1.09,
1.09, 1.21 and 1.20 mV at the four corners, and the bench still prints the
independent bound as supply_independent_mv. A counter that does not run B
right after A would have to meet the bound instead.

7.6 Reference benches without the supply path's gate load
---------------------------------------------------------

The supply path hangs three more mirror units on PB and three cascode
gates on PC (M2S's two bias units and the buffer's tail), and they load PB
whether sen is high or not. The reference benches (ref_start, ref_loop and
iref) still held the gate load of the first release, seven units. In the
CI run of commit 5e2ebfc the whole-circuit start-up, whose bench holds
every real load, read 4.45, 5.41, 4.94 and 6.30 us at tt, ss_cold, ff_hot
and ss_cold_lowres, against 3.62, 4.65, 2.01 and 3.26 us at 7e05877, while
the reference rows were unchanged. The reference benches now hold ten
units on PB and on PC. With them ref_phase_margin reads 56.4 deg at
ss_cold (61.6 before), ref_startup 7.71 us (6.13), and
ref_start_mismatch_extremes 8.97 us (7.87), all still met (signoff sim of
ref_loop, ref_start and iref at commit 5e2ebfc with the new loads). The
supply path's units could be switched off PB while sen is low to win this
back, at the cost of a charge kick on PB at each rise of sen. That was
not done.

7.7 M4's gate left behind VGS at slow NMOS with fast PMOS
---------------------------------------------------------

With slow NMOS and fast PMOS, low passives, -40 C and 1.62 V, the trimmed
supply reading was 169 mV off at 1.62 V. The waveforms of a B conversion
(scratch deck of the whole circuit from the vs_cross run at that corner,
extracted core, old selector) showed G4 on VGS (0.939 V) through phase 1
and 52 to 54 mV above it from 40 ns after the release of C2 until the
decision. The operating points of the selector through phase 2 gave the
cause. The NMOS pass device MNB had VGS = 0.63 to 0.68 V against a VTH of
0.88 V, raised by its 0.94 V of source-body bias, and the PMOS MPB had
VSG = 0.94 V against a VTH of 1.11 V, raised by its 0.68 V of body bias.
Both were below threshold, with about 1 uS of gds each at zero VDS. The
ramp on M4's source pulls about 0.13 uA through M4's gate capacitance
(W = 16 um, L = 0.35 um), and the two devices needed 54 mV of VDS to carry
it. At 1.80 V the NMOS has 0.18 V more drive and the gap was 5 to 6 mV, so
the decision came late only near 1.62 V and the reading did not move from
1.62 to 1.80 V.

The four pass devices are now lvt, the NMOS W = 4 um at L = 0.15 um and the
PMOS W = 8 um at L = 0.35 um. Their VTH at the same point is 0.71 and
0.78 V, and together they give 0.44 mS, so the same 0.13 uA costs 0.3 mV.
Standard devices of four times the width, tried in the same scratch deck,
still left 18.5 mV, because the drive below threshold grows only linearly
with W. Twice the lvt width halved the gap again, but added gate load on
VG and VGS for no row, so it was not taken.

The own row g4_follow holds G4 within 2 mV of VG (vsel low) or VGS (vsel
high) from C2's release, taken where C2 passes 10 mV, to the S decision.
The vs_cross bench measures it from node voltages, so it runs on the
extracted core, and reads 0.06 to 0.41 mV at the five corners in both
states, worst at sf_cold_lowres with vsel high (signoff sim of vs_cross on
the mended selector, before its commit). The old selector read 62.6 mV
there. Before C2's release the latch's edge kicks VG by up to 80 mV
within 2 ns, and G4 lags it by up to 5 mV with the mended selector (17 mV
with the old one). That kick is over before C2 leaves reset, so it is
printed as g4_edge_gap_mv and gates nothing.

The mend moved every -40 C supply error by 10 to 15 mV, since part of the
old -40 C error had been the selector's own, and k of section 7.2 had been
fitted on it. A scan of k in steps of 0.00002 per C on the period tables
of that vsense run (five corners and five mismatch samples at tt) gave the
smallest tt error, 5.8 mV, at k = -0.00306, with 6.1 to 8.1 mV at the
other four corners and 5.9 to 10.5 mV on the samples. The value -0.0032
now reads 12.6 to 20.3 mV at the five corners.

8 CI time
=========

8.1 Simulated time per bench and corner
---------------------------------------

CI took 2137 s at commit 3829b15 with five corners, and each later issue
adds benches, so the time of every bench was measured before any was made
shorter. tcl/cputable.tcl adds up, for each bench and corner, the span of
every run folder under build/signoff/jonosc/spec from its first file to its
last, and names the longest ngspice deck from the time of its deck to the
time of its log. Every ngspice run has one thread and signoff runs eight at
a time on the eight cores, so a span stands for the CPU time of its run.
Where a bench prints its own CPU time from bash's times (vsense, chop,
model, temp_error), that time was within 3 % of the span in the CI run of
0d807f7.

The table below gives the seconds of the CI run of 6f55442 (before, 2500 s
in all) and of the CI run of 0d807f7 (after, 1130 s in all), each on a
clean clone with an empty HOME. During the run of 6f55442 one more
single-thread ngspice ran beside CI for about 7 minutes near its start
(the first tests of section 8.2), so the benches that ran then (temp_error,
model, startup) read up to about an eighth high, and CI took 2500 s against
2137 s at 3829b15. The faults, which signoff runs after the rows, took 36
and 47 s and are not in the table. A dash is a corner where the bench has
no run.

==================  =============  =============  =============  ==============  ==============  =============  ============
bench               tt             ss_cold        ff_hot         ss_cold_lowres  sf_cold_lowres  total          longest deck
==================  =============  =============  =============  ==============  ==============  =============  ============
temp_error          2165 / 923     2250 / 1061    1895 / 805     166 / 66        169 / 72        6645 / 2927    16 / 7
supply_resolution   235 / 53       831 / 130      259 / 49       494 / 95        728 / 136       2547 / 463     559 / 74
vsense              1641 / 1087    166 / 116      133 / 84       130 / 79        142 / 90        2212 / 1456    14 / 9
model               270 / 221      316 / 255      275 / 210      258 / 199       269 / 215       1388 / 1100    14 / 12
chop                583 / 536      152 / 154      98 / 106       125 / 137       143 / 133       1101 / 1066    141 / 130
startup             116 / 60       100 / 58       149 / 77       120 / 63        125 / 63        610 / 321      149 / 77
vs_cross            49 / 49        55 / 51        35 / 36        43 / 38         44 / 40         226 / 214      23 / 19
latch               31 / 27        31 / 26        40 / 30        35 / 26         51 / 39         188 / 148      51 / 39
supply              45 / 37        38 / 39        31 / 29        31 / 34         31 / 30         176 / 169      12 / 12
resolution          73 / 9         13 / 4         6 / 4          8 / 4           63 / 10         163 / 31       71 / 8
vsense_settle       - / -          66 / 63        94 / 75        - / -           - / -           160 / 138      94 / 75
flow                125 / 118      - / -          - / -          - / -           - / -           125 / 118      0 / 0
ref_start           52 / 53        26 / 27        31 / 25        5 / 4           5 / 4           119 / 113      3 / 3
osc                 19 / 21        25 / 26        13 / 16        17 / 17         21 / 20         95 / 100       25 / 26
idd                 35 / 37        - / -          - / -          - / -           - / -           35 / 37        18 / 20
ref_loop            1 / 2          1 / 1          2 / 2          1 / 2           2 / 1           7 / 8          1 / 1
iref                0 / 1          0 / 0          1 / 1          1 / 0           0 / 1           2 / 3          1 / 1
logic               2 / 2          - / -          - / -          - / -           - / -           2 / 2          0 / 0
total                                                                                            15801 / 8414
==================  =============  =============  =============  ==============  ==============  =============  ============

temp_error holds 42 % of the simulated time before and 35 % after, then
vsense, model and chop. In the run of 0d807f7 the eight workers were busy
for 7.9 of the 8 cores on average (8 414 s in 1 069 s of the spec check),
so CI time follows the sum. In the CI run of f6fa901, between the two, the
model bench took 1 550 s against 1 388 s before although only its circuit
points had been made shorter, so a full machine slows every run and a
second saved on a quiet machine saves less in CI.

8.2 What was made shorter
-------------------------

Largest first:

1. The resolution decks found the decision balance with one DC sweep of
   1 000 steps of 0.25 mV. Every point of it fell back to gmin stepping
   (1 003 times at tt), and a deck took 71 s at tt and up to 559 s at
   sf_cold_lowres. A sweep in
   2.5 mV steps now finds the crossing and a sweep of 21 points of 0.25 mV
   around it reads it. At tt the balance, the operating point and the
   residual came out the same to every printed digit (0.643462 V), in
   1.3 s. Both resolution benches use tcl/noise.tcl's balance_sweep.
2. The whole-circuit points read periods 2 to 4 instead of 4 to 6, and the
   temperature and model benches periods 1 and 2. Decks of the CI run of
   6f55442 (extracted core) were run again outside signoff with its
   ngspice start-up file, to eleven periods, at tt and sf_cold_lowres at
   -40 C, at ss_cold_lowres with vsel high, and on ss_cold sample 1 and tt
   sample 3 at 125 C. Period 1 read 0.02 to 0.06 ns long, and later
   periods scattered by 0.01 to 0.04 ns. The 0.4 ns transient of section
   4.2 belonged to an earlier circuit and is gone. At 1.8 V period 1 is
   at most 5e-5 long, about 0.01 C of reading, and 5e-5 of the model's
   period, against 1 % of model_agreement. The first rising edge comes
   about one period after the start, so a temperature point now runs
   three periods instead of seven, and other points five.
3. The period decks use KLU, 10 to 15 % faster than the sparse solver in
   the runs of eleven periods, with periods within 0.01 ns.
4. The start-up run ends at 35 us instead of 60 us, 5 us (five periods at
   ss_cold) past the last settling that the 20 us limit allows, so a start
   that settles late still reads as a miss.
5. The own rows are listed with the long serial runs first (supply
   resolution, the vsense samples, chop, the mismatch samples at the
   extremes), because signoff queues runs in the order of the rows, the
   locked rows first. In the run of f6fa901 the vsense samples and the
   supply resolution started last and held the end of CI for 4 minutes
   with fewer than eight runs going.

These were tried and not taken:

- reltol 1e-3 on a period deck (tt, -40 C) moved the period by -2 ns and
  scattered it by 0.5 ns.
- A maximum step of 2 ns moved the period by -0.15 ns at -40 C and by
  -1.45 ns at 35 C (tt, periods 1 and 2), 0.6 C of reading. 4 ns moved it
  by 9 ns. The step stays at 1 ns.
- bypass=1 saved nothing and moved the period by 0.16 ns.
- Both chop states of a mismatch sample in one ngspice run, the chop lines
  driven through VCVSs whose gains are altered between the two runs, read
  the same mean within 0.0024 ns (tt sample 2, 50 C) but saved only 0.4 s
  of 8.7 s, since the second run needs its own operating point. The plain
  decks were kept.
- Twelve temperatures in one ngspice run with option temp was not tried on
  the circuit, because the kit's models hold expressions in temper that
  are set when the netlist is read.
- The latch threshold decks of the model bench fall back to gmin stepping
  at most points as well. Raising itl1 and itl2 to 1 000 cut that to 12
  points but saved only 1 s of 8 s, so it was not taken.

8.3 Figures before and after
----------------------------

tcl/compare.tcl holds every figure of a run against the same figure of an
earlier run and flags a change larger than a tenth of its margin, the
distance of the earlier figure from its nearest limit (for an unmet
figure, the distance past it). The table gives, for each row, the figure
with the largest change against its tenth, between the CI run of 6f55442
(before) and the CI run of 0d807f7 (after). Each row's other figures moved
less against their tenths. In both runs every bench that holds jonosc_core
simulates its extracted netlist and the other leaves their schematics.

================================  =======  ========================================  ==========  ==========  ==========  =========
row                               figures  largest change at                         before      after       change      tenth
================================  =======  ========================================  ==========  ==========  ==========  =========
temp_error                        5        ss_cold_lowres                            0.1202      0.1276      0.0074      0.188
temp_error_mismatch               10       tt sample 5                               0.2339      0.2289      -0.005      0.177
supply_sensitivity                5        ss_cold_lowres                            2.5294      2.5511      0.0217      0.0471
iref_drift                        5        tt                                        1.35891     1.35891     0           0.464
startup                           5        ss_cold_lowres                            6.3016      6.013       -0.289      1.37
supply_current                    1        tt                                        11.6465     11.6465     0           0.835
model_agreement                   5        ss_cold_lowres                            0.238       0.2406      0.0026      0.0762
period_typical                    1        tt                                        0.632098    0.632098    0           0.00679
period_corners                    5        tt                                        0.632098    0.632098    0           0.0382
ref_phase_margin                  5        tt                                        58.6789     58.6789     0           1.37
ref_startup                       15       tt tramp=1e-06                            6.46106     6.46106     0           0.354
logic_bench                       1        tt                                        0.0         0.0         0           0
logic_conversions                 1        tt                                        23.0        23.0        0           1.5
logic_reset                       1        tt                                        0.0         0.0         0           0
flow_setup_slack                  1        tt                                        2.2163      2.2163      0           0.222
flow_hold_slack                   1        tt                                        0.11        0.11        0           0.011
flow_route                        1        tt                                        0.0         0.0         0           0
temp_error_1c                     5        ss_cold                                   0.4819      0.4766      -0.0053     0.0518
resolution                        5        tt                                        0.0829      0.0829      0           0.00671
ref_start_mismatch                40       tt temp=-40 tramp=1e-06 sample 1          7.62949     7.62949     0           0.237
ref_start_stress                  20       tt stress=1 tramp=1e-06 sample 1          6.515       6.515       0           0.348
ref_start_mismatch_extremes       40       ss_cold temp=-40 tramp=1e-06 sample 1     7.78007     7.78007     0           0.222
ref_start_stress_extremes         20       ss_cold stress=1 tramp=1e-06 sample 1     7.8655      7.8655      0           0.213
temp_error_mismatch_extremes      20       ss_cold sample 2                          0.4425      0.4334      -0.0091     0.156
temp_error_mismatch_1c            10       tt sample 5                               0.2339      0.2289      -0.005      0.0766
temp_error_mismatch_extremes_1c   20       ss_cold sample 5                          0.8105      0.8051      -0.0054     0.019
chop_mean                         5        sf_cold_lowres                            0.0009      0.0008      -0.0001     0.00491
chop_mean_mismatch                3        tt sample 2                               0.0084      0.0083      -0.0001     0.00416
osc_one_q_per_pulse               5        tt                                        1.0         1.0         0           0
osc_q_pulse_share                 5        tt                                        0.4996      0.4996      0           0.00996
osc_vc1_above_vd                  5        tt                                        26.3082     26.3082     0           2.63
latch_vsw_ss_cold                 1        ss_cold                                   1.12416     1.12416     0           0.0204
latch_vsw_ff_hot                  1        ff_hot                                    0.737844    0.737844    0           0.0178
latch_vsw_ss_cold_lowres          1        ss_cold_lowres                            1.12416     1.12416     0           0.0204
core_headroom                     2        ss_cold                                   192.806     192.806     0           4.72
supply_low_step                   5        tt                                        0.2734      0.2669      -0.0065     0.00266
latch_reset_margin                5        tt                                        9.49722     9.49722     0           0.75
latch_one_q_per_pulse             5        tt                                        0.0         0.0         0           0
latch_tsr                         5        tt                                        0.8315      0.8315      0           0.0169
latch_tsr_slope                   5        tt                                        0.491667    0.491667    0           0.0108
temp_error_sen                    5        ss_cold_lowres sen=1                      0.1316      0.1224      -0.0092     0.187
supply_error_27                   5        ff_hot                                    0.491       0.229       -0.262      0.951
supply_error                      5        ss_cold_lowres                            8.129       8.335       0.206       1.19
vs_cross_above_vs                 5        tt temp=125 vdd=1.98                      30.8406     30.8406     0           3.08
g4_follow                         10       tt vsel=0                                 0.322519    0.322519    0           0.168
supply_error_mismatch             5        tt sample 3                               6.626       6.745       0.119       1.34
vs_settle                         2        ss_cold                                   3.423       3.423       0           2.66
supply_current_sen                1        tt sen=1                                  15.0413     15.0413     0           0.496
supply_resolution                 5        ff_hot                                    1.1863      1.1857      -0.0006     0.0814
================================  =======  ========================================  ==========  ==========  ==========  =========

One figure moved by more than a tenth of its margin in the run of
0d807f7. supply_low_step at tt went from 0.2734 to 0.2669 C, against a
tenth of 0.0027 C. The supply bench had kept periods 4 to 6, so the step
came from KLU, 0.006 ns in 632 ns between 1.62 and 1.80 V, within the
solver's own scatter. The supply bench now uses the sparse solver, and
signoff sim of the supply bench at the five corners on the next commit
gave every figure of supply_sensitivity and supply_low_step exactly as
before. The CI run of that commit, 52d3dc3, held all 344 figures within a
tenth of their margins of the run of 6f55442. It took 1197 s, 67 s more
than the run of 0d807f7, with 8 942 s simulated against 8 414 s, so two
runs of nearly the same tree differ by about 6 %, and 20 minutes is met
with 3 s to spare.

The run of f6fa901, with periods 2 to 4 everywhere and the chopped run on
periods 2 to 33, moved six figures. supply_sensitivity at ss_cold_lowres
went from 2.529 to 2.578 C/V (tenth 0.047) and supply_low_step at tt and
ss_cold by 0.009 and 0.0025 C, so the supply bench went back to periods 4
to 6. chop_mean_mismatch went from 0.0013, 0.0084 and 0.0008 % to 0.0093,
0.0299 and 0.0099 % on the three samples (tenths near 0.0045), so the chop
bench went back to periods 4 to 6 and 4 to 35. A chopped run on periods 1
to 32 with the static states on 4 to 6 (signoff sim at tt) still read
0.0153 % on sample 2, so the mismatch samples' chopped runs have a start
transient of several periods that the static runs of nominal points do
not show. Its cause was not looked for.

8.4 Chopped deck over 2 minutes
-------------------------------

The chopped deck of the chop bench runs 36 periods at reltol 1e-5, where
the divider's flops hold between clock edges (section 4.14), and its flops
cost about 3.4 s a period against 1.9 s for a static state at the same
tolerance. It took 130 s at ss_cold in the CI run of 0d807f7 (124 s on
tt sample 3), 120 s in the CI run of 52d3dc3, and 123 s at ss_cold on a
quiet machine with one other run, so it sits at or over the 2 minutes
that a deck may take. KLU made it no faster, nor did
running it to a fixed stop time without the breakpoints on OUT. The
shorter windows of section 8.3 moved the mismatch figure, and the
tolerance was not loosened, so the deck stays over 2 minutes and stands on
signoff/pending as ci_chopped_deck. It is one deck of the middle of the
run, not the last, so it does not hold the end of CI.

9 Combined mode
===============

9.1 The model's VS phase tail follows VDD
-----------------------------------------

The first model of the VS phase took Ceff and tSW of phase 2 from the
supply deck at 1.80 V and only VS from the divider's line against VDD.
model_tb read 0.637, 0.685, 0.640, 0.871 and 0.744 % at tt, ss_cold,
ff_hot, ss_cold_lowres and sf_cold_lowres, inside 1 % but always worst at
1.62 V. tSW of the VS phase runs from VC2 = VS up to S = VSW, so it follows
VSW - VS, and VS moves with VDD while VSW barely does. It falls by 10 to
13 ns per volt at tt, about 0.5 % of TB at either end of the supply range.
The supply deck already runs at 1.62, 1.80 and 1.98 V for the divider's
line, so the model bench fits tSW against VDD through the same three decks
and the supply table carries the slope as a sixth column. model_tb then
read 0.158, 0.228, 0.119, 0.405 and 0.312 % (signoff sim of the model
bench at each corner with the files of a1cb0a4, the model against the
whole circuit with jonosc_core extracted). What remains is ICH about 0.1 % low at 1.62 V and phase 1's own
supply dependence, which the model does not carry. Ceff of the VS phase
moves by about 0.1 % over the supply range and stays at its 1.80 V value.

9.2 A settling check that the hold-off always covered
-----------------------------------------------------

The logic bench's first check of DR-17 let the model's VS start 5 % low
and settle with a time constant of 1 us, and compared each code and vcode
with its own settled periods. VS had settled long before the first B
under any counter, so a counter that armed at once after a change of
vsense passed it, and only the hold-off timing checks failed. The model's
VS now reaches 0.05 % after 27.6 us, just inside the 30 us that vs_settle
allows, and the bench checks at every B flagged valid that the model's VS
was within 0.05 % where B started. With the hold-off restart the first B
starts 41 us after sen rises (0.0051 % low), and without it 11.8 us after
(0.70 % low), which the planted fault counter_vsense_no_holdoff shows.

9.3 The whole circuit with the counter's RTL
-------------------------------------------

The cosim bench runs jonosc with its divider and the counter's RTL under
d_cosim in Icarus, with the hold-off at 500 cycles, short_conv and vsense
high from reset, through the hold-off, A, B and A. The first cut fed the
100 MHz clock through a sky130_fd_sc_hd__buf_2, and a run took 1 121 CPU s
at ff_hot and 2 331 s at ss_cold, about 38 CPU s per simulated us at tt
against the plan's estimate of twice the 2.8 s of the circuit alone. Short
runs of 3 us at tt split the cost. The circuit with the divider at reltol
1e-5 and the co-simulator took 5.5 s per us with the clock made inside
Icarus, 10 s with a sine clock into the bridge, 11 s with the pulse of
100 ps edges straight into the bridge, and 37 s with the kit buffer
between them. The buffer's switching took about 130 time points a clock
cycle. jonosc has no clock pin, so the clock's edge reaches no transistor
of the macro, and the pulse now goes straight into the bridge. The
figures of the two clocks agree within 0.003 counts at ff_hot (0.542 and
0.543 for code, 0.243 and 0.244 for vcode). ngspice lowers trtol to 1 in
a deck with XSPICE devices, which nearly doubled the time points of each
edge, so the deck sets it back to the 7 of the other whole-circuit runs.

The table below gives the bench at every corner with the pulse clock
(signoff sim at each corner, five runs at once on the 8 cores, on the
commit that adds the bench, be89146, with jonosc_core extracted and the
other leaves from their schematics).

==================  ==========  ===========  ============  ============  ======
Corner              Simulated   code error   vcode error   vsel edges    CPU
                    (us)        (counts)     (counts)      OUT low       (s)
==================  ==========  ===========  ============  ============  ======
tt                  37.4        0.560        0.062         0             473
ss_cold             50.9        0.200        0.620         0             587
ff_hot              24.9        0.543        0.244         0             349
ss_cold_lowres      33.3        0.049        0.300         0             443
sf_cold_lowres      33.5        0.398        0.157         0             455
==================  ==========  ===========  ============  ============  ======

Every corner meets the two rows. The rows are judged at tt and
ss_cold_lowres in CI, which adds about 920 CPU s. The other three corners
would add about 1 400 CPU s, about 3 minutes of CI on 8 cores, and CI
stood at 1197 s of its 20 minutes before the combined mode, so they are
run by hand.

9.4 CI time with the combined mode
----------------------------------

The CI run of 2e27017 took 1272 s, against 1197 s at 52d3dc3 and the 20
minutes of architecture section 8.4. By the span of each run folder
(tcl/cputable.tcl) its benches took 9 340 CPU s against 8 942 s. The new
work added 912 s of the cosim bench at tt and ss_cold_lowres, 208 s of the
model's supply phase over the five corners, 106 s of a longer flow for
the larger counter and 7 s of the logic bench. The benches that did not
change took 796 s less than at 52d3dc3 (temp_error 366 s, chop 198 s and
vsense 158 s less), which the load of the machine explains, since their
decks are the same. tcl/compare.tcl held every figure of the run within a
tenth of its margin of the run of 52d3dc3, except logic_conversions and
flow_hold_slack, whose bench and counter changed.

Three things were tried for the time. The clock's pulse straight into the
bridge cut the cosim bench from about 1 765 and 1 740 CPU s to 475 and 437 s at
the two corners (section 9.3). Skipping the direct Newton attempt of the
operating point (noopiter) left a whole-circuit point at 4.0 and 4.1 s
at -10 C and tt, though the operating point takes about 0.9 s of it with
dynamic gmin stepping on every point. The cosim bench runs at two corners
only, as its rows allow. No cut that keeps every figure was found for
the 72 s, so ci_time stands on signoff/pending. The cosim deck is one run
of 465 s at tt and 429 s at ss_cold_lowres, over the 2 minutes that a deck
may take, and stands there as ci_cosim_deck. The chopped deck of the chop
bench took 98 s at ss_cold in this run.
