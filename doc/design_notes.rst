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

First landing's open problems
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first landing left the tails at 0.10 V at the clock crossing at ss_cold and
the clock level outside its window before calibration. Both were mended with the
wider tails and the higher clock common mode of "Core headroom and clock levels"
below.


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

Supply ripple in the first landing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
   crossing" above. That work, and the attempts that followed it, are in "Core
   headroom and clock levels" below.


Core headroom and clock levels
------------------------------

Every core latch hangs from VBN through its tail, an lvt clock pair and a data
or hold pair, under one load unit a side. The stack is tightest at 1.62 V and
-40 C with slow transistors and low-resistance passives, where calibration asks
for the most current, and there every tail must still keep 0.15 V while the
clock sits at its crossing. The headroom comes from the clock's common mode,
which the input buffer sets as VDD minus I x R of its own loads, and from the
trim code, which sets that current together with the core's.

The following sizes changed. The core's structure did not.

================  ==============================  ================  ================
Cell              Device                          Before            Now
================  ==============================  ================  ================
cml_latch         tail XMT                        w=32 l=0.5        w=34 l=0.5
cml_latch_or      tail XMT                        w=32 l=0.5        w=34 l=0.5
mode_buf          tail XMT                        w=16 l=0.5        w=17 l=0.5
bias              replica and VMID tails          w=32 l=0.5        w=34 l=0.5
bias              clock level resistor XRCLK      l=60 (VDD-0.45)   l=50 (VDD-0.37)
inbuf             tail sections XMT1 to XMT4      w=44 l=0.5        w=41 l=0.5
inbuf             common-mode resistor XRCM       14 ohm            removed
inbuf             input pair XMP, XMN             w=64 l=0.15       w=72 l=0.15 nf=8
toggle            common-mode drop                1.67 kohm         1.33 kohm
================  ==============================  ================  ================

The wider core tail carries 6% more current for the same DAC current, so the
trim codes move down by 2 to 4 and sit at 7 to 22 over the corners and
crossings. The input buffer's current follows the DAC, so it falls with the
codes, and together with its narrower tail and the missing common-mode
resistor this lifts the clock's common mode from VDD - 0.70 to 0.77 V to
VDD - 0.60 to 0.65 V once trimmed. The clock pair stays at 12 um, because a
16 um pair cost the input buffer 9% of its gain at 0.2 Vpp.

The input buffer's pair is eight fingers of 9 um a side, with the drains
shared between fingers. This halves the drain junction on CKP and CKN, and the
clock at 0.2 Vpp and ss_hot rises from 0.169 to 0.1775 V a side (run66). The
clock at 1 Vpp rises less, from 0.4215 to 0.437 V a side, because there the
pair switches fully.

The replica's clock device sits at VDD - 0.37 V, near the middle of the clock's
high level over the input range at ss_hot (VDD - 0.47 V at 0.2 Vpp, VDD - 0.21 V
at 1 Vpp). mode_buf's tail stays half a latch tail, so MB still drops 0.4 V.

Swing bench
~~~~~~~~~~~

The swing bench now takes the clock's common mode from an input buffer with no
input, fed from the bench's own VBN, so the level follows the corner and the
trim code as the real clock does. The clock runs at ``ckamp`` a side about
that level (0.3 V by default), so its high side is the common mode plus
``ckamp``. In the read run the clock rests 2% of ``ckamp`` short of its
crossing from 0.6 ns to the first edge at 2 ns, and the core runs free there.
No clock edge falls in that rest, so the swing measurement skips it as before.

============================  ==============================================================
Figure                        Meaning
============================  ==============================================================
``trim_code``                 code that the search through the comparator ends on
``tail_min_v``                lowest of the six core tails while the clock rests at its crossing (1 to 1.95 ns)
``clock_cm_below_vdd_v``      the input buffer's common mode below VDD, read at 1.9 ns
``min_mv``, ``max_mv``        lowest and highest held swing, as before
``or_track_min_mv``           lowest swing of an OR master that tracks with both inputs low
============================  ==============================================================

To read the held swing at the ends of the input range, set ``ckamp`` to the
amplitude that the input buffer gives there. At ss_hot with the trimmed current
``core45_tt`` reads 0.1775 V a side at 0.2 Vpp and 0.437 V a side at 1 Vpp
(run66). You run ``signoff sim signoff/prescaler.toml swing --corner ss_hot
--samples 20 --at ckamp=0.177`` and again with ``--at ckamp=0.44``.

The post script runs once for each sample, in that sample's own folder, and
sees no other sample, so it cannot print the spread over the samples. A row
with ``statistic = "sigma"`` would have signoff compute it. The sigma in the
tables below is taken by hand from each run's ``spec/values.csv``.

Results
~~~~~~~

Every figure below comes from the schematic (``signoff sim`` on a scratch copy of
the configuration with the four crossings added as corners). The run folders are
under build/front/.

The swing bench with 20 mismatch samples (run62 at the locked corners, run63 at
the crossings). The code, tail and common-mode columns give the range over the
samples, the swing columns the worst sample, and sigma is signoff's spread of
``min_mv`` and ``max_mv`` over the samples.

================  =======  ==========  ============  ========  ========  ===========  =========
Corner            Code     Tail (V)    CM drop (V)   Min (mV)  Max (mV)  Sigma (mV)   OR (mV)
================  =======  ==========  ============  ========  ========  ===========  =========
tt                9-15     0.389       0.60-0.65     368.8     428.6     10.4, 10.1   320.6
ss_cold           6-12     0.181       0.59-0.63     367.8     428.7     9.3, 9.2     349.0
ss_hot            6-11     0.210       0.60-0.65     373.3     429.2     9.6, 9.4     322.8
ff_cold           14-21    0.593       0.60-0.64     373.4     425.1     9.8, 9.1     346.9
ss_lowres_cold    19-26    0.165       0.59-0.64     372.8     427.3     8.5, 8.5     343.7
fs_lowres_cold    19-26    0.160       0.59-0.64     374.3     429.2     9.1, 9.4     340.6
ff_highres_hot    5-9      0.298       0.62-0.67     373.5     429.9     8.7, 9.1     306.9
sf_highres_hot    5-9      0.296       0.61-0.66     373.7     428.3     9.1, 9.2     313.6
================  =======  ==========  ============  ========  ========  ===========  =========

Before the change the same bench gave codes 23 to 31 and tails of 0.10 V with
slow transistors, low passives and -40 C (run04, run15). The drift rows (trim
at -40 C, read at 85 C) read 365.4 mV (ff_cold) and 437.3 mV (ss_cold) at worst
(run62). At the crossings they read 369.1 and 437.2 mV (run63).
With the fingered input pair the locked corners read within 0.8 mV of the
table (run69: 368.8 and 428.5 mV at tt, 367.7 and 428.6 mV at ss_cold with
tails of 0.179 V, 373.2 and 428.8 mV at ss_hot, 373.4 and 425.9 mV at ff_cold),
and the drift rows read 365.3 and 437.4 mV. At fs_lowres_cold the tails keep
0.159 V with codes 19 to 26 and the swing reads 374.2 and 428.5 mV (run75).
The other crossings were not run again.

The held swing over the input range at ss_hot, 20 samples:

==========================  ==========  ========  ========  ===========  =========
Clock                       ``ckamp``   Min (mV)  Max (mV)  Sigma (mV)   Run
==========================  ==========  ========  ========  ===========  =========
0.2 Vpp input               0.177       361.0     414.6     8.5, 8.2     run74
0.5 Vpp input (default)     0.3         373.2     428.8     9.6, 9.4     run69
1 Vpp input                 0.44        378.5     436.4     10.2, 10.1   run74
==========================  ==========  ========  ========  ===========  =========

Each end was tried three times, at ss_hot with 20 samples:

==============================================  ============  ========  ========  ===============
Change                                          ``ckamp``     Min (mV)  Max (mV)  Runs
==============================================  ============  ========  ========  ===============
replica clock at VDD - 0.35 V (XRCLK l=47)      0.17, 0.43    359.5     436.4     run49, run53
replica clock at VDD - 0.37 V (XRCLK l=50)      0.17, 0.43    359.4     436.5     run55, run56
input pair as eight shared-drain fingers, kept  0.177, 0.44   361.0     436.4     run74
==============================================  ============  ========  ========  ===============

The third attempt holds by 1.0 mV at the low end and 3.6 mV at the high end.
With the kit's flip-flop as a schematic instead of its extraction it reads
361.0 and 436.7 mV (run67).

The whole circuit (run59, run60, run57) on the final cells:

