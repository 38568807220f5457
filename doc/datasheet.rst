..
   ---------------------------------------------------------------------------
   datasheet.rst  jonosc thermal monitor datasheet
   ---------------------------------------------------------------------------

=====================================
jonosc thermal monitor for SKY130
=====================================

1 Description
=============

jonosc reads junction temperature from -40 to 125 C beside the power stages
of motor-driver and body-control chips. A diode-referenced, dual-phase
current-mode relaxation oscillator turns temperature into a period, and the
conversion counter jonosc_counter counts a 100 MHz clock over 256 periods
(16 with short_conv) into a 16-bit code. After a two-point trim at -40 and
125 C the reading is meant to hold within 2 C from 1.62 to 1.98 V.

The threshold is the voltage VD of diode-connected pnp_05v5 units. The
comparator is source-coupled: M2, M3 and M4 (nfet_01v8_lvt) share one gate,
compare their source nodes and run on the charging current, so no separate
comparator or op-amp draws current. The half period is

.. code-block:: text

   T/2 = Ceff * VD(T) / ICH(T) + tSW(T) + tSR(T)

where Ceff is the capacitor with the charge that the ramp node carries, ICH
the charging current, tSW the comparator delay and tSR the latch and driver
delay (Low Power Current-Mode Relaxation Oscillators for Temperature and
Supply Voltage Monitoring, section 2.1, with the diode voltage in place of
the resistor reference).

The offset of the reference's mirror pair would tilt ICH(T) and bow the
trimmed reading. The two mirror devices are therefore swapped between
their cascodes after every 8th period by a divide-by-16 of OUT, so every
conversion of 16 or 256 periods holds equal time in both chop states and
reads their mean.

jonosc also reads its supply. While sen is high a res_high_po divider
makes VS = VDD / 4, and a buffer holds the source of a fourth matched
device M2S at VS. With vsel high M4's gate moves from VG to M2S's gate, so
the phase while OUT is low compares C2 against VS instead of VD (the same
paper, section 3.3). Conversion A (vsel low) gives TA = 2 tA and
conversion B (vsel high) gives TB = tA + tS, and the supply follows from
tS / tA = 2 TB / TA - 1, which cancels ICH and C. The counter drives sen
and vsel in its combined mode (section 7.2).

2 Block diagram
===============

The analog macro jonosc drives OUT, which the counter samples with its own
clock.

.. code-block:: text

    VDD ─┬──────────────────┬───────────────────────────────────────┬──────────────┐
    jonosc_ref           PB, PC ──► jonosc_core                      jonosc_latch   jonosc_buf
    Banba-type I,                  sense mirror ─► M2 ─ VD ─ 8 x pnp  starved input  ──Q──► OUT ─┬─► jonosc_counter
    chopped mirror,                ICH1 ─► steer ─► M3 ─ C1      R ─►  NOR latch                  │   code[15:0], valid
    start-up, cascode bias         ICH2 ─► steer ─► M4 ─ C2      S ─►  NOR drivers                │
      ▲                            M2, M3 share gate VG           ◄── Q, QN                       │
      │                            M4's gate G4 ◄── jonosc_vsel ◄── VG, or VGS while vsel high    │
      │                            M2S ─ VGS, source VSX                                          │
      │   jonosc_vdiv: VDD / 4 ──► jonosc_sbuf: tap copied onto VSX, M2S bias (on while sen high) │
      └─────────── CH, CHB ◄── jonosc_chop (divide by 16) ◄───────────────────────────────────────┘

3 Pins
======

