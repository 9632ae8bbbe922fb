Design notes
============

The prescaler is current-mode logic (CML) up to its counter. An AC-coupled input
buffer drives a 4/5 core of six CML latches, a CML toggle and converter feed a ripple
/16 of kit flip-flops, and a CML flip-flop retimes OUT. Every tail mirrors VBN, which
a 5-bit DAC sets and a SAR trims at start-up until a replica latch swings 400 mV.
Each note below records a failure with its cause, its fix and the run that showed it.
The measured figures are in the datasheet, section "Block characterisation". Runs are
folders under build/, and a bare run name is in the folder that its section names.
Figures are from the schematic unless a note says the core was extracted.


Core and input buffer
---------------------

Every core latch stacks a tail, an lvt clock pair and a data or OR input stage beside
a hold pair, under two load units. The OR masters of FF1 and FF3 are cml_latch_or with
their outputs swapped, so they give the NOR without a fourth stacked device, which
would not fit under 1.62 V. The clock's common mode is VDD minus I x R of the input
buffer's loads, so it follows the trim code. Runs in this section are under
build/front/ unless another folder is named.

Spread of the held swing
~~~~~~~~~~~~~~~~~~~~~~~~

scripts/swing_parts.py splits each held swing that the swing bench reads into the
parts below. Both columns are ``signoff sim`` runs of the swing bench at tt with 20
samples, before at commit d230878 (scratch run old_tt) and after at 0a88a40 with the
VBN diode at L = 1 (scratch run sw).

===================================  ======  =====
Part, sigma over 20 samples (mV)     before  after
===================================  ======  =====
replica (mean 398.7 and 398.6 mV)    3.89    3.63
core less replica                    6.47    3.42
latch to latch                       5.04    2.26
side and state within a latch        3.12    2.22
every held read                      9.33    5.84
lowest read of a sample (min_mv)     8.91    6.02
===================================  ======  =====

The two largest parts were set by the area of the tails and loads. Tails at L = 1 in
six 8.5 um fingers, a replica load of four load units, load segments of the kit's
characterized 2.85 um res_high_po drawn A B B A, and a longer VBN diode (L = 1 in
the run above, 50/0.75 in the design) cut them.

Failures met
~~~~~~~~~~~~

Held swing of the first latch
   A 4 um hold pair and an 8 um clock pair held 336 mV at tt, because the off hold
   device conducted with its source 0.7 V above the substrate and the clock left 5% of
   the tail tracking. An 8 um hold pair and 12 um lvt clock pair gave 370 mV
   (cml_latch_hold).

Input buffer tail in triode
   The first buffer (24 um nfet_01v8 pair, gates at 0.55 VDD) left its tail at 0.13 V
   and drew 1.5 mA instead of 2 mA. An lvt pair at 0.65 VDD leaves 0.42 V at tt and 0.25
   V at ss_cold.

Input buffer gain at 0.2 Vpp
   With 500 ohm loads the buffer gave 0.137 V a side. A larger pair cannot help, because
   a 0.15 um device at 1 mA has about 940 ohm of output resistance. 667 ohm loads, 1.8
   pF coupling and 12 instead of 16 um latch clock pairs gave 0.174 V (core45_tt).

Core tails at the clock crossing
   Row tail_headroom asks for 0.15 V with the clock at its crossing. With the clock at
   VDD - 0.77 V the tails sat at 0.10 V at ss_cold (run15) and the trim picked codes 23
   to 31 (run04). Removing the buffer's common-mode resistor and cutting its tail
   sections from 44 to 41 um raised the clock to VDD - 0.60 to 0.65 V and fixed both
   (run62).

Clock amplitude lost to headroom changes
   38 um buffer tail sections left 0.150 V of clock a side at 0.2 Vpp and ss_hot
   (run24), and a 48 um input pair lost more gain than its smaller drain saved (run28).
   41 um sections keep 0.169 V (run42).

Wider input pair
   Single-stripe pairs of 80 and 96 um gave less clock than 64 um, because their drains
   load it. Shared-drain fingers of 72 um give 0.1774 V a side at 0.2 Vpp and ss_hot
   (build/front/f2x).