=====================================  =============================================
Check                                  Result
=====================================  =============================================
divide, 8 corners and crossings        128 and 129 everywhere, codes 7 to 22
divide at 3.0 GHz, ss_cold and ss_hot  128 and 129
sensitivity at tt, 0.2 and 0.1 Vpp     128 and 129
supply current at tt                   9.73 mA
ripple at ss_hot                       11.97 ps (B0 11.97, OUT 10.20), VBN 4.5 mV
=====================================  =============================================

After the input pair changed, the checks that the clock amplitude can move
were run again:

=====================================  =============================================
Check                                  Result
=====================================  =============================================
divide at tt and ss_hot (run71)        128 and 129, also at 3.0 GHz, 9.73 mA at tt
sensitivity at tt, 0.1 Vpp (run72)     128 and 129
ripple at ss_hot (run70)               12.01 ps (B0 12.01, OUT 9.82), VBN 4.5 mV
noinput (run73)                        no Q2 crossing at tt, ss_hot, ff_highres_hot
                                       and sf_highres_hot, clock rests 138 to 201 mV
=====================================  =============================================

The block benches at the crossings. core45_tt runs with the bench current that
the trim code gives there (0.60 mA with low passives at -40 C, 0.425 mA with
high passives at 85 C, run65), the other blocks on their fixed 0.5 mA.

==================================  ==============  ==============  ==============  ==============
Figure                              ss_lowres_cold  fs_lowres_cold  ff_highres_hot  sf_highres_hot
==================================  ==============  ==============  ==============  ==============
core45_tt Q2 period, 0.2 and 1 Vpp  4 and 5         4 and 5         4 and 5         4 and 5
core45_tt clock a side at 0.2 Vpp   0.213 V         0.208 V         0.159 V         0.173 V
core45_tt clock CM below VDD        0.62 V          0.62 V          0.65 V          0.64 V
core45_tt lowest tail, running      0.172 V         0.169 V         0.296 V         0.287 V
inbuf_ac gain at 2.5 GHz (run64)    3.76            3.63            3.04            3.29
cml_latch_tt ratio, swing (run46)   2, 372 mV       2, 376 mV       2, 475 mV       2, 487 mV
cml_latch_or_steer reference share  96.5%           96.5%           89.4%           90.5%
bias_dac closest and SAR code       22, 22          22, 22          7, 7            7, 7
bias_dac half-LSB ratio             0.499           0.510           0.504           0.491
conv_tt OUT period (run58)          31.996          31.997          31.997          31.996
==================================  ==============  ==============  ==============  ==============

The worst crossing for the stack is slow-fast transistors with low passives at
-40 C (fs_lowres_cold), whose tails keep 0.160 V at the crossing.

Failures met
~~~~~~~~~~~~

Core tails at the clock crossing
   With the clock at VDD - 0.77 V (trimmed, ss corners) the 12 um lvt clock
   devices need 0.77 V of gate-source voltage for half the tail at -40 C, so the
   tails sat at 0.10 V (ss_cold, run15) and 0.097 V with slow transistors and
   low passives (stack scan, run05). The 20-sample swing run there picked codes
   23 to 31 (run04). The fix is the common mode above: the tails now keep
   0.160 V or more at every corner and crossing with 20 samples (run62, run63).

Wider clock pair
   A 16 um clock pair lifted the crossing tail by 11 mV but took the clock
   amplitude at 0.2 Vpp from 0.187 to 0.170 V at tt and to 0.145 V at ss_hot
   (core45_tt, run18), and 14 um still gave 0.145 V at ss_hot (run26). It was
   not kept.

Input buffer current
   Tail sections of 38 um put the common mode at VDD - 0.62 V and left 0.150 V
   a side at 0.2 Vpp and ss_hot (run24), and a 48 um input pair lost more gain
   than its smaller drain saved (run28). 41 um sections keep 0.169 V (run42).

Held swing over the input range
   At ss_hot the nominal held swing is 382, 398 and 404 mV with the clock at
   0.17, 0.3 and 0.43 V a side (run39). At 0.17 V a side the off clock device
   still carries a few percent of the tail at 85 C, and the tail runs in the
   knee of its drain current, so the swing falls by 16 mV. With 20 samples the
   low end read 359.4 mV in one sample (run55). Moving the replica's clock
   level by 20 mV did not move that sample, whose code sits at a rounding edge
   (run49 against run55). The shared-drain input pair gives 5% more clock at
   0.2 Vpp, and the low end now reads 361.0 mV (run74). The margin is 1 mV at
   the low end and 3.6 mV at the high end, so any further loss of clock
   amplitude, such as the drawn core's wiring, will show here first.

Wider input pair
   A single-stripe input pair of 80 or 96 um gave less clock at 0.2 Vpp and
   ss_hot, 0.166 and 0.161 V a side against 0.169 V, because its drain loads
   CKP and CKN. With shared-drain fingers, 64, 72, 80 and 96 um gave 0.1776,
   0.1774, 0.1763 and 0.1725 V, and 72 um was kept for its lower amplitude at
   1 Vpp (0.437 against 0.442 V at 64 um). These are direct runs of core45_tt's
   deck at ss_hot with 0.433 mA under build/front/f2x.

Longer core tails
   A tail of L = 1 um (W = 45 and 48 um) kept the same knee in the tail's
   drain current, because the tails run at 0.3 V with about 0.25 V of
   overdrive. At W = 48 um the higher overdrive put the hot tail deeper in its
   knee, and a code trimmed at -40 C read 352 mV at 85 C with slow transistors
   and low passives (run32). It was not kept.

Latch bench clocked at the old level
   cml_latch_tt divided by one instead of two with slow transistors and low
   passives at -40 C (toggle_ratio 1.0, run44), with its clock at the old
   common mode of VDD - 0.75 V and 0.15 V a side. The latch benches now take
   the common mode as ``ckdrop`` (VDD - 0.63 V), where the latch divides at
   every corner and crossing (run46).

Counter bench after the last flip-flop moved
   conv_tt counted 20 instead of 32 CP periods (run47), because async16's last
   flip-flop is now clocked from B0N and the bench's initial state of that
   flip-flop assumed a clock from B3N. The state is now set for a high clock
   (run50, run51, run58).

Supply ripple
   Each attempt is the ripple bench at ss_hot on the schematic.

   ======================================================  ========  ========  ========
   Change                                                  edge_pp   B0        OUT
   ======================================================  ========  ========  ========
   headroom changes above (run43)                          12.43     12.43     10.37
   toggle and converter tails 26 um (run54), not kept      13.14     13.14     10.68
   toggle common-mode drop 1.33 kohm (run57), kept         11.97     11.97     10.20
   input pair as shared-drain fingers (run70)              12.01     12.01      9.82
   ======================================================  ========  ========  ========

   VBN moves 4.5 mV peak to peak in every attempt. The converter alone moves
   5.6 ps on a clean VBN (cml2cmos_ripple, run52).

Open problems
~~~~~~~~~~~~~

Held swing after drift with a large input
   Trimmed at -40 C and read at 85 C with the clock of a 1 Vpp input, the
   highest sample reads 445.4 mV (``--corner ss_hot`` with the drift rows at
   ``ckamp`` 0.43 and 0.44, run56 and run74). No row asks for this case, and
   the input pair change did not move it.

Tracking OR swing
   The tracking OR master reads 322.8 mV at worst at ss_hot and 306.9 mV at ff_highres_hot (run62, run63), against the
   340 mV (85% of the held swing) that the plan asks for.

Clock common mode
   The clock's common mode now sits 0.60 to 0.65 V below VDD once trimmed, up
   to 50 mV above the plan's window of VDD - 0.75 V +- 0.1 V. The clock pair's
   drain-source voltage, which the window protects, stays 0.19 V or more in
   cml_latch_tt at every corner and crossing (run46).


Output retiming, idle input and comparator reset
------------------------------------------------

Output retiming
~~~~~~~~~~~~~~~

OUT is no longer the counter's B4 after four ripple flip-flops and a buffer.
The block retime samples B4 with a CML flip-flop clocked by B0P/B0N and
converts the result with a second cml2cmos, so the edges of OUT move with the
CML clock and one converter, as B0's do.

retime contains four parts, all with tails from VBN:

=====================  ==============  ============================================
Part                   Tail            Content
=====================  ==============  ============================================
B4 level shift         0.2 mA          a small inverter makes B4's complement, a
                                       2 um pair on B4 and its complement drives two
                                       load units in series a side (0.4 V swing)
B0 clock level shift   0.3 mA          the toggle's buffer, which moves B0P/B0N down
                                       to VDD - 0.5 V and VDD - 0.8 V for the lvt
                                       clock pairs