The analog macro and the counter have the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 60

   * - Pin
     - Cell
     - Direction
     - Function
   * - VDD
     - jonosc
     - supply
     - 1.62 to 1.98 V, fed through at most 10 ohm
   * - VSS
     - jonosc
     - ground
     - ground and substrate
   * - OUT
     - jonosc
     - output
     - oscillator output, full swing, for one sky130_fd_sc_hd flop input
       and 10 fF of wire
   * - SEN
     - jonosc
     - input
     - high powers the divider, the buffer and M2S's bias, full swing from
       a sky130_fd_sc_hd cell; the supply phase settles within 4 us of its
       rise
   * - VSEL
     - jonosc
     - input
     - high puts M4's gate on VGS for conversion B, full swing from a
       sky130_fd_sc_hd cell; only while SEN is high
   * - clk
     - jonosc_counter
     - input
     - 100 MHz count clock
   * - rst_n
     - jonosc_counter
     - input
     - asynchronous reset, active low
   * - osc
     - jonosc_counter
     - input
     - OUT of jonosc, synchronised by two flops
   * - short_conv
     - jonosc_counter
     - input
     - high selects 16-period conversions, synchronised by two flops
   * - code[15:0]
     - jonosc_counter
     - output
     - clk cycles counted over the last conversion, 0xFFFF after a
       watchdog trip
   * - valid
     - jonosc_counter
     - output
     - high while code holds a conversion taken after the hold-off
   * - vsense
     - jonosc_counter
     - input
     - high selects the combined mode, synchronised by two flops
   * - sen
     - jonosc_counter
     - output
     - to SEN of jonosc, the synchronised vsense, moved only in phase 1
   * - vsel
     - jonosc_counter
     - output
     - to VSEL of jonosc, high from the first guard period before each
       conversion B to its last edge
   * - vcode[15:0]
     - jonosc_counter
     - output
     - clk cycles counted over the last conversion B, 0xFFFF after reset
       or a watchdog trip
   * - vvalid
     - jonosc_counter
     - output
     - high while code holds a conversion A and vcode the conversion B
       that followed it, of the same length

4 Operating conditions
======================

The IP is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Count clock
     - 100
     - 100
     - MHz
   * - Supply ramp to 1.62 V
     - 1 us
     - 1 ms
     -

rst_n must be held low until VDD has reached 1.62 V. The counter cannot
see the supply, and the oscillator runs from about 1.4 V on a slow ramp, so
a reset released early would let the hold-off end while the period is still
outside every row.

5 Electrical characteristics
============================

The figures below come from the CI run of commit 3829b15 (``signoff run``
on signoff/jonosc.toml and signoff/jonosc_core.toml), except the 100-sample
row, which comes from ``make montecarlo`` on the circuits of commit
b6e3db9. The
source column names what each figure was simulated on. "Extracted core"
means jonosc_core from its layout (capacitance only) with the other cells
from their schematics. The worst value over the five corners is given
where the row holds at every corner. The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high passives), ff_hot (ff, 1.98 V, 125 C,
low passives), ss_cold_lowres (ss, 1.62 V, -40 C, low passives) and
sf_cold_lowres (slow NMOS with fast PMOS, 1.62 V, -40 C, low passives), and the temperature and supply rows sweep their own range
at the corner's process.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 12 20

   * - Parameter
     - Limit
     - Value
     - Unit
     - Source
   * - Temperature error after two-point trim, -40 to 125 C at 1.8 V
     - 2
     - 0.48
     - C
     - extracted core
   * - Temperature error after trim, 10 mismatch samples at tt
     - 2
     - 0.39
     - C
     - extracted core
   * - Temperature error after trim, 10 mismatch samples at ss_cold and ff_hot
     - 2
     - 0.81
     - C
     - extracted core
   * - Temperature error after trim, 100 mismatch samples at tt (make montecarlo)
     -
     - 0.634 worst, 0.247 mean, 0.144 sigma
     - C
     - extracted core, commit b6e3db9
   * - Temperature error after trim with SEN high (conversion A)
     - 2
     - 0.48
     - C
     - extracted core
   * - Chopped mean period against the static chop states, 32 periods
     - 0.05
     - 0.0016
     - %
     - extracted core
   * - Supply sensitivity of the reading, 1.62 to 1.98 V at 27 C
     - 3
     - 2.53
     - C/V
     - extracted core
   * - Period at tt, 27 C
     - 0.5 to 0.7
     - 0.632
     - us
     - extracted core
   * - Period at every corner
     - 0.25 to 1.5
     - 0.364 to 0.914
     - us
     - extracted core
   * - Settling within 1 % after a 10 us supply ramp, from 1.62 V
     - 20
     - 6.79
     - us
     - extracted core
   * - Analog supply current at 1.8 V, 27 C, tt
     - 20
     - 11.65
     - uA
     - extracted core
   * - Analog supply current with SEN high, 1.8 V, 27 C, tt
     - 20
     - 15.04
     - uA
     - extracted core
   * - Supply reading error after the supply trim, 1.62 to 1.98 V at 27 C
     - 10
     - 2.08
     - mV
     - extracted core
   * - Supply reading error, -40, 27 and 125 C at 1.62, 1.80 and 1.98 V
     - 20
     - 8.13
     - mV
     - extracted core
   * - Supply resolution per A and B conversion pair, an estimate from .noise
     - 2
     - 1.30
     - mV rms
     - extracted core, estimate
   * - Supply phase settled to 0.05 % after SEN rises
     - 30 (hold-off)
     - 3.46
     - us
     - extracted core
   * - VC2 above VS at the S decision, 125 C, 1.98 V
     - at least 0
     - 28.6
     - mV
     - extracted core
   * - M4's gate against the gate it follows, C2's release to the decision
     - 2
     - 0.41
     - mV
     - extracted core
   * - Supply reading error, 5 mismatch samples at tt
     - 20
     - 10.45
     - mV
     - extracted core
   * - Reference current drift, -40 to 125 C
     - 6
     - 1.49
     - %
     - schematic
   * - Reference settling after VDD reaches 1.62 V, ramps of 1 us to 1 ms
     - 10
     - 7.71
     - us
     - schematic
   * - Reference settling, mismatch samples at -40 and 125 C
     - 10
     - 8.97
     - us
     - schematic
   * - Reference loop phase margin
     - at least 45
     - 56.4
     - deg
     - schematic
   * - Latch set-reset delay, 1.62 to 1.98 V
     - 1
     - 1.171 (sf_cold_lowres), 0.935 at the other corners
     - ns
     - schematic, unmet at sf_cold_lowres
   * - Supply slope of the set-reset delay
     - 0.6
     - 0.866 (ff_hot), 0.573 (ss_cold_lowres), 0.537 (ss_cold), 0.492 (tt), 0.042 (sf_cold_lowres)
     - ns/V
     - schematic, unmet at ff_hot
   * - Model period against the extracted core, twelve temperatures
     - 1
     - 0.238
     - %
     - model and extracted core
   * - Model TB with phase 2 on VS against the extracted core, nine
       temperature and supply points (CI run of commit 2e27017)
     - 1
     - 0.405
     - %
     - model and extracted core
   * - Resolution per 256-period conversion, an estimate from .noise
     - 0.15 (stretch)
     - 0.132
     - C rms
     - extracted core, estimate
   * - Core cell area
     -
     - 9 702
     - um2
     - layout

