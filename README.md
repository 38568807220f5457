# jonosc

jonosc is a thermal-monitor IP for SKY130, placed beside the power stages of motor-driver and body-control chips. It turns junction temperature from -40 to 125 C into the period of a diode-referenced, dual-phase current-mode relaxation oscillator, which a counter reads as a code. After a two-point trim the reading is meant to hold within ±2 C from 1.62 to 1.98 V.

A diode-connected pnp_05v5 sets the threshold VD. The comparator is source-coupled: M2, M3 and M4 (nfet_01v8_lvt) share one gate, compare their source nodes and run on the charging current, so no separate comparator or op-amp draws current. The half period is

    T/2 = Ceff * VD(T) / ICH(T) + tSW(T) + tSR(T)

as in Low Power Current-Mode Relaxation Oscillators for Temperature and Supply Voltage Monitoring (Dai et al.), section 2.1, with the diode voltage in place of the resistor reference.

jonosc also reads its own supply. While sen is high a res_high_po divider makes VS = VDD / 4, a buffer holds the source of a fourth matched device M2S at VS, and with vsel high M4's gate moves from VG to M2S's gate VGS, so the second phase compares C2 against VS instead of VD, as in section 3.3 of the same paper. The counter alternates conversion A (vsel low, TA = 2 tA) and conversion B (vsel high, TB = tA + tS), and the supply follows from the ratio tS / tA = 2 TB / TA - 1, which cancels ICH and C, through a three-point supply trim (tcl/trim.tcl).

## 1 Block diagram

The signal path is shown below.

```
 VDD ─┬──────────────────┬───────────────────────────────────────┬──────────────┐
 jonosc_ref           PB, PC ──► jonosc_core                      jonosc_latch   jonosc_buf
 Banba-type I,                  sense mirror ─► M2 ─ VD ─ 8 x pnp  starved input  ──Q──► OUT ──┬──► counter
 chopped mirror,                ICH1 ─► steer ─► M3 ─ C1      R ─►  NOR latch                   │
 start-up, cascode bias         ICH2 ─► steer ─► M4 ─ C2      S ─►  NOR drivers                 │
   ▲                            M2, M3 share gate VG           ◄── Q, QN                        │
   │                            M4's gate G4 ◄── jonosc_vsel ◄── VG, or VGS while vsel high     │
   │                            M2S ─ VGS, source VSX                                           │
   │   jonosc_vdiv: VDD / 4 ──► jonosc_sbuf: tap copied onto VSX, M2S bias (on while sen high)  │
   └──────────── CH, CHB ◄── jonosc_chop (divide by 16) ◄───────────────────────────────────────┘
```
The cells are listed below.

| Cell | Source | Contents |
|---|---|---|
| jonosc_ref | xschem/jonosc_ref.sch | op-amp-free Banba-type current source on res_high_po with both branch mirrors cascoded by twin devices, chop switches that swap the two mirror devices between the cascodes, start-up branch, low-voltage cascode bias |
| jonosc_core | xschem/jonosc_core.sch, layout/jonosc_core.tcl | sense mirror, eight pnp_05v5 units, M2 to M4 and the supply-phase diode M2S in one interdigitated row, charging mirrors, lvt steering pairs, two cap_mim_m3_1 capacitors of two units each, reset switches |
| jonosc_latch | xschem/jonosc_latch.sch | starved, cascoded and level-shifted inputs, NOR SR latch, an unstarved NOR driving each of Q and QN |
| jonosc_buf | xschem/jonosc_buf.sch | two-stage output buffer |
| jonosc_chop | xschem/jonosc_chop.sch | four sky130_fd_sc_hd__dfrbp_1 toggle stages on OUT, so the chop state changes after every 8th period |
| jonosc_vdiv | xschem/jonosc_vdiv.sch | twelve res_high_po units with the tap after three, switched off at the bottom while sen is low |
| jonosc_sbuf | xschem/jonosc_sbuf.sch | two mirror units biasing M2S, a two-stage buffer with an lvt PMOS pair that holds VSX at the tap on M2S's own current, Miller-compensated, off while sen is low |
| jonosc_vsel | xschem/jonosc_vsel.sch | two lvt transmission gates that put M4's gate on VG or VGS |
| jonosc | spice/jonosc.spice | the eight leaves, with estimated wire loads for those that are not drawn; jonosc_static holds the same instances without the divider for the benches that run one chop state |