flip-flop              2 x 0.4 mA      two cml_latch cells, master open while B0 is
                                       high
converter              0.3 mA          cml2cmos, unchanged, driving OUT
=====================  ==============  ============================================

Ports
^^^^^

=======  =========  ==============================================
Port     Direction  Function
=======  =========  ==============================================
B4       in         counter output (async16 OUT), CMOS
B0P/B0N  in         toggle outputs, CML data levels
OUT      out        retimed output, CMOS
VBN      in         tail bias
=======  =========  ==============================================

Choice of the B0 edge
^^^^^^^^^^^^^^^^^^^^^

With four ripple stages, B4 moved 1.45 ns (ff_cold) to 3.56 ns (ss_cold) after
the B0 falling edge that launched it (scratch bench b4delay, runs
build/retime/run01 and run02). That 2.1 ns spread does not fit in a B0 period
of 2.67 ns at 3 GHz with margin on both sides, whichever B0 edge samples it.
The last flip-flop of async16 is therefore clocked with the first, from B0N,
and toggles when B1 to B3 are all high. The count does not change, because B4
toggles on the same B0 falling edge that the ripple would reach it from, but
B4 now moves one flip-flop after B0. The carry (B1 and B2 and B3) moves only
with B1, so it does not glitch while the higher bits ripple.

The flip-flop samples on the B0 falling edge that follows the launching one,
8 input periods later. The setup time is then the B0 period less the
counter's delay, which is smallest at ss_cold and 3 GHz, and the hold time is
the counter's delay, which is smallest at ff_cold.

Modulus control timing against OUT
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

MC is read in the swallow state only, the core cycle in which B0 to B4 are all
high. With retiming, that core cycle ends two core cycles (8 input periods)
plus the B0-to-OUT delay before OUT falls, instead of the counter's ripple
delay before it. MC must be settled from 13 input periods and 0.5 ns before
a falling OUT edge until 8 input periods before it, which is 51 to 57 input
periods after the rising OUT edge before it. The 0.5 ns covers the decode
(nor2 and nand2) and the B0-to-OUT delay. A swallow counter clocked by OUT's rising
edge therefore has about 20 ns at 2.5 GHz (17 ns at 3 GHz) to settle MC. The
counter's delay no longer enters this window, only the input period and the
B0-to-OUT delay (130 to 250 ps) do.

Results
^^^^^^^

Every run named in these notes is a folder under build/retime/ from
``signoff sim`` on a scratch copy of the configuration, on the schematic. The
runs from run32 on were made with the latest input buffer, bias, converter and
toggle, and the earlier ones are kept where they show a failure or a sizing
step.

The block bench retime_tt drives the toggle from a CML stage at 750 MHz (a
3 GHz input), with the converter, async16 and retime behind it, a mode_buf on
M/MN and a flip-flop clock pin on OUT. The counter starts two B0 periods from
a falling B4, so the run sees B4 fall at the second B0 falling edge and rise
at the tenth, in 31 ns. The margins are read at the master's inputs: setup
from the crossing of the shifted B4 to the capturing clock crossing, hold from
the launching clock crossing to the shifted B4. A scratch bench (aperture,
build/retime/run38) moved B4's edge across one capturing edge in 20 to 30 ps
steps: the flip-flop needs the shifted B4 at most 32 ps before the clock
crossing at ss_cold, and at ff_cold data 8 ps after the clock crossing is no
longer taken. The latch's own setup and hold times therefore take at most
32 ps and 10 ps off the margins below.

================  =======  =======  ==========  ==========
Corner            setup    hold     B0 to OUT   retime
                  (ps)     (ps)     fall, rise  current
                                    (ps)        (mA)
================  =======  =======  ==========  ==========
tt                1898     763      218, 192    1.78
ss_cold           1384     1232     238, 230    1.67
ss_hot            1510     1142     259, 234    1.64
ff_cold           2087     577      181, 132    2.02
ss_lowres_cold    1343     1271     241, 226    1.81
fs_lowres_cold    1735     899      213, 197    1.69
ff_highres_hot    1909     755      228, 198    1.71
sf_highres_hot    1739     913      232, 214    1.73
================  =======  =======  ==========  ==========

Run build/retime/run34 (schematic, 8 runs in 181 s of CPU, about 23 s a run).
The tightest setup margin is 1343 ps at ss_lowres_cold and the tightest hold
margin 577 ps at ff_cold. At 2.5 GHz the setup margin grows by 533 ps and the
hold margin does not change.

The whole circuit divides with retime at every corner (divide, schematic):

==========  =====  =========  =========  ========  =========  =========
Corner      code   2.5 GHz    2.5 GHz    current   3 GHz      3 GHz
                   MC high    MC low     (mA)      MC high    MC low
==========  =====  =========  =========  ========  =========  =========
tt          12     128        129        9.73      128        129
ss_cold     9      128        129        8.65      128        129
ss_hot      8      128        129        8.35      128        129
ff_cold     17     128        129        11.58     128        129
==========  =====  =========  =========  ========  =========  =========

Run build/retime/run36, 8 runs in 665 s of CPU (about 83 s a run). Of the
9.73 mA at tt, retime draws 1.78 mA (retime_tt). CMP reads within 60 uV of
0 V at the start and the end of every one of these runs.

Supply ripple
~~~~~~~~~~~~~

The ripple bench runs 63 ns, long enough for three OUT edges after the first
5 ns, and compares B0's and OUT's edges between the clean and the rippled copy.
edge_pp_ps is the worse of the two converters (edge_pp_b0_ps, edge_pp_out_ps).
OUT's three edges fall at different phases of the 100 MHz ripple, while B0's 36
edges cover every phase, so the two figures are read together.

==================================  ==========
Figure (ripple, ss_hot)             Value
==================================  ==========
edge_pp_ps                          11.97
edge_pp_b0_ps (36 edges)            11.97
edge_pp_out_ps (3 edges)            9.79
OUT rising at 6.46 ns               -3.37 ps
OUT falling at 32.09 ns             +2.38 ps
OUT rising at 57.66 ns              +6.41 ps
VBN ripple (mV)                     4.45
CPU time of the run (s)             247
==================================  ==========

Run build/retime/run35, schematic, code 8. Before retiming the review read
230.7 ps on OUT. The rising OUT edges follow the supply level (-3.4 ps with
the supply high, +6.4 ps with it low), as B0's rising edges do, because both
come from the same converter.

Idle input
~~~~~~~~~~

With no input the AC-coupled buffer rests at its crossing, and the core ran
free: Q2 at 1900 MHz at tt (OUT 59 MHz) in build/retime/run10. The gate bias
now has a built-in offset. GN is biased from a tap 0.8 kohm (2 um wide
res_high_po) below GP's node in the gate divider, about 2% of VDD, so the
clock rests with CKP above CKN and the core holds its state.

The bench noinput runs the whole prescaler with its inputs terminated in
100 ohm and no signal, trims as divide does, and counts Q2 and OUT crossings
from 5 to 35 ns. It prints q2_toggles, out_toggles, the resting clock
difference and the gate offset.

==================  ============  ==========  ===========  ===========  ========
Corner              gate offset   clock at    q2_toggles   out_toggles  run
                    (mV)          rest (mV)
==================  ============  ==========  ===========  ===========  ========
tt                  34.8          196         0            0            run33
ss_cold             32.3          222         0            0            run33
ss_hot              32.0          183         0            0            run33
ff_cold             37.6          190         0            0            run33
ss_lowres_cold      32.5          206         0            0            run39
fs_lowres_cold      31.6          186         0            0            run39
ff_highres_hot      30.3          136         0            0            run39
sf_highres_hot      31.1          164         0            0            run39
==================  ============  ==========  ===========  ===========  ========

A run takes about 40 s of CPU (run39, 158 s for four runs), most of it the trim sweep.

The offset was sized with an ideal source in series with GN's bias in a
scratch copy (build/retime/run10 and run11). The core still ran at 10 mV at tt
(1500 MHz) and at 20 mV at ss_hot, and held at 20 mV at tt, 25 mV at ss_hot
and 15 mV at ss_cold and ff_cold. The margin of the built-in offset was then
read by taking an ideal 2.5 to 20 mV back off it (run29, run41):

===============  ===============  ==========================
Corner           core holds at    core runs at
===============  ===============  ==========================
tt               19.8 mV          14.8 mV
ss_hot           22.0 mV          17.0 mV
ff_highres_hot   30.3 mV          27.8 mV
sf_highres_hot   28.6 mV          26.1 mV
===============  ===============  ==========================