Tail headroom on the drawn core
   With 12 um clock devices the extracted core kept 0.147 V at fs_lowres_cold
   (build/hr/a0). 14 um devices, in strong inversion there, gave 0.164 V for 4% of the
   clock at 0.2 Vpp (extracted at ss_hot). 14 um was kept in every latch, the replica
   and the VMID leg (build/hr/sw12, sw14, sw16, wt12 to wt16).

Held swing over the input range
   At ss_hot the held swing read 382, 398 and 404 mV at 0.17, 0.3 and 0.43 V of clock a
   side (run39), because the off clock device still carries a few percent of the tail at
   85 C. A replica clock at VDD - 0.35 V did not help (run49, run55). An off clock
   device in the replica, meant to leak like the core's, lifted the trim cold as well
   and added mismatch (436.9 mV at ss_hot extracted, CI run of 5299f90, scratch runs vA,
   vB), so it was taken out. The 50/0.75 diode gives swing_clock_low 367.1 mV (scratch
   run vC).

Longer tails and the VBN diode
   L = 1 um tails were first dropped, because a code trimmed at -40 C read 352 mV at 85
   C (run32). The cause was the VBN diode left at L = 0.5, since a diode of another
   length than its tails changes the mirror ratio with temperature. With the 40/0.5
   diode, drift_low fell to 360.4 mV over 20 samples (scratch runs d40drift, swing20). A
   60/1 diode turned the drift round to +10.1 mV at ss_cold (scratch runs d60drift,
   ndrift). A 50/0.75 diode leaves +4.5 to -4.3 mV (scratch runs ndrift, nnom) and was
   kept, also as every block bench's stand-in. The clock level mirrors stay at L = 0.5
   with the buffer's tails, whose common mode they follow.

Latch bench clocked at the old level
   cml_latch_tt divided by one with slow transistors and low passives at -40 C (run44),
   with its clock at the old VDD - 0.75 V. The latch benches take the level as
   ``ckdrop`` (VDD - 0.63 V) and divide everywhere (run46).

Tracking OR swing
   With 8 um inputs against a 12 um reference the tracking OR swing was 81% of the held
   swing, because the clock pair's leakage and both inputs count against it. 12/20 um
   gave 89% but read 306.9 mV at ff_highres_hot (run62, run63) against the plan's 340
   mV. Of 12/20, 12/24, 14/24, 14/28 and 10/24 um (scratch runs or_*), 14/28 was kept,
   because wider inputs keep the tail steering with one input high (cml_latch_or_steer).
   or_track then held 346.1 mV at worst (scratch run sw).

Drift at a crossing
   With the core extracted, drift_high read 441.1 mV at sf_highres_hot (build/hr/x). The
   drift rows were then added at that crossing in CI.

Input offset for the idle core (replaced by EN)
   With no input the core ran free (Q2 at 1900 MHz at tt, scratch noinput_off, run10),
   and an ideal gate offset of 20 to 25 mV held it (run11). A 2% of VDD tap on the gate
   divider left 2.5 mV of hold margin at ff with high passives, 1.62 V and 85 C, where 3
   of 10 samples ran free (Design review, RV7). A VBN mirror (XMOFF, 1.3/2 um) through a
   res_high_po (XROFF) then biased GN below GP (rows idle_hold, idle_hold_crossing and
   idle_static_crossing, fault fault_idle_hold). At XROFF l=28 the extracted core kept
   12.9 mV of mean margin and 8.9 mV in the worst sample (CI run of 5851b79). Every
   input had to drive the clock back through the offset and the core's start band, which
   doubled the least input. With the offset 0.17 Vpp divided at tt and 0.2 Vpp failed at
   ss_hot (scratch run sens), and with the divider tap 0.1 Vpp at tt gave no edge
   (build/me/sens01). No size met both the hold and 0.2 Vpp at ss_hot. XROFF l=30 and
   l=25 failed 0.2 Vpp, l=22 left an estimated 4 mV of margin, and a 0.5/0.5 um XMOFF
   with l=26 left 1.4 mV in the worst sample at ss_hot (scratch runs o25, o22, xfin).
   The offset was replaced by an enable input EN. EN low turns every tail off and parks
   OUT low, and with EN high and no input the core runs free. Without the offset the
   extracted core divides 0.07 Vpp at tt and 0.1 Vpp at ss_hot.

