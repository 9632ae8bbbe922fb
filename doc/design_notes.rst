Design notes
============

The prescaler is current-mode logic (CML) up to its counter. An AC-coupled input
buffer drives a 4/5 core of six CML latches, a CML toggle and converter feed a ripple
/16 of kit flip-flops, and a CML flip-flop retimes OUT. Every tail mirrors VBN, which
a 5-bit DAC sets and a SAR trims at start-up until a replica latch swings 400 mV.
These notes give the reasons for each block's structure and record every failure met,
with the run that showed it. The measured figures are in the datasheet, section
"Block characterisation". Runs are folders under build/, and a bare run name is in the
folder that its section names. Figures are from the schematic unless a note says the
core was extracted.


Core and input buffer
---------------------

Every core latch stacks a 0.4 mA tail, an lvt clock pair and a data or OR input stage
beside a hold pair, under two load units. The OR masters of FF1 and FF3 are
cml_latch_or with their outputs swapped, so they give the NOR without a fourth stacked
device, which would not fit under 1.62 V. Their 14 um inputs face a 28 um VMID
reference, which takes 95% of the tail with both inputs low. mode_buf makes MB from M
and MN with half a latch tail into two load units in series, so MB drops 0.4 V.

The input buffer's gain at 0.2 Vpp is limited by the load of the clock pairs on CKP
and CKN, not by its own pair, whose drains are therefore shared between eight 9 um
fingers a side. The clock's common mode is VDD minus I x R of the buffer's loads, so
it follows the trim code. Runs in this section are under build/front/ unless another
folder is named.

Core headroom and clock levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch stack is tightest at 1.62 V and -40 C with slow nfets and low passives,
where calibration asks for the most current. Every tail must keep 0.15 V there with
the clock at its crossing (row tail_headroom), and the first landing left 0.10 V. The
input buffer's common-mode resistor was removed and its tail sections cut from 44 to
41 um, so the trimmed clock common mode rose from VDD - 0.70 to 0.77 V to VDD - 0.60
to 0.65 V. The replica's clock device sits at VDD - 0.37 V (XRCLK l=50), near the
middle of the clock's high level over the input range at ss_hot (VDD - 0.47 V at
0.2 Vpp, VDD - 0.21 V at 1 Vpp).

Tail headroom on the drawn core
   With 12 um clock devices the extracted core kept 0.147 V at fs_lowres_cold (build/hr/a0).
   The clock device is in strong inversion there (0.84 V gate-source at 0.25 mA), so
   its width is the cheapest lever: 14 um takes 11 mV off its gate-source voltage and
   gave 0.164 V on the schematic, at a cost of 4% of the clock at 0.2 Vpp (0.152 against
   0.159 V a side at ss_hot, extracted). 16 um would cost 8%. 14 um was kept in every
   latch, the replica and the VMID leg (build/hr/sw12, sw14, sw16, wt12 to wt16). The
   wider pair lifted the highest samples, so drift_high (439.7 mV, sample 12, ss) and
   swing_clock_low (360.3 mV, sample 13, ss_hot) held by less than a millivolt.

Spread of the held swing
~~~~~~~~~~~~~~~~~~~~~~~~

scripts/swing_parts.py splits every held swing that the swing bench reads into four
parts: the replica's own swing (the comparator's offset and the DAC step), the mean of
the six core latches less the replica (the replica's tail and load against the
core's), each latch's mean less that mean, and each read less its latch's mean (side
and state). It also prints each latch's systematic offset. Both columns below are
``signoff sim`` runs of the swing bench on the schematic at tt with 20 samples: before
is commit d230878 (scratch run old_tt), after is 0a88a40 with the VBN diode at L = 1
(scratch run sw).

===================================  ==============  ==============
Part, sigma over 20 samples (mV)     before          after
===================================  ==============  ==============
replica (mean 398.7 and 398.6 mV)    3.89            3.63
core less replica                    6.47            3.42
latch to latch                       5.04            2.26
side and state within a latch        3.12            2.22
every held read                      9.33            5.84
lowest read of a sample (min_mv)     8.91            6.02
===================================  ==============  ==============

The DAC step is 9.2 mV at tt (bias_dac), so rounding alone gives 2.7 mV of the
replica's sigma and the comparator about 2.5 mV. The largest parts were the core
against the replica and latch to latch, both set by the tails' and loads' area. These
changes cut them:

- Core and replica tails at L = 1 in six 8.5 um fingers (51 um, three times the old
  area). The models give 36% more current per W/L at L = 1, so 51 um keeps the trim
  codes (6 to 24 over 100 samples of the five corners, scratch run sw).
- The replica's load is four load units, two in series a side, with the sides in
  parallel, so its resistance equals one unit at four times the area.
- The load unit is the kit's characterized 2.85 um res_high_po, two 3.17 um segments
  (504 ohm each, as before), drawn A B B A with end dummies.
- The VBN diode at L = 0.75 (50 um), see "Drift with a short VBN diode" below.

