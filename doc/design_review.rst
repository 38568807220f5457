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
     - Starving sets VSW and limits the peak current only. Cascoded input
       stages decide, and Q and QN are each driven by an unstarved NOR.
     - latch bench (tSR at three supplies), supply bench
   * - DR-3
     - QN resets R before the latch holds, so the oscillator chatters on
       C1.
     - high
     - The reset of R and S must come later than twice the latch's worst
       flip time. With the drivers of design notes section 3.3 the input
       hold before the reset comes from the input stage's own recovery.
     - osc bench (one Q transition per R or S pulse, a pulse being the
       latch's decision node ri or si rising through mid-rail, shortest Q
       pulse), latch bench (flip time against reset delay, fast R pulse)
   * - DR-4
     - The ramp carries about 5 % more charge than C * VD, and tSW alone
       exceeds the old delay budget.
     - high
     - The model takes Ceff and tSW from the core bench. C is resized to
       0.84 pF.
     - model bench (Ceff / C and tSW on the extracted core, model
       agreement), core bench, osc bench (period)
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
     - logic bench (the model stopped after valid rises, in both lengths,
       then restarted)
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
     - ref_start on mismatch samples at -40 and 125 C at every corner,
       judged against the intended operating point (rows
       ref_start_mismatch, ref_start_stress and their extremes)
   * - DR-9
     - The counter flags a code measured while the oscillator settles.
     - high
     - The first conversion starts 3 000 clk cycles after the first
       synchronised osc edge.
     - logic bench (restarts whose model period settles to 1 % at 20 us,
       in both lengths), and the planted logic fault
   * - DR-10
     - The start-up threshold has no bias at zero current, so the
       comparison has no sign.
     - high
     - An always-on device biases the threshold from outside the loop.
       A capacitor from VDD lifts the threshold on fast ramps, and the
       1 ms ramp starts on the always-on bias alone. Every ref_start run
       begins with the mirror gate at VDD.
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
     - logic bench (rst_n released before and after the first osc edge),
       the planted logic fault, and the datasheet's operating conditions
   * - DR-13
     - A change of short_conv cuts the hold-off short.
     - medium
     - During the hold-off a change of short_conv only sets the length
       of the first conversion.
     - logic bench (short_conv raised 10 us into the hold-off)
   * - DR-14
     - The short overrun limit trips inside the hold-off.
     - medium
     - The hold-off has its own counter, and the overrun limit applies
       only while a conversion runs.
     - logic bench (short_conv held high through a watchdog trip and a
       settling restart)
   * - DR-15
     - A fresh draw of 40 mismatch samples at tt reads up to 2.49 C after
       the trim, while CI's ten fixed samples read at most 1.19 C.
     - high
     - The reference's two mirror devices are swapped between twin
       cascodes every 8 periods by a divide-by-16 of the output, picked
       by measuring the spread device by device.
     - temp_error_mismatch at tt and temp_error_mismatch_extremes at
       ss_cold and ff_hot, each with its 1 C goal row; ``make montecarlo``
       on 100 samples at tt
   * - DR-16
     - A supply threshold at VDD / 3 leaves M4 in triode at ff_hot, so the
       supply reading bends by about 15 mV at 125 C.
     - high
     - The tap is at VDD / 4 with a PMOS or native buffer, and a row holds
       VC2 above VS at the S crossing.
     - vs_cross_above_vs at every corner (VC2 - VS at the S decision,
       125 C and 1.98 V); the planted fault vdiv_tap_at_midpoint
   * - DR-17
     - A vsense change starts a conversion on an unsettled supply path,
       about 130 mV of VDD low and flagged valid.
     - high
     - A synchronised vsense change restarts the hold-off, and the first
       2 periods after each vsel change are not counted.
     - vs_settle at ss_cold and ff_hot (whole circuit, sen and vsel
       rising together); the logic bench's hold-off restart on both edges
       of vsense, and its check that every B flagged valid starts with the
       model's VS within 0.05 % while VS settles just inside 30 us; the
       planted fault counter_vsense_no_holdoff
   * - DR-18
     - Chopping and the supply rows would take CI past 30 minutes.
     - medium
     - Nominal points in one chop state, mismatch samples as the mean of
       two static states, full sweeps as make targets.
     - chop_mean at every corner and chop_mean_mismatch at tt, the timed
       CI run in the README, which holds the supply rows too
   * - DR-19
     - Counting each phase apart leaves one count of error per interval,
       about 3.6 mV rms of VDD.
     - high
     - Alternating whole-period conversions and tS / tA = 2 TB / TA - 1.
     - the vsense bench reads the supply from 2 TB / TA - 1, and
       supply_resolution adds one count per conversion; the logic bench
       holds every code and vcode of the combined mode within one count of
       the model's period sums
   * - DR-20
     - The supply reading over temperature had no budget, and two terms
       already fill its 20 mV.
     - medium
     - A third supply point at 125 C in the trim, with short tests.
     - supply_error and supply_error_27 at every corner;
       tests/supply_trim.test
   * - DR-21
     - With slow transistors and low resistors the reading at 1.62 V falls
       2.9 C below the one at 1.80 V, 8.1 C/V against 3 C/V.
     - high
     - The corner ss_cold_lowres is judged by every row. The branch that
       leaves saturation is found and the headroom restored.
     - every row at ss_cold_lowres; supply_low_step, core_headroom and
       latch_vsw_ss_cold_lowres; make crossings with the supply and
       temp_error benches
   * - DR-22
     - vvalid stays high while short_conv changes between a B and the next
       A, so a reader pairs a 256-period vcode with a 16-period code and
       reads r = 26.9 instead of 0.74.
     - high
     - vvalid falls at every load of code, on every change of short_conv
       or vsense, on reset and on a trip, and rises only when vcode loads
       at the end of the B that followed the A held in code.
     - the logic bench, at every rise of vvalid, with short_conv changed
       during A, in both guard periods and during B, and vsense changed in
       A, in a guard period and in B
   * - DR-23
     - One count of a 16-period pair is 5.9 mV of VDD, so a 16-period
       reading misses the 2 mV resolution and the 10 mV row from counting
       alone.
     - high
     - The supply rows and the datasheet's supply figures hold for
       256-period pairs, and the 16-period figure is printed without
       gating.
     - logic_supply_share on 256-period pairs, with the 16-period figure
       printed beside it (supply_share_short_mv)
   * - DR-24
     - A model row of 1 % on TB allows 52 mV of VDD, so a supply row on
       the model's readings would judge the model, not the counter.
     - medium
     - The logic bench compares the reading from the counted codes with
       the one from the model's exact period sums, and the model keeps its
       own TB row.
     - logic_supply_share (counted codes against the model's exact
       sums, through tcl/trim.tcl); model_tb at nine points at every
       corner
   * - DR-25
     - The counter's run on transistors costs 6 to 7 CPU minutes a corner
       with a 3 000-cycle hold-off, three times its estimate.
     - medium
     - The hold-off length is a parameter, set to 500 cycles in that bench
       alone, and its CPU time is measured before it enters CI.
     - the cosim bench's CPU time at every corner, recorded in design
       notes section 9.3; cosim_code, cosim_vcode and cosim_vsel_phase at
       tt and ss_cold_lowres; the timed CI run in the README
   * - DR-26
     - A change of vsense during B moves vsel inside phase 2 and steps M4's
       gate by VD - VS while C2 ramps.
     - low
     - sen and vsel take their new levels at the clock edge after the
       next synchronised rising edge of OUT, except on reset and on a trip.
     - the logic bench's check of every sen and vsel move for phase 1,
       with reset and trips exempt; the planted fault
       counter_vsel_in_phase_2
   * - DR-27
     - With slow NMOS and fast PMOS, low passives, -40 C and 1.62 V, M4's
       gate sits 53 mV above VGS through phase 2 and the trimmed supply
       reading is 169 mV off at 1.62 V.
     - high
     - The corner sf_cold_lowres is judged by every row. The selector's
       cause is found and mended, with a row on M4's gate.
     - every row at sf_cold_lowres; g4_follow; supply_error and
       supply_error_27; make crossings with sf and fs crossings and the
       supply-phase benches