The crossings with fast nfets at 1.62 V and 85 C keep only 2.5 to 5 mV,
against an estimated 2 mV sigma of the pair's and loads' mismatch. The offset
cannot simply grow: with 6 mV more (40.8 mV at tt) a 0.1 Vpp input no longer
divides at tt (no OUT edge, divide with vin_pp=0.1, run31). The offset
follows VDD, while the input does not, which costs the 1.62 V crossing about
10% of its offset against tt. An offset taken from a small VBN mirror current
through the tap would follow the calibrated swing instead of VDD and give that
crossing about 6 mV of margin, but it also moves the gates' common mode, which
the input buffer's headroom work sets, so it was not tried here.

The offset shifts the clock crossings of a small input, which the sensitivity
runs cover:

=================  ========  =========  =========  ========
Input              Corner    ratio      ratio      run
                             (MC high)  (MC low)
=================  ========  =========  =========  ========
0.2 Vpp            tt        128        129        run32
0.1 Vpp            tt        128        129        run32
0.2 Vpp            ss_cold   128        129        run40
0.2 Vpp            ss_hot    128        129        run40
0.2 Vpp            ff_cold   128        129        run40
=================  ========  =========  =========  ========

0.1 Vpp on the drawn core
   With the core extracted, 0.1 Vpp at tt gives no OUT period (sensitivity at
   tt with vin_pp=0.1, build/me/sens01, extracted core, 2% offset). At DC the
   buffer amplifies the gate offset to about 0.2 V on CKP - CKN, and the
   drawn core's 21 to 23 fF of clock wiring takes 14% of the clock amplitude,
   so CKP - CKN never crosses zero (0.036 to 0.355 V, layout run53). These are
   the attempts at holding both the idle core and the 0.1 Vpp stretch rows:

   ============================  ==================  ===================  =========================
   Offset                        0.1 Vpp at tt       idle core            run
   ============================  ==================  ===================  =========================
   2% of VDD (kept)              schematic divides,  still at every       run32, run39, build/me/sens01
                                 extracted no edge   corner and crossing
   2% + 6 mV                     schematic no edge   still                run31
   1.55% (XROFF l=3.0)           extracted, two of   free-running at      project copy in /tmp,
                                 three edges only    ff_highres_hot       extracted, not kept
                                                     (Q2 267 MHz)
   ============================  ==================  ===================  =========================

   The 2% offset is kept, because it holds the core still at every corner and
   crossing, and the rows sensitivity_100mv_128 and _129 are listed as missed
   in signoff/pending.

Comparator output latch
~~~~~~~~~~~~~~~~~~~~~~~

The comparator is clocked only while EN (CAL) is high. With EN low, SET and
RESET both stay low and the NOR latch rested at its metastable point, 0.78 V
on CMP at tt. A pfet from VDD to OUT_B, gated by EN, now holds OUT_B high and
CMP low while EN is low. It is off while EN is high, so it does not load the
latch nodes that set the trip point.

====================================  ==============  ==============
Figure (divide, tt, 2.5 GHz)          Before          After
====================================  ==============  ==============
CMP at the operating point (V)        0.784           0.000
CMP after 257 input periods (V)       1.795           0.000
Supply current (mA)                   9.7612          9.7610
Run                                   run17           run16
====================================  ==============  ==============

Both runs use the same tree but for cells/strongarm.spice. With the 4 um
reset device CMP reads 0.000 V (within 60 uV) at the operating point and at
the end of the divide runs at all four corners, at 2.5 and 3 GHz (run36),
and at the start of the ripple run (run35).

Planted fault strongarm_inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/strongarm_inputs.patch crosses the gates of the comparator's
input pair, so CMP is high when the replica swing is above 400 mV. The trim
search then runs the wrong way. A scratch configuration with only the swing
bench, the swing_low row and the [[fault]] entry (build/retime/fault.toml, run
build/retime/run12, 82 s) passed clean at all four corners (lowest 395.5 mV at
ss_hot) and caught the fault: 254.4 mV at ff_cold, with the other corners
between 254.4 and 611.7 mV.

Crossings
~~~~~~~~~

The crossings are slow transistors (ss, fs) with low passives at 1.62 V and
-40 C, and fast transistors (ff, sf) with high passives at 1.62 V and 85 C,
each run once from a scratch copy of the configuration (schematic).

=========================================  ========  ========  ========  ========
Figure                                     ss_low    fs_low    ff_high   sf_high
                                           res_cold  res_cold  res_hot   res_hot
=========================================  ========  ========  ========  ========
divide, code                               22        22        7         7
divide, ratio MC high / MC low             128/129   128/129   128/129   128/129
divide, supply current (mA)                11.16     11.00     8.51      8.49
divide, CMP at the operating point (V)     0.000     0.000     0.000     0.000
retime_tt, setup / hold margin (ps)        1343/     1735/     1909/     1739/
                                           1271      899       755       913
conv_tt, OUT period (CP periods)           32.00     32.00     32.00     32.00
conv_tt, CP falling to B0 rise/fall (ps)   256/270   217/232   217/248   235/253
conv_tt, B0 rising to M / MN (ps)          165/114   98/71     86/60     103/64
cml2cmos_ripple, edge_pp_ps                9.00      6.38      5.02      6.06
cml2cmos_ripple, delay rise/fall (ps)      169/176   144/158   124/160   146/169
strongarm_trip, offset / hysteresis (mV)   0.60/     0.60/     1.80/     1.80/
                                           0.33      0.32      0.32      0.32
strongarm_trip, delay fall/rise (ps)       730/957   567/701   526/641   603/761
strongarm_trip, current (mA)               0.0115    0.0117    0.0124    0.0120
=========================================  ========  ========  ========  ========

Runs: divide build/retime/run45 (2.5 GHz), retime_tt run34, conv_tt run44,
cml2cmos_ripple run43, strongarm_trip run42. At tt strongarm_trip reads a
1.60 mV offset, 0.31 mV hysteresis and 481/596 ps (run42). The rising delay
was 584 ps before the reset device, whose drain now loads OUT_B. The swing
bench's trim through the comparator gives code 12 and 402.5 to 405.2 mV at tt
and code 8 and 398.9 to 402.4 mV at ss_hot (run26, no mismatch), and
cal_half_lsb reads 0.501, 0.499, 0.499 and 0.503 LSB at tt, ss_cold, ss_hot
and ff_cold (bias_dac, run23).

Failures met
~~~~~~~~~~~~


B4 spread too wide for any B0 edge
   With four ripple flip-flops B4 moved 1.45 ns (ff_cold) to 3.56 ns
   (ss_cold) after its launching B0 edge, a 2.1 ns spread against a 2.67 ns
   B0 period at 3 GHz, so neither B0 edge left setup and hold margin at both
   2.5 and 3 GHz (scratch bench b4delay from conv_tt at 625 MHz, runs
   build/retime/run01 and run02, schematic). The last bit is now clocked from
   B0N with a carry from B1 to B3, which moves B4 0.6 to 1.3 ns after B0
   (retime_tt, run34).

Comparator reset lost to the NOR
   The first reset device (1 um pfet on OUT_B) left CMP at 1.26 V at the
   operating point at ss_cold (sensitivity at 0.2 Vpp, build/retime/run15,
   schematic). The operating point had a second solution in which the NOR's
   0.65 um pull-down held OUT_B low against the pfet. At 4 um the pfet wins
   and CMP reads 2.8 nV at ss_cold (divide, run36).

Core free-running with no input
   With the inputs at rest the clock sat at its crossing (2 uV) and Q2 ran at
   1900 MHz at tt (scratch noinput_off, run10). An ideal offset of 3, 6 and
   10 mV on the gates still let it run (1875, 1775 and 1500 MHz); 20 mV held it
   at tt and 25 mV at ss_hot (run11). The built-in offset is about 2% of VDD
   (30 to 38 mV over the corners and crossings), and the core holds at every
   one of them (run33, run39).

Counter state of conv_tt
   With the last flip-flop clocked from B0N, the .ic of its master in conv_tt
   no longer matched its clock, B4 flipped at the start and conv_tt read an
   OUT period of 19.84 CP periods (run24). The bench's .ic was changed to the
   B0N clock (a_634_159 high and a_466_413 low), which is the rule in
   doc/design_notes.rst for a clock that is high.


4/5 core layout
---------------

The 4/5 core is drawn by one Magic Tcl script, layout/core45.tcl, with the
kit's device generators. The script draws cml_load, cml_latch, cml_latch_or
and mode_buf once each as Magic cells, places six latches and the mode buffer
in a row in the top cell core45, and writes build/layout/core45.gds with the
.mag files beside it. Every wire is an explicit rectangle in the script.

.. image:: core45_layout.png
   :width: 100%

