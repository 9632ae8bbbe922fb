Design notes
============

Core and input buffer
---------------------

The 4/5 core is six CML latches on one clock pair, CKP/CKN from the input
buffer. Every latch has a 0.4 mA tail (nfet_01v8, w=32 l=0.5), an lvt clock
pair, a data or OR input stage, a cross-coupled hold pair and two load units.
The OR masters of FF1 and FF3 are cml_latch_or with their outputs swapped, so
they give the NOR. mode_buf turns the CMOS M and MN into the single-ended level
MB with a 0.2 mA tail and two load units in series.

The figures below come from the schematic (estimated wire loads), with VBN made
by a bench current into the diode. At tt the bench current is 0.5 mA. At ss_hot
0.43 mA stands in for the trim code, which holds I x R at 400 mV for the
1.16 kohm load unit of that corner. The bench core45_tt runs 52 input periods
with a 2 ps step.

=====================================  ========  ========  =======
Figure (core45_tt)                     tt        tt        ss_hot
                                       0.5 Vpp   0.2 Vpp   0.5 Vpp
=====================================  ========  ========  =======
Q2 period with M low (input periods)   4.00      4.00      4.00
Q2 period with M high (input periods)  5.00      5.00      5.00
core45 supply current (mA)             2.48      2.44      2.01
inbuf supply current (mA)              2.13      2.12      1.77
clock common mode below VDD (V)        0.735     0.732     0.705
clock amplitude, each side (V)         0.380     0.174     0.316
lowest held latch swing (mV)           376       341       295
lowest latch tail voltage (V)          0.32      0.32      0.19
CPU time of the run (s)                5.7       5.6       5.6
=====================================  ========  ========  =======

At 3.0 GHz the core divides by 4 and 5 at tt (0.5 and 0.2 Vpp) and at ss_hot.
At ss_hot it still divides at 4 GHz and fails near 6 GHz. The OR latch, read
with its clock held at 0.15 V a side, steers 93% of its tail to the reference
with both inputs low at tt and at ss_hot, which is 89% of its held swing.

The lowest held swing is read in the running core an eighth of a period before
each latch leaves its hold. It is lowest in the OR masters at ss_hot (295 mV),
whose hold pair does not finish restoring the tracked 89% within half a period.
With the clock stopped, cml_latch_hold reads 370 mV at tt with the clock at
0.15 V a side and 384 mV at 0.3 V a side, at the uncalibrated 0.5 mA.

Failures met
~~~~~~~~~~~~

Held swing of the first latch
   With a 4 um hold pair and an 8 um clock pair, a held latch showed 336 mV at
   tt. The off hold device kept conducting because its source sits 0.7 V above
   the substrate, and 0.15 V a side on the clock left 5% of the tail in the
   tracking side. The hold pair went to 8 um and the clock pair to 12 um lvt,
   which gives 370 mV at 0.15 V a side and 384 mV at 0.3 V a side.

Input buffer tail in triode
   The first buffer (24 um nfet_01v8 pair, gates at 0.55 VDD) left its tail at
   0.13 V, drew 1.5 mA instead of 2 mA and put the clock 0.57 V below VDD. The
   pair became lvt and the gate bias 0.65 VDD, which leaves the tail 0.42 V at tt
   and 0.25 V at ss_cold.

Input buffer gain at 0.2 Vpp
   The buffer gave 0.137 V a side at 0.2 Vpp with 500 ohm loads. A 0.15 um
   device at 1 mA has about 940 ohm of output resistance, so a wider or longer
   pair does not raise the gain (longer devices add more capacitance than gain).
   The loads went to 667 ohm (one unit beside two in series), the coupling
   capacitors to 1.8 pF and the latch clock pairs from 16 to 12 um, which gives
   0.174 V a side. The clock pairs' share of the load is what limits the gain.

OR steering against the held swing
   With 8 um inputs against a 12 um reference, the OR master steered 90% of its
   tail, but its tracking swing was only 81% of the held swing, because the
   clock pair's leakage and both leaking inputs count against it. The inputs
   went to 12 um and the reference to 20 um (93% of the tail, 89% of the held
   swing). With one input high, 87% of the tail now goes to the inputs.

