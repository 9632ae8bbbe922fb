Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each finding below is a case that failed in the plan, with its fix and the run that now covers it. The state column says what that run shows today. Figures of divide, sensitivity, swing, the drift rows and ripple come from `signoff run signoff/prescaler.toml` in .ci/run on commit b8b7455, the drift rows' figures without mismatch from `signoff sim` runs of the same circuit, and block figures from `make sim` runs of the named bench. All are from the schematic with estimated wire loads. Cases R2-1 and R2-2 come from a second reading of the plan. A state marked CI comes from `.ci/run` on a clean clone of commit ee62832, with the 4/5 core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - DR1
     - serious
     - A tracking OR master with both inputs low leaks part of its tail, so its swing is low, and the OR masters are the slowest latches of the loop.
     - Each latch's swing is read while it holds, with the clock stopped in each phase in turn. The OR devices (12 um against a 20 um VMID device) steer 93% of the tail with both inputs low. Series gating was not used, because a fourth stacked device does not fit under 1.62 V.
     - swing at tt: held swing 399.5 to 401.5 mV, tracking OR master 345.9 mV (87%). At ss_hot 402.3 to 406.1 mV and 351.7 mV. divide at ss_hot: 128 and 129 at 2.5 and 3.0 GHz (schematic).
   * - DR2
     - serious
     - A SAR that keeps a bit on CMP high ends on the largest code below 400 mV, not the nearest, which uses the whole 1 LSB allowance.
     - While CAL is high a half-LSB finger of the DAC is dumped instead of feeding VBN, so the replica carries half an LSB less than a core latch will once CAL falls, and the search rounds to the nearest code.
     - bias_dac: the CAL shift is 0.50 to 0.52 LSB at tt, ss_cold and ff_cold. The swing bench's search through the comparator and the divide bench's sweep both give code 15 at tt and 12 at ss_hot. calibration (SAR through d_cosim, CI): code error 0 at the five corners and at three crossings, the tie margin 0.21 to 0.89 LSB (build/cal/run15, run04). With VREF moved 4 mV either way the code stays within one LSB of the sweep's (build/cal/run06_vref). sar_bench, thresholds 0.3 and 0.7 LSB above every code in both orders: 0 failures. Met.
   * - DR3
     - serious
     - The StrongARM's kick moves VREP, and a comparator clock left running kicks VMID during division.
     - Equal 2.5 kohm, 0.8 pF filters sit on both comparator inputs. The comparator clock is gated by EN, tied to CAL. VMID comes from a second leg that the comparator does not load.
     - swing at tt, read from the search's waveform: at the comparator's clock edge VREP moves 16.2 to 17.8 mV peak to peak (vrep_kick_mv) and the comparator's side of the filter 56.9 to 60.6 mV (filtered_kick_mv). The search's code still equals the sweep's (15 at tt). The start-up run with CAL_CLK running throughout (make startup_calibration, extracted core, build/cal/run11 to run14): the prescaler divides by 128 through the whole search and by 129 after MC falls at every corner, and VMID moves 4.5 to 5.9 mV peak to peak at the comparator's edges against 4.6 to 5.9 mV at the same edges once dividing. Met.
   * - DR4
     - serious
     - A model with one latch delay misses the OR masters and the loaded FF2 slave, so its fmax is 13 to 29% high.
     - The model takes cml_latch_or's delay apart from cml_latch's.
     - model (CI): the OR master, the plain latch, the FF2 slave with Q2's fanout and the toggle latch each take their own delay fit. The model's fmax is 2.4 to 7.4% below the drawn core's at the five corners (build/model/run12, run13). Met.
   * - DR5
     - serious
     - A patch to a drawn block's netlist never reaches its extracted view, so a circuit fault there has no check.
     - core45 gets its own configuration of kind analog with the layout fault. Circuit faults go into blocks that stay schematic.
     - signoff/core45.toml (CI): drc, lvs, pex and core_divide pass, and the planted crossed hold pair (fault_layout_cross) fails lvs. The circuit faults fault_replica_load and fault_strongarm_inputs sit in cells/bias.spice and cells/strongarm.spice, which stay schematic, and are caught by swing_high and swing_low. fault_replica_load also moves the model's calibrated swing from 397.5 to 444.1 mV at tt (row model_swing), and fault_sar_polarity fails sar_bench (CI of ee62832).
   * - DR6
     - serious
     - Slow transistors with low passives at -40 C need about 1.21 Inom, and tails in triode would pin the code at 31.
     - The headroom table applies at that crossing too, with a trim code of 2 to 29.
     - See RV1 below: fs_lowres_cold is a corner of the project's configuration, and the other crossings were run once on the schematic (doc/datasheet.rst, section "Crossings"); signoff/crossings.toml now runs ff_highres_hot and sf_highres_hot in CI (RV7, RV8).
   * - DR7
     - serious
     - A single-ended amplifier and two inverters move their edge about 12 ps with 50 mVpp ripple, against an 8 ps share.
     - The converter keeps the decision differential up to one sized CMOS stage (a pair with mirrored push and pull into one inverter).
     - cml2cmos_ripple at ss_hot (make sim): 5.6 ps rising, 1.5 ps falling. ripple at ss_hot: 15.2 ps in the first landing, now met (see RV2 below).
   * - DR8
     - serious
     - A 0.15 mA VBN diode behind heavy decoupling settles too slowly for a 20 ns SAR cycle.
     - The VBN diode carries 0.5 mA at code 13, behind 7.2 pF.
     - bias_dac at tt: VBN time constant 2.5 ns, a 50 mV supply step moves VBN 0.35%. ripple at ss_hot (whole circuit, schematic): VBN moves 5.5 mV peak to peak (0.7%) with the 50 mVpp ripple, mostly as a kick at each ripple edge.
   * - DR9
     - serious
     - Rounding, unequal load heads, VREF taken ahead of the supply resistance and small devices left the swing budget unclosed.
     - Every load is cml_load, two equal 500 ohm res_high_po segments 2 um wide. VREF is taken from the VDD pin in every bench. The comparator pair is 16/0.5 um (8 um2), 2.1 mV offset sigma.
     - swing with 20 mismatch samples: lowest 370.5 mV and highest 428.7 mV at tt, 366.4 and 427.2 mV at ss_cold, 371.7 and 432.6 mV at ss_hot, 372.5 and 428.9 mV at ff_cold (schematic).
   * - DR10
     - minor
     - An arbitrary counter state puts the first OUT edge up to 51 ns late.
     - divide and ripple set the core, toggle and counter state with .ic (count 01110), and the README lists each bench's measured CPU minutes.
     - divide at tt: the first OUT edge comes at 5.0 ns.
   * - DR11
     - minor
     - A mode_buf that compares M with VMID leaves MB about 0.35 V below VDD in one state.
     - mode_buf is a pair on M and MN from the decode.
     - core45_tt: MB's low level is 0.396 V below VDD at tt. divide at tt and ss_hot: 129 (schematic).
   * - DR12
     - minor
     - The specification lists the input buffer first, though the calibration sets the design apart.
     - No change. The bias block and the comparator landed with every other block.
     - divide at tt: 128 and 129 with the sweep's code (schematic).
   * - R2-1
     - serious
     - After one calibration at -40 C the chip warms to 85 C with CODE fixed. A drift of about 25 mV would exceed the 4.7 mV left in the budget.
     - The swing bench can trim at one temperature and read the held swing at another (parameter read_temp). The project's rows drift_low and drift_high trim at -40 C and read at 85 C with the code held, with 20 mismatch samples, at tt, ss_cold and ff_cold. The chip must recalibrate, with the synthesizer idle, after its temperature has moved 50 C from the last calibration, which keeps the drift within the budget's 4.7 mV.
     - drift_low and drift_high (CI run, schematic, 20 samples): tt 372.3 to 436.4 mV, ss_cold 371.7 to 432.5 mV, ff_cold 366.1 to 430.4 mV, all met. Without mismatch at tt the swing moves from 397.0 to 398.7 mV at -40 C to 403.3 to 405.7 mV at 85 C with code 15. make drift prints the same run without mismatch at three corners.
   * - R2-2
     - serious
     - A half-LSB branch that adds current during CAL shifts the trim the wrong way, and calibration_code still reads 1 LSB.
     - CAL lowers the replica's current by half an LSB (the dumped DAC finger of DR2). The direction is written in cells/bias.spice.
     - cal_half_lsb, a row of the project's configuration on bias_dac: CAL high lowers the replica's swing by 0.501 LSB at tt, 0.500 at ss_cold, 0.504 at ss_hot and 0.504 at ff_cold at the code nearest 400 mV (limit 0.4 to 0.6, so a branch that adds current fails it). bias_dac: the closest code and the emulated SAR's code agree at tt, ss_cold and ff_cold. The check that the SAR's code equals the sweep's nearest code, but at a near tie, is not built yet, because the calibration bench is not.