Building and checking
~~~~~~~~~~~~~~~~~~~~~

You build the layout and its picture from the project's root:

.. code-block:: sh

   make layout          # build/layout/core45.gds and the .mag files
   make layout_png      # doc/core45_layout.png, through scripts/layout_png.py
   signoff run signoff/core45.toml -j 2

The device sizes sit in one table at the top of the script, keyed by the
schematic's instance names (cml_latch.XMT and so on). The table must follow
cells/cml_latch.spice, cml_latch_or.spice, mode_buf.spice and cml_load.spice by
hand. A size changed on one side only fails lvs in signoff/core45.toml. Note
that `signoff sim` simulates the extraction without running LVS, so run lvs
before you trust an extracted figure.

Floorplan
~~~~~~~~~

The latches are placed at a 12.5 um pitch in the order F2M, F1S, F1M, F2S,
F3M, F3S, followed by the mode buffer. In this order every latch is at most
three places from a latch that it drives, so no data track is longer than
40 um. Each latch cell holds, from the bottom up:

#. the VSS rail in metal2 over a tap strip,
#. the clock row, with the clock pair between two dummies and the tail beside
   it as four 8.5 um fingers,
#. the hold row, with the cross-coupled pair between two dummies,
#. a tap strip across the whole core,
#. the data row (cml_latch) or the OR row (cml_latch_or), each between dummies,
#. the load row, with the two load units interleaved,
#. the VDD rail in metal2.

The mode buffer has its switch pair and its tail (two 8.5 um fingers) at the
clock row's height and its two load units in series in the load row.

Below the row, CKP, VBN and CKN run in metal4 at a 1.6 um pitch under all six
latches, with VBN between the clock phases. Above the row, the data tracks run
in metal4 at a 1.2 um pitch, packed into six tracks where their spans allow.
A p+ tap ring surrounds the core, and its strips join the VSS rail.

Inside a cell, each device terminal is a metal1 stripe from the generator.
Every source and drain net has its own metal2 bus height within a row, and
every gate a metal2 bus above or below its row. Each net that leaves a row has
one metal3 column in the cell, joined to each of its buses by a via2. A port
column runs on to the cell's edge, where the top cell carries it to its metal4
track. Both clock gates are taken from below the clock row, the second one on a
lower bus through a metal1 strap, so the clock columns down to the tracks stay
3 to 7 um long.

Ports
~~~~~

Every port is labelled in the top cell on the metal named below.

=======  ======  ==================================================
Port     Metal   Place
=======  ======  ==================================================
CKP      met4    track nearest the row, below it
CKN      met4    lowest track, below the row
VBN      met4    between CKP and CKN
M, MN    met4    data tracks above the mode buffer
Q2P      met4    data track above F1M to F2S
Q2N      met4    data track above F2S to F3M
VMID     met4    data track above F1M to F3M
VDD      met2    rail along the top of the row
VSS      met2    rail along the bottom of the row, tied to the ring
=======  ======  ==================================================

Matching
~~~~~~~~

Every differential pair of the latches is common-centroid along one row. Each
half of a pair is drawn as two single-finger devices of half its width, in the
order dummy, A, B, B, A, dummy. The OR row of cml_latch_or is dummy, A, VMID
reference, B, B, VMID reference, A, dummy, so both inputs and the reference
share one centroid. The dummies have the width and flavour of their neighbours
and have gate, source and drain on VSS. Every device of a row points the same
way, so source and drain are never swapped between halves. The mode buffer's
switches take rail-to-rail M and MN, so they are drawn once each between two
dummies.

Each latch's two load units are interleaved: unit P, unit N, unit P, unit N
from left to right. The second unit is drawn upside down, so that each unit's
middle bus passes the other unit's heads. The 2 um load segments are drawn
with the kit's 2.85 um res_high_po generator, given 2 um as both its minimum
and maximum width, and Magic extracts them as res_high_po w=2 l=1.87.

CKP and CKN connect to all six latches along tracks of equal length, and each
clock net reaches three latches from the upper clock bus and three from the
lower one, because the masters take their clock inverted. The clock pair
couples equally into VBN (3.9 and 4.0 fF), so a clock edge leaves almost no
net charge on the bias. CKN carries 1.9 fF more than CKP, because its track is
the lower one and its columns cross the other two tracks. Behind the buffer's
667 ohm this skews the two phases by about 1 ps.

The tails are drawn as fingers of at least 8 um. In the kit's continuous
models four 4 um fingers carry 9% less current than one 16 um device. Four
8.5 um fingers carry 0.9% less than one 34 um device at tt and 1.9% less at
ss_cold. The replica in cells/bias.spice is one 34 um device, so the trim,
which sets the replica's swing, leaves the drawn core that much low (see the
prescaler figures below).

Area and wiring
~~~~~~~~~~~~~~~

The outline is 90.0 um by 52.0 um including the ring. The figures below come
from `signoff run signoff/core45.toml` (build/signoff/core45, log in
build/layout_work/run55_full.log).

=================================  ============
Figure                             Value
=================================  ============
core45.area_um2                    4715.6
core45.wiring_fF (all nets)        474.9
CKP, CKN wiring                    21.0, 22.9 fF
CKP to CKN                         3.6 fF
latch outputs, wiring              12.7 to 27.8 fF
VBN wiring                         47.9 fF
=================================  ============

Core bench
~~~~~~~~~~

signoff/core45.toml checks the extracted core alone with the bench
core45_divide (benches/core45_divide.sp). The bench drives the core from a
2.5 GHz differential sine through 667 ohm a side, which is the input buffer's
load (one unit beside two in series). The open-circuit level is chosen per
corner, so that the schematic core sees the clock level that core45_tt reads
at the buffer's output with 0.5 Vpp in. A bench current into a 40 um diode
makes VBN, and VMID comes from a load unit at 0.4 mA. The toggle
(cells/toggle.spice) loads Q2. M is low for 32 input periods and then high,
and the bench prints modulus_error, the largest distance of a Q2 period from 4
input periods with M low and from 5 with M high.

A deck cannot see the corner's name, so the bench tells the corners apart by
supply and temperature. The levels are from core45_tt at each corner
(build/layout_work/cal/c_tt_CORNER, schematic).

=========  ==========  ==========  ==========  ========
Corner     Clock CM    Amplitude   Amplitude   VBN
           below VDD   at core     open        current
=========  ==========  ==========  ==========  ========
tt         0.641 V     0.383 V     0.499 V     0.487 mA
ss_cold    0.629 V     0.394 V     0.496 V     0.452 mA
ss_hot     0.637 V     0.336 V     0.450 V     0.433 mA
ff_cold    0.654 V     0.423 V     0.534 V     0.574 mA
=========  ==========  ==========  ==========  ========

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted figures are from the signoff run above (run55). The schematic
figures are from `signoff sim signoff/core45.toml core45_divide --schematic`
(build/layout_work/cal/c_div1_CORNER).

=========  =============  =============  ===============  ===============
Corner     modulus_error  modulus_error  Clock amplitude  Core current
           extracted      schematic      extr. / schem.   extr. / schem.
=========  =============  =============  ===============  ===============
tt         1.5e-05        3.3e-05        0.328 / 0.384 V  2.56 / 2.59 mA
ss_cold    3.0e-05        5.3e-05        0.337 / 0.395 V  2.24 / 2.29 mA
ss_hot     3.8e-05        3.8e-05        0.289 / 0.337 V  2.16 / 2.20 mA
ff_cold    5.0e-06        5.0e-06        0.361 / 0.424 V  3.12 / 3.14 mA
=========  =============  =============  ===============  ===============

core_divide is met at every corner with a wide margin (at most 0.25 input
periods). The clock amplitude at the core falls by 14% with the extraction,
because the clock wiring adds about 30 fF a side to some 80 fF of gates behind
the buffer's 667 ohm. The input buffer sees this load in the prescaler benches
too.

Prescaler benches on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To simulate the extracted core in divide, sensitivity, swing, drift and ripple,
give core45 its own cell in signoff/prescaler.toml:

.. code-block:: toml

   [[cell]]
   name = "core45"
   layout = "build/layout/core45.gds"
   schematic = ["cells/core45.spice", "cells/cml_latch.spice", "cells/cml_latch_or.spice", "cells/mode_buf.spice", "cells/cml_load.spice"]
   parasitics = "c"

The children stay in [library] cells, because the toggle, the buffer and the
bias block use them. The benches can keep `.include cells/core45.spice`, since
signoff drops a listed cell's own file from a deck and puts the extracted
netlist in its place. The layout must be built (`make layout`) before any
simulation. The runs below were made with a scratch copy of the configuration
(build/layout_work/prescaler.toml) against the project's own configuration at
the same time.