Open problems
~~~~~~~~~~~~~

Tail headroom at the clock crossing
   At ss_cold the tail of a latch falls to 0.10 V while the clock sits at its
   crossing (both gates at 0.87 V), and to 0.15 V (ss_cold, 0.448 mA) and
   0.13 V (slow transistors, low passives, -40 C, 0.605 mA) at the lowest point
   of the running transient, against the 0.15 V of the headroom table. The core
   still divides by 4 and 5 there. A wider clock pair or a clock common mode
   nearer VDD - 0.68 V would recover the margin, at the cost of the input
   buffer's gain or of the clock pair's drain-source voltage.

Clock level without calibration
   With the fixed 0.5 mA bench current the clock sits 0.81 V below VDD at
   ss_hot and 0.64 V at ff_cold, the latter just outside the allowed +-0.1 V.
   The drop is I x R of the buffer's own loads, so it follows the trim. With
   the current that calibration would set (0.43 mA at ss_hot, 0.448 mA at
   ss_cold, 0.585 mA at ff_cold) it is 0.70 to 0.74 V at every corner. A block
   that runs before calibration ends sees the untrimmed level.


Bias and comparator
-------------------

The bias block mirrors IREF into 31 LSB of fixed current and five binary branches, all made
of one 5.5/1 um pfet finger, and steers each branch either into the VBN diode or to VSS. A
half-LSB finger feeds VBN while CAL is low and is dumped while CAL is high. The replica latch
and the VMID leg copy the core latch stack (tail, clock device on at the clock's high level, data
device on, one ``cml_load`` unit). The comparator is a StrongARM behind two equal RC filters,
buffered by inverters into a NOR latch.

The failures below were met while the blocks were brought up on ``bias_dac`` and
``strongarm_trip``.

DAC current depends on device width
   The first DAC used one device per branch (11 to 176 um wide) and a 4.4 um half-LSB device.
   The DNL was 0.17 LSB and the half-LSB current 25% high, because the pfet's current per um
   falls by about 20% from 4 um to 180 um width (model bins and narrow-width effect). Every
   branch is now made of identical 5.5 um fingers (``nf``), which took the DNL to 0.001 LSB.

Steering switches left no headroom
   With L = 0.5 grounded-gate switches the branch drains sat at 1.30 V (tt) and 1.37 V (ss,
   1.62 V), so the mirror devices had 0.25 V at 1.62 V. Switches of L = 0.15 put the drains at
   0.9 to 1.1 V. A grounded-gate device of the same density in series with the reference diode
   keeps the reference at the branches' drain voltage.

Half LSB injected into the replica was wrong
   A fixed 4.52 uA sourced into the replica moved its swing by 0.70 LSB at tt and 0.98 LSB at
   ss_cold. The replica tail sits at 0.25 to 0.5 V drain-source, where its current follows VBN
   by only 0.5 to 0.75 of the mirror ratio, so the swing LSB shrinks while a fixed current does
   not. The half LSB is now taken out of VBN while CAL is high, so it shrinks with the LSB. The
   shift is 0.50 to 0.52 LSB at every corner. During calibration every tail, not only the
   replica, carries half an LSB less, which is harmless because the SAR drops CAL before the
   prescaler is used.

Replica swing folds at high codes and misses 400 mV at ss_hot
   The replica's clock level is VDD minus a VBN mirror current through poly, as the input
   buffer's common mode is, so it falls as the code rises. At high codes the tail is pushed into
   triode and the swing falls again. With the core's present 12 um lvt clock pair and the clock
   at VDD - 0.55 V, the replica peaks at 385 mV (code 15) at ss_hot, so calibration cannot reach
   400 mV and the SAR runs to code 31. It also peaks below 400 mV at two crossings (396 mV with
   slow transistors, low passives and -40 C, 384 mV with fast transistors at 1.62 V and 85 C).
   With a 20 um clock pair the ss_hot peak was 411 mV at code 17, with a 40 um pair 440 mV, and a
   clock level 0.1 V higher (VDD - 0.48 V) gives 443 mV at code 22. The sweep's closest code is
   taken on the rising side only. This is open: the core stack needs more headroom (a wider
   clock pair or a higher clock level), and the replica's clock level must be the one at which
   the core's swing is judged.