Review of the first landing
---------------------------

The cases below come from a review of the first landing's runs. Figures named CI come from `signoff run signoff/prescaler.toml` in `.ci/run` on a clean clone of commit ee62832, with the 4/5 core extracted from its layout and the other blocks from their schematics. Other figures come from `signoff sim` runs on the schematic core, named by their folders under build/ as the design notes record them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - RV1
     - serious
     - Slow transistors with low passives at 1.62 V and -40 C pushed the trim code to 31 and left core tails at 0.10 V at the clock crossing.
     - Latch tails 34 um (mode_buf 17 um, the replica and VMID leg the same), the input buffer's common-mode resistor removed and its tail trimmed, so the clock's common mode rises to VDD - 0.60 to 0.65 V once trimmed. The replica's clock level is VDD - 0.37 V. Clock devices 14 um wide, which takes 11 mV off their gate-source voltage.
     - Rows trim_range_low, trim_range_high and tail_headroom (20 samples, the four corners and fs_lowres_cold, CI): met, trim codes 7 to 25, tails 0.159 V at worst (fs_lowres_cold) after the clock devices went from 12 to 14 um (attempt 2 in doc/design_notes.rst; 0.147 V before). The other three crossings on the schematic: codes 5 to 26, tails 0.160 V or more (doc/design_notes.rst, build/front/run62 and run63).
   * - RV2
     - serious
     - ripple at ss_hot was 15.2 ps against 15 ps.
     - The headroom of RV1, and the toggle's common-mode drop lowered to 1.33 kohm.
     - ripple at ss_hot: 12.0 ps on the schematic (build/front/run70), 12.88 ps with the core extracted and 14 um clock pairs (CI), met.
   * - RV3
     - serious
     - OUT was B4 after four ripple flip-flops and moved 230.7 ps peak to peak with supply ripple.
     - The block retime samples B4 with a CML flip-flop on B0's falling edge and converts it with a second cml2cmos. async16's last bit is clocked from B0N with a carry, so B4 moves 0.6 to 1.3 ns after B0.
     - retime_tt (signoff sim, build/retime/run34, schematic): setup margin 1384 ps at ss_cold and 3 GHz, hold margin 577 ps at ff_cold. ripple reads B0 and OUT, edge_pp_ps is the worse of the two (12.88 ps in CI; OUT 9.8 ps on the schematic). divide_3g rows (CI): 128 and 129 at ss_cold and ss_hot, met.
   * - RV4
     - moderate
     - With no input the core ran free (Q2 1.2 to 1.9 GHz).
     - GN is biased about 2% of VDD below GP, so the clock rests with CKP high.
     - Met then by row idle_static (noinput, CI of ee62832), at the four corners and fs_lowres_cold. Superseded by RV12: the offset was taken out, the prescaler got EN, and with EN high and no input the core now runs free at the frequency the datasheet states.
   * - RV5
     - moderate
     - The swing bench held the clock at one level only.
     - The swing bench takes the clock's common mode from an idle input buffer and its amplitude from the parameter ckamp. The input pair got shared-drain fingers, which gives 5% more clock at 0.2 Vpp.
     - Rows swing_clock_low and swing_clock_high at ss_hot, 20 samples, at 0.152 and 0.365 V a side (what 0.2 and 1 Vpp give into the drawn core with 14 um clock pairs): 360.3 and 434.5 mV, met (CI), with 0.3 mV left at the low end.
   * - RV6
     - minor
     - The comparator's NOR latch rested at a metastable 0.72 V while CAL was low.
     - A 4 um pfet gated by EN pulls OUT_B high, so CMP sits low while CAL is low.
     - divide at tt: CMP at 0.000 V, supply current 9.7610 mA against 9.7612 mA before (build/retime/run16 and run17, schematic core).