Three systematic parts add to the random spread. The mean held swing sits 1.3 to 2.9
mV above 400 mV (a core latch holds a little more than the replica, 2.7 to 5.8 mV at
the five corners). The code trimmed at -40 C and read at 85 C adds -2 to +10 mV to the
mean (ff_cold to ss_cold). The smallest clock amplitude (0.152 V a side) reads 13.7 mV
less than 0.3 V at ss_hot, and 0.365 V 2.3 mV more, against 20 to 27 mV between the two
ends before: L = 1 halved the tail's pull by the clock's high level, and what remains
is the off clock device's leakage at 85 C, which also doubles the side-to-side sigma
at 0.152 V (4.4 against 2.4 mV). The README gives each row's worst sample with its sigma from the CI run.

Failures met
~~~~~~~~~~~~

Held swing of the first latch
   A 4 um hold pair and an 8 um clock pair held 336 mV at tt, because the off hold
   device conducted with its source 0.7 V above the substrate and the clock left 5% of
   the tail in the tracking side. An 8 um hold pair and a 12 um lvt clock pair give
   370 mV (cml_latch_hold).

Input buffer tail in triode
   The first buffer (24 um nfet_01v8 pair, gates at 0.55 VDD) left its tail at 0.13 V
   and drew 1.5 mA instead of 2 mA. An lvt pair at 0.65 VDD leaves the tail 0.42 V at
   tt and 0.25 V at ss_cold.

Input buffer gain at 0.2 Vpp
   With 500 ohm loads the buffer gave 0.137 V a side. A 0.15 um device at 1 mA has
   about 940 ohm of output resistance, so a larger pair does not help. 667 ohm loads
   (one unit beside two in series), 1.8 pF coupling and 12 instead of 16 um latch clock
   pairs give 0.174 V (core45_tt).

OR steering against the held swing
   With 8 um inputs against a 12 um reference the tracking OR swing was 81% of the held
   swing, because the clock pair's leakage and both inputs count against it. 12 um
   inputs and a 20 um reference give 89%.

Core tails at the clock crossing
   With the clock at VDD - 0.77 V the tails sat at 0.10 V at ss_cold (run15) and the
   trim picked codes 23 to 31 (run04). The higher common mode above fixed both (run62).

Clock amplitude lost to headroom changes
   38 um buffer tail sections left 0.150 V of clock a side at 0.2 Vpp and ss_hot
   (run24), and a 48 um input pair lost more gain than its smaller drain saved (run28).
   41 um sections keep 0.169 V (run42).

Held swing over the input range
   At ss_hot the held swing read 382, 398 and 404 mV at 0.17, 0.3 and 0.43 V of clock a
   side (run39), because at 0.17 V the off clock device still carries a few percent of
   the tail at 85 C. Moving the replica's clock from VDD - 0.37 to 0.35 V did not move
   the low sample (run49, run55). After the spread was cut, swing_clock_low read
   362.3 mV at 0.152 V a side (schematic, 20 samples, scratch run sw, diode 60/1). An off
   clock device in the replica, gated at VDD - 0.70 V (l=95) or VDD - 0.79 V (l=110),
   was meant to leak like the core's when hot. It lifted the trim by 0.35 to 0.9 codes
   cold as well as hot and added its own mismatch: at l=95 the highest held swing read
   434.1 mV at ss_hot on the schematic and 436.9 mV extracted (CI run of 5299f90), and
   at l=110 it was a plain 3 to 4 mV offset (scratch runs vA, vB). It was taken out.
   With the 50/0.75 diode and no such device swing_clock_low reads 367.1 mV and
   drift_high 421.3 mV on the schematic (scratch run vC).

Wider input pair
   Single-stripe pairs of 80 and 96 um gave less clock than 64 um, because their drains
   load it. Shared-drain fingers of 72 um give 0.1774 V a side at 0.2 Vpp and ss_hot
   (build/front/f2x).

Longer core tails
   L = 1 um tails (W = 45 and 48 um) kept the same knee in the drain current. At
   W = 48 um a code trimmed at -40 C read 352 mV at 85 C (slow transistors, low
   passives, run32), so they were not kept at first. The cause was the VBN diode,
   which stayed at L = 0.5, see the next note.

Drift with a short VBN diode
   With the tails at L = 1 and the 40/0.5 VBN diode, a code trimmed at -40 C read 18 to
   19 mV low at 85 C without mismatch (ff_cold 381.2 against 399.4 mV, fs_lowres_cold
   379.2 against 398.4 mV, scratch run d40drift), and drift_low fell to 360.4 mV over
   20 samples (scratch run swing20), because a diode of another length than the tails
   it feeds changes the mirror ratio with temperature. A 60/1 diode turned the drift
   round: +0.5 mV at ff_cold but +10.1 mV at ss_cold (scratch runs d60drift, ndrift),
   and drift_high at ss_cold reached 430.8 mV over 20 samples. A 50/0.75 diode leaves
   +4.5 mV at ss_cold, -3.4 mV at ff_cold and -4.3 mV at fs_lowres_cold with the same
   codes (scratch runs ndrift and nnom, schematic, nominal), and was kept. The clock
   level mirrors stay at L = 0.5 with the input buffer's tails, whose common mode they
   follow. Every block bench's stand-in diode is the chip's 50/0.75.