Comparator decided against its input
   The first trip runs gave a 10 mV wrong-polarity band and alternating decisions. The default
   timestep control took 0.1 ns steps through the 100 ps decision. With ``trtol=1`` the
   decisions agree with a 10 ps maximum step at a sixth of that run's CPU time. The bench sets
   it before the transient.

NAND latch on the latch nodes gave hysteresis
   Two NAND2 cells driven straight from the StrongARM nodes loaded them by the NAND's state and
   gave 12 mV of hysteresis. Inverters now buffer both nodes into a NOR latch, which leaves
   0.1 to 0.3 mV (the ramp resolution is 0.2 mV).

Offset sigma with a 1 um2 input pair
   In 12 mismatch samples at tt a 4 um2 input pair gave a 4.6 mV offset sigma, and a 1 um2 pair
   measured 7.8 mV of Vgs mismatch alone. An 8 um2 pair with 1.2 um2 latch nfets gives 2.1 mV.

Trip point shifts with unequal source impedance
   The clock edge kicks both filtered inputs by about 0.1 V in common mode. VREP recovers
   through its 1 kohm load and VREF through a stiff source, so the trip point moves by 1.2 to
   1.7 mV (0.1 mV with equal 1 kohm sources). This is accepted as part of the systematic error.

Supply current over budget
   The bias block draws 1.51 mA at tt, code 13, against 1.2 mA. Steering dumps the unused
   branches (0.21 mA at code 13), and the clock-level mirror and the reference take 0.05 mA.
   Switching branches off instead would kick IREF, whose gate line (about 700 um2 of pfet gate
   on a 20 uA diode) recovers with an estimated time constant of tens of ns. The excess is
   accepted.

Measured figures
~~~~~~~~~~~~~~~~

Schematic with estimated wire loads and nominal devices, the replica carrying the core latch's
12 um lvt clock device.

.. list-table:: ``bias_dac``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - I at code 0, 13, 31 (mA)
     - 0.351, 0.498, 0.702
     - 0.351, 0.498, 0.701
     - 0.344, 0.488, 0.688
     - 0.360, 0.511, 0.719
   * - LSB (uA), max DNL (LSB)
     - 11.32, 0.001
     - 11.30, 0.008
     - 11.08, 0.007
     - 11.60, 0.010
   * - replica swing at code 13 (mV)
     - 378.9
     - 395.5
     - 383.0
     - 343.0
   * - half-LSB shift at code 13 (mV), at the closest code (LSB)
     - 4.01, 0.50
     - 3.32, 0.51
     - 1.31, 0.15
     - 3.79, 0.50
   * - closest code, SAR code on the CAL-high curve
     - 16, 16
     - 14, 14
     - 15 (peak), 31
     - 21, 21
   * - peak swing (mV) at code
     - 495 at 31
     - 426 at 21
     - 385 at 15
     - 472 at 31
   * - replica tail drain-source at code 13 (mV)
     - 458
     - 245
     - 220
     - 728
   * - VMID - VDD at code 13 (mV)
     - -191.1
     - -198.0
     - -193.5
     - -172.4
   * - supply current at code 13 (mA)
     - 1.50
     - 1.45
     - 1.40
     - 1.57
   * - VBN time constant (ns), move on a 50 mV supply step (%)
     - 2.50, 0.35
     - 2.33, 0.36
     - 3.14, 0.41
     - 1.97, 0.35
   * - filtered swing settled to 1 mV after a 1 LSB step (ns)
     - 10.1
     - 10.2
     - 7.2
     - 8.0

The code-13 current moves by 1.8% from 1.62 to 1.98 V, of which 1.74% is the bench's 1 Mohm on
IREF. A 50 mV supply step moves the replica swing by 5 mV at tt and 26 mV at ss_hot, where
the tail is near triode. At the crossings the replica peaks below 400 mV with slow
transistors, low passives and -40 C (396 mV at code 31) and with fast transistors at 1.62 V,
85 C and low passives (384 mV at code 29). With fast transistors, high passives, 1.98 V and
-40 C the closest code is 8.