Review of the drawn core and the calibration logic
--------------------------------------------------

The cases below come from a review of the drawn core and the calibration logic at commit d230878. Figures named CI come from `.ci/run` on a clean clone of commit 5851b79 with an empty HOME, with the 4/5 core extracted from its layout; signoff/crossings.toml holds the two crossings. Other figures come from `signoff sim` runs on the schematic, named by their scratch runs as the design notes record them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - RV7
     - serious
     - With no input, 3 of 10 mismatch samples ran free at ff with high passives, 1.62 V and 85 C. The VDD-divider offset left 2.5 mV of hold margin there, and idle_static ran without samples over 30 ns.
     - GN's bias sat below GP's by a VBN mirror current (XMOFF) through a 1.41 um res_high_po (XROFF, l=28), so the offset followed I x R and the buffer's gain. It gave 33 to 40 mV at the gates over the corners and crossings, five sigma of the core's own start offset at that crossing. The noinput bench ran the input buffer, core, toggle and converter on the trimmed VBN, with 200 ns at rest and then a slow input that read the hold margin.
     - Row idle_static (CI): no Q2 crossing in 200 ns at the five corners; idle_hold 15.9 to 22.1 mV (at least 9 mV). signoff/crossings.toml at ff_highres_hot, 20 samples (CI): no Q2 crossing, hold margin 8.9 mV in the worst sample and 12.9 mV on average against a 2.49 mV sigma of the core's start offset. fault_idle_hold (XMOFF removed) is caught by idle_static. sensitivity at 0.2 Vpp divides at tt (CI), ss_cold, ff_cold and fs_lowres_cold, but not at ss_hot, where 0.3 Vpp divides (scratch runs sens, sens03); that miss is in signoff/pending with three attempts. The 0.1 Vpp stretch rows stayed pending: the offset left 0.1 Vpp no room. Met for the hold at 5851b79. Superseded by RV12, which took the offset, its rows and fault_idle_hold out.
   * - RV8
     - serious
     - The swing rows held by less than a millivolt at their fixed seeds (drift_high 439.7 mV, swing_clock_low 360.3 mV), and drift_high read 441.1 mV at sf with high passives, 1.62 V. The random spread was 8 to 10 mV sigma.
     - The spread was taken apart (scripts/swing_parts.py, design notes "Spread of the held swing"). Tails at L = 1 in six 8.5 um fingers, the VBN diode at L = 0.75 so that a cold trim drifts least, a replica load of four units, and the load unit in the characterized 2.85 um res_high_po. An off clock device in the replica was tried and taken out.
     - CI, 20 samples, worst sample and sigma: swing_low_mismatch 378.9 mV (5.7), swing_high_mismatch 422.1 mV (6.8), drift_low 380.9 mV (5.8), drift_high 422.6 mV (6.2), swing_clock_low 365.4 mV (5.0), swing_clock_high 424.1 mV (7.0); crossings.toml at sf_highres_hot 390.3 and 423.6 mV. Every row keeps at least 5 mV from its limit, which closes drift_high_crossing. The random sigma of a held read fell from 9.3 to 5.8 mV at tt on the schematic. Met.
   * - RV9
     - moderate
     - The tracking OR masters reached 322.8 mV at ss_hot and 306.9 mV at ff with high passives, 85 C, against 340 mV, and no row read them.
     - OR inputs 14 um against a 28 um VMID device, which keep 85% of the tail on the inputs with one high.
     - Row or_track (CI, 20 samples, five corners): 347.7 mV at worst (ss_hot, sample 6, sigma 8.5). Met.
   * - RV10
     - moderate
     - The drawn loads were A B A B without dummies in a 2 um width that the generator had to be forced to, with the outputs tapped differently and the clock phases on different buses (m1 10.9%, q1 10.3%, CKP/CKN 8.7% apart).
     - Loads A B B A with a dummy at each end in 2.85 um res_high_po, every second device turned round so both outputs sit over source stripes, and clock tracks that swap places between the third and fourth latch. scripts/pair_caps.py prints the pairs' capacitances from the extraction.
     - scripts/pair_caps.py on the extraction: CKP/CKN 21.26/21.25 fF, m1 3.2%, q1 1.3%, m3 0.4% apart (10.9%, 10.3% and 9.9% before); q3 stays 31.6% apart because only Q3P drives a gate. signoff/core45.toml (CI): DRC, LVS, extraction and core_divide pass, fault_layout_cross caught, 5886.2 um2. Met.
   * - RV11
     - minor
     - The sensitivity curve came from an ideal 0.5 mA and 20 fF in place of the toggle, and benches/calibration.py's measurement had no test.
     - The sweep runs the bench sensitivity_core: the bias block trimmed as the chip trims, the input buffer, the core and the toggle with its converter. tests/test_calibration.py tests the calibration bench's reading with known answers and bad files.
     - scripts/sensitivity_sweep.py on the extracted core at tt: 0.2 Vpp at 2.5 and 3.0 GHz, 0.3 Vpp at 3.5 GHz, no division at 5.0 GHz (build/sensitivity/extracted on the circuit of 5851b79), redrawn in doc/sensitivity.png; the clock at 3 GHz and 0.2 Vpp is 0.159 V a side against the old plot's 0.165 V. tests/test_calibration.py runs in `make unit`. Met.