Held swing after drift with a large input (open, no row)
   Trimmed at -40 C and read at 85 C with the clock of a 1 Vpp input, the highest sample
   reads 445.4 mV at ss_hot (run56, run74).

Clock common mode (open, no row)
   The trimmed common mode sits up to 50 mV above the plan's VDD - 0.75 V +- 0.1 V, but
   the clock pair keeps 0.19 V or more of drain-source voltage at every corner and
   crossing (cml_latch_tt, run46).


Tracking OR at the hot crossings (open)
   With EN the bias block's and comparator's mismatch draws changed, and the replica's
   part of the held swing's sigma read 5.2 mV at tt against 2.8 mV. At ff and sf with
   high passives, 1.62 V, 85 C the tracking OR masters then read 332.9 and 339.2 mV in
   the worst of 20 samples, 323.9 and 331.0 mV with the clock of 0.2 Vpp, against the
   project's 340 mV (build/signoff/xing). The OR inputs sit in the drawn core, so the
   fix waits for the next layout work, and the miss is in signoff/pending.

Bias and comparator
-------------------

The DAC mirrors IREF into 31 LSB of fixed current and five binary branches, all of one
5.5/1 um pfet finger, and steers each branch into the VBN diode or to VSS. Switching
branches off instead would kick IREF's gate line. A half-LSB finger feeds VBN while
CAL is low, so the search rounds to the nearest code. The comparator is a StrongARM
behind two equal RC filters, with inverters from its latch nodes into a NOR latch.

Failures met
~~~~~~~~~~~~

DAC current depends on device width
   One device per branch (11 to 176 um) gave a DNL of 0.17 LSB and a half-LSB current
   25% high, because the pfet's current per um falls by about 20% from 4 to 180 um.
   Identical 5.5 um fingers give 0.001 LSB (bias_dac).

Steering switches left no headroom
   L = 0.5 switches put the branch drains at 1.37 V at ss and 1.62 V, leaving the mirror
   0.25 V. L = 0.15 switches give 0.9 to 1.1 V, and a matching grounded-gate device
   holds the reference diode at the same drain voltage.

Half LSB injected into the replica
   A fixed 4.52 uA into the replica moved its swing by 0.70 LSB at tt and 0.98 LSB at
   ss_cold, because the replica tail follows VBN by only 0.5 to 0.75 of the mirror ratio
   and the swing LSB shrinks with it. Taking the half LSB out of VBN gives 0.50 to 0.52
   LSB at every corner.

Replica swing folds at high codes
   With its clock level at VDD - 0.55 V the replica's tail went into triode at high
   codes, and the swing peaked at 385 mV at ss_hot, so the search ran to code 31
   (bias_dac). VDD - 0.45 V reached 400 mV at code 12, and the level is VDD - 0.37 V
   (XRCLK).

Comparator decided against its input
   The first trip runs gave a 10 mV wrong-polarity band, because the default timestep
   control took 0.1 ns steps through the 100 ps decision. strongarm_trip sets
   ``trtol=1`` and a 10 ps maximum step.

NAND latch on the latch nodes gave hysteresis
   NAND2 cells on the StrongARM nodes loaded them by their state and gave 12 mV of
   hysteresis. Inverters ahead of a NOR latch leave 0.1 to 0.3 mV.

Offset sigma with a small input pair
   In 12 mismatch samples at tt a 4 um2 input pair gave a 4.6 mV offset sigma. An 8 um2
   pair with 1.2 um2 latch nfets gives 2.1 mV.

Trip point shifts with unequal source impedance (accepted)
   The clock edge kicks both filtered inputs by about 0.1 V. VREP recovers through its 1
   kohm load and VREF through a stiff source, so the trip point moves by 1.2 to 1.7 mV,
   which is counted in the systematic error.

Supply current over budget (accepted)
   The bias block draws 1.51 mA at tt, code 13, against 1.2 mA, of which the dumped
   branches take 0.21 mA.

