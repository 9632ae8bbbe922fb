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