The pins of jonosc are listed below. sen and vsel come from the counter, and every bench drives them through a sky130_fd_sc_hd__buf_2 (spice/jonosc_control.spice).

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| OUT | output | oscillator output, high while C1 charges |
| SEN | input | high powers the divider, the buffer and M2S's bias (about 3.4 uA) |
| VSEL | input | high puts M4's gate on VGS, so the phase while OUT is low compares C2 against VDD / 4 |

## 2 Results

Every figure below comes from the CI run of commit 3829b15 on 2026-12-23 (`.ci/run` on a clean clone beside ../shared, `signoff run` on both configurations). jonosc_core is drawn, and every bench that holds it simulates its extracted netlist (capacitance only). The other leaves are simulated from their schematics, so signoff labels each analog row "on the schematic". The view column names what the row's bench holds. The worst value over the samples, ramps or temperatures of a row is given at each corner. ss_cold_lowres (ss, 1.62 V, -40 C, low resistors and capacitors) is the corner where the reference current is highest and every VGS largest, so the stacks have the least headroom there. sf_cold_lowres (slow NMOS with fast PMOS, 1.62 V, -40 C, low resistors and capacitors) is where the gates that pass mid-rail levels have the least drive. The rows run with sen and vsel low, except temp_error_sen and supply_current_sen and the supply rows from supply_error_27 to supply_resolution, which run the supply mode (g4_follow in both states of vsel).

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowres | sf_cold_lowres | View | Status |
|---|---|---|---|---|---|---|---|---|
| period_typical (us) | 0.5 to 0.7 | 0.632 | | | | | extracted core | met |
| period_corners (us) | 0.25 to 1.5 | 0.632 | 0.914 | 0.364 | 0.566 | 0.570 | extracted core | met |
| temp_error (C) | 2 | 0.10 | 0.48 | 0.41 | 0.12 | 0.13 | extracted core | met |
| temp_error_sen (C, sen high, the A conversions) | 2 | 0.12 | 0.48 | 0.34 | 0.13 | 0.13 | extracted core | met |
| temp_error_mismatch (C, 10 samples) | 2 | 0.39 | | | | | extracted core | met |
| temp_error_mismatch_extremes (C, 10 samples) | 2 | | 0.81 | 0.72 | | | extracted core | met |
| supply_sensitivity (C/V) | 3 | 1.14 | 1.42 | 0.91 | 2.53 | 2.16 | extracted core | met |
| iref_drift (%) | 6 | 1.36 | 1.49 | 1.32 | 1.39 | 1.40 | schematic (reference only) | met |
| startup (us) | 20 | 4.13 | 6.79 | 4.94 | 6.30 | 5.39 | extracted core | met |
| supply_current (uA) | 20 | 11.65 | | | | | extracted core | met |
| supply_current_sen (uA, sen high) | 20 | 15.04 | | | | | extracted core | met |
| model_agreement (%) | 1 | 0.115 | 0.142 | 0.081 | 0.238 | 0.181 | model against the extracted core | met |
| model_tb (%, TB with phase 2 on VS, -40, 27 and 125 C at 1.62, 1.80 and 1.98 V) † | 1 | 0.158 | 0.228 | 0.119 | 0.405 | 0.312 | model against the extracted core | met |
| ref_phase_margin (deg, worse chop state) | at least 45 | 58.7 | 56.4 | 64.1 | 64.1 | 65.7 | schematic (reference only) | met |
| ref_startup (us, ramps 1 us, 10 us, 1 ms, both chop states) | 10 | 6.46 | 7.71 | 6.32 | 5.45 | 5.20 | schematic (reference only) | met |
| ref_start_mismatch (us, 10 samples at -40 and 125 C) | 10 | 8.22 | | | | | schematic (reference only) | met |
| ref_start_stress (us, 10 samples, sense mirror 2 % weak) | 10 | 6.67 | | | | | schematic (reference only) | met |
| ref_start_mismatch_extremes (us, 10 samples, 1 us ramp) | 10 | | 8.97 | 6.57 | | | schematic (reference only) | met |
| ref_start_stress_extremes (us, 10 samples, 1 us ramp) | 10 | | 8.18 | 6.58 | | | schematic (reference only) | met |
| chop_mean (%, 32 chopped periods against the static states) | 0.05 | 0.0000 | 0.0011 | 0.0004 | 0.0016 | 0.0009 | extracted core | met |
| chop_mean_mismatch (%, 3 samples) | 0.05 | 0.0084 | | | | | extracted core | met |
| supply_error_27 (mV, after the supply trim, 1.62 to 1.98 V at 27 C) | 10 | 0.42 | 0.52 | 0.49 | 2.08 | 1.48 | extracted core | met |
| supply_error (mV, -40, 27 and 125 C at 1.62, 1.80 and 1.98 V) | 20 | 5.78 | 7.39 | 8.09 | 8.13 | 6.06 | extracted core | met |
| supply_error_mismatch (mV, 5 samples, same points) | 20 | 10.45 | | | | | extracted core | met |
| g4_follow (mV, M4's gate against VG or VGS from C2's release to the decision, both states of vsel) | 2 | 0.32 | 0.22 | 0.08 | 0.29 | 0.41 | extracted core | met |
| vs_cross_above_vs (mV, VC2 - VS at the S decision, 125 C, 1.98 V) | at least 0 | 30.8 | 30.6 | 31.1 | 36.1 | 28.6 | extracted core | met |
| vs_settle (us, phase 2 within 0.05 % after sen rises) | 30 | | 3.42 | 3.46 | | | extracted core | met |
| supply_resolution (mV rms per A and B pair, an estimate from .noise) | 2 | 1.03 | 0.99 | 1.19 | 1.08 | 1.30 | extracted core | met |
| latch_tsr (ns) | 1 | 0.832 | 0.908 | 0.766 | 0.935 | 1.171 | schematic (latch only) | pending (sf_cold_lowres) |
| latch_tsr_slope (ns/V) | 0.6 | 0.492 | 0.537 | 0.866 | 0.573 | 0.042 | schematic (latch only) | pending (ff_hot) |
| latch_vsw_ss_cold, latch_vsw_ff_hot, latch_vsw_ss_cold_lowres (V) | 0.92 to 1.37, 0.56 to 1.73, 0.92 to 1.37 | | 1.124 | 0.738 | 1.124 | | schematic (latch only) | met |
| core_headroom (mV, sense mirror VSD) | at least 240 | | 193 | | 186 | | extracted core | pending |
| supply_low_step (C, 1.62 against 1.80 V) | 0.3 | 0.27 | 0.32 | 0.25 | 0.74 | 0.65 | extracted core | pending (ss_cold, ss_cold_lowres, sf_cold_lowres) |
| logic_bench (failed checks) | 0 | 0 | | | | | RTL and model | met |
| logic_conversions † | at least 8 | 183 | | | | | RTL and model | met |
| logic_supply_share (mV, counted 256-period pairs against the model's exact sums) † | 0.5 | 0.326 | | | | | RTL and model | met |
| cosim_code (counts, code against the 16 periods on OUT) † | 2 | 0.560 | | | 0.049 | | RTL on the extracted core | met |
| cosim_vcode (counts, vcode against the 16 periods on OUT) † | 2 | 0.062 | | | 0.300 | | RTL on the extracted core | met |
| cosim_vsel_phase (VSEL edges while OUT is low) † | 0 | 0 | | | 0 | | RTL on the extracted core | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | | RTL | met |
| flow_setup_slack (ns, slow and fast) † | at least 0 | 2.012 | | | | | routed counter | met |
| flow_hold_slack (ns, slow and fast) † | at least 0 | 0.140 | | | | | routed counter | met |
| flow_route (violations) | 0 | 0 | | | | | routed counter | met |
| temp_error_1c (C, stretch) | 1 | 0.10 | 0.48 | 0.41 | 0.12 | 0.13 | extracted core | met |
| temp_error_mismatch_1c, temp_error_mismatch_extremes_1c (C, stretch, same samples) | 1 | 0.39 | 0.81 | 0.72 | | | extracted core | met |
| resolution (C rms, stretch, an estimate from .noise) | 0.15 | 0.083 | 0.098 | 0.062 | 0.092 | 0.132 | extracted core | met |
| core_ramp_tt, core_ramp_ss_cold, core_ramp_ff_hot, core_ramp_ss_cold_lowres (ns) | 244 to 298, 336 to 411, 143 to 175, 266 to 325 | 271.8 | 373.1 | 160.1 | 296.0 | | extracted core | met |

The rows marked † come from the CI run of commit 2e27017 on 2026-12-24, which added the combined mode. The other figures are those of the CI run of 3829b15, and the run of 2e27017 held each of them within a tenth of its margin of the run of 52d3dc3 (tcl/compare.tcl).

signoff/jonosc.toml ends in SIGNOFF OPEN with 46 of 50 spec items met and the lock and faults checks passed. The four open items stand on signoff/pending with their figures: latch_tsr at sf_cold_lowres and latch_tsr_slope at ff_hot, and the own rows core_headroom and supply_low_step, which hold the headroom with margin beyond the specification's supply row. The fifth corner first read a supply error of 169 mV, because M4's gate selector was all but off at 1.62 V with slow NMOS. Its pass devices are now lvt (doc/design_notes.rst, section 7.7), and the trim slope k was taken again from the vsense run on the mended selector. signoff/jonosc_core.toml ends in SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, 784 fF of extracted wiring on a cell of 9 702 um2 (97 x 100 um, doc/jonosc_core_layout.png), and the four ramp rows. The own rows osc_one_q_per_pulse, osc_q_pulse_share, osc_vc1_above_vd, latch_reset_margin and latch_one_q_per_pulse are met at every corner. Mismatch samples read the mean of the two static chop states, and the chop rows hold the chopped period against that mean. `make montecarlo` on 100 further samples at tt (seed 14, on the circuits of commit b6e3db9) read a trimmed error of 0.247 C mean, 0.144 C sigma and 0.634 C worst, 0.680 C at the mean plus three sigma (doc/design_notes.rst, section 2.11). The two resolution rows are estimates from .noise at held operating points, since ngspice has no periodic noise analysis. The supply estimate takes the ICH noise of an A conversion and the B conversion right after it as two adjacent windows of one process, and with the conversions taken as independent it reads 1.80 to 2.12 mV, over its row at both cold corners (doc/design_notes.rst, section 7.5). The supply rows run without mismatch samples, except supply_error_mismatch on five samples at tt.

Seven planted faults are caught, each in a patch applied to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| The reference's bias string turned off | tests/faults/ref_bias_string_off.patch | ref_startup |
| The reference's PTAT resistor drawn twice as wide, so ICH and the period move together | tests/faults/ref_ptat_resistor_width.patch | period_typical |
| One M3 finger tied to C2 in the layout script | tests/faults/core_layout_m3_finger_source.patch | LVS |
| The counter's hold-off started without waiting for the first edge | tests/faults/counter_holdoff_before_edge.patch | logic_bench |
| vsel moved at the falling edge of OUT, inside phase 2 | tests/faults/counter_vsel_in_phase_2.patch | logic_bench |
| The counter armed at once after a change of vsense instead of restarting the hold-off | tests/faults/counter_vsense_no_holdoff.patch | logic_bench |
| The divider's tap drawn at the string's midpoint, so VS sits at VDD / 2 | tests/faults/vdiv_tap_at_midpoint.patch | vs_cross_above_vs |

The crossings of supply, temperature and passives were run with `make crossings` at 52feb80, at 99694a6 and a third time on the circuits of b6e3db9, now on thirteen crossings with eight that pair slow NMOS with fast PMOS or the reverse, and with the supply-phase benches. Their figures are in doc/design_notes.rst, section 5. The third run meets every supply-phase row at every crossing (supply_error 5.7 to 9.2 mV, the G4 gap 0.41 mV at most). It misses latch_tsr at the two sf cold crossings (up to 1.17 ns), latch_tsr_slope at the six hot crossings and at fs_cold_rc_low (up to 1.57 ns/V), and supply_low_step at four cold crossings (up to 0.74 C), as signoff/pending records. What is still open stands on signoff/pending with its figure and reason.

## 3 Counter

The conversion counter jonosc_counter (rtl/jonosc_counter.sv) counts a 100 MHz clock over 256 periods of OUT, or 16 while short_conv is high, and flags each code with valid. After reset or a watchdog trip valid stays low, and the first conversion starts 3 000 clk cycles (30 us) after the later of the release of rst_n and the first synchronised edge of OUT, so that no code is taken while the period still settles. rst_n must be held low until VDD has reached 1.62 V. The watchdog lowers valid and forces code to 0xFFFF when no synchronised edge arrives within 512 clk cycles, or when a conversion passes 38 400 cycles (2 400 with short_conv). The datasheet (doc/datasheet.rst, section 7) gives its timing and outputs.

With vsense high the counter also drives sen and vsel and reads the supply. After the hold-off it repeats conversion A (vsel low, loads code and raises valid), two uncounted guard periods, conversion B (vsel high, loads vcode and raises vvalid) and two more guard periods. sen and vsel move only on the clk edge after a synchronised rising edge of OUT, while C2 is held in reset, except on reset and a watchdog trip. A change of vsense or short_conv discards the conversion under way and lowers valid and vvalid, and a change of vsense restarts the hold-off, since the supply path starts from off. vvalid is high only while code holds an A and vcode the B right after it, of the same length, so a host reads the supply from r = 2 vcode / code - 1 while vvalid is high. The hold-off length is the parameter HOLDOFF_CYCLES (3 000).

The real-number model (model/jonosc_model.sv) computes each half period from the equation above with tables of VD, ICH, Ceff, tSW and tSR against temperature, and with sen, vsel and a real VDD it runs phase 2 on VS = VDD / 4 from a second table of the divider's ratio and offset and the VS phase's own Ceff and tSW. The logic bench (benches/logic_tb.sv) runs the counter around the model in Icarus in both modes, and `make flow` takes the counter through the stock OpenROAD flow for sky130hd (flow/).

## 4 Use

Two commands do all the set-up and the work:

    make run     # period and supply current of the whole circuit at typical
    make test    # tcltest suite, then signoff run on every configuration in signoff/

The project needs these tools on the PATH: ngspice, xschem, magic, netgen, klayout, iverilog, Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME, tclsh with tcltest, make, patch, and `signoff`, the sign-off command of this machine. The PDK is found under $PDK_ROOT (sky130A). `.ci/run` installs the Debian packages that are missing and then runs `make test` with an empty HOME.

Other targets serve the design work and are not part of CI:

    make layout        # draws jonosc_core into build/layout/jonosc_core.gds
    make layout-png    # renders doc/jonosc_core_layout.png from that GDS
    make crossings     # block benches at the corner crossings (crossings/jonosc_crossings.toml), output in build/crossings/
    make flow          # the counter through the OpenROAD flow, output in build/flow/
    make plots         # the datasheet's curves in doc/*.png, from signoff sim runs at the three corners (installs Debian's gnuplot-nox when run as root)
    make montecarlo    # temp_error on 100 mismatch samples at tt (seed 14), with their mean, sigma and worst in build/montecarlo/summary.txt

After a CI run, two scripts read its output:

    tclsh tcl/cputable.tcl build/signoff/jonosc/spec signoff/jonosc.limits.toml   # seconds of every bench at every corner
    tclsh tcl/compare.tcl BEFORE.csv AFTER.csv signoff/jonosc.limits.toml signoff/jonosc.toml   # figures of two runs' spec/values.csv against a tenth of their margin

`signoff run` prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which CI prints, and is not a sign-off.

A full CI run (`.ci/run` on a clean clone with an empty HOME, tools already installed) took 1272 s at commit 2e27017 on this machine with 8 cores, at five corners, 72 s over the 20 minutes that the second release aims at, which stands on signoff/pending as ci_time. The combined mode added the cosim bench at tt and ss_cold_lowres (912 CPU s), the model's supply phase (208 CPU s over five corners) and a longer flow for the larger counter (106 s), and the run's benches took 9 340 CPU s in all against 8 942 s at 52d3dc3, where the benches that did not change took 796 s less (design notes section 9.4). CI took 1197 s at commit 52d3dc3 and 1130 s at commit 0d807f7. Design notes section 8 gives the simulated seconds of every bench at every corner before and after the changes that brought it down from 2137 s at commit 3829b15, and compares every figure of that run with the run before, where all but one stayed within a tenth of its margin. The one figure that moved more (supply_low_step at tt, from the KLU solver) was restored by putting the supply bench back on the sparse solver at 52d3dc3, whose run held all 344 figures within a tenth of their margins. The chopped deck of the chop bench still takes just over 2 minutes at ss_cold in some runs (98 s at 2e27017), which stands on signoff/pending, and the cosim deck takes 465 s at tt, which stands there as ci_cosim_deck. CI took 1654 s at commit 456609e with four corners, 895 s at commit 7e05877 before the supply phase, and 390 s at commit f470ca1 before the chopped reference.