Latch bench clocked at the old level
   cml_latch_tt divided by one with slow transistors and low passives at -40 C
   (run44), with its clock at the old VDD - 0.75 V. The latch benches now take the
   level as ``ckdrop`` (VDD - 0.63 V) and divide everywhere (run46).

Held swing after drift with a large input (open, no row)
   Trimmed at -40 C and read at 85 C with the clock of a 1 Vpp input, the highest
   sample reads 445.4 mV at ss_hot (run56, run74).

Tracking OR swing
   The tracking OR master read 322.8 mV at worst at ss_hot and 306.9 mV at
   ff_highres_hot (run62, run63), against the plan's 340 mV (85% of the held swing),
   with 12 um inputs against a 20 um reference. Without mismatch at ss_hot, 12/20, 12/24,
   14/24, 14/28 and 10/24 um read 341.7, 356.3, 349.4, 360.4 and 363.4 mV (scratch runs
   or_*). 14/28 was kept, because wider inputs keep the one-high case steering: 85% of
   the tail goes to the inputs with one high (cml_latch_or_steer at tt and ss_hot). The
   row or_track now holds at 346.1 mV at worst over 20 samples at the five corners
   (scratch run sw).

Clock common mode (open, no row)
   The trimmed common mode sits up to 50 mV above the plan's window of
   VDD - 0.75 V +- 0.1 V. The clock pair's drain-source voltage, which the window
   protects, stays 0.19 V or more at every corner and crossing (cml_latch_tt, run46).


Bias and comparator
-------------------

The DAC mirrors IREF into 31 LSB of fixed current and five binary branches, all of one
5.5/1 um pfet finger, and steers each branch into the VBN diode or to VSS. Switching
branches off instead would kick IREF's gate line, which recovers in an estimated tens
of ns. A half-LSB finger feeds VBN while CAL is low and is dumped while CAL is high,
so the search rounds to the nearest code. The replica latch and the VMID leg copy the
core latch stack, down to the 8.5 um tail fingers.

The comparator is a StrongARM behind two equal RC filters, with inverters from its
latch nodes into a NOR latch. A 4 um pfet gated by EN (CAL) holds CMP low while EN is
low, and is off while the trip point matters.

Failures met
~~~~~~~~~~~~

DAC current depends on device width
   One device per branch (11 to 176 um) gave a DNL of 0.17 LSB and a half-LSB current
   25% high, because the pfet's current per um falls by about 20% from 4 um to 180 um.
   Identical 5.5 um fingers give 0.001 LSB (bias_dac).

Steering switches left no headroom
   L = 0.5 switches put the branch drains at 1.37 V at ss and 1.62 V, leaving the
   mirror 0.25 V. L = 0.15 switches give 0.9 to 1.1 V, and a matching grounded-gate
   device holds the reference diode at the same drain voltage.

Half LSB injected into the replica
   A fixed 4.52 uA into the replica moved its swing by 0.70 LSB at tt and 0.98 LSB at
   ss_cold, because the replica tail's current follows VBN by only 0.5 to 0.75 of the
   mirror ratio and the swing LSB shrinks with it. Taking the half LSB out of VBN gives
   0.50 to 0.52 LSB at every corner.

Replica swing folds at high codes
   The replica's clock level falls as the code rises, and at high codes its tail goes
   into triode. At VDD - 0.55 V the replica peaked at 385 mV at ss_hot, so the search
   ran to code 31 (bias_dac). VDD - 0.45 V reached 400 mV at code 12 with a 443 mV
   peak, and the level is now VDD - 0.37 V.

Comparator decided against its input
   The first trip runs gave a 10 mV wrong-polarity band, because the default timestep
   control took 0.1 ns steps through the 100 ps decision. strongarm_trip sets
   ``trtol=1`` and a 10 ps maximum step.

NAND latch on the latch nodes gave hysteresis
   NAND2 cells on the StrongARM nodes loaded them by their state and gave 12 mV of
   hysteresis. Inverters ahead of a NOR latch leave 0.1 to 0.3 mV.

Offset sigma with a small input pair
   In 12 mismatch samples at tt a 4 um2 input pair gave a 4.6 mV offset sigma. An
   8 um2 pair with 1.2 um2 latch nfets gives 2.1 mV.

Trip point shifts with unequal source impedance (accepted)
   The clock edge kicks both filtered inputs by about 0.1 V. VREP recovers through its
   1 kohm load and VREF through a stiff source, so the trip point moves by 1.2 to
   1.7 mV, which is counted in the systematic error.

Supply current over budget (accepted)
   The bias block draws 1.51 mA at tt, code 13, against 1.2 mA, of which the dumped
   branches take 0.21 mA and the clock-level mirror and reference 0.05 mA.

Comparator latch metastable while idle
   With EN low the NOR latch rested at its metastable point, CMP at 0.784 V at the
   operating point and 1.795 V after 257 input periods (divide at tt,
   build/retime/run17). The EN-gated pfet gives 0.000 V at both (run16).