Two cases of a second reading of the plan held. The first is the
resistor-only state of the reference (DR-8). The second is a valid code
measured while the oscillator still settles after a restart (DR-9).


2 Runs of this release
======================

The figures below come from the CI run of commit 22973b4 on 2026-12-23,
with jonosc_core drawn and simulated from its extracted netlist
(capacitance only), unless the line names another run or view. The
figures of the core bench, which holds no row, come from ``signoff sim``
runs at commit 52feb80 on the schematic with ``--schematic``, since it
reads a device by name. The latch changed after that commit (design notes,
section 3.3), and the core bench does not hold the latch's drivers.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - What the runs showed
   * - DR-1
     - The capacitor rests at 0 mV (under 0.01 uV) before release at every
       corner and at 1.62, 1.80 and 1.98 V (core bench, schematic). The
       step at release is -7.4, -8.6 and -9.7 mV at tt, -5.1, -7.2 and
       -8.4 mV at ss_cold and -8.3, -9.4 and -10.4 mV at ff_hot for the
       three supplies. On the extracted core the step at the corner's own
       supply is -6.8, -4.2 and -8.7 mV at tt, ss_cold and ff_hot
       (core_ramp bench). supply_sensitivity on the extracted core is
       0.95, 1.04 and 1.17 C/V.
   * - DR-2
     - The worst tSR of R and S at 1.62, 1.80 and 1.98 V is 0.655, 0.730
       and 0.832 ns at tt, 0.908, 0.757 and 0.716 ns at ss_cold and 0.455,
       0.613 and 0.766 ns at ff_hot (latch bench), against 1 ns. The slope
       is 0.492, 0.537 and 0.866 ns/V against 0.6 ns/V, so latch_tsr_slope
       stays open at ff_hot and on signoff/pending (design notes, section
       3.3).
   * - DR-3
     - One Q transition per R or S pulse at every corner on the extracted
       core, with the shortest Q pulse 0.4999, 0.4995 and 0.4999 of the
       period at tt, ss_cold and ff_hot (osc bench). The latch bench counts
       no bad pulse and a reset margin of 9.50, 7.50 and 9.61 against 2.
       In the run of commit a0d9cd8, with pulses read at ri and si, both
       benches gave the same at all four corners, and a reset margin of
       7.53 at ss_cold_lowres.
   * - DR-4
     - On the extracted core the model bench gives Ceff / C of 1.206 to
       1.215 at tt, 1.184 to 1.193 at ss_cold and 1.231 to 1.241 at ff_hot
       over the twelve temperatures, with C from two capacitor units, and
       tSW of 11.2 to 18.5, 14.3 to 22.7 and 8.5 to 14.6 ns. Both exceed
       the plan's 1.03 to 1.08 and 7 to 12 ns. The extracted core adds
       wiring capacitance on the ramp nodes, and the capacitor units were
       cut to 13.75 um to hold the period (design notes, section 2.6). The period rows still hold (0.623 us at tt), and the model,
       which takes Ceff and tSW from the bench, agrees with the whole
       circuit within 0.184, 0.189 and 0.166 % (model_agreement). On the
       schematic the core bench gave Ceff / C of 1.104, 1.094 and 1.120,
       which read about 10 % high because its fixed phase drive kicks PB
       (design notes, section 4.10).
   * - DR-5
     - VSW is 0.954, 1.124 and 0.738 V at tt, ss_cold and ff_hot (latch
       bench), inside the windows of 0.92 to 1.37 V at ss_cold and 0.56 to
       1.73 V at ff_hot. VC1 - VD at the decision on the extracted core is
       22.9, 18.1 and 31.9 mV, all positive (osc bench).
   * - DR-6
     - With the model stopped after valid rose, valid fell 514 cycles
       (short_conv high) and 515 cycles (low) after the last rising osc
       edge, inside 512 cycles plus the synchroniser, and code read 0xFFFF
       until the restart. A model period of 164 cycles, legal for the edge
       watchdog, never raised valid in either length (logic bench).
   * - DR-7
     - The whole CI run took 414 s on 8 cores at commit 22973b4, and 390 s
       at commit f470ca1 with the fourth corner in every row. In the run
       of commit 1835629, with the same circuits, the model bench printed
       209 to 254 CPU seconds at each corner.
   * - DR-8
     - ref_start on 10 mismatch samples at -40 and 125 C settles within
       6.04 us at tt and 5.02 us at ss_cold and ff_hot on the 1 us ramp,
       and with the 2 % wrong-sign stress within 4.70 us, each judged
       against the sample's own conducting operating point, which the
       bench checks by the drop across R1. Each settled current is within
       0.0073 % of that point (rows ref_start_mismatch,
       ref_start_stress and their extremes at ss_cold and ff_hot).
   * - DR-9
     - After a watchdog trip the model restarted 10 % slow, settling to
       1 % at 20 us. valid rose 40.47 us after the first edge with
       short_conv high and 219.56 us after it with short_conv low, inside
       the hold-off plus one conversion, and both first codes matched the
       model's own edges within a count (logic bench). The planted logic
       fault, which starts the hold-off without waiting for an edge, raised
       valid up to 4.4 us early and failed three checks.
   * - DR-10
     - ref_startup met on the three ramps at every corner, 4.35 us at
       worst (ff_hot, 1 us ramp). The planted fault, which turns the bias
       string off, fails ref_startup on the 1 ms ramp, where the capacitor
       from VDD to the threshold carries no useful charge.
   * - DR-11
     - The start-up branch draws 20.2 nA at tt, 10.4 nA at ss_cold and
       34.9 nA at ff_hot after start (iref bench), under 50 nA, and
       35.8 nA at the ff crossing with high resistors at 1.98 V and 125 C.
   * - DR-12
     - With rst_n released 4 us before the first osc edge, valid rose
       191.47 us after that edge, so the hold-off counted from the edge.
       With the oscillator running through reset, it counted from the
       release (logic bench).
   * - DR-13
     - short_conv raised 10 us into the hold-off left the hold-off whole,
       and the first conversion was a short one (logic bench).
   * - DR-14
     - short_conv held high through a watchdog trip and a settling restart
       gave no trip inside the hold-off, and valid rose in its window
       (logic bench).
   * - DR-15
     - The spread was measured device by device on the three worst of 40
       fresh samples (design notes, section 2.10). The reference's
       cascodes and mirror pair carried most of it, MN1 and MN2 and the
       pnp array less, the core's units almost none. The mirror pair is
       now chopped between twin cascodes. In the CI run of commit
       7e05877 temp_error_mismatch reads 0.11 to 0.38 C on ten samples at tt
       and temp_error_mismatch_extremes 0.17 to 0.77 C at ss_cold and ff_hot,
       all inside the 1 C goal. ``make montecarlo`` on 100 samples at tt
       read 0.256 C mean, 0.163 C sigma and 0.851 C worst (design notes,
       section 2.11). The signed spread fell 1.5 times, not threefold.
   * - DR-16
     - In the supply phase at 125 C and 1.98 V, VC2 stands 30.9 to 36.6 mV
       above VS when S is decided, at every corner (vs_cross, CI run of
       commit 456609e). With the tap moved to VDD / 3 on a scratch copy the
       decision still came 11.8 mV above VS at ff_hot, so the failing case
       of the review did not occur with this latch (design notes, section
       7.3). The planted fault draws the tap at the string's midpoint and
       fails the row.
   * - DR-17
     - With sen and vsel rising together into a running oscillator, phase
       2 stays within 0.05 % of its final duration from 3.44 us at ss_cold
       and 3.45 us at ff_hot on, against the 30 us hold-off (vs_settle, CI
       run of commit 456609e). The first phase after the rise is 14 % and 44 %
       long. The counter restarts its hold-off at the edge that moves sen
       after either edge of vsense, and the logic bench (commit 8c16109,
       ``signoff sim`` at tt) checks it ten times. With the model's VS
       settling to 0.05 % in 27.6 us, every B flagged valid started 41 us
       or more after sen rose, with VS 0.0051 % low at most, and the
       planted fault counter_vsense_no_holdoff starts B 11.8 us after the
       rise with VS 0.70 % low (design notes, section 9.2).
   * - DR-18
     - Nominal points run one static chop state on jonosc_static, and a
       mismatch sample reads the mean of the two (5.3 CPU seconds a
       point at tt). The chop bench runs the whole top level over 32
       periods, and chop_mean reads 0.0016 % or less at the four corners and
       chop_mean_mismatch 0.0010 % or less on three samples at tt, against
       0.05 %. The whole CI run took 895 s on 8 cores at commit 7e05877.
       With the supply rows (an A and a B point at nine temperature and
       supply pairs for each corner, the supply resolution decks and
       temp_error with sen high) it took 1654 s at commit 456609e, inside
       the 30 minutes with little margin, and 2137 s at commit 3829b15 with
       the fifth corner. Shorter period windows, KLU, a coarse then fine
       balance sweep and the long own rows queued first brought it to
       1130 s at commit 0d807f7 (design notes section 8). With the
       combined mode's benches it took 1272 s at commit 2e27017, 72 s over
       20 minutes, which stands on signoff/pending as ci_time (design
       notes section 9.4).
   * - DR-19
     - The vsense bench reads the supply from 2 TB / TA - 1 of whole
       periods. supply_resolution, with one count of the 100 MHz clock on
       each 256-period conversion, reads 1.09 to 1.21 mV rms at the four
       corners (CI run of commit 456609e), of which the count is 0.42 to
       0.72 mV. The counter alternates whole-period conversions A and
       B, and the logic bench holds all 78 codes and 71 vcodes of the
       combined mode within one count of the model's period sums (commit
       8c16109).
   * - DR-20
     - After the three-point supply trim the reading holds within 0.4 to
       2.1 mV from 1.62 to 1.98 V at 27 C, and within 5.8 to 8.1 mV at -40,
       27 and 125 C, at the five corners (vsense, CI run of commit 3829b15).
       The diode slope k of the trim is a design constant taken at tt
       (design notes, sections 7.2 and 7.7).
   * - DR-21
     - In the run of commit a0d9cd8 every row without its own corners ran at
       ss_cold_lowres too. The branches that left saturation at 1.62 V were
       the charging cascode, crushed by the standard-VT steering device's
       VSG, and the reference's own cascode MC2 (design notes, sections 2.7
       and 2.8). With lvt steering devices and both reference branches
       cascoded, supply_sensitivity reads 1.26, 2.23, 0.24 and 2.64 C/V at
       tt, ss_cold, ff_hot and ss_cold_lowres. The reading at 1.62 V is
       still 0.45 and 0.68 C below 1.80 V at ss_cold and ss_cold_lowres
       (supply_low_step, open), the sense mirror has 193 and 186 mV of VSD
       there (core_headroom, open), and the latch threshold is 1.124 V at
       ss_cold_lowres, inside its window. The crossings ran again with the
       supply and temp_error benches (design notes, section 5).
   * - DR-22
     - At all 71 rises of vvalid in the logic bench, code and vcode were
       one A and the B right after it with the same length, over changes
       of short_conv in A, in both guard periods and in B and changes of
       vsense in A, in a guard period and in B (commit 8c16109).
   * - DR-23
     - The counter's share of the supply reading, counted codes against
       the model's exact sums through the supply trim, is 0.326 mV on 32
       pairs of 256 periods against 0.5 mV (logic_supply_share), and
       4.861 mV on 39 pairs of 16 periods, printed only (commit 8c16109).
   * - DR-24
     - The model runs phase 2 on VS with its own table, and model_tb holds
       its TB within 0.158, 0.228, 0.119, 0.405 and 0.312 % of the whole
       circuit (extracted core) at tt, ss_cold, ff_hot, ss_cold_lowres and
       sf_cold_lowres at nine points each (CI run of commit 2e27017), with tSW of the VS phase fitted against VDD
       (design notes, section 9.1). model_agreement is unchanged.
   * - DR-25
     - The cosim bench, with the hold-off at 500 cycles, took 473, 587,
       349, 443 and 455 CPU s at tt, ss_cold, ff_hot, ss_cold_lowres and
       sf_cold_lowres (``signoff sim`` of commit be89146, extracted core), with code within 0.56 counts and vcode within 0.62
       counts of the periods measured on OUT and no vsel edge while OUT
       was low. With the clock through a kit buffer it took 1 121 s at
       ff_hot and 2 331 s at ss_cold, so the plan's estimate of twice the
       circuit's own cost held only with the clock's pulse straight into
       the bridge (design notes, section 9.3).
   * - DR-26
     - All 166 moves of sen and vsel in the logic bench came while OUT was
       high, within 4.5 clk cycles of its rising edge, and the planted fault
       counter_vsel_in_phase_2 fails the bench (commit 8c16109).
   * - DR-27
     - At sf_cold_lowres M4's gate selector was all but off: both pass
       devices sat below threshold through phase 2, and G4 needed 54 mV to
       carry the charge that M4's gate takes from the ramp (design notes,
       section 7.7). With lvt pass devices g4_follow reads 0.08 to 0.41 mV
       at the five corners in both states of vsel, supply_error 5.8 to 8.1
       mV and supply_error_27 0.4 to 2.1 mV (CI run of commit 3829b15), and
       supply_error_mismatch 10.45 mV on five samples at tt. Every row
       without its own corners ran at sf_cold_lowres, and latch_tsr (1.171
       ns) and supply_low_step (0.65 C) miss there and stand on
       signoff/pending. The crossings ran with sf and fs crossings and the
       supply-phase benches (design notes, section 5.3).

The latch bench reaches its operating point only through ngspice's
transient fallback, as signoff notes, because its ring has no stable
operating point. The core and latch benches run only while designing and
in ``make crossings``.