=========================  ==============  ==============  =====================
Figure (tt unless named)   Extracted core  Schematic core  Runs
=========================  ==============  ==============  =====================
divide ratio_high / low    128 / 129       128 / 129       run34, run35
divide at 3 GHz            128 / 129       128 / 129       run34, run35
first OUT rise (t_r1)      6.397 ns        6.375 ns        run34, run35
supply current             9.73 mA         9.76 mA         run34, run35
sensitivity at 0.2 Vpp     128 / 129       128 / 129       run47, run48
sensitivity at 0.1 Vpp     no OUT edge     128 / 129       run47, run48
swing min_mv / max_mv      398.4 / 402.1   401.8 / 404.4   run32, run33
OR tracking swing          349.6 mV        347.8 mV        run32, run33
MB below VDD               404.9 mV        407.2 mV        run32, run33
swing at ss_cold           392.2 / 396.3   401.0 / 404.0   run37, run38
20 samples at ss_cold      358.3 / 417.0   367.8 / 428.1   run37, run38
ripple at ss_hot           12.53 ps        11.97 ps        run45, run46
=========================  ==============  ==============  =====================

At 0.1 Vpp (the stretch rows sensitivity_100mv) the extracted core stops. The
input buffer now carries a built-in offset for the no-input case, so at 0.1 Vpp
CKP - CKN never crosses zero. It swings from 0.024 to 0.369 V on the schematic
core, which still divides, and from 0.036 to 0.355 V on the extracted core,
whose clock wiring takes 8% of the swing (run51 against run53, the divide deck
with the clock saved). The offset and the drawn core's clock load must be set
together.

The two ss_cold rows give the lowest and highest held swing (mV). The ripple
row (at most 15 ps) is met on the extracted core with 2.5 ps to spare. The
held swing of the extracted core is 3.4 mV lower at tt and 8.8 mV lower at
ss_cold, where the lowest of the 20 samples misses swing_low_mismatch (at
least 360 mV). The cause is the fingered tails' lower current. The trim sets the replica in
cells/bias.spice, which is one 34 um device, so it does not see the fingers.
The fix belongs in the schematic: write the replica's tail (XMREPT) and the
core's tails as parallel instances of the drawn finger width. With only XMREPT
written as four 8.5 um instances, the extracted core reads 400.9 / 404.8 mV at
ss_cold against 401.0 / 404.0 mV on the schematic (run43 against run44).

Failures met
~~~~~~~~~~~~

Tail drawn four times too wide
   The first build gave 42 nfet_01v8 devices in the layout against 35 in the
   schematic. The generator's w is the width of one finger, and the script
   passed the whole 32 um with nf=4. The script now divides w by nf.
   (signoff extract, first build.)

Clock pair halves not in parallel
   LVS found 24 lvt devices against 12. The TAIL net has no column, and a net
   without a column got no bus, so every clock device had its own source. A
   net without a column now gets a bus along its row. (signoff extract.)

Load segments merged
   The extraction showed res_high_po w=4 devices. The load unit's first
   segment was moved only for a positive offset, so it sat 1 um to the right
   and touched the other unit's segment. (signoff extract.)

Metal1 area
   KLayout found 94 and Magic 282 met1.6 errors. The unused gate pad of a
   single-finger 0.15 um device is 0.067 um2 against 0.083 um2. The script
   widens it with a 0.32 um square. (signoff run --only drc.)

Taps too far from the data rows
   Magic found 104 LU.2 errors, n-diffusion more than 15 um from a tap, in the
   data and OR rows 21 um above the VSS strip. A tap strip now runs across the
   core between the hold and data rows, and the upper rows moved up 1.5 um.
   (signoff run --only drc.)

Stale cells read back in
   A second `make layout` drew every device twice, with some 400 DRC errors and
   false shorts, because Magic's load read the last build's .mag files. The
   fault run copies the build folder, so its first run reported a short
   instead of the swapped wiring. The script now deletes the .mag files first.

Extracted swing 27 mV low
   swing at tt read 373 mV on the extraction against 401 mV on the schematic
   (run12 against run13). The layout still drew XMT at 32 um after the cells
   moved to 34 um, and `signoff sim` does not run LVS. With the table matched,
   the difference fell to 3.4 mV (run32 against run33).

Mode level too high
   With the mode tail in four 4 um fingers, MB sat 352 mV below VDD on the
   extraction against 384 mV on the schematic (run18 against run19), and the
   OR tracking swing read 317 mV against 337 mV. The narrow fingers carry 9%
   less current. The tail is now two 8.5 um fingers, and MB sits 405 mV below
   VDD against 407 mV on the schematic (run32 against run33).

Clock wiring
   With CKP and CKN on adjacent tracks and the latches in logical order, the
   clock nets had 31.8 and 37.3 fF of wiring, with 12.5 fF between them and
   9.5 fF from CKN to VBN only. The latch order was changed, the tracks spaced
   at 1.6 um with VBN between the clock phases, the port tracks shortened and
   both clock gates taken from below the clock row. The clock nets now have
   21.0 and 22.9 fF, 3.6 fF between them, and 3.9 and 4.0 fF to VBN. A wider
   VBN spacing (2.0 um) saved only 0.5 fF for 72 um2 and was not kept.

Drawn core low after the trim
   swing_low_mismatch at ss_cold read 358.3 mV on the extracted core (sample
   3) against 367.8 mV on the schematic (run37 against run38), and the
   corner's own run 392.2 mV against 401.0 mV. The schematic with only XMT
   split into four 8.5 um instances reads 393.2 mV (run39 against run40), so
   the tails' fingering is the whole cause. The replica that the trim sets is
   one device. With the replica's tail written as four 8.5 um instances in a
   scratch copy of cells/bias.spice, the extracted core reads 400.9 mV (run43
   against run44). The replica's and the VMID leg's tails in cells/bias.spice, and
   the latch and mode tails in the core's cells, are now written as 8.5 um
   fingers, which LVS merges back. The extracted core then reads 399.0 to 405.3 mV
   at the four corners without mismatch (swing, build/me/sw0, extracted core).

Run time
~~~~~~~~

`signoff run signoff/core45.toml -j 2` takes 48 s and 1.5 CPU minutes (88 s
user, 1 s system, run55). One core45_divide run takes 21 CPU seconds on the
extraction, the extraction included, and 5 s on the schematic. A divide run
of the whole prescaler at tt takes 2.6 minutes on the extracted core.


Tail headroom on the drawn core
-------------------------------

The first CI run with the core extracted missed tail_headroom at
fs_lowres_cold: 0.147 V in the worst of 20 samples, with 2 samples under
0.15 V (attempt 1, the 34 um tails and the input buffer without its
common-mode resistor, from the section "Core headroom and clock levels").
The same bench on the extraction gives 0.1469 V again (swing at
fs_lowres_cold, 20 samples, build/hr/a0), against 0.1517 V with the
schematic core (build/hr/sw12). The extraction costs about 5 mV.

Over the 20 samples the lowest tail follows the clock's common mode almost
volt for volt. Sample 7 has its clock 0.601 V below VDD and a 0.189 V tail,
and sample 8 has 0.650 V and 0.147 V. The common mode spreads with a sigma of
13 mV, from the mismatch of the input buffer's tail and loads and from the
trim code. The tail is the clock level less the clock device's gate-source
voltage, which is 0.84 V for the 12 um lvt device at 0.25 mA, fs and -40 C
with its source at 0.15 V (a DC sweep, build/hr/dc). That device is in
strong inversion, so its width is the cheapest lever.

Attempt 2 widened every clock device from 12 to 14 um: the clock pairs of
cml_latch and cml_latch_or, and the clock devices of the replica and the
VMID leg in cells/bias.spice, which must match them. The layout script's
clock rows take the wider fingers within the same frame, and core45 still
passes DRC, LVS and core_divide with an unchanged area of 4715.6 um2
(`signoff run signoff/core45.toml`, build/hr/c45.log).

========================================  ========  ========  ========
Clock device width                        12 um     14 um     16 um
========================================  ========  ========  ========
gate-source at 0.25 mA, fs, -40 C (V)     0.843     0.832     0.823
tail_headroom at fs_lowres_cold,          0.1517    0.1638    0.1703
schematic core, 20 samples (V)
clock a side at 0.2 Vpp, ss_hot,          0.1779    0.1709    0.1643
schematic core (V)
clock a side at 0.2 Vpp, ss_hot,          0.159     0.152     -
extracted core (V)
clock a side at 1 Vpp, ss_hot,            0.39      0.365     -
extracted core (V)
========================================  ========  ========  ========