Comparator reset lost to the NOR
   A 1 um reset pfet left CMP at 1.26 V at ss_cold (sensitivity at 0.2 Vpp,
   build/retime/run15), because the operating point had a second solution with the
   NOR's pull-down holding OUT_B low. At 4 um CMP reads within 60 uV of 0 V in every
   divide run (build/retime/run36). Its drain loads OUT_B, which moved the rising delay
   at tt from 584 to 596 ps (run42).


Counter and converter
---------------------

The toggle shifts Q2 down to the level of the lvt clock pairs in a buffer with a
0.3 mA tail, and two cml_latch cells divide by two, so B0P/B0N change on CP's falling
edge. cml2cmos keeps the decision differential up to one sized inverter, because a
single-ended amplifier and two inverters would move their edge about 12 ps with
50 mVpp ripple. Its nfet pair feeds two pfet diodes. A 2.25x pfet mirror pulls node X
up with one side's current, and a 2x nfet mirror pulls it down with the other's.

async16 clocks each flip-flop from the previous Q_N. The decode meets B0 last, on the
fast input of the final NAND gates. B1 to B4 only move while B0 is low, and MC only
counts when B1 to B4 are all ones, so M cannot glitch while the bits ripple.

The kit flip-flops have no reset, so whole-circuit benches set the counter with .ic.
For bit k of an async16 instance X with value q, X.bK, X.xffK.a_891_413 and
X.xffK.a_1490_369 are q, and X.bKn and X.xffK.a_1059_315 are not q. The master node
X.xffK.a_634_159 is q while the bit's clock is high and not q while it is low, and
X.xffK.a_466_413 is its complement.

Failures met
~~~~~~~~~~~~

Converter edge moved 10.5 ps with ripple
   The first converter (16 um diodes, 2x pfet mirrors on 32 um, 1x nfet mirror) moved
   its rising edge 10.5 ps at ss_hot. The wide mirror drains loaded X, and the
   pull-down path, one mirror longer, was slow. 8 um diodes, a 4 um pair and a 2x nfet
   mirror gave 4.9 ps (cml2cmos_ripple).

Converter inverter
   With the nand2_4 on B0, a 1.5/3 um inverter moved the rising edge 7.2 ps at ss_hot.
   At ss and -40 C the rising edge moved 8.5 ps, because the inverter's pfet works near
   threshold while X falls. The pfet-heavy 2/8 um inverter gives 4.9 ps at ss_hot and
   7.45 ps at ss_cold. A CML level shifter ahead of the pair was worse (10.2 ps at
   ss_cold) and was dropped.

M and MN skew
   M and MN from one NAND had MN 83 ps late at tt, and MN from its own nand2_1 had it
   91 ps early. A nand2_4 ahead of M's inverter brings them within 50 ps (conv_tt).

Kit cells simulated from the schematic
   With async16 listed under [library], the kit flip-flops came from the kit's plain
   netlist and the .ic lines on their internal nets failed, because a listed parent
   hides its children's extracted view. async16 and toggle are now included, not
   listed.

Second OUT edge past the end of the run
   At the ss corners the ripple to B4 takes about 3 ns, and a 60 ns run ended before
   the second OUT edge. conv_tt runs 64 ns.

Counter bench after the last flip-flop moved
   With the last flip-flop clocked from B0N, conv_tt's .ic still assumed a clock from
   B3N, so B4 flipped at the start and conv_tt read 19.84 CP periods
   (build/retime/run24) and 20 (build/front/run47). The master's .ic now follows the
   rule above for a high clock (build/front/run50, run51, run58).


Output retiming and idle input
------------------------------

Runs in this section are under build/retime/ unless another folder is named.

Output retiming
~~~~~~~~~~~~~~~

retime samples B4 with a CML flip-flop clocked by B0P/B0N and converts the result
with a second cml2cmos, so OUT's edges move with the CML clock and one converter, as
B0's do. The last flip-flop of async16 is clocked with the first, from B0N, and
toggles when B1 to B3 are all high. The count does not change, but B4 now moves one
flip-flop after B0, and the carry moves only with B1. The retime flip-flop samples 8
input periods after the launching B0 edge.

MC is read only in the swallow state, when B0 to B4 are all high, and must be settled
from 51 to 57 input periods after a rising OUT edge (13 input periods and 0.5 ns to 8
input periods before the falling edge). The counter's delay no longer enters this
window.

Idle input
~~~~~~~~~~

With no input the AC-coupled buffer rests at its crossing and the core runs free. GN
is biased below GP, so the clock rests with CKP above CKN. The offset comes from a
VBN mirror (XMOFF, 1.3/2 um, about 5 uA) through a 1.41 um res_high_po (XROFF) between
GP's and GN's bias nodes, so it follows the calibrated I x R and the buffer's gain over
process and temperature, where the earlier tap on the VDD divider lost 10% at 1.62 V.

The noinput bench runs the input buffer, the core, the toggle and the converter on
the trimmed VBN. It counts Q2 crossings from 5 to 205 ns with the inputs at rest, then
drives a slow parabola into the inputs, which ramps the gate offset down by about
0.15 mV/ns, and reads the gate offset at Q2's first crossing (gate_start_mv). The hold
margin is the gate offset at rest less that figure. A core whose start offset was
On the earlier divider tap the bench read 2.6 mV of margin at ff_highres_hot, where
an ideal offset taken off the gates had found 2.5 mV, and with the tap cut until the
core ran free it read about 0 (scratch runs). The margin is least
with fast nfets at 1.62 V and 85 C, where the core starts at the largest offset.

