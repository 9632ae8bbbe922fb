Design notes
============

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