The schematic runs are build/hr/sw12, sw14 and sw16 (swing at
fs_lowres_cold with 20 samples) and build/hr/wt12, wt14 and wt16's
core45_tt at ss_hot with 0.2 Vpp and ibias 0.433 mA. The extracted clock
amplitudes are core45_tt at ss_hot (build/hr/ck02, ck10). 16 um would cost
the input buffer 8% of its clock at 0.2 Vpp, and 14 um costs 4%.

With 14 um and the core extracted, every swing row holds at the five corners
with 20 samples (swing, build/hr/a1, a2, b_ss_cold, b_tt, b_ff_cold):

================  =======  =========  ============  ============  ============  ============
Corner            Codes    Tail (V)   Swing (mV)    Drift (mV)    Clock low     Clock high
                                      20 samples    -40 to 85 C   (mV)          (mV)
================  =======  =========  ============  ============  ============  ============
tt                11-13    0.392      379.5-429.9   388.6-434.8   369.4         432.4
ss_cold           8-11     0.178      379.0-430.0   386.4-439.7   367.1         434.2
ss_hot            7-10     0.214      377.8-430.7   386.4-439.7   360.3         434.5
ff_cold           15-18    0.596      380.2-427.9   382.9-435.1   374.0         429.9
fs_lowres_cold    21-25    0.159      381.5-427.6   383.4-429.8   368.1         433.8
================  =======  =========  ============  ============  ============  ============

The clock columns are swing_clock_low and swing_clock_high at 0.152 and
0.365 V a side. The row holds them at ss_hot, and the bench ran them at every
corner. The fs_lowres_cold run read them at the earlier 0.159 and 0.39 V.

tail_headroom now holds at every corner, with 9 mV to spare at
fs_lowres_cold. The wider pair steers more of the tail into the hold pair,
which lifts the held swing of the highest samples. Two rows are now within a
millivolt of their limits: drift_high at 439.7 mV (sample 12, trimmed at
-40 C and read at 85 C, ss) and swing_clock_low at 360.3 mV (sample 13 at
ss_hot with 0.152 V a side). Both were met before too, with 8.5 and 0.7 mV
to spare. The spread over the samples (sigma 8 to 10 mV) and the half-LSB
rounding use most of the +-40 mV, so any further gain in headroom has to
come from the mismatch of the replica and the input buffer rather than from
the clock pair.


Calibration logic
-----------------

rtl/prescaler_cal.sv holds CODE at 10000 in reset. At the first CAL_CLK edge after
RST_N rises it raises CAL, which enables the comparator's clock and dumps the DAC's
half-LSB finger. Each bit then takes two edges: the comparator decides on the first,
and on the second the SAR keeps the bit if CMP is high and sets the next one. DONE
rises and CAL falls on the eleventh edge. RST_N has no synchroniser, so you must
release it in step with CAL_CLK. The flow times it as an input of CAL_CLK.

===============================  ====================================  =================
Check                            Result                                Run
===============================  ====================================  =================
sar_bench                        0 failures in 192 searches, DONE      build/sar/run09
                                 213 ns after release at most
sar_reset                        0 unknown output bits                 build/sar/run08
sar_flow, routing                0 DRC, 0 antenna violations           build/sar/run07
sar_flow, slow corner            setup 10.10 ns, hold 0.73 ns          build/sar/run07
sar_flow, fast corner            setup 12.44 ns, hold 0.096 ns         build/sar/run07
===============================  ====================================  =================

The flow is the stock sky130hd flow at 50 MHz with a 5% derate, timed with the
ss_100C_1v60 and ff_n40C_1v95 Liberty (37 cells, 13 of them flip-flops). It takes
65 s of one core. The testbench's behavioural bias block and comparator drop the swing
by half an LSB while CAL is high. It runs every threshold code, thresholds 0.3 and
0.7 LSB above each code in both orders, thresholds beyond both ends, CMP held at
either level and a reset at each of the first 13 edges. Hand-made mutants of the RTL
(build/sar/mut) gave 774 to 4119 failures, except one that cannot change an output.
On the flow's final netlist with the kit's unit-delay cell models, sar_bench gives 0
failures and sar_reset 5 unknown bits within 0.5 ns of reset, the reset's path through
hold buffers (build/sar/gate).

Failures met
~~~~~~~~~~~~

Testbench never reset the SAR
   The first sar_bench run reported CODE as unknown. RST_N started low, so its first
   assertion made no edge. It now starts high.

Reset test sampled too early
   sar_reset counted 7 unknown bits in the same time step as the reset assertion.
   It now counts from 0.1 ns after assertion.

Corner slack report
   The first corner report stopped with STA-0562, because report_worst_slack of this
   OpenROAD takes no corner. flow/corner_slack.tcl uses report_checks per scene.


Calibration bench and start-up run
----------------------------------

The calibration bench runs the SAR in Icarus inside ngspice through d_cosim
(tb/cosim/prescaler_cal_cosim.sv, one input and one output vector), with the bias
block and the StrongARM as transistors and 5 pF on VBN for the other blocks' tail
gates. CODE and CAL reach the bias block through sky130_fd_sc_hd__buf_2 cells. RST_N
is released at 25 ns. After DONE, in the same transient, a counter takes over the
code and steps it from 0 to 31 with CAL low, 25 ns a step, to find the code whose
replica swing is nearest 400 mV. It takes about 11 CPU seconds a corner.

==============  =========  ========  ==========  ===========  ======
Corner          time (ns)  SAR code  sweep code  tie margin   LSB
                                                 (LSB)        (mV)
==============  =========  ========  ==========  ===========  ======
tt              205.4      12        12          0.89         9.06
ss_cold         205.4      10        10          0.21         9.24
ss_hot          205.4      9         9           0.56         9.41
ff_cold         205.4      17        17          0.50         8.09
fs_lowres_cold  205.4      23        23          0.77         6.98
==============  =========  ========  ==========  ===========  ======

The tie margin is how much farther from 400 mV the second-nearest code lies than
the nearest (0 is an exact tie). The runs are build/cal/run15, and the crossings
ss_lowres_cold, ff_highres_hot and sf_highres_hot give code error 0 as well
(build/cal/run04_*). With VREF moved 4 mV either way (`make calibration_vref`,
build/cal/run06_vref), the SAR's code moves by one at tt, ss_cold, ff_cold and
fs_lowres_cold and stays within one code of the sweep's everywhere. With CAL high
the replica at tt sits 0.62 LSB under its CAL-low value rather than 0.5, so the
decision point sits about 0.12 LSB above the midpoint between codes. No code
changed because of it.

The start-up run (`make startup_calibration CORNER=...`) starts the whole prescaler
from its operating point at code 10000, with the input at 2.5 GHz and 0.5 Vpp and
CAL_CLK running throughout, and drops MC at the second OUT edge after DONE. It takes
9 CPU minutes at tt and about 20 at ss_cold and ff_cold.

==========================================  =======  =======  =======  =======  ==============
Figure                                      tt       ss_cold  ss_hot   ff_cold  fs_lowres_cold
==========================================  =======  =======  =======  =======  ==============
SAR code                                    12       10       9        17       23
first OUT rising edge (ns)                  22.80    19.26    22.89    22.31    22.79
OUT periods with MC high (input periods)    128.0    128.0    128.0    128.0    128.0
OUT period after MC falls                   129.00   129.00   129.00   129.00   129.00
VMID p-p at the comparator's edges (mV)     5.11     4.68     4.45     5.85     5.47
VMID p-p at the same edges, dividing (mV)   5.23     4.57     4.64     5.64     5.86
VREP p-p at the comparator's edges (mV)     18.3     14.4     13.9     23.8     15.9
supply current while dividing (mA)          9.69     8.73     8.45     11.57    11.07
==========================================  =======  =======  =======  =======  ==============

The runs are build/cal/run11_startup_tt, ss_hot and fs_lowres_cold,
run13_startup_ff_cold and run14_startup_ss_cold. The prescaler divides through the
whole search, code steps included. The comparator's kick reaches VREP and settles
before the next edge, but it does not show on VMID above the core's own ripple.
After DONE the comparator is not clocked although CAL_CLK keeps running.

Note that ivlng here hands every 1 from the logic to XSPICE as unknown, so the
benches' bridges drive unknown high. The SAR is held in reset from time zero, so no
real unknown reaches them. A d_cosim instance does not survive ngspice's reset, which
is why the sweep runs in the same transient as the search rather than in an
alterparam loop.

Failures met
~~~~~~~~~~~~