Schematic, without mismatch, XROFF l=30 and the 60/1 diode (scratch runs idle_nom and
idle_ffhh). The CI run of 5851b79 (XROFF l=28, extracted core) reads 32.9 to 36.3 mV
of offset and 15.9 to 22.1 mV of margin at the five corners, and 40.3 mV and 12.9 mV
on average over 20 samples at ff_highres_hot, where the drawn core starts at
27.4 mV with a 2.49 mV sigma.

================  ===========  ===========  ===========
Corner            gate offset  core starts  margin
                  (mV)         at (mV)      (mV)
================  ===========  ===========  ===========
tt                38.9         19.4         19.5
ss_cold           34.6         11.3         23.2
ss_hot            38.7         21.5         17.2
ff_cold           37.6         16.6         21.0
fs_lowres_cold    35.1         15.4         19.7
ff_highres_hot    43.2         30.9         12.4
sf_highres_hot    42.0         24.3         17.7
================  ===========  ===========  ===========

Failures met
~~~~~~~~~~~~

B4 spread too wide for any B0 edge
   With four ripple flip-flops B4 moved 1.45 ns (ff_cold) to 3.56 ns (ss_cold) after
   its B0 edge, a 2.1 ns spread against a 2.67 ns B0 period at 3 GHz, so no B0 edge
   left setup and hold margin (scratch bench b4delay, build/retime/run01 and run02).
   Clocking the last bit from B0N moves B4 0.6 to 1.3 ns after B0 (retime_tt, run34).

OUT moved 230.7 ps with supply ripple
   With OUT taken from B4, OUT moved 230.7 ps at ss_hot (design review, case RV3).
   With retime the ripple bench reads 11.97 ps on B0 and 9.79 ps on OUT (run35).

Core free-running with no input
   With the inputs at rest Q2 ran at 1900 MHz at tt (scratch noinput_off, run10). An
   ideal offset of 3, 6 and 10 mV on the gates still let it run, and 20 mV held it at
   tt and 25 mV at ss_hot (run11).

Hold margin at the crossing (design review RV7)
   The divider tap's 2% of VDD left 2.5 mV of margin at ff with high passives, 1.62 V
   and 85 C, and 3 of 10 samples ran free there. Three attempts with the VBN mirror
   offset, each 20 samples at that crossing on the schematic:

   ==========  ==========  =====================  ===================  ==========
   XROFF l     gate        core starts at,        margin, least and    state
               offset      mean and sigma         mean
   ==========  ==========  =====================  ===================  ==========
   25.3 um     37.9 mV     31.8 mV nominal        6.1 mV nominal       too small
   28 um       40.3 mV     30.8 and 2.88 mV       5.8 and 9.4 mV       3.3 sigma
   30 um       43.0 mV     30.8 and 2.78 mV       9.1 and 12.2 mV      4.4 sigma
   ==========  ==========  =====================  ===================  ==========

   Every sample held still at 28 and 30 um (scratch runs idle_ffhh20 and idle_ffhh,
   the second with the VBN diode at L = 1). The drawn core starts at a smaller offset
   than its schematic: at 30 um the CI run of 5299f90 read 26.9 mV mean with a 2.48 mV
   sigma and 17.8 mV of mean margin. A longer XROFF costs sensitivity one for one (at
   30 um 0.2 Vpp no longer divided at 3 GHz, scratch sensitivity sweep), so 28 um was
   kept: 12.9 mV mean margin extracted, five sigma, and 8.9 mV in the worst sample
   (CI run of 5851b79).

0.2 Vpp at ss_hot on the redrawn core (open, signoff/pending)
   With the VBN-mirror hold at l=28 and the redrawn core, 0.2 Vpp at ss_hot gives 160
   input periods with MC high and no MC-low period (sensitivity bench, extracted,
   scratch run sens), because the core misses an input edge in every cycle. It divides
   at the other four corners. The hold and the core's start offset pull apart here:
   0.2 Vpp at ss_hot needs at most about 28.5 mV at the gates, and the hold at
   ff_highres_hot needs 27.4 mV plus three sigma (2.49 mV). Three attempts, extracted:

   ==============================  =====================  ===============================
   Hold                            0.2 Vpp at ss_hot      hold margin
   ==============================  =====================  ===============================
   XROFF l=25 (32.4 mV at ss_hot)  128 and 130            not run
   XROFF l=22 (28.5 mV)            128 and 129            about 4 mV mean at ff_highres_hot
                                                          (1.7 sigma, from the offset's
                                                          scale), not run
   XMOFF 0.5/0.5 um, XROFF l=26    128 and 129 at the     ff_highres_hot 12.6 mV nominal,
   (27.6 mV at ss_hot, 40.2 mV     five corners           ss_hot 1.4 mV worst and 6.5 mV
   at ff_highres_hot)                                     mean over 20 samples, offset
                                                          sigma 3.3 mV
   ==============================  =====================  ===============================

   The short mirror tracks the core's start offset from ss to ff (its offset grows 45%
   against 11% for the 1.3/2 um device), but its small area spreads the offset (scratch
   runs o25, o22, xfin). A larger short device with a shorter resistor is the next
   step. The l=28 hold is kept.

