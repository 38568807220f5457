..
   ---------------------------------------------------------------------------
   design_notes.rst  Design failures met, with cause and fix
   ---------------------------------------------------------------------------

===================
jonosc design notes
===================

Each failure met while designing jonosc is kept here with its cause and its
fix. The figures name the run that gave them. All runs so far are on the
schematic netlists, since no block is drawn yet.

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

REF_RESIDUE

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

At ss_cold the core bench shows the common gate VG at 1.453 V on a 1.62 V
supply, which leaves the sense cascode 20 mV of VSD. The headroom fixes of
the plan (more pnp units, M2 to M4 deeper in weak inversion, a lower sense
current) are left for the corners work, and the figure stands on
signoff/pending.

3 Benches
=========

3.1 Mid-rail taken from a parameter
-----------------------------------

The first osc bench computed its mid-rail crossing level from the deck
parameter vdd inside the control block, where parameters are not vectors,
so every measure failed. The level is now half of the supply vector at the
first time point.

BENCH_FIXES