Replica swing not monotonic at the top
   At ss_hot the swept swing falls by 0.3 mV from code 30 to 31, where the replica
   runs out of headroom far from 400 mV, and the first bench stopped there
   (build/cal/run02_ss_hot). The bench now asks for one rising crossing of 400 mV.

Sweep not settled
   With 15 ns steps the swept swing still moved by 1.1 LSB in the last 5 ns
   (build/cal/run01). A one-code step leaves 0.25 mV at 15 ns and 0.02 mV at 30 ns,
   so the step is now 25 ns.

Start-up run stopped on MC
   At ss_hot ngspice stopped with "Timestep too small" at the moment an XSPICE
   flip-flop chain dropped MC through a bridge (build/cal/run10_startup_ss_hot). MC
   now comes from two sky130_fd_sc_hd__dfxtp_1 clocked by OUT.


Real-number model
-----------------

model/prescaler_model.sv models the input buffer, the 4/5 core, the toggle, the
converter, the /16 counter with its swallow decode and retime. Each CML latch is an
equation: the clock sets the tail's share behind a lag, and the output settles toward
the share-weighted data and hold drive with a time constant against code and supply.
The OR master, the plain latch, the FF2 slave with Q2's fanout and the toggle latch
have parameters of their own (design review DR4).

The model bench (scripts/model_bench.py) takes every parameter from block decks at
the corner that it runs: the code sweep of the bias block and one latch
(benches/model_bias.sp) for the trim code, the latch swing, the currents and the
clock's resting offset, DC replicas of the pairs for their steering voltages, the
buffer's gain and pole into the drawn core (benches/model_buffer.sp), and the latch
delays in the running drawn core at the trim code, code +-4 and VDD +-0.05 V
(benches/model_delay.sp). It then finds the maximum toggle frequency of the drawn
core (benches/model_fmax.sp) and of the model with the same bisection, 2 to 12 GHz
in 7 steps, checking /4 and /5.

==============  ====  ========  ==============  ===========  =========  ========  ===========
Corner          Code  Swing     Transistor      Model fmax   Error (%)  Model     CPU (s)
                      (mV)      fmax (GHz)      (GHz)                   idd (mA)
==============  ====  ========  ==============  ===========  =========  ========  ===========
tt              12    397.5     5.516           5.281        4.25       9.29      145
ss_cold         10    402.8     5.281           4.891        7.40       8.51      141
ss_hot          9     399.6     4.461           4.188        6.13       8.25      133
ff_cold         17    401.5     7.430           7.234        2.63       10.79     170
fs_lowres_cold  23    399.7     6.531           6.375        2.39       10.79     139
==============  ====  ========  ==============  ===========  =========  ========  ===========

The runs are build/model/run13_tt and run12_*. The model reads 2.4 to 7.4% low at
every corner and divides by 128 and 129. At 5.8 GHz the drawn core fails on timing
with full 0.4 V swings: FF1's OR master catches Q2's rise one clock late
(build/model/t1). Three values are estimates rather than block-deck results:
mode_buf's time constant (twice the latch's), the kit cells' delays (350 ps a
flip-flop, 60 ps a gate) and their 0.3 mA.

The planted fault fault_replica_load moves the model's swing (model.swing_mv, row
model_swing) from 397.5 to 444.1 mV at tt and from 399.6 to 444.9 mV at ss_hot,
because the trim code rises by 6 (build/model/fault04_tt, fault03_ss_hot). Its
margin over 440 mV is 4 to 5 mV, set by where the nearest code falls.

Long runs on the model
~~~~~~~~~~~~~~~~~~~~~~

These run outside CI as `make model_sequence`, `model_phase`, `model_ripple` and
`model_sensitivity`, with tt's parameters (build/model/run12_tt) unless named.

* Random MC over 10,001 OUT periods (seed 1): 0 wrong counts. 157 changes fell in
  the swallow state, and each of those periods counted 128 or 129. About 22 minutes
  of one core (build/model/long_sequence_tt.log).
* MC changed at each of the 129 input periods after OUT rises, then in 2 ps steps:
  a change up to 21.66 ns (54.2 input periods) after OUT's rising edge counts in that
  period, a later one in the next, with 0 wrong counts at every phase. The model
  decides sharply, so it shows no metastable window (build/model/long_phase2_tt.log).
* Supply ripple, OUT's rising edge against a clean run, square ripple with 0.5 ns
  edges: 1.23, 2.46 and 6.92 ps at 25, 50 and 100 mVpp at tt, and 3.77, 5.55 and
  13.10 ps at ss_hot (build/model/long_ss_hot). The figures do not change from 10 to
  300 MHz, because the model's delay against supply is static. The transistors read
  12.5 ps at ss_hot and 50 mVpp, so the model has about half their supply
  sensitivity. This is a miss of the model, recorded here.
* Least input for both moduli at tt: 62.5, 78.1, 93.8, 117.2, 148.4, 187.5, 234.4,
  296.9, 390.6 and 640.6 mVpp from 0.5 to 5 GHz in 0.5 GHz steps, and no division up
  to 1 Vpp at 5.5 and 6 GHz. From 1 to 5 GHz this follows the transistors' sweep
  (see "Sensitivity sweep" below) within its amplitude steps. At 0.5 GHz the model
  reads 62.5 mVpp against 0.14 Vpp, because it does not model the core's free running
  on a slow clock edge.

Failures met
~~~~~~~~~~~~

Model fmax off by 17 to 54%
   One time constant per latch kind, fitted to the 2.5 GHz delay, read 17% low at tt
   (run03, run06), because the model's swing collapsed where the transistors fail on
   timing. A clock transport delay with a time constant from the output slope read
   24 to 30% high (run04, run05). One lag share for every kind, fitted at 4 GHz, met
   at tt but missed by 54% at ff_cold, where 4 GHz is half of fmax (run08). The
   bench now fits each kind's lag at 0.7 / (2 x OR delay) (run11, run12).

Held latch at its metastable point
   The first code sweep read a held swing of 0 mV, because a holding latch has two
   DC solutions (run01). The sweep now reads I x R with the latch steered by a
   full-swing input.

Parameter name taken by ngspice
   model_delay.sp stopped at ff_cold with "RHS last invalid": `last` is reserved by
   ngspice's expression parser (run09_ff_cold). The parameters were renamed.


Sensitivity sweep
-----------------

scripts/sensitivity_sweep.py runs core45_tt (the input buffer and the drawn core,
with 20 fF for the toggle's input) at tt over 0.5 to 7 GHz and 0.05 to 1 Vpp, and
takes the least amplitude above which both moduli are right
(doc/data/sensitivity_tt.csv, build/sensitivity). It stops at the first frequency
where no amplitude divides.

=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ========
GHz    0.5   1.0   1.5   2.0   2.5   3.0   3.5   4.0   4.5   5.0
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ========
Vpp    0.14  0.07  0.10  0.14  0.14  0.20  0.30  0.30  0.50  1.0
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ========

At 5.5 GHz no amplitude up to 1 Vpp divides. At 0.5 GHz and 0.1 Vpp the core
counts 1.4 and 2 input periods instead of 4 and 5: near its crossing the slow clock
lets the core run free, as it does near 1.9 GHz with the clock held at the crossing.

Crossings on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the 14 um clock pairs, the three crossings that are not corners of the
configuration were run again with the core extracted, from a scratch copy of the
configuration with them added as corners (build/hr/x). swing ran with 20 samples,
noinput and divide without mismatch.

==========================  ===============  ===============  ===============
Figure                      ss_lowres_cold   ff_highres_hot   sf_highres_hot
==========================  ===============  ===============  ===============
trim codes                  21 to 25         6 to 8           6 to 8
tail_headroom (V)           0.163            0.311            0.309
swing, 20 samples (mV)      380.4 to 426.4   385.2 to 433.4   383.6 to 431.3
drift, 20 samples (mV)      383.4 to 428.4   387.3 to 438.0   386.5 to 441.1
swing_clock low/high (mV)   366.5 / 435.0    365.4 / 436.3    366.4 / 434.0
idle_static                 0                0                0
divide, 2.5 and 3 GHz       128 / 129        128 / 129        128 / 129
supply current (mA)         11.25            8.52             8.50
==========================  ===============  ===============  ===============

drift_high misses at sf_highres_hot: trimmed at -40 C with sf transistors and
high passives at 1.62 V, and read at 85 C, sample 12 reads 441.1 mV against at
most 440 mV. It is the same sample that sets drift_high at ss_cold (439.7 mV). The
wider clock pairs raised the top of the spread by about 8 mV, and the low end of
swing_clock_low leaves no room to trim the whole spread down. The case is listed
in signoff/pending. No attempt to mend it has been made yet.