0.1 Vpp on the drawn core (open, sensitivity_100mv_128 and _129)
   With the core extracted, 0.1 Vpp at tt gives no OUT period (build/me/sens01). At DC
   the buffer amplifies the gate offset to about 0.2 V on CKP - CKN, and the drawn
   core's 21 to 23 fF of clock wiring takes 14% of the clock amplitude, so CKP - CKN
   never crosses zero. It swings from 0.024 to 0.369 V on the schematic core, which
   divides, and from 0.036 to 0.355 V extracted (run51 against run53 of
   build/layout_work/prescaler.toml, with sensitivity in run47 and run48).

   Three attempts are recorded:

   =======  ======================  ==================  ===================  =========================
   Attempt  Offset                  0.1 Vpp at tt       idle core            run
   =======  ======================  ==================  ===================  =========================
   1        2% of VDD (kept)        schematic divides,  still at every       run32, run39, build/me/sens01
                                    extracted no edge   corner and crossing
   2        2% + 6 mV               schematic no edge   still                run31
   3        1.55% (XROFF l=3.0)     extracted, two of   free-running at      project copy in /tmp,
                                    three edges only    ff_highres_hot       extracted, not kept
                                                        (Q2 267 MHz)
   =======  ======================  ==================  ===================  =========================

   The 2% offset was kept then, because it held the core still everywhere. The VBN
   mirror hold that replaced it needs more, 35 to 43 mV at the gates over the corners
   and crossings, to keep four sigma of the core's start offset at ff_highres_hot. A
   0.1 Vpp input gives about 43 mV peak at the gates at 2.5 GHz (87% through the
   coupling), so it would not even cancel the offset, and no fourth attempt was made.
   The rows stay in signoff/pending with that analysis.


Whole circuit
-------------

divide, sensitivity and ripple run the top level and trim by a sweep of the bias
block. The swing bench trims by a search through the comparator and reads each latch's
swing while it holds, with the clock stopped in each phase in turn.

Failures met
~~~~~~~~~~~~

Operating points of the whole circuit
   At ss_cold the trim sweep's second operating point failed gmin and source stepping,
   and its transient fallback ran past 10 minutes, because at DC the AC-coupled buffer
   puts every latch at the clock's crossing. Each code's point is now the start of a
   2 ps transient whose .ic holds the latches, and all 32 converge.

First phase of the swing read
   At tt and 85 C the swing bench read a slave at 202 mV in the phase before the first
   clock edge, which holds only the operating point's state. Only phases after a clock
   edge are read now.

Supply ripple on the whole circuit
   The ripple row (at most 15 ps at ss_hot) read 38.5 ps in the first landing, because
   the toggle's 2 kohm drop left its tails at 0.16 V and a 1.5x pull-up mirror let the
   falling OUT edge follow the converter's input, and 15.2 ps with a 1.67 kohm drop and
   a 2.25x mirror. No converter sizing went below 7.9 ps, and doubling VBN's
   decoupling would double its time constant. The tails' headroom at ss_hot was the
   cause: the headroom changes gave 12.43 ps (run43) and a 1.33 kohm toggle drop
   11.97 ps (run57, kept).

Crossings on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three crossings that are not corners of the configuration were run once with the
core extracted (build/hr/x), and drift_high read 441.1 mV at sf_highres_hot (sample
12), the sample that also set drift_high at ss_cold (439.7 mV). signoff/crossings.toml
now runs the drift rows at that crossing and the no-input rows at ff_highres_hot, with
20 samples each, in CI.


4/5 core layout
---------------

layout/core45.tcl draws the core with the kit's device generators. Its size table
must follow the cells by hand. A one-sided change fails lvs, but ``signoff sim`` does
not run LVS, so run lvs before you trust an extracted figure.

.. image:: core45_layout.png
   :width: 100%

Each latch is drawn as rows of devices under its load row. The load row holds the two
load units' four 2.85 um res_high_po segments in the order A B B A, with a dummy
segment at each end whose heads sit on VDD, so both loads share one centroid and see
the same neighbours. A VDD strip runs in every gap between segments. Every pair is
common-centroid along its row, with every second device turned round so that each
output column sits over a source stripe, and the TRACK and HOLD columns run outside the
devices. The OR row is A R R B B R R A, with the 28 um VMID reference in four 7 um
devices, which keeps the row within a tap's reach. The two clock tracks run below the
latches and swap places between the third and fourth latch, each gate column stops at
its own track, and VBN runs as a bus under the tails, fed at the mode buffer. Tails are
drawn as fingers of 8.5 um, and the schematic writes the same fingers, which LVS merges.

