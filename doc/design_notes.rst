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
