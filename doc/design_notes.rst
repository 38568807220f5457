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

REF_PERIOD_FIX

1.2 Start-up that watches the mirror gate
-----------------------------------------

The first reference had its start-up device sense the mirror gate PB. That
cannot tell the resistor-only state of the Banba core (diodes off, both
nodes at I * R2) from normal conduction, which is the failing case DR-8.

REF_STARTUP_FIX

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

CORE_FIX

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