scripts/pair_caps.py reads the extraction and prints the capacitance of each
differential pair's two nets (build/signoff/core45/netlists/core45.spice). Before is
the layout of c97c69b with its cells, after is the layout of 7c8a19b (scratch copies of
the project, each through ``signoff run signoff/core45.toml`` and then the script):

==========================  ===============  ========  ===============  ========
Pair                        before (fF)      differ    after (fF)       differ
==========================  ===============  ========  ===============  ========
m1p / m1n                   27.83 / 24.96    10.9%     30.55 / 29.59    3.2%
q1p / q1n                   18.45 / 20.45    -10.3%    22.21 / 21.92    1.3%
m2p / m2n                   22.57 / 23.41    -3.6%     25.12 / 24.75    1.5%
q2p / q2n                   18.88 / 18.36    2.8%      25.31 / 25.09    0.9%
m3p / m3n                   25.06 / 22.70    9.9%      29.31 / 29.18    0.4%
q3p / q3n                   22.95 / 12.74    57.2%     27.77 / 20.18    31.6%
load middle joints          3.0 / 3.4        14%       4.6 / 5.0        9%
CKP / CKN                   21.23 / 23.17    -8.7%     21.26 / 21.25    0.0%
==========================  ===============  ========  ===============  ========

q3 stays uneven because only Q3P drives a gate (FF1's OR input B), as the schematic
has it. The middle joints keep 9%, because unit B's two segments lie side by side in
the A B B A row. The outline grew from 90.25 x 52.25 um (4715.6 um2) to 74.84 x
78.65 um (5886.2 um2), and the wiring from 482.6 to 670.1 fF, because the taller cells
lengthen every output column. CKP to CKN coupling rose from 3.4 to 6.3 fF, so each
clock phase carries 27.5 fF counting the coupling twice, against 24.6 and 26.6 fF
before.

Failures met
~~~~~~~~~~~~

Tail drawn four times too wide
   The first build gave 42 nfet_01v8 devices against 35, because the generator's w is
   one finger's width and the script passed 32 um with nf=4 (signoff extract).

Clock pair halves not in parallel
   LVS found 24 lvt devices against 12. The TAIL net has no column and got no bus, so
   every clock device had its own source. Such a net now gets a bus (signoff extract).

Load segments merged
   The extraction showed res_high_po w=4. The load unit's first segment moved only for
   a positive offset and touched the other unit's segment (signoff extract).

Metal1 area
   KLayout found 94 and Magic 282 met1.6 errors on the 0.067 um2 unused gate pad of
   single-finger 0.15 um devices (0.083 um2 needed). A 0.32 um square widens it
   (signoff run --only drc).

Taps too far from the data rows
   Magic found 104 LU.2 errors in the data and OR rows, 21 um above the VSS strip. A
   tap strip now runs between the hold and data rows (signoff run --only drc).

Stale cells read back in
   A second ``make layout`` drew every device twice from the last build's .mag files,
   and the fault run reported a short instead of the swapped wiring. The script now
   deletes the .mag files first.

Extracted swing 27 mV low
   swing at tt read 373 mV extracted against 401 mV on the schematic (run12, run13),
   because the layout still drew XMT at 32 um.

Mode level too high
   With the mode tail in four 4 um fingers MB sat 32 mV low extracted (run18, run19),
   because four 4 um fingers carry 9% less than one 16 um device. Two 8.5 um fingers
   fixed it (run32, run33).

Load row too close to the ring
   The top load segment sat 0.3 um from the ring's tap strip, and poly.9 asks for
   0.48 um (28 errors). The cell's top now sits 0.6 um above the segment.

OR reference out of a tap's reach
   The 28 um reference drawn as two 14 um halves made the data row 14 um tall, and
   Magic found 8 LU.2 errors. Four 7 um devices take 7 um off the row.

Outputs 5 to 7% apart
   Mirroring each row's right half put one output's two drains together in the middle
   and left the other's under the TRACK and HOLD columns. Every second device is now
   turned round instead, with the output columns over source stripes.

Matched clock buses too heavy
   Running every clock column down to the deepest track matched CKP and CKN but added
   6 to 8 fF a net. The tracks now swap places between the third and fourth latch,
   each column stops at its own track and the inner CKN gates share one column.

Middle joints 19% apart
   QP's column now covers the whole third segment, and VDD strips fill the gaps
   between segments, which leaves 9%.

Drawn core low after the trim
   swing_low_mismatch at ss_cold read 358.3 mV extracted against 367.8 mV (run37,
   run38), because four 8.5 um tail fingers carry 0.9% less than one 34 um device, which
   the one-device replica did not see. The schematics now write every tail as its
   drawn fingers (run43, run44, build/me/sw0).

Calibration logic
-----------------

RST_N of rtl/prescaler_cal.sv clears the SAR asynchronously, and its release reaches
the SAR through two flip-flops on CLK, so the flow leaves the release untimed (a false
path in flow/constraint.sdc). The testbench runs every threshold code, thresholds 0.3 and 0.7 LSB above
each code in both orders, thresholds beyond both ends, CMP stuck at either level and a
reset at each of the first 13 edges. RTL mutants (build/sar/mut) gave 774 to 4119
failures, except one that cannot change an output. On the flow's netlist, sar_reset
sees 5 unknown bits within 0.5 ns of reset, on the reset's path through hold buffers
(build/sar/gate).

Failures met
~~~~~~~~~~~~

Testbench never reset the SAR
   The first sar_bench run reported CODE as unknown, because RST_N started low and its
   first assertion made no edge. It now starts high.

Reset test sampled too early
   sar_reset counted 7 unknown bits in the time step of the reset assertion. It now
   counts from 0.1 ns after.

Corner slack report
   The corner report stopped with STA-0562, because report_worst_slack of this OpenROAD
   takes no corner. flow/corner_slack.tcl uses report_checks per scene.

Reset released out of step with CAL_CLK
   RST_N reached the SAR's flip-flops directly, so a release close to a CAL_CLK edge,
   as a power-on reset gives, could violate their recovery time and start the search
   from a wrong state. The reset now clears the SAR asynchronously and is released
   through a two-flop synchroniser. sar_reset releases it at 52 phases of CLK and
   checks the first code and CAL, with no unknown or wrong state (build/h1/make_sar_reset),
   and the calibration bench reads 245.4 ns from release to DONE at tt, two edges later
   than before (build/h1/cal_tt).


Calibration bench and start-up run
----------------------------------

The calibration bench runs the SAR in Icarus inside ngspice through d_cosim. After DONE
a counter steps the code from 0 to 31 in the same transient to find the code nearest
400 mV, because a d_cosim instance does not survive ngspice's reset. ivlng hands every
1 to XSPICE as unknown, so the bridges drive unknown high, and the SAR is held in
reset from time zero so that no real unknown reaches them. With CAL high the replica
at tt sits 0.62 LSB under its CAL-low value rather than 0.5, which moves the decision
point about 0.12 LSB but changed no code.

Failures met
~~~~~~~~~~~~

Replica swing not monotonic at the top
   At ss_hot the swept swing falls by 0.3 mV from code 30 to 31, far from 400 mV, and
   the first bench stopped there (build/cal/run02_ss_hot). It now asks for one rising
   crossing of 400 mV.

Sweep not settled
   With 15 ns steps the swing still moved 1.1 LSB in the last 5 ns (build/cal/run01).
   A one-code step leaves 0.02 mV after 30 ns, so the step is 25 ns.

Start-up run stopped on MC
   At ss_hot ngspice stopped with "Timestep too small" when an XSPICE flip-flop chain
   dropped MC through a bridge (build/cal/run10_startup_ss_hot). MC now comes from two
   dfxtp_1 clocked by OUT.


Real-number model
-----------------

model/prescaler_model.sv models every block from the input buffer to retime. Each CML
latch is an equation: the clock sets the tail's share behind a lag, and the output
settles with a time constant against code and supply. The OR master, the plain latch,
the loaded FF2 slave and the toggle latch each have their own parameters.
scripts/model_bench.py takes every parameter from block decks at the corner it runs,
except three estimates: mode_buf's time constant (twice the latch's), the kit cells'
delays (350 ps a flip-flop, 60 ps a gate) and their 0.3 mA. Runs below are under
build/model/.