The supply slope of the latch's set-reset delay misses its limit at ff_hot,
and the delay itself misses its limit at sf_cold_lowres. Both stand on the
project's list of open items. The temperature and supply
rows, which carry the delay, are met at every corner. The resolution figure
is an estimate from .noise at a held operating point, because ngspice has
no periodic noise analysis. It includes the comparator's own noise at the
decision, integrated to 1 GHz, which makes it read high.

6 Trim procedure
================

The code is proportional to the period, and the period falls with
temperature. The part is trimmed at two points, with the junction held at
-40 C and at 125 C at 1.8 V, and the two codes CODE(-40) and CODE(125) are
stored by the host. A reading is then

.. code-block:: text

   T = -40 + 165 * (CODE - CODE(-40)) / (CODE(125) - CODE(-40))

in degrees C. Both trim codes must come from 256-period conversions with
valid high. A 16-period code is read against the same two points scaled by
16 / 256, and carries 16 times the quantisation of a 256-period code.

The residual error of the trim is the bow of the period between the two
points, which the temp_error rows judge at twelve temperatures.

The supply reading is trimmed at three points: 1.62 and 1.98 V at 27 C,
and 1.80 V during the 125 C insertion of the temperature trim. At each
point the host stores the ratio r = 2 CODE_B / CODE_A - 1 of a conversion
B to the conversion A before it, and the temperature reading T of that
conversion A. The supply is then

.. code-block:: text

   VDD = a + b * r * (1 + k * (T - 27)) + c * (T - 27)

where a, b and c solve the three trim points exactly and k = -0.00306 per C
is a design constant, the relative slope of the voltage that sets tA. The
third point fits the temperature slope of the phase tails, since the tail
of the VS phase follows VSW - VS. The procedure is in tcl/trim.tcl, and the
supply_error rows judge it at 1.62, 1.80 and 1.98 V and -40, 27 and 125 C.

7 Conversion counter
====================

7.1 Operation
-------------

jonosc_counter synchronises OUT (pin osc) and short_conv through two flops
each, and counts clk cycles from one rising edge of the synchronised osc
to the 256th rising edge after it, or the 16th while short_conv is high.
At the end of a conversion the count is loaded into code and valid is
asserted. The next conversion starts at the same edge, so codes follow
each other without a gap. Edges are detected from the third clk cycle
after the release of rst_n, so an OUT that is already high at the release
is not taken for an edge. A change of short_conv during a conversion
deasserts valid, and the next conversion runs in the new length. While
vsense is low the counter works in this temperature mode only, and sen,
vsel and vvalid stay low.