Review of the margins landing
-----------------------------

The cases below come from a review of the margins landing (commit dc96095). Figures named CI come from `.ci/run` on a clean clone of commit 73ac931, with the 4/5 core extracted from its layout. Other figures come from `signoff sim` runs, named by their folders under build/.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - RV12
     - serious
     - The input offset that held the core still with no input (36.2 mV at the gates at tt) had to exceed the core's start band (17.9 mV), and every input had to drive the clock back through both. With it 0.17 Vpp divided at tt and 0.2 Vpp failed at ss_hot, without it 0.07 Vpp divided at tt and 0.1 Vpp at ss_hot. No size of offset met both the hold at ff with high passives, 1.62 V, 85 C and 0.2 Vpp at ss_hot.
     - The offset is gone, and both input gates are biased from one node. The prescaler has an enable input EN. EN low cuts bias's reference branch from IREF, pulls the mirror's gate bus to VDD and VBN to VSS, cuts the input buffer's gate-bias divider, parks both converters' outputs low and holds async16 in reset. With EN high and no input the core runs free, at the frequency that the datasheet gives for each corner.
     - CI: sensitivity_200mv_128 and _129 divide at all five corners, and the 0.1 Vpp stretch rows divide at tt. With EN low idle_static reads 0.047 to 0.065 mV, idle_out at most 6e-7 VDD and standby_current at most 0.023 uA (2.12 uA at ff, 1.98 V, 85 C in signoff/crossings.toml). enable_time 138.5 ns at tt and 152.6 ns at ss_cold. fault_enable (bias's EN devices tied as if EN were not wired) draws 282 to 674 uA with EN low at the five corners and is caught by standby_current. The supply current with EN high is 9.79 mA at tt (supply_current_enable, at most 9.88 mA). The free-running frequencies are in the datasheet (make freerun). Met.
   * - RV13
     - serious
     - model_fmax passes because the model bench fits the clock lag at 0.75 of the OR latch's rate, a point chosen on the row.
     - Fit points fixed before any comparison, and the OR master's incomplete steering in the model (the model's next work).
     - Open. model_fmax is met against the drawn core as a fit (CI: 8.98% at ss_hot, 6.62 to 8.98% at the five corners).
   * - RV14
     - serious
     - The model does not divide on its own defaults, because its time constants follow the bench's tick.
     - Time constants in the model's own time unit, tt defaults and EN in the model (the model's next work).
     - Open.
   * - RV15
     - moderate
     - XRCLK in cells/bias.spice and the comparator's two filter resistors were 1 um wide, outside the kit's characterized res_high_po widths. The review's RV7 text gave l = 30 and 35 to 43 mV, and idle_static's text a 5 to 35 ns window.
     - XRCLK is the characterized 1.41 um model at l = 69.5 and each filter resistor the same model at l = 10.15, both at the resistance of the 1 um strips they replace (16.2 and 2.6 kohm at tt). RV7's text gives the final l = 28 and 33 to 40 mV, and idle_static is now a row of the EN-low deck.
     - calibration (CI): code error 0 at the five corners; cal_half_lsb 0.498 to 0.509 LSB; swing rows met. On the swing bench at tt with 20 samples, the 1 um strips in place of either new resistor give the same worst samples within 0.7 mV (scratch copies var_resgen and var_clkgen). Met.
   * - RV16
     - minor
     - Q3 drives a gate on one side only, so Q3P carries 27.77 fF against 20.18 fF on Q3N and crosses VMID 6.8 to 9.1 ps late at tt.
     - A dummy gate on Q3N, routed as Q3P's mirror, with the next layout work.
     - Open. The cycle of 5 comes about 6 ps later, harmless at 2.5 GHz. divide_3g_128 and _129 are met at ss_cold and ss_hot (CI).
   * - RV17
     - serious
     - The documents called model_fmax met, against the drawn core; the specification names the schematic core.
     - Documents and signoff/pending call it unmet.
     - Open. The schematic core divides at 6 GHz at ss_hot, where the model's limit is 3.56 GHz.