Failures met
~~~~~~~~~~~~

Model fmax off by 17 to 54%
   One time constant per latch kind, fitted at 2.5 GHz, read 17% low at tt (run03,
   run06), because the model's swing collapsed where the transistors fail on timing. A
   clock transport delay read 24 to 30% high (run04, run05). One lag share fitted at
   4 GHz missed by 54% at ff_cold (run08). Each kind's lag is now fitted at
   0.7 / (2 x OR delay) (run11, run12).

Model fmax off by 10.5% on the redrawn core
   With the redrawn core and the L = 1 tails the transistor core's toggle limit fell
   from 5.52 to 4.85 GHz at tt, and the model read 4.34 GHz, 10.47% low (CI run of
   5851b79). Three attempts at tt and ss_hot (scratch runs m1 to m4): eight lag-share
   bisection steps in place of five changed nothing (10.47%); a finer frequency search
   (9 steps) gave 10.43%; fitting the lag at 0.8 / (2 x OR delay) gave 13.7% at tt and
   3.0% at ss_hot. At 0.75 / (2 x OR delay) the errors are 6.7 to 9.0% at the five
   corners (scratch run m4), and that share was kept.

Held latch at its metastable point
   The first code sweep read a held swing of 0 mV, because a holding latch has two DC
   solutions (run01). The sweep now steers the latch with a full-swing input.

Parameter name taken by ngspice
   model_delay.sp stopped at ff_cold with "RHS last invalid", because ``last`` is
   reserved by ngspice's parser (run09_ff_cold). The parameters were renamed.

Supply sensitivity half the transistors' (open, no row)
   OUT's rising edge moves 5.55 ps at ss_hot with 50 mVpp square ripple
   (build/model/long_ss_hot) against the transistors' 12.5 ps, and does not change
   from 10 to 300 MHz, because the model's delay against supply is static.

Free running on a slow clock not modelled (open, no row)
   At 0.5 GHz the model divides from 62.5 mVpp against 0.14 Vpp for the transistors,
   because it does not model the core's free running on a slow clock edge.