After reset or a watchdog trip valid stays low, and the first conversion
starts only after a hold-off of 3 000 clk cycles (30 us), counted from the
later of the release of rst_n and the first synchronised osc edge. The
oscillator may take up to 20 us after 1.62 V to settle within 1 %, and a
16-period conversion lasts only about 10 us. During the hold-off a change
of short_conv sets the length of the first conversion and does not
restart the hold-off.

7.2 Combined mode
-----------------

With vsense high the counter reads temperature and supply in turn. After
the hold-off it repeats the sequence below, in which every conversion
counts N whole periods of OUT (256, or 16 with short_conv).

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Step
     - vsel
     - Action at its end
   * - Conversion A
     - low
     - code is loaded, valid is asserted and vvalid deasserted, vsel rises
   * - Two guard periods
     - high
     - none, M4's gate settles on VGS
   * - Conversion B
     - high
     - vcode is loaded, vvalid is asserted, vsel falls
   * - Two guard periods
     - low
     - none, M4's gate settles on VG

sen follows the synchronised vsense, and sen and vsel move only on the clk
edge after a synchronised rising edge of OUT. That edge falls in phase 1,
while C2 is held in reset, so M4's gate moves while C2 cannot ramp and has
at least 100 ns to settle. Only reset and a watchdog trip lower sen and
vsel at once, since no further edge may come.

A synchronised change of vsense or short_conv discards the conversion
under way and deasserts valid and vvalid at once. sen and vsel take their
new levels at the next phase-1 edge. After a change of vsense the 3 000-cycle
hold-off restarts from that edge, because the divider, the buffer and the
bias of M2S start from off. The sequence always restarts with a
conversion A.

A pair is read while vvalid is high. code then holds a conversion A and
vcode the conversion B that followed it, both of the same length and with
no event between them. vvalid falls when the next conversion A loads code,
so code and vcode must be read in the same clk cycle, or vvalid must be
seen high again after both are read. The supply follows from the ratio
r = 2 vcode / code - 1 and the temperature reading of code through the
supply trim of section 6.

The counter's RTL was also run on the whole circuit in ngspice (cosim
bench, with the hold-off shortened to 500 cycles for the run), through the
hold-off, A, B and A with short_conv high. At every corner code and vcode
lay within 0.62 counts of the sums of the 16 periods measured on OUT, and
VSEL never moved while OUT was low (``signoff sim`` of commit be89146 at
each corner, jonosc_core extracted and the other leaves from their
schematics).

The supply figures below hold for 256-period pairs. One count of a
16-period code is about 6 mV of VDD at tt and 7 mV at ff_hot, so a
16-period pair carries about 4 mV rms and 14 mV worst from counting alone.
The counter's own share is the difference between the supply read from the
counted codes and from the model's exact period sums of the same windows,
from the logic bench of commit 8c16109 (``signoff sim`` at tt) over 32
long and 39 short pairs at -40, 27 and 125 C and 1.62, 1.80 and 1.98 V.
The transistor-level figures come from the CI run of commit 3829b15 (worst
over the five corners), with jonosc_core extracted and the other leaves
from their schematics. The counter's share compares the RTL with the model.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - 256 periods
     - 16 periods
     - Limit
     - Unit
   * - Supply error after the supply trim, 1.62 to 1.98 V at 27 C
     - 2.08
     -
     - 10
     - mV
   * - Supply error, -40, 27 and 125 C at 1.62, 1.80 and 1.98 V
     - 8.13
     -
     - 20
     - mV
   * - Supply resolution per pair, an estimate from .noise
     - 1.30
     -
     - 2
     - mV rms
   * - Counter's share, counted codes against exact sums
     - 0.326
     - 4.861
     - 0.5 (256 periods only)
     - mV

7.3 Watchdog
------------

The watchdog deasserts valid and vvalid, forces code and vcode to 0xFFFF,
lowers sen and vsel and returns the counter to its first state when either
limit below is reached. It covers conversions A and B alike, since TB lies
within the longest legal period. The overrun
limit applies only while a conversion runs, so it can never trip during the
hold-off.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Limit
     - 256 periods
     - 16 periods
   * - clk cycles without a synchronised osc edge
     - 512
     - 512
   * - clk cycles in one conversion (overrun)
     - 38 400
     - 2 400