.. list-table:: ``strongarm_trip``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trip point offset (mV), hysteresis (mV)
     - 1.60, 0.31
     - 1.50, 0.14
     - 1.70, 0.12
     - 1.20, 0.31
   * - clock to OUT at 20 mV, fall and rise (ps)
     - 481, 584
     - 732, 931
     - 711, 866
     - 346, 432
   * - kick on the unfiltered and filtered INP node (mV peak to peak)
     - 27, 100
     - 16, 63
     - 17, 69
     - 43, 139
   * - average current at 50 MHz (mA)
     - 0.014
     - 0.012
     - 0.013
     - 0.016

At the same three crossings the comparator's trip point offset is 0.6, 0.9 and 2.4 mV, its
hysteresis 0.3 mV or less and its delay at 20 mV at most 0.93 ns.


Counter and converter
---------------------

The /32 counter behind the core is a CML toggle stage, a CML-to-CMOS converter
and a ripple /16 in kit cells.

toggle shifts Q2 down to the clock level in a buffer with a 0.3 mA tail, two
load units and a common-mode drop of one load unit followed by one unit beside
two in series (1.67 kohm), so its outputs sit at VDD - 0.5 V and VDD - 0.8 V. Two cml_latch cells then
divide by two. The slave is transparent while CP is low, so B0P/B0N change on
CP's falling edge.

cml2cmos keeps the decision differential up to its output inverter. An nfet
pair on a 0.3 mA tail feeds two pfet diodes. One pfet mirror (2.25x) pulls the
node X up with the INN side's current, and the other feeds an nfet mirror (2x)
that pulls X down with the INP side's current. One sized inverter turns X into
OUT. The tail hangs from VBN and the diodes from VDD, so supply ripple is
common mode up to X. The static current is the tail plus the mirrored branch
that is on, about 0.6 mA at tt.

async16 clocks its first sky130_fd_sc_hd__dfxbp_1 from an inverter on B0 and
each later one from the previous Q_N, with D tied to Q_N, so B1 to B4 count up
and B1 toggles when B0 falls. OUT is B4 through a buf_2. The decode takes
B1 to B4 through a nand4 and MC through a nor2, and combines the result with B0
last, on the fast input of the final NAND gates. B1 to B4 only move while
B0 is low, and MC only counts when B1 to B4 are all ones, so M cannot glitch
while the bits ripple. MN comes from a nand2_1
in one stage and M from a nand2_4 and an inv_2 in two, which keeps the pair
within 50 ps of each other at every corner (37 ps at ss_hot). B0 is loaded by
an inv_1, a nand2_4 and a nand2_1.

Results
~~~~~~~