Review of the enable plan
-------------------------

The plan's section "Enable and no input" was reviewed against the circuits before EN was built. Figures named CI come from the same run as above.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - EN1
     - serious
     - A pull-down on VMID would short VDD through the VMID leg's load, up to 4.7 mA at ff, 1.98 V. Pulling the IREF pin to VDD would drive the bench's 1 Mohm.
     - No VMID pull-down: with VBN at VSS the leg carries nothing and VMID rests at VDD. A transmission gate cuts the gate bus from the IREF pin, the reference's series device turns off with ENB, and only the bus is pulled up.
     - standby_current (CI): 0.001 to 0.023 uA at the five corners and 2.12 uA at ff, 1.98 V, 85 C. With the reference left running the IREF pin sits 5 to 8 mV below VSS and VDD delivers 0.009 to 0.019 uA, after a pin clamp was added (make standby_iref, build/ds/iref_on2; 19.5 uA from VDD before it, iref_on). Met.
   * - EN2
     - serious
     - With every tail off the converter's node X is set by leakage, so OUT (retime's converter) would rest high or near mid-rail.
     - Each cml2cmos gets EN, a 0.5 um pfet that parks X at VDD and a 0.5 um nfet that holds DC at VSS. The second was added when the first alone left the 2 x mirror drawing 2.6 uA a converter through X at ff, 1.98 V, 85 C.
     - idle_out (CI): B0 and OUT at most 6e-7 VDD with EN low. standby_current as in EN1. ripple at ss_hot 13.39 ps against 12.93 ps before the park devices (CI). Met.
   * - EN3
     - serious
     - The bias needs of the order of 0.2 us to turn on, and a SAR started with EN would decide its first bits on a bias that is still off and hold that code.
     - enable_time is measured on a short chain. The SAR synchronizes EN, waits 20 CAL_CLK cycles (400 ns) with EN high before its first trial, starts again if EN falls before DONE, and ignores EN after DONE. The calibration bench raises EN and releases RST_N together.
     - enable_time (CI): 138.5 ns at tt, 152.6 ns at ss_cold, VBN within 1% at 156 and 162 ns. calibration_time (CI) 665.4 ns with EN and RST_N raised together, code error 0 at every corner. sar_bench (CI): 0 failures in 334 searches with the bias modelled as off for 400 ns after EN rises and EN dropped after every edge of the wait and the search. sar_reset: 0 unknown outputs over 163 releases. Met.
   * - EN4
     - moderate
     - With EN low both sides of every CML pair rest at VDD, so counting sign changes of Q2 judges solver noise.
     - One EN-low deck (benches/standby.sp) with a 50 mV threshold on Q2 and CMOS levels on B0 and OUT, beside the standby current.
     - idle_static, idle_out and standby_current share benches/standby.sp (CI, five corners, 0.97 CPU-minutes a run). Met.
   * - EN5
     - moderate
     - enable_time on the whole prescaler costs 15 to 20 CPU minutes a corner.
     - enable_time runs on bias, inbuf, core45, toggle and converter (benches/enable.sp), and the noinput bench's hold runs left with the offset.
     - enable 0.98 CPU-minutes a run (two runs), standby 0.97 (five runs and one at the crossing). .ci/run of 73ac931: 82.4 CPU-minutes in all, against 202 for dc96095, after the swing and divide benches were shortened (design notes, "CI's CPU time"). Met.