Comparator latch metastable while idle
   With CAL low the NOR latch rested at its metastable point, CMP at 0.784 V at the
   operating point and 1.795 V after 257 input periods (divide at tt,
   build/retime/run17). A pfet gated by CAL holds CMP at 0.000 V (run16).

Comparator reset lost to the NOR
   A 1 um reset pfet left CMP at 1.26 V at ss_cold (build/retime/run15), because the
   operating point had a second solution with the NOR holding OUT_B low. At 4 um CMP
   reads within 60 uV of 0 V in every divide run (build/retime/run36). Its drain loads
   OUT_B, which moved the rising delay at tt from 584 to 596 ps (run42).


Counter and converter
---------------------

The toggle shifts Q2 down to the level of the lvt clock pairs and divides by two.
cml2cmos keeps the decision differential up to one sized inverter to keep its edge
still under supply ripple. In async16, B1 to B4 move only while B0 is low and the
decode meets B0 last, so M cannot glitch while the bits ripple.

Failures met
~~~~~~~~~~~~

Converter edge moved 10.5 ps with ripple
   The first converter (16 um diodes, 2x pfet mirrors, 1x nfet mirror) moved its rising
   edge 10.5 ps at ss_hot, because the wide mirror drains loaded X and the longer
   pull-down path was slow. 8 um diodes, a 4 um pair and a 2x nfet mirror gave 4.9 ps
   (cml2cmos_ripple).

Converter inverter
   A 1.5/3 um inverter moved the rising edge 8.5 ps at ss and -40 C, because its pfet
   works near threshold while X falls. A 2/8 um inverter gives 7.45 ps at ss_cold. A CML
   level shifter ahead of the pair gave 10.2 ps and was dropped.

M and MN skew
   M and MN from one NAND had MN 83 ps late at tt, and MN from its own nand2_1 had it 91
   ps early. A nand2_4 ahead of M's inverter brings them within 50 ps (conv_tt).

Kit cells simulated from the schematic
   With async16 listed under [library], the kit flip-flops came from the kit's plain
   netlist and the .ic lines on their internal nets failed, because a listed parent
   hides its children's extracted view. async16 and toggle are included instead.

Second OUT edge past the end of the run
   At the ss corners the ripple to B4 takes about 3 ns, and a 60 ns run ended before the
   second OUT edge. conv_tt runs 64 ns.

Counter bench after the last flip-flop moved
   With the last flip-flop clocked from B0N, conv_tt's .ic still assumed a clock from
   B3N, so B4 flipped at the start and conv_tt read 19.84 CP periods
   (build/retime/run24) and 20 (build/front/run47). The master's .ic was set for a high
   clock (build/front/run50, run51, run58).


Output retiming
---------------

retime samples B4 with a CML flip-flop clocked by B0P/B0N and converts the result
with a second cml2cmos, so OUT's edges move with the CML clock and one converter.
Runs in this section are under build/retime/ unless another folder is named.

Failures met
~~~~~~~~~~~~

B4 spread too wide for any B0 edge
   With four ripple flip-flops B4 moved 1.45 ns (ff_cold) to 3.56 ns (ss_cold) after its
   B0 edge against a 2.67 ns B0 period at 3 GHz, so no B0 edge left setup and hold
   margin (scratch bench b4delay, run01, run02). Clocking the last bit from B0N with the
   first moves B4 0.6 to 1.3 ns after B0 (retime_tt, run34).

OUT moved 230.7 ps with supply ripple
   With OUT taken from B4, OUT moved 230.7 ps at ss_hot (Design review, RV3). With
   retime the ripple bench reads 11.97 ps on B0 and 9.79 ps on OUT (run35).


Whole circuit
-------------

Failures met
~~~~~~~~~~~~

Operating points of the whole circuit
   At ss_cold the trim sweep's second operating point failed gmin and source stepping
   and its transient fallback ran past 10 minutes, because at DC the buffer puts every
   latch at the clock's crossing. Each code's point is the start of a 2 ps transient
   whose .ic holds the latches, and all 32 converge.