The figures come from the schematic with estimated wire loads and the kit
cells' extracted netlists. The table was run before the toggle's common-mode
drop went to 1.67 kohm and the converter's pull-up mirror to 2.25x (see
"Supply ripple on the whole circuit" below); after that change
cml2cmos_ripple at ss_hot reads 5.6 ps rising and 1.5 ps falling. VBN is 0.5 mA from the bench into the nfet diode
(w=40 l=0.5) at every corner. conv_tt drives CP/CN at 625 MHz from a CML
driver stage (0.4 mA tail, two load units) with 40 ps edges on its inputs,
loads M/MN with mode_buf and OUT with a dfxtp_1 clock pin, and runs 64 ns with
a 2 ps step. cml2cmos_ripple drives the converter at 312.5 MHz from sources
referred to VDD through 1 kohm (a CML output's Thevenin equivalent), loads it
with the counter's B0 gates and runs 46 ns twice.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_hot   ss_cold  ff_cold
==========================================  =======  =======  =======  =======
OUT period (CP periods, conv_tt)            32.00    32.00    32.00    32.00
CP falling to B0 rising (ps)                191      237      238      125
CP falling to B0 falling (ps)               284      387      359      258
B0 rising to M rising (ps)                  81       135      177      59
B0 rising to MN falling (ps)                56       98       127      38
B0 falling to M falling (ps)                84       124      140      76
B0 falling to MN rising (ps)                83       118      147      84
M with MC high in the swallow state (V)     0.002    0.003    0.002    0.002
toggle supply current (mA)                  1.04     0.86     0.91     1.09
cml2cmos supply current (mA)                0.64     0.62     0.58     0.82
async16 supply current (mA)                 0.039    0.035    0.035    0.043
conv_tt CPU time (s)                        56       56       55       53
ripple edge movement, rising (ps)           3.96     4.86     7.45     4.21
ripple edge movement, falling (ps)          0.95     1.06     2.80     2.11
cml2cmos_ripple CPU time (s)                10       10       10       9
==========================================  =======  =======  =======  =======

The OUT period reads 31.995 to 31.996 CP periods, because the toggle and the
converter still settle from their .ic state at the first OUT edge. At tt, CP
falling to B0 falling takes 288 ps at the fourth CP edge and 284 ps at the
36th, while B0 to OUT and VBN are the same at both edges.
The ripple rows are the peak-to-peak movement of OUT's edges with 50 mVpp,
100 MHz square ripple (0.5 ns edges) on VDD against a clean run, each at the
corner's own supply. At ss_hot with 0.43 mA on VBN, which stands in for the
trim code, the rising edges move 5.08 ps.

Setting the counter's state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit flip-flops have no reset, so whole-circuit benches set the counter
with .ic. For bit k (1 to 4) of an async16 instance X, with value q and the
bit's clock c (c is the complement of bit k - 1, and of B0 for bit 1):

=================================  ======================
Node                               Value
=================================  ======================
X.bK, X.xffK.a_891_413             q
X.xffK.a_1490_369                  q
X.bKn, X.xffK.a_1059_315           not q
X.xffK.a_634_159                   q if c is high, else not q
X.xffK.a_466_413                   complement of a_634_159
=================================  ======================

The toggle's state is set on its ports and its master, for example B0 low with
CP high: B0P = VDD - 0.4, B0N = VDD, X.mp = VDD and X.mn = VDD - 0.4.
benches/conv_tt.sp starts with B0 low and B1 to B4 at 0, 1, 1, 1, so the swallow
state comes at the third CP falling edge and OUT falls after the fourth.

Failures met
~~~~~~~~~~~~

Converter edge moved 10.5 ps with ripple
   The first converter (2 um pair, 16 um diodes, 2x pfet mirrors on 32 um,
   1x nfet mirror, a 1/2 um inverter) moved its rising edge 10.5 ps at ss_hot
   and drew 0.9 mA in one state. The wide mirror drains loaded X, and the
   pull-down path, one mirror longer, was the slow edge. The diodes went to
   8 um with 1.5x mirrors, the pair to 4 um (about 90% steering) and the nfet
   mirror to 2x, which gave 4.9 ps.

Converter slowed by the decode load
   With the nand2_4 that drives M on B0, the 1.5/3 um inverter moved the rising
   edge 7.2 ps at ss_hot. A 2/8 um inverter brings it back to 4.9 ps.

Rising edge at ss_cold
   At ss, -40 C the rising edge moved 8.5 ps, because the inverter's pfet works
   near threshold while X falls. A pfet-heavy inverter (2/8 um) gives 7.45 ps.
   A CML level shifter ahead of the pair, which keeps the pair out of triode,
   was worse (10.2 ps at ss_cold, 8.9 ps at ss_hot) and was dropped.

M and MN skew
   M through an inv_2 and MN through a buf_2 from one NAND had MN 83 ps late at
   tt (118 ps at ss_hot). MN from its own nand2_1 with M behind a nand2_1 and an
   inv_2 had MN 91 ps early. A nand2_4 ahead of M's inverter balances the two
   to within 50 ps at every corner.

Kit cells simulated from the schematic
   With async16 listed under [library], the kit flip-flops were simulated from
   the kit's plain netlist, whose net names end in '#', and the .ic lines on
   their internal nets failed. A listed parent hides its children's extracted
   view, so async16 and toggle are included by the benches and not listed.

Second OUT edge past the end of the run
   At the ss corners the ripple from B1 to B4 takes about 3 ns, and a 60 ns run
   ended before the second OUT edge. conv_tt runs 64 ns.

Whole circuit
-------------

The whole-circuit benches (divide, sensitivity, ripple) run the top level, cells/prescaler.spice, with the trim code from a sweep of the bias block in the same run. The swing bench runs bias, strongarm, core45 and the toggle stage, with the trim from a search through the comparator.

Failures met
~~~~~~~~~~~~

Replica folding at ss_hot
   The replica's clock device sat at VDD - 0.55 V. At ss_hot its tail went into triode as the code rose, so the replica swing peaked at 385 mV (code 15) and never reached 400 mV, and the search ran to code 31. The core clock's high side is VDD - 0.41 V or higher with a 0.5 Vpp input, so the replica's clock level went to VDD - 0.45 V (res_high_po from 73 to 60 um) and the swing bench stops the clock at 0.3 V a side about VDD - 0.75 V. The replica now reaches 400 mV at code 12 at ss_hot and peaks at 443 mV.

Operating points of the whole circuit
   The trim sweep took 32 operating points of the whole circuit. At ss_cold the second one failed gmin and source stepping and fell back to a transient operating point that had not finished after 10 minutes. A DC sweep failed the same way. At DC the AC-coupled input buffer puts every latch at the clock's crossing. Each code's point is now the start of a 2 ps transient, whose .ic holds the latches in a defined state, and all 32 converge at every corner.

First phase of the swing read
   At tt and 85 C the swing bench read a slave at 202 mV in the phase before the first clock edge. That phase holds only the operating point's state, which had not regenerated. The measurement now reads only phases that follow a clock edge.

Open problems
~~~~~~~~~~~~~

Supply ripple on the whole circuit
   The ripple row asks for at most 15 ps at ss_hot. Each figure below is from the
   ripple bench at ss_hot on the schematic (signoff sim, one run each), unless it
   names another bench. Three attempts are recorded; the row stays open.

   Attempt 1, the first cut: 38.5 ps. The converter's falling edges moved -16.6 ps
   while the supply was high and +20 ps while it was low, the rising edges about
   12.7 ps, and VBN rippled 5.6 mV. The toggle's 2 kohm common-mode drop left its
   latch tails at 0.16 V, so their current followed the supply and the B0 swing
   moved 30 mV peak to peak. With a 1.5x pull-up mirror the converter crossed the
   inverter's high trip point late on a falling OUT edge, so that edge followed
   the input swing.

   Attempt 2: the toggle's drop went to 1.67 kohm (clock high at VDD - 0.5 V) and
   the converter's pull-up mirror to 2.25x. 15.2 ps (rising 13.3, falling 14.1),
   VBN 5.5 mV. This design is kept; divide at tt still gives 128 and 129 at
   8.15 mA.

   Attempt 3: the edges were taken apart. The deviation is a static +-6 ps that
   follows the supply level, with +-7.6 ps on edges within 0.4 ns of a ripple
   edge. Scratch benches at ss_hot found the input buffer's clock crossings moved
   0.07 ps and the core's Q2 2.2 ps (on a clean VBN), the toggle's differential
   B0 2.0 ps, and the converter behind the toggle 8.2 ps on a clean VBN and
   10.0 ps on the bias block's VBN. Over the converter's pull-up mirror (14 to
   24 um), its output inverter (1/4 to 6/24 um) and 1.5x mirrors, the converter
   stayed at 7.9 to 11.4 ps: rising and falling edges trade against each other
   through the pull-up ratio. In the whole circuit, 1.5x converter current gave
   15.0 ps, and twice the VBN decoupling 14.0 ps with 3.4 mV on VBN, but that
   doubles VBN's time constant (3.2 ns at ss_hot in bias_dac) past the plan's
   4 ns, so neither was kept. The cause is the tails' headroom at ss_hot
   (0.18 to 0.32 V): near triode, their current follows the supply and their
   gate-drain capacitance kicks VBN at each ripple edge. The next step is more
   tail headroom in the core and input buffer (a wider clock pair or a clock
   common mode nearer VDD - 0.68 V), the open problem "Tail headroom at the clock
   crossing" above.