7.4 Timing
----------

The counter's timing at 100 MHz is given below. The measured figures come
from the logic bench of commit 8c16109 (``signoff sim`` at tt), around the
real-number model at the logic bench's hand-written typical tables
(tests/cases/model_typical.txt and model_typical_supply.txt, periods TA of
629.8 ns and TB of 544.8 ns at 27 C and 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Parameter
     - Value
   * - Synchroniser latency of osc, short_conv and vsense
     - 2 clk cycles, plus 1 for edge detection
   * - Conversion A, 256 periods, 27 C, typical
     - 161.2 us (code 16 122)
   * - Conversion A, 16 periods, 27 C, typical
     - 10.1 us (code 1 008)
   * - Conversion B, 256 periods, 27 C, 1.8 V, typical
     - 139.5 us (vcode 13 946)
   * - Conversion B, 16 periods, 27 C, 1.8 V, typical
     - 8.7 us (vcode 871)
   * - One pair with its four guard periods, 256 periods, typical
     - 303.0 us
   * - One pair with its four guard periods, 16 periods, typical
     - 21.1 us
   * - Hold-off after reset, a watchdog trip or a vsense change
     - 3 000 clk cycles
   * - sen and vsel after a rising edge of OUT
     - 4 clk cycles at most
   * - valid and vvalid deasserted after a short_conv or vsense change
     - within 3 clk cycles (21 to 29 ns seen)
   * - valid deasserted after osc stops
     - 512 to 516 clk cycles after the last rising edge
   * - code, vcode, valid, vvalid, sen and vsel in reset
     - 0xFFFF, 0xFFFF and low, asynchronously

7.5 Outputs
-----------

The counter has no programmable registers. Its outputs hold the states
below.

.. list-table::
   :header-rows: 1
   :widths: 32 10 18 10 30

   * - State
     - valid
     - code
     - vvalid
     - vcode
   * - In reset, after a watchdog trip
     - 0
     - 0xFFFF
     - 0
     - 0xFFFF
   * - Waiting for the first edge, hold-off, first conversion
     - 0
     - 0xFFFF
     - 0
     - 0xFFFF
   * - After a conversion A, or any conversion with vsense low
     - 1
     - clk cycles of the conversion
     - 0
     - the last vcode
   * - After a conversion B
     - 1
     - the conversion A before it
     - 1
     - clk cycles of the conversion
   * - After a short_conv or vsense change
     - 0
     - the last code
     - 0
     - the last vcode

7.6 Implementation
------------------

The counter is synthesisable SystemVerilog (rtl/jonosc_counter.sv). It is
taken through the stock OpenROAD flow for sky130hd by ``make flow``, with
setup repaired at the slow corner (ss, 100 C, 1.60 V) and hold at the fast
corner (ff, -40 C, 1.95 V), and timed with a 5 % derate on cells and nets.
With the combined mode the routed counter has 2.012 ns of worst setup slack
and 0.140 ns of worst hold slack over the slow and fast corners with the
derate, and no router violation (flow bench of commit 8c16109, ``signoff
sim`` at tt).

8 Typical curves
================

The curves below come from ``make plots`` on the circuits of commit
3829b15, which runs the temp_error and supply benches through ``signoff
sim`` with jonosc_core extracted (capacitance only) and the other cells
from their schematics. Each plot names its runs in its footnote.

The period falls nearly linearly with temperature at every corner.

.. image:: period_temperature.png

After the two-point trim at -40 and 125 C, the error keeps the shape of the
bow that the trim leaves. The grey curves are the ten mismatch samples at
tt.

.. image:: error_temperature.png

The period changes by at most 0.15 % from 1.62 to 1.98 V at 27 C.

.. image:: period_supply.png

9 Layout
========

jonosc_core is drawn by layout/jonosc_core.tcl with the kit's device
generators on a cell of 96 x 96 um. M3 and M4 are interdigitated with M2 at
the centre and a dummy at each end, the capacitor units form a 2 x 2
common-centroid array, and the mirror units sit in one row with dummies
beside eight pnp units. A substrate ring surrounds the cell. jonosc_ref,
jonosc_latch and jonosc_buf are not drawn yet, and are simulated from their
schematics with estimated wire loads.

.. image:: jonosc_core_layout.png