First phase of the swing read
   At tt and 85 C the swing bench read a slave at 202 mV in the phase before the first
   clock edge, which holds only the operating point's state. Only phases after a clock
   edge are read.

Supply ripple on the whole circuit
   The ripple row (at most 15 ps at ss_hot) read 38.5 ps at first, because the toggle's
   2 kohm drop left its tails at 0.16 V. A 1.67 kohm drop and a 2.25x pull-up mirror
   gave 15.2 ps. The cause was the tails' headroom at ss_hot, and the headroom changes
   gave 12.43 ps (run43) and a 1.33 kohm toggle drop 11.97 ps (run57).


CI's CPU time
   The CI run of dc96095 took 202 CPU minutes, of which the swing bench's 205 runs
   took about 100. Each SAR trial there set its code with alterparam and reset, which
   reloaded the deck and the kit's models, and ran 24 ns though the comparator decides
   at 5 ns. Codes are now set with alter, trials stop at 7 ns and the read runs at a
   200 ps limit with two stops, 8 to 10.5 s a run against 18 to 20 s with the same codes
   and swings within 0.08 mV (build/d_tt_all in the bench's worktree). A 100 ps step in
   the trials moved 5 of 81 tt codes by one, because the step sets how the balanced
   latches settle before the comparator's edge, so the trials keep 20 ps. The divide
   deck's 32 operating points became a bisection of 5 or 6, its long transient runs on
   KLU at a 10 ps limit (a 20 ps limit printed 128.997), 69 s against 222 s at tt with
   the same codes and ratios and idd_ma within 0.001 mA. KLU broke the trim's 2 ps
   transients at some codes, so the search keeps the default solver.

4/5 core layout
---------------

layout/core45.tcl draws the core with the kit's device generators, and its size
table must follow the cells by hand. A one-sided change fails LVS, but ``signoff sim``
does not run LVS, so run lvs before you trust an extracted figure.

.. image:: core45_layout.png
   :width: 100%

Load segments are drawn A B B A with dummies at each end, and every pair is
common-centroid along its row.

scripts/pair_caps.py prints the capacitance of each differential pair's two nets from
the extraction. Before is the layout of c97c69b, after is that of 7c8a19b (scratch
copies, each through ``signoff run signoff/core45.toml``):

===================  =============  ======  =============  ======
Pair                 before (fF)    differ  after (fF)     differ
===================  =============  ======  =============  ======
m1p / m1n            27.83 / 24.96  10.9%   30.55 / 29.59  3.2%
q1p / q1n            18.45 / 20.45  -10.3%  22.21 / 21.92  1.3%
m2p / m2n            22.57 / 23.41  -3.6%   25.12 / 24.75  1.5%
q2p / q2n            18.88 / 18.36  2.8%    25.31 / 25.09  0.9%
m3p / m3n            25.06 / 22.70  9.9%    29.31 / 29.18  0.4%
q3p / q3n            22.95 / 12.74  57.2%   27.77 / 20.18  31.6%
load middle joints   3.0 / 3.4      14%     4.6 / 5.0      9%
CKP / CKN            21.23 / 23.17  -8.7%   21.26 / 21.25  0.0%
===================  =============  ======  =============  ======

q3 stays uneven because only Q3P drives a gate (FF1's OR input B). The middle joints
keep 9% because unit B's two segments lie side by side.

Failures met
~~~~~~~~~~~~

Tail drawn four times too wide
   The first build gave 42 nfet_01v8 devices against 35, because the script passed 32 um
   with nf=4 and the generator's w is one finger's width (signoff extract).

Clock pair halves not in parallel
   LVS found 24 lvt devices against 12, because the TAIL net had no column, got no bus
   and left every clock device its own source. Such a net gets a bus (signoff extract).

Load segments merged
   The extraction showed res_high_po w=4, because the load unit's first segment moved
   only for a positive offset and touched the other unit's segment (signoff extract).

Metal1 area
   KLayout found 94 and Magic 282 met1.6 errors on the 0.067 um2 gate pad of
   single-finger 0.15 um devices. A 0.32 um square widens it (signoff run --only drc).

Taps too far from the data rows
   Magic found 104 LU.2 errors in the data and OR rows, 21 um above the VSS strip. A tap
   strip was added between the hold and data rows (signoff run --only drc).

Stale cells read back in
   A second ``make layout`` drew every device twice from the last build's .mag files,
   and the fault run reported a short instead of the swapped wiring. The script deletes
   the .mag files first.

Extracted swing 27 mV low
   swing at tt read 373 mV extracted against 401 mV on the schematic (run12, run13),
   because the layout still drew XMT at 32 um.

Mode level too high
   With the mode tail in four 4 um fingers MB sat 32 mV low extracted (run18, run19),
   because four 4 um fingers carry 9% less than one 16 um device. Two 8.5 um fingers
   fixed it (run32, run33).

Load row too close to the ring
   The top load segment sat 0.3 um from the ring's tap strip, where poly.9 asks for 0.48
   um (28 errors). The cell's top was raised to 0.6 um above it.

OR reference out of a tap's reach
   The 28 um reference drawn as two 14 um halves made the data row 14 um tall, and Magic
   found 8 LU.2 errors. Four 7 um devices take 7 um off the row.

Outputs 5 to 7% apart
   Mirroring each row's right half put one output's two drains in the middle and the
   other's under the TRACK and HOLD columns. Every second device is turned round
   instead.

Matched clock buses too heavy
   Running every clock column down to the deepest track matched CKP and CKN but added 6
   to 8 fF a net. The tracks swap places, each column stops at its own track and the
   inner CKN gates share one column.

Middle joints 19% apart
   QP's column covers the whole third segment and VDD strips fill the gaps, which leaves
   9%.

Drawn core low after the trim
   swing_low_mismatch at ss_cold read 358.3 mV extracted against 367.8 mV (run37,
   run38), because four 8.5 um tail fingers carry 0.9% less than one 34 um device, which
   the one-device replica did not see. The schematics write every tail as its drawn
   fingers (run43, run44, build/me/sw0).


Enable
------

EN low turns every tail off at its mirror gate: bias cuts the reference branch from
the IREF pin, pulls the gate bus to VDD and VBN to VSS, and the input buffer's
gate-bias divider is cut from VDD. Both converters park their outputs low and async16
is held at 0 by reset flip-flops. Runs are folders under build/ds unless named.

Failures met
~~~~~~~~~~~~

Converter mirror drawing through the parked node
   With only X parked at VDD, the standby current at ff, 1.98 V, 85 C was 5.57 uA
   (stb_x). Each converter took 2.63 uA, because the 12 um pull-up mirror's leakage set
   DC at 0.45 V and the 2 x nmos mirror pulled against the park device (a scratch
   operating point on stb_x's deck with each block on its own supply). A
   0.5 um nfet now holds DC at VSS while EN is low, which leaves 0.89 uA a converter and
   2.12 uA in all (stb_x2). The two park devices moved ripple at ss_hot from 12.93 to
   13.39 ps (build/rip_m).

Reference left running pulled the IREF pin below VSS
   With EN low and the reference still on, the pin fell to -0.57 V, where the gate bus
   switch's nfet turned on and the 20 uA came from VDD through the bus pull-up: 19.5 uA
   at tt and 19.7 uA at ff_cold (iref_on). A 2 um nfet now holds the pin at VSS while
   EN is low, so the pin sits at -8 mV and VDD delivers 0.01 to 0.02 uA (iref_on2).

Enable bench counting cycles of 5
   The first enable run held M high, so B0's periods were 10 input periods and the
   measure found no exact period (build/en_tt). M is held low, and the measure's ratio
   is 8.

Calibration logic
-----------------

Failures met
~~~~~~~~~~~~

Testbench never reset the SAR
   The first sar_bench run reported CODE as unknown, because RST_N started low and its
   first assertion made no edge. It starts high.

Reset test sampled too early
   sar_reset counted 7 unknown bits in the time step of the reset assertion. It counts
   from 0.1 ns after.

Corner slack report
   The corner report stopped with STA-0562, because report_worst_slack of this OpenROAD
   takes no corner. flow/corner_slack.tcl uses report_checks per scene.

Reset released out of step with CAL_CLK
   RST_N reached the SAR's flip-flops directly, so a release close to a CAL_CLK edge
   could violate their recovery time. RST_N now clears the SAR asynchronously, and its
   release passes through a two-flop synchroniser, which the flow leaves untimed (a
   false path in flow/constraint.sdc). sar_reset releases it at 52 phases of CLK with no
   unknown or wrong state (build/h1/make_sar_reset), and DONE comes two edges later
   (build/h1/cal_tt).

Search decided on a bias that was turning off
   With EN synchronized, an EN fall in the last two CAL_CLK cycles of the search reached
   the SAR after its last decision, so DONE rose on a code taken while the bias was
   turning off and held it. DONE now rises one edge after the last decision, once the
   synchronized EN shows that EN was still high at the last comparator edge. sar_bench
   drops EN after every edge of the wait and the search, with 0 failures; without the
   extra edge, hand-made runs of the same bench fail.


Calibration bench and start-up run
----------------------------------

The calibration bench runs the SAR in Icarus inside ngspice through d_cosim, and a
counter then sweeps the code in the same transient, because a d_cosim instance does
not survive a reset. ivlng hands every 1 to XSPICE as unknown, so the bridges
drive unknown high and the SAR is held in reset from time zero.

Failures met
~~~~~~~~~~~~

Replica swing not monotonic at the top
   At ss_hot the swept swing falls by 0.3 mV from code 30 to 31, and the first bench
   stopped there (build/cal/run02_ss_hot). It asks for one rising crossing of 400 mV.

Sweep not settled
   With 15 ns steps the swing still moved 1.1 LSB in the last 5 ns (build/cal/run01). A
   one-code step leaves 0.02 mV after 30 ns, so the step is 25 ns.

Start-up run stopped on MC
   At ss_hot ngspice stopped with "Timestep too small" when an XSPICE flip-flop chain
   dropped MC through a bridge (build/cal/run10_startup_ss_hot). MC comes from two
   dfxtp_1 clocked by OUT.


Real-number model
-----------------

model/prescaler_model.sv models each CML latch as an equation in which the clock sets
the tail's share behind a lag. scripts/model_bench.py takes the parameters from block
decks at the corner it runs. Runs in this section are under build/model/.

Failures met
~~~~~~~~~~~~

Model fmax off by 17 to 54%
   One time constant per latch kind, fitted at 2.5 GHz, read 17% low at tt (run03,
   run06), because the model's swing collapsed where the transistors fail on timing. A
   clock transport delay read 24 to 30% high (run04, run05), and one lag share fitted at
   4 GHz missed by 54% at ff_cold (run08). Each kind's lag was then fitted at 0.7 / (2 x
   OR delay) (run11, run12).

Model fmax off by 10.5% on the redrawn core
   With the redrawn core and L = 1 tails the model read 4.34 GHz against the
   transistors' 4.85 GHz at tt (CI run of 5851b79). More bisection steps and a finer
   frequency search left 10.4%, and a lag share of 0.8 / (2 x OR delay) gave 13.7% at tt
   (scratch runs m1 to m4). 0.75 / (2 x OR delay) gives 6.7 to 9.0% at the five corners
   (scratch run m4) and was kept.

Held latch at its metastable point
   The first code sweep read a held swing of 0 mV, because a holding latch has two DC
   solutions (run01). The sweep steers the latch with a full-swing input.

Parameter name taken by ngspice
   model_delay.sp stopped at ff_cold with "RHS last invalid", because ``last`` is
   reserved by ngspice's parser (run09_ff_cold). The parameters were renamed.

Supply sensitivity half the transistors' (open, no row)
   OUT's rising edge moves 5.55 ps at ss_hot with 50 mVpp square ripple (long_ss_hot)
   against the transistors' 12.5 ps from 10 to 300 MHz, because the model's delay
   against supply is static.

Free running on a slow clock not modelled (open, no row)
   At 0.5 GHz the model divides from 62.5 mVpp against 0.14 Vpp for the transistors,
   because it does not model free running on a slow clock edge.
