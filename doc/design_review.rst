..
   ---------------------------------------------------------------------------
   design_review.rst  Plan review findings and their coverage
   ---------------------------------------------------------------------------

====================
jonosc design review
====================

1 Findings
==========

The plan of jonosc was read against its specification before any design
work, and each fault that could be shown with a concrete case was fixed in
the plan. The table below lists every finding by its number, with the test
or run that covers it. The figures that the runs of this release gave are
in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The reset switches carry the charging current, so C1 rests at
       ICH * RON / 2 and the release level moves with VDD (4 to 7 C/V).
     - high
     - A PMOS steering pair sends the charging current into a dump load
       while its capacitor is in reset. RON is sized at cap high.
     - core bench (capacitor voltage at release at 1.62, 1.80 and
       1.98 V), supply bench
   * - DR-2
     - A starved latch edge takes C * dV / I with dV tied to VDD, about
       7 %/V of period.
     - high
     - Starving sets VSW and limits the peak current only. Q, QN and the
       switch gates are driven by unstarved inverters.
     - latch bench (tSR at three supplies), supply bench
   * - DR-3
     - QN resets R before the latch holds, so the oscillator chatters on
       C1.
     - high
     - The switch drivers are delayed by more than twice the latch's
       worst flip time.
     - osc bench (one Q transition per R or S pulse, shortest Q pulse),
       latch bench (flip time against reset delay, fast R pulse)
   * - DR-4
     - The ramp carries about 5 % more charge than C * VD, and tSW alone
       exceeds the old delay budget.
     - high
     - The model takes Ceff and tSW from the core bench. C is resized to
       0.84 pF.
     - core bench (Ceff / C, tSW), osc bench (period)
   * - DR-5
     - A stacked NMOS input switches near one VGS, below the VSW window.
     - medium
     - The input stage has a diode-connected NMOS in its source, so VSW
       sits near two VGS.
     - latch bench (VSW by DC sweep), osc bench (VC1 - VD at the R
       crossing)
   * - DR-6
     - A stopped oscillator leaves an old code flagged valid for
       several conversion times.
     - medium
     - A watchdog lowers valid and forces the code to 0xFFFF.
     - open, since the counter is not built yet (signoff/pending)
   * - DR-7
     - The CPU budget priced the extracted rows at schematic cost.
     - medium
     - Each whole-circuit point starts from a known state and runs five
       periods. The faults aim at short benches.
     - the timed CI run (README)
   * - DR-8
     - The reference sticks in the resistor-only state, which a start-up
       branch that watches the mirror gate takes for conduction.
     - high
     - The start-up branch compares the diode node with a threshold that
       tracks VBE and injects until the diode conducts.
     - ref_start on mismatch samples at -40 and 125 C, judged against
       the intended operating point
   * - DR-9
     - The counter flags a code measured while the oscillator settles.
     - high
     - The first conversion starts 3 000 clk cycles after the first
       synchronised osc edge.
     - open, since the counter is not built yet (signoff/pending)
   * - DR-10
     - The start-up threshold has no bias at zero current, so the
       comparison has no sign.
     - high
     - An always-on device biases the threshold from outside the loop.
       Every ref_start run begins with the mirror gate at VDD.
     - ref_start on the three ramps at every corner, and the planted
       fault of the reference
   * - DR-11
     - A threshold diode at the core's current density never turns off.
     - high
     - The threshold diode runs at about 15 nA per unit.
     - iref (start-up branch current), idd, ref_start mismatch samples
   * - DR-12
     - The hold-off can end before the supply is valid.
     - medium
     - rst_n is held low until VDD reaches 1.62 V, and the hold-off
       starts at the later of reset release and the first edge.
     - open, since the counter is not built yet (signoff/pending)
   * - DR-13
     - A change of short_conv cuts the hold-off short.
     - medium
     - During the hold-off a change of short_conv only sets the length
       of the first conversion.
     - open, since the counter is not built yet (signoff/pending)
   * - DR-14
     - The short overrun limit trips inside the hold-off.
     - medium
     - The hold-off has its own counter, and the overrun limit applies
       only while a conversion runs.
     - open, since the counter is not built yet (signoff/pending)

Two cases of a second reading of the plan held. The first is the
resistor-only state of the reference (DR-8). The second is a valid code
measured while the oscillator still settles after a restart (DR-9).

2 Runs of this release
======================

RUNS_PLACEHOLDER
