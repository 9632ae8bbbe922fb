128/129 dual-modulus prescaler, SKY130
=======================================

The prescaler divides a 2.5 GHz VCO signal by 128 when MC is high and by 129 when
MC is low, for the 2.4 GHz frequency synthesizer. It runs from a 1.62 to 1.98 V
supply over -40 to 85 C. The first stages are current-mode logic (CML): an
AC-coupled input buffer and a synchronous 4/5 core of master-slave latches, with
the OR gating folded into the latch input. A CML toggle stage, a CML-to-CMOS
converter and a /16 of sky130_fd_sc_hd flip-flops count 32 core cycles, and a
retime flip-flop clocked by the CML toggle takes OUT's edge off the ripple
counter.

Every CML tail mirrors one bias line, VBN, whose current a 5-bit DAC sets. At
start-up a SAR (rtl/prescaler_cal.sv) steps the DAC while a StrongARM comparator
holds a replica latch's low level against VREF = VDD - 0.4 V, so the latch swing
I x R ends at 400 mV whatever the process and temperature. The input buffer's gain
and every latch delay follow that swing. An enable input EN turns every tail off
and parks OUT low.

Block diagram
-------------

::

   INP,INN -[inbuf]- CKP,CKN -[core45]- Q2P,Q2N -[toggle]- B0P,B0N -[cml2cmos]- B0 -[async16]- B4
                              ^ M, MN (CMOS)                                      |  MC
                              +---------------------------------------------------+
                                                B0P,B0N, B4 -[retime]- OUT
   IREF -[bias]- VBN (every tail), VMID (OR latches), VREP -[strongarm]- CMP -[prescaler_cal]-+
          ^ CODE4..CODE0, CAL <----------------------------------------------------------------+
                                                       VREF, CAL_CLK, RST_N, EN   DONE
   EN to bias, inbuf, cml2cmos, async16 and retime

The analog top level is cells/prescaler.spice. The SAR sits beside it in the
chip's logic and connects through CMP, CODE4..CODE0 and CAL, and takes EN too.

Pins
----

=============  =========  ===========================================================
Pin            Direction  Function
=============  =========  ===========================================================
INP, INN       in         differential input, AC-coupled inside (1.8 pF a side)
MC             in         modulus control, CMOS: high divides by 128, low by 129
EN             in         enable, CMOS: low turns every tail off and holds OUT low
OUT            out        divided output, CMOS, rises once every 128 or 129 input periods
IREF           in         reference current, 20 uA drawn out of the pin to VSS
VREF           in         calibration reference, VDD - 0.4 V taken at the VDD pin
CAL_CLK        in         calibration clock, 50 MHz, also the SAR's CLK
CAL            in         from the SAR: enables the comparator and adds the half-LSB shift
CMP            out        comparator decision, high while the replica swing is below 400 mV
CODE4..CODE0   in         trim code from the SAR, CMOS
VDD, VSS                  supply, 1.62 to 1.98 V
RST_N          in (SAR)   SAR reset, active low, asserted asynchronously
EN             in (SAR)   the same enable, synchronized inside the SAR
DONE           out (SAR)  high once the code is set
=============  =========  ===========================================================

Operating conditions
--------------------

===================================  ========  ========  ========  ======
Condition                            Min       Typ       Max       Unit
===================================  ========  ========  ========  ======
Supply VDD                           1.62      1.8       1.98      V
Temperature                          -40       27        85        C
Input frequency (0.2 Vpp)            0.5       2.5       3.0       GHz
Input amplitude, differential        0.2                 1.0       Vpp
Source resistance, each side                   100                 ohm
IREF                                           20                  uA
CAL_CLK                                        50                  MHz
===================================  ========  ========  ========  ======

At 2.5 GHz 0.2 Vpp divides at every corner, and 0.1 Vpp at tt. The sensitivity plot
below gives the least input at other frequencies at tt.

Electrical characteristics
--------------------------

Each figure names its source: the transistor-level whole circuit with the drawn
4/5 core extracted (extracted), a schematic bench (schematic) or the real-number
model (model). Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold
and ss_hot (ss, 1.62 V, -40 and 85 C, high passives), ff_cold (ff, 1.98 V, -40 C,
low passives) and fs_lowres_cold (fs, 1.62 V, -40 C, low passives), from the CI
run of commit 73ac931 unless the row names another run. A mismatch figure is the
worst of 20 samples, and the Typ column then gives the sigma of that figure over the
samples at the worst corner.

======================================  ==========  ========  ========  ========  =======  ===========
Parameter                               Condition   Min       Typ (tt)  Max       Unit     Source
======================================  ==========  ========  ========  ========  =======  ===========
Division ratio, MC high                 2.5 GHz,    128.000   128.000   128.000   input    extracted
                                        0.5 Vpp                                   periods
Division ratio, MC low                  2.5 GHz,    129.000   129.000   129.000   input    extracted
                                        0.5 Vpp                                   periods
Division at 0.2 Vpp, 2.5 GHz            every       128, 129  128, 129  128, 129           extracted
                                        corner
Division at 3.0 GHz (stretch)           ss, 1.62 V  128, 129            128, 129           extracted
Division at 0.1 Vpp, 2.5 GHz (stretch)  tt                    128, 129                     extracted
Held latch swing after trim             no          395.3     402.0     406.9     mV       extracted
                                        mismatch
Held latch swing after trim             20 samples  381.6     6.3, 6.5  420.1     mV       extracted
Held swing, trimmed at -40 C, read      20 samples  386.2     6.2, 5.0  428.2     mV       extracted
at 85 C
Held swing at the clock of 0.2 and      ss_hot, 20  367.8     4.5, 6.1  420.6     mV       extracted
1 Vpp inputs                            samples
Tracking OR master swing                20 samples  341.3     9.8                 mV       extracted
Trim code                               20 samples  6         10-14     24
Core tail headroom at the clock         20 samples  0.188     0.395     0.629     V        extracted
crossing
Calibration time, EN and reset                      665.37    665.39    665.39    ns       schematic
release to DONE                                                                            with logic
Calibration code against the sweep's                0         0         0         LSB      schematic
nearest                                                                                    with logic
CAL shift of the replica                            0.498     0.501     0.509     LSB      schematic
OUT edge under 50 mVpp, 100 MHz         ss_hot                          13.39     ps       extracted
supply ripple
Supply current, 2.5 GHz, calibrated,                8.25      9.79      11.62     mA       extracted
EN high
Supply current, EN low, IREF stopped                0.001     0.009     0.023     uA       extracted
Supply current, EN low, ff, 1.98 V,                                     2.12      uA       extracted
85 C
Q2P - Q2N with EN low                               0.047     0.062     0.065     mV       extracted
enable_time, EN rising to exact B0      tt and                138.5     152.6     ns       extracted
periods                                 ss_cold
4/5 core maximum toggle frequency                   3.91      4.85      6.49      GHz      extracted
4/5 core maximum toggle frequency                   3.56      4.50      6.06      GHz      model
Model fmax error against the drawn                  6.62      7.25      8.98      %        model
core, extracted
Model fmax error against the            ss_hot      40.7                          %        model,
schematic core (unmet, limit 10%)                                                          schematic
======================================  ==========  ========  ========  ========  =======  ===========

The specification's limits are 127.5 to 128.5 and 128.5 to 129.5 input periods for
the ratios, 360 to 440 mV for the held swing, 1000 ns and 1 LSB for calibration,
15 ps for the ripple row, 12 mA at tt for the supply current and 10% for the model.
The project adds 2 to 29 for the trim code, 0.15 V for the tail headroom, 0.4 to
0.6 LSB for the CAL shift, 340 mV for the tracking OR masters, 50 mV, 0.1 VDD and
10 uA with EN low, 500 ns for enable_time and 9.88 mA for the supply current with EN
high. Every row is met, the stretch rows included, except the specification's
model_fmax: the model is within 10% of the drawn core, extracted, but not of the
schematic core that the specification names, which still divides at 6 GHz at
ss_hot (section "Input buffer and 4/5 core"), where the model's limit is 3.56 GHz,
at least 40.7% below. The tracking OR masters keep 1.3 mV from their limit at tt,
about 0.15 sigma of their spread over the samples.

Area
----

=============  ===========  ==================================================
Block          Area (um2)   Source
=============  ===========  ==================================================
inbuf                4,281  estimate from device areas
core45               5,886  drawn layout, LVS
toggle               2,696  estimate from device areas
cml2cmos               308  estimate from device areas
async16                174  estimate from device areas
retime               3,629  estimate from device areas
bias                13,085  estimate from device areas
strongarm            1,304  estimate from device areas
total               31,363  drawn core and estimates
=============  ===========  ==================================================

The 4/5 core's area is its drawn layout with the guard ring, from LVS
(core45.area_um2). The other blocks are not drawn. Their areas are estimates:
the sum of W x (L + 0.58 um) over the transistors and of the poly resistors'
bodies, scaled by the drawn core's ratio of layout area to device area (3.91, with
the load segments counted at their characterized widths),
plus the MIM capacitors and the standard cells' footprints
(scripts/area_estimate.py, doc/data/area_estimate.csv).

The drawn core's outline is 74.8 um by 78.7 um with the ring. Its wiring comes from
``signoff run signoff/core45.toml`` in the CI run of 73ac931 (the same as in 5851b79, since the core was not redrawn), and the pairs'
capacitances from scripts/pair_caps.py on the same extraction.

=================================  ============
Figure                             Value
=================================  ============
core45.area_um2                    5886.2
core45.wiring_fF (all nets)        670.1
CKP, CKN                           21.26, 21.25 fF
latch outputs, pair differences    0.4 to 3.2%, q3 31.6%
=================================  ============

Each latch's two loads are drawn A B B A with a dummy segment at each end, in the
2.85 um res_high_po. q3 differs because only Q3P drives a gate.

.. image:: core45_layout.png
   :width: 480

Modulus control
---------------

MC is read once in each OUT period, in the cycle of 5 that the swallow decode asks
for. In the model at tt and 2.5 GHz, a change of MC up to 21.66 ns (54.2 input
periods) after OUT's rising edge takes effect in that OUT period, and a later one
in the next (make model_phase, build/model/long_phase2_tt.log). No phase of the
change gave a wrong count, and 10,001 periods of random MC gave none either (make
model_sequence). The model decides sharply, so it cannot show a metastable window
at the sampling instant. You should therefore change MC within the first 40 input
periods (16 ns) after OUT rises, which is also how the divide bench drives it.

Enable and no input
-------------------

EN is a CMOS input. While it is low, bias cuts its reference branch from the IREF
pin, pulls the mirror's gate bus to VDD and VBN to VSS, so every tail is off. The
input buffer's gate-bias divider is cut from VDD, async16 is held at 0, and both
converters park their outputs low. OUT then stays low whether or not the VCO runs,
and the prescaler draws only leakage. VMID rises to VDD by itself, because its leg
carries no current. The benches stop IREF with EN, as the chip's reference is
stopped when the synthesizer is off. If the reference keeps running while EN is
low, a 2 um nfet holds the IREF pin at VSS, so the pin sits 5 to 8 mV below VSS, the
reference's 20 uA flows from VSS, and VDD delivers 0.009 uA at tt and 0.019 uA at
ff_cold (make standby_iref on the circuit of 3f289b8, build/ds/iref_on2).

The standby bench runs the whole prescaler with EN low for 200 ns, once with a
1.0 Vpp input at 2.5 GHz and once with none (CI run of 73ac931, extracted core).

==================  ==============  ===============  ==================
Corner              Q2P - Q2N (mV)  B0, OUT (VDD)    VDD current (uA)
==================  ==============  ===============  ==================
tt                  0.062           3e-7             0.009
ss_cold             0.058           5e-8             0.001
ss_hot              0.064           6e-7             0.023
ff_cold             0.065           9e-8             0.019
fs_lowres_cold      0.047           6e-8             0.002
ff_highsupply_hot                                    2.12
==================  ==============  ===============  ==================

The limits are 50 mV, 0.1 VDD and 10 uA. The leakage is highest with fast
transistors at 1.98 V and 85 C (ff_highsupply_hot, low passives, from
signoff/crossings.toml), where the two converters take 1.8 uA of the 2.1 uA, in the
leakage of their pmos mirror and output pull-up.

Turning on
~~~~~~~~~~

After EN rises, the mirror's gate bus (about 705 um2 of L = 1 gate) is moved down
from VDD by the 20 uA reference alone, and the coupled input gates restart from
VSS. The enable bench raises EN and IREF together while a 0.5 Vpp input runs at
2.5 GHz, with the code held, and reads the time until every B0 period to the end of
the run (560 ns after EN) is 8 input periods (bias, input buffer, extracted core,
toggle and converter, CI run of 73ac931):

==========  ======================  ========================
Corner      enable_time (ns)        VBN within 1% (ns)
==========  ======================  ========================
tt          138.5                   156.2
ss_cold     152.6                   162.0
==========  ======================  ========================

The limit is 500 ns. VBN stays near VSS for about 100 ns while the gate bus falls
through the mirror's threshold, then rises within 50 ns, and B0 is exact from the
first period after that. The turn-on is left as it is, because a faster start needs
a second current into the gate bus whose end would have to be timed against the
reference at every corner. The SAR's wait of 400 ns covers it more than twice. OUT's first rising edge comes 120 to 175 ns after EN
rises, and the first OUT period can be short. Every later period has the ratio that
MC asks for (section "Calibration", start-up run), so you should take OUT from the
second OUT rising edge after EN rises.

Free running
~~~~~~~~~~~~

With EN high and no VCO signal the clock rests at its crossing, and the core runs
free near its own oscillation frequency, as CML dividers do. OUT then toggles at
that frequency divided by 32 (MC high). The noinput_chip bench runs the whole
prescaler with its inputs terminated in 100 ohm and no signal (make freerun,
extracted core, on the circuit of 3f289b8, build/ds/freerun). OUT measured is the
inverse of the time between its first two rising edges after 5 ns.

================  ==============  =================  ==================
Corner            Q2 (MHz)        OUT from Q2 (MHz)  OUT measured (MHz)
================  ==============  =================  ==================
tt                1018            31.8               31.9
ss_cold           941             29.4               29.3
ss_hot            847             26.5               26.4
ff_cold           1253            39.2               39.1
fs_lowres_cold    1188            37.1               37.2
================  ==============  =================  ==================

If your synthesizer must see OUT still while the VCO is off, hold EN low.

Calibration
-----------

1. Apply VDD, IREF and VREF, and run CAL_CLK at 50 MHz.
2. Hold RST_N low, then raise EN and release RST_N, together or in either order, at
   any phase of CAL_CLK. CODE starts at 10000. EN must be high by the release for
   DONE to come within the specification's 1 us of it.
3. The SAR counts 20 CAL_CLK edges with EN high (400 ns), which covers the bias's
   turn-on at every corner with more than twice its measured time.
4. CAL then rises, on the 23rd edge after the release when EN was already high. The
   SAR tries each bit from the MSB, two edges a bit, and keeps a bit when CMP is
   high.
5. CAL falls on the last decision and DONE rises one edge later, 34 edges after the
   release, or after EN's rise if EN rises later (665 ns in the calibration bench,
   which raises EN and releases RST_N together).
6. The code then holds until the next reset, whatever EN does. The comparator is
   not clocked once CAL is low, although CAL_CLK may keep running.

If EN falls before DONE, the SAR returns to CODE 10000 with CAL low and waits again
once EN is high. DONE rises only once the synchronized EN shows that EN was still
high at the last comparator edge, so an EN fall near the end restarts the search
instead of leaving a code taken on a bias that was turning off. After DONE you can
drop and raise EN as often as you like without a new search.

RST_N is asserted asynchronously. While it is low, CODE is held at 10000 and CAL
and DONE are low, whether CAL_CLK runs or not. The release of RST_N, and EN, reach
the SAR through two flip-flops each, clocked by CAL_CLK, so you can change them at
any phase of CAL_CLK (sar_reset releases RST_N and raises EN at 52 phases of
CAL_CLK).

The prescaler divides during calibration, but its latch swing follows the code
steps, so you should not use OUT until DONE is high. Recalibrate after a
temperature change of 50 C. A code trimmed at -40 C and read at 85 C still keeps
the swing within 386.2 to 428.2 mV over 20 mismatch samples at tt, ss and ff (rows
drift_low and drift_high) and within 387.3 to 430.0 mV at the crossing of sf
transistors with high passives at 1.62 V (signoff/crossings.toml).

The calibration bench runs the SAR through d_cosim with the bias block and the
comparator as transistors, and raises EN and releases RST_N together, so the time
includes the SAR's wait (schematic with logic, CI run of 73ac931). The tie margin is
how much farther from 400 mV the second-nearest code lies than the nearest (0 is an
exact tie).

==============  =========  ========  ==========  ===========  ======
Corner          time (ns)  SAR code  sweep code  tie margin   LSB
                                                 (LSB)        (mV)
==============  =========  ========  ==========  ===========  ======
tt              665.4      12        12          0.36         9.00
ss_cold         665.4      8         8           0.42         9.67
ss_hot          665.4      7         7           0.46         9.77
ff_cold         665.4      17        17          0.61         7.81
fs_lowres_cold  665.4      21        21          0.99         7.04
==============  =========  ========  ==========  ===========  ======

On an earlier circuit, before the matching changes and EN, the crossings
ss_lowres_cold, ff_highres_hot and sf_highres_hot gave code error 0 as well
(build/cal/run04_*), and with VREF moved 4 mV either way (build/cal/run06_vref) the
SAR's code moved by one at tt, ss_cold, ff_cold and fs_lowres_cold and stayed within
one code of the sweep's everywhere. These were not rerun with EN.

The start-up run (``make startup_calibration``) starts the whole prescaler with the
core extracted, with EN low, IREF stopped and RST_N held, the input at 2.5 GHz and
0.5 Vpp and CAL_CLK running throughout. At 25 ns it raises EN, starts IREF and
releases RST_N together, and it drops MC at the second OUT edge after DONE (circuit
of 3f289b8, build/ds/startup). The prescaler divides through the whole search, code
steps included, from its second OUT period on.

==========================================  =======  =======  =======  =======  ==============
Figure                                      tt       ss_cold  ss_hot   ff_cold  fs_lowres_cold
==========================================  =======  =======  =======  =======  ==============
SAR code                                    12       8        7        17       21
release to DONE (ns)                        665.4    665.4    665.4    665.4    665.4
first OUT rising edge after EN (ns)         124.0    173.5    120.6    129.6    131.3
first OUT period (input periods)            90.51    127.99   96.28    80.29    86.32
lowest later OUT period with MC high         127.97   128.00   127.99   127.97   127.96
OUT period after MC falls                   129.00   129.00   129.00   129.00   129.00
VMID p-p at the comparator's edges (mV)     7.02     6.75     6.60     7.90     7.73
VMID p-p at the same edges, dividing (mV)   7.25     5.96     5.72     7.62     8.03
VREP p-p at the comparator's edges (mV)     19.4     19.7     18.2     26.9     19.8
supply current while dividing (mA)          9.80     8.49     8.26     11.63    10.95
==========================================  =======  =======  =======  =======  ==============

The first OUT period after EN rises can be short (80 to 96 input periods at four of
the corners), because async16 leaves reset with EN, before B0 is exact. From the
second OUT rising edge on, every period has the ratio that MC asks for, at every
corner (the periods with MC high read 127.96 to 128.05 input periods while the code
steps during the search, and 128.00 once DONE is high), so you should take OUT from
the second rising edge after EN rises. The comparator's kick does not show on VMID
above the core's own ripple.

The SAR's own checks use the stock sky130hd flow at 50 MHz with a 5% derate, timed
with the ss_100C_1v60 and ff_n40C_1v95 Liberty (99 cells, 22 of them flip-flops).

===============================  ====================================  =================
Check                            Result                                Run
===============================  ====================================  =================
sar_bench                        0 failures in 334 searches, DONE      CI, 73ac931
                                 673 ns after release or EN at most
sar_reset                        0 unknown or wrong outputs over 163   CI, 73ac931
                                 releases, RST_N and EN at 52 phases
sar_flow, routing                0 DRC, 0 antenna violations           CI, 73ac931
sar_flow, slow corner            setup 10.721 ns, hold 0.785 ns        CI, 73ac931
sar_flow, fast corner            setup 12.886 ns, hold 0.100 ns        CI, 73ac931
===============================  ====================================  =================

Supply current
--------------

Each figure is the average supply current over one OUT period in the divide
bench at 2.5 GHz and 0.5 Vpp, calibrated, with EN high and the drawn core extracted
(CI run of commit 73ac931). The plot below forces the code at tt on the circuit of
3f289b8 (scripts/supply_current_code.py, build/supply_current_code), about 0.19 mA a
code. With EN low the prescaler draws only leakage (section "Enable and no input").

==============  ====  ==============
Corner          Code  Current (mA)
==============  ====  ==============
tt              12    9.79
ss_cold         8     8.49
ss_hot          7     8.25
ff_cold         17    11.62
fs_lowres_cold  21    10.94
==============  ====  ==============

.. image:: supply_current.png
   :width: 480

Stability and start-up
----------------------

No block has a feedback amplifier or a self-biased loop. Every current is a
mirror of the external IREF through a PMOS diode and the DAC's steered branches
into the VBN diode, which has one operating point. The CML latches and the
StrongARM comparator regenerate by design and are reset by their clocks. The
calibration is a discrete search of 5 steps, not a continuous loop. None of these
needs a stability or start-up check. The reference diode closes its loop through the
gate bus switch. By hand estimate, the switch's resistance and the IREF pin's few
tens of fF put the second pole above 10 Grad/s, far beyond the loop's 33 Mrad/s
crossover on the 6 pF bus, so the loop keeps its single-pole phase margin. The
bias's start from EN is shown by the enable bench (section "Enable and no input").

Block characterisation
----------------------

The tables below come from block benches run with ``signoff sim`` outside CI. Each
names its run folder under build/ and its source, which is either the schematic or
the extracted 4/5 core. The schematic benches use the kit cells' extracted netlists.
Unless its text says otherwise, a table was run on the circuit of commit 740167d,
which has no input offset, an EN input (tied high in every block bench), dfrbp_1
reset flip-flops in async16, the converter's park devices and the characterized
1.41 um res_high_po model in XRCLK and in the comparator's filter. It differs from
the release only by the IREF pin's clamp, which is off while EN is high. The
held-swing tables and the whole prescaler at the crossings come from the CI run of
73ac931 and from a scratch configuration run on the same commit, as their texts say.

Input buffer and 4/5 core
~~~~~~~~~~~~~~~~~~~~~~~~~

core45_tt runs the input buffer and the 4/5 core for 52 input periods with a 2 ps
step, with VBN made by a bench current. The first table is the schematic at the
present sizes (six 8.5 um tail fingers at L = 1, 14 um clock pairs), in
build/blocks/core45_tt (tt, 0.5 Vpp), core45_tt_200mv (tt, 0.2 Vpp) and
core45_ss_hot. At tt the bench current is 0.5 mA. At ss_hot 0.43 mA stands in for
the trim code. The held swing is read in the running core an eighth of a period
before each latch leaves its hold, and it is lowest in an OR master in every column.

=====================================  ========  ========  =======
Figure (core45_tt, schematic)          tt        tt        ss_hot
                                       0.5 Vpp   0.2 Vpp   0.5 Vpp
=====================================  ========  ========  =======
Q2 period with M low (input periods)   4.00      4.00      4.00
Q2 period with M high (input periods)  5.00      5.00      5.00
core45 supply current (mA)             2.66      2.65      2.22
inbuf supply current (mA)              2.02      2.02      1.67
clock common mode below VDD (V)        0.671     0.669     0.644
clock amplitude, each side (V)         0.374     0.175     0.309
lowest held latch swing (mV)           409       383       362
lowest latch tail voltage (V)          0.39      0.38      0.25
=====================================  ========  ========  =======

At 3.0 GHz the core divides by 4 and 5 at tt with 0.2 and 0.5 Vpp
(build/blocks/core45_3g_tt) and at ss_hot with 0.5 Vpp. At ss_hot it still divides
at 6 GHz, where the lowest held swing is down to 151 mV, and fails at 7 GHz with
4.89 and 5.97 input periods (build/blocks/core45_fin_ss_hot and
core45_fin_high_ss_hot). With the clock stopped, cml_latch_hold reads 405 mV at tt
with the clock at 0.15 V a side and 414 mV at 0.3 V a side, at the uncalibrated
0.5 mA (build/blocks/cml_latch_hold). The OR latch, with its clock held at 0.15 V a
side and both inputs low, steers 95.0% of its tail to the reference at tt and 94.5%
at ss_hot (build/blocks/cml_latch_or_steer).

core45_tt gives these clock levels at the bench currents that core45_divide uses in
place of the trim code (build/blocks/core45_trim_CORNER, schematic, 0.5 Vpp). The
open amplitude is core45_divide's source amplitude behind 667 ohm a side.

=========  ==========  ==========  ==========  ========
Corner     Clock CM    Amplitude   Amplitude   VBN
           below VDD   at core     open        current
=========  ==========  ==========  ==========  ========
tt         0.652 V     0.366 V     0.499 V     0.487 mA
ss_cold    0.618 V     0.362 V     0.496 V     0.452 mA
ss_hot     0.649 V     0.311 V     0.450 V     0.433 mA
ff_cold    0.659 V     0.420 V     0.534 V     0.574 mA
=========  ==========  ==========  ==========  ========

core45_divide's common modes (0.641, 0.629, 0.637 and 0.654 V) and open amplitudes
were set from the earlier circuit. Its schematic core now sees 16, 0, 6 and 26 mV
less amplitude than the buffer gives at these corners, and a common mode within
12 mV of the buffer's. The bench currents were also set on the earlier circuit.
Taking the DAC as linear (its DNL is at most 0.01 LSB), they equal the current of
bias_dac's nominal code nearest 400 mV at tt, and stand about one LSB above it at
ss_cold and ss_hot and 1.5 LSB above it at ff_cold.

core45_divide on the drawn core alone, extracted (build/blocks/core45_divide) against
the schematic (build/blocks/core45_divide_sch). The limit of modulus_error is 0.25
input periods. The clock amplitude at the core falls by 16 to 17% with the
extraction.

=========  =============  =============  ===============  ===============
Corner     modulus_error  modulus_error  Clock amplitude  Core current
           extracted      schematic      extr. / schem.   extr. / schem.
=========  =============  =============  ===============  ===============
tt         4.0e-05        8.3e-05        0.293 / 0.351 V  2.60 / 2.60 mA
ss_cold    7.8e-05        1.7e-04        0.302 / 0.362 V  2.35 / 2.36 mA
ss_hot     6.5e-05        1.0e-04        0.257 / 0.305 V  2.23 / 2.24 mA
ff_cold    5.0e-06        4.0e-05        0.325 / 0.393 V  3.13 / 3.14 mA
=========  =============  =============  ===============  ===============

Bias block
~~~~~~~~~~

bias_dac, schematic with nominal devices (build/blocks/bias_dac). The nearest code
is the code whose replica swing with CAL low is nearest 400 mV, and the SAR code is
the search run on the CAL-high sweep. The code-13 current moves by 1.8% from 1.62 to
1.98 V at tt, of which 1.74% is the bench's 1 Mohm on IREF.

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
     - 11.07, 0.007
     - 11.60, 0.010
   * - VMID - VDD at code 13 (mV)
     - -207.1
     - -224.9
     - -227.7
     - -184.2
   * - supply current at code 13 (mA)
     - 1.57
     - 1.55
     - 1.51
     - 1.63
   * - nearest and SAR code
     - 12, 12
     - 8, 8
     - 7, 7
     - 17, 17
   * - CAL shift at the nearest code (LSB)
     - 0.501
     - 0.498
     - 0.499
     - 0.503
   * - VBN time constant (ns), move on a 50 mV supply step (%)
     - 2.86, 0.34
     - 2.64, 0.35
     - 3.57, 0.41
     - 2.26, 0.34
   * - filtered swing settled to 1 mV after a 1 LSB step (ns)
     - 11.1
     - 12.1
     - 14.1
     - 8.2

Comparator
~~~~~~~~~~

strongarm_trip, schematic, with the EN-gated reset device (build/blocks/strongarm_trip).
The reference ramp moves 0.2 mV a clock cycle, so the trip points, and with them the
offset and hysteresis, are resolved to about 0.2 mV.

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
     - 1.10, 0.11
   * - clock to OUT at 20 mV, fall and rise (ps)
     - 481, 596
     - 732, 955
     - 710, 886
     - 346, 437
   * - kick on the unfiltered and filtered INP node (mV peak to peak)
     - 28, 100
     - 16, 63
     - 17, 69
     - 43, 138
   * - average current at 50 MHz (mA)
     - 0.014
     - 0.012
     - 0.013
     - 0.016

Counter and converter
~~~~~~~~~~~~~~~~~~~~~

conv_tt drives CP/CN at 625 MHz from a CML driver stage (0.4 mA tail, two load units)
with 40 ps edges, loads M/MN with mode_buf and OUT with a dfxtp_1 clock pin, and runs
64 ns. cml2cmos_ripple drives the converter at 312.5 MHz from sources referred to VDD
through 1 kohm, loads it with the counter's B0 gates, and gives the peak-to-peak
movement of OUT's edges under 50 mVpp, 100 MHz square ripple (0.5 ns edges) against a
clean run. Both are schematic with 0.5 mA on VBN (build/blocks/conv_tt and
build/blocks/cml2cmos_ripple).

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_hot   ss_cold  ff_cold
==========================================  =======  =======  =======  =======
OUT period (CP periods, conv_tt)            32.00    32.00    32.00    32.00
CP falling to B0 rising (ps)                215      263      257      152
CP falling to B0 falling (ps)               242      289      262      206
B0 rising to M rising (ps)                  82       139      212      59
B0 rising to MN falling (ps)                56       104      160      38
B0 falling to M falling (ps)                80       116      126      64
B0 falling to MN rising (ps)                78       110      132      69
M with MC high in the swallow state (V)     0.002    0.003    0.002    0.002
toggle supply current (mA)                  1.12     1.07     1.08     1.15
cml2cmos supply current (mA)                0.65     0.56     0.53     0.83
async16 supply current (mA)                 0.051    0.046    0.045    0.056
ripple edge movement, rising (ps)           4.54     5.67     9.06     4.21
ripple edge movement, falling (ps)          0.73     1.49     2.65     0.80
==========================================  =======  =======  =======  =======

The OUT period reads 31.996 to 31.997 CP periods, because the toggle and the
converter still settle from their .ic state at the first OUT edge. At ss_hot with
0.43 mA on VBN, which stands in for the trim code, the rising edges move 5.82 ps
(build/blocks/cml2cmos_ripple_ss_hot).

Output retiming
~~~~~~~~~~~~~~~

retime_tt drives the toggle from a CML stage at 750 MHz (a 3 GHz input), with the
converter, async16 and retime behind it (build/blocks/retime_tt at the corners,
build/blocks/x_retime_tt at the crossings, schematic). Setup runs from the shifted
B4's crossing to the capturing clock crossing, and hold from the launching clock
crossing to the shifted B4. Each margin is the smaller of B4's falling and rising
edges.

On the earlier circuit the latch needed the shifted B4 at most 32 ps before the
clock crossing at ss_cold, and at ff_cold data 8 ps after the crossing was no longer
taken (scratch bench aperture, build/retime/run38). Its own setup and hold therefore
take at most 32 ps and 10 ps off the margins. At 2.5 GHz (build/blocks/retime_2g5)
the setup margin at B4's falling edge grows by 533 to 535 ps and the hold margin at
that edge moves by at most 2 ps. The 31 ns run ends before B4 rises at that rate, so
the rising edge is not read there.

================  =======  =======  ==========  ==========
Corner            setup    hold     B0 to OUT   retime
                  (ps)     (ps)     fall, rise  current
                                    (ps)        (mA)
================  =======  =======  ==========  ==========
tt                1794     815      223, 198    1.80
ss_cold           1187     1324     245, 238    1.65
ss_hot            1322     1253     268, 243    1.66
ff_cold           2030     608      186, 136    2.02
ss_lowres_cold    1148     1362     245, 231    1.79
fs_lowres_cold    1634     992      220, 204    1.67
ff_highres_hot    1829     804      234, 205    1.74
sf_highres_hot    1584     970      238, 220    1.76
================  =======  =======  ==========  ==========

Held swing at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from the swing rows of the CI run of 73ac931, with 20 samples and
the core extracted. Each swing column gives the lowest and highest read over the
samples, and sigma gives the spread of min_mv and max_mv. The clock columns are the
held swing at 0.152 and 0.365 V a side, which swing_clock_low and swing_clock_high
judge at ss_hot.

================  =======  =========  ============  ============  =========  ============  ============  ========
Corner            Codes    Tail (V)   Swing (mV)    Sigma (mV)    OR (mV)    Drift (mV)    Clock low     Clock
                                                                             -40 to 85 C   (mV)          high (mV)
================  =======  =========  ============  ============  =========  ============  ============  ========
tt                10-14    0.395      381.7-420.1   6.6, 6.5      341.3      386.2-427.2   -             -
ss_cold           6-10     0.218      386.8-418.8   5.0, 4.8      361.3      391.8-428.2   -             -
ss_hot            6-9      0.233      381.6-418.0   6.3, 5.8      341.8      -             367.8         420.6
ff_cold           15-20    0.596      384.5-419.4   5.6, 5.4      360.9      388.1-426.5   -             -
fs_lowres_cold    19-24    0.188      386.7-418.8   4.9, 4.8      359.6      -             -             -
sf_highres_hot    -        -          -             -             -          387.3-430.0   -             -
================  =======  =========  ============  ============  =========  ============  ============  ========

The devices that EN added to bias moved the mismatch draws of the bias block and the
comparator, so these 20 samples are a new set. Against the earlier circuit's set the
replica's part of the held swing's sigma rose from 2.8 to 5.2 mV at tt (scripts/swing_parts.py on
the 20 tt samples of each circuit), which widens
every row, and the comparator's own offset over 20 samples of strongarm_trip reads
2.7 mV sigma and +1.6 mV mean (build/sa_mc), against 2.1 mV over 12 samples before.

Crossings
~~~~~~~~~

The crossings are slow transistors (ss, fs) with low passives at 1.62 V and -40 C,
and fast transistors (ff, sf) with high passives at 1.62 V and 85 C. fs_lowres_cold
is a corner of the configuration, and the other three were run from scratch
configurations outside CI. signoff/crossings.toml runs the drift rows at
sf_highres_hot and the standby current at ff, 1.98 V, 85 C in CI.

The first table is on the present circuit (commit 73ac931), with the core
extracted, from a scratch configuration outside CI (build/scratch/xing.toml, run
folder build/signoff/xing): swing with 20 samples, the same trimmed at -40 C and read
at 85 C, the same at the clock of 0.2 and 1 Vpp inputs, and divide without mismatch
at 2.5 and 3 GHz. Each swing figure is the lowest and highest read over the samples,
with the sigma of min_mv and max_mv. OR is the lowest tracking OR master with the
clock of 0.5 Vpp, then with that of 0.2 Vpp.

==========================  ===============  ===============  ===============
Figure                      ss_lowres_cold   ff_highres_hot   sf_highres_hot
==========================  ===============  ===============  ===============
trim codes                  19 to 24         5 to 8           5 to 8
tail_headroom (V)           0.192            0.314            0.312
swing, 20 samples (mV)      384.4 to 416.3   384.1 to 421.4   383.1 to 420.1
sigma (mV)                  5.0, 5.2         6.3, 5.8         6.4, 6.1
drift, 20 samples (mV)      384.7 to 418.4   385.2 to 432.3   387.3 to 430.0
swing_clock low/high (mV)   375.0 / 418.6    369.5 / 423.1    370.8 / 421.8
OR, 0.5 and 0.2 Vpp (mV)    359.0, 346.6     332.9, 323.9     339.2, 331.0
divide, 2.5 and 3 GHz       128 / 129        128 / 129        128 / 129
supply current (mA)         11.08            8.44             8.42
==========================  ===============  ===============  ===============

Every held-swing figure keeps at least 7.7 mV from 360 and 440 mV. The tracking OR
masters miss the project's 340 mV at both hot crossings with high passives (332.9 mV
in sample 12 at ff_highres_hot, 323.9 mV there with the 0.2 Vpp clock). The row
or_track holds that limit at the configuration's corners, where it is met, and the
misses at the crossings are listed in signoff/pending.

The block benches at the crossings are on the present circuit, schematic, from the
scratch configuration (build/blocks/x_BENCH). core45_tt runs with 0.60 mA on VBN with
low passives at -40 C and 0.425 mA with high passives at 85 C (x_core45_cold and
x_core45_hot), the other blocks on their fixed 0.5 mA. Those two currents came from
the earlier circuit's trim codes (22 and 7). bias_dac now picks one code lower, so
they stand about one LSB (11 uA) above the present trim. inbuf_ac drives the
schematic core (x_inbuf_ac_sch). With the extracted core as its load (x_inbuf_ac)
the gain is 3.34, 3.28, 2.75 and 2.91.

===========================================  ==============  ==============  ==============  ==============
Figure                                       ss_lowres_cold  fs_lowres_cold  ff_highres_hot  sf_highres_hot
===========================================  ==============  ==============  ==============  ==============
core45_tt Q2 period, 0.2 and 1 Vpp           4 and 5         4 and 5         4 and 5         4 and 5
core45_tt clock a side at 0.2 Vpp            0.199 V         0.194 V         0.137 V         0.148 V
core45_tt clock CM below VDD, 0.2 and 1 Vpp  0.624, 0.638 V  0.625, 0.638 V  0.663, 0.669 V  0.659, 0.667 V
core45_tt lowest tail, running               0.185 V         0.183 V         0.309 V         0.302 V
core45_tt lowest held swing, 0.2 and 1 Vpp   402, 406 mV     402, 415 mV     321, 369 mV     340, 375 mV
inbuf_ac gain at 2.5 GHz                     3.64            3.55            2.98            3.20
cml_latch_tt ratio, swing                    2, 415 mV       2, 420 mV       2, 494 mV       2, 508 mV
cml_latch_or_steer reference share           97.8%           97.6%           91.9%           93.0%
bias_dac nearest and SAR code                21, 21          21, 21          6, 6            6, 6
bias_dac CAL shift (LSB)                     0.499           0.509           0.503           0.495
conv_tt OUT period                           31.996          31.997          31.997          31.996
===========================================  ==============  ==============  ==============  ==============

Further block benches at the crossings, on the present circuit and schematic
(build/blocks/x_retime_tt, x_conv_tt, x_cml2cmos_ripple and x_strongarm_trip).

=========================================  ========  ========  ========  ========
Figure                                     ss_low    fs_low    ff_high   sf_high
                                           res_cold  res_cold  res_hot   res_hot
=========================================  ========  ========  ========  ========
retime_tt, setup / hold margin (ps)        1148/     1634/     1829/     1584/
                                           1362      992       804       970
conv_tt, OUT period (CP periods)           32.00     32.00     32.00     32.00
conv_tt, CP falling to B0 rise/fall (ps)   260/274   224/239   224/254   240/258
conv_tt, B0 rising to M / MN (ps)          225/174   98/71     86/60     103/64
cml2cmos_ripple, edge_pp_ps                9.05      6.54      4.99      6.10
cml2cmos_ripple, delay rise/fall (ps)      171/179   147/161   123/159   145/168
strongarm_trip, offset / hysteresis (mV)   0.60/     0.60/     1.80/     1.80/
                                           0.33      0.32      0.32      0.32
strongarm_trip, delay fall/rise (ps)       729/957   567/701   526/641   602/761
strongarm_trip, current (mA)               0.0115    0.0117    0.0124    0.0120
=========================================  ========  ========  ========  ========

Real-number model
~~~~~~~~~~~~~~~~~

The model bench takes the model's parameters from block decks at each corner and
bisects the maximum toggle frequency of the drawn core and of the model, 2 to 12 GHz
in 7 steps, checking /4 and /5 (build/model/run13_tt and run12_*). The model divides
by 128 and 129 at every corner. At 5.8 GHz the drawn core fails on timing with full
0.4 V swings, because FF1's OR master catches Q2's rise one clock late
(build/model/t1).

==============  ====  ========  ==============  ===========  =========  ========
Corner          Code  Swing     Transistor      Model fmax   Error (%)  Model
                      (mV)      fmax (GHz)      (GHz)                   idd (mA)
==============  ====  ========  ==============  ===========  =========  ========
tt              12    397.5     5.516           5.281        4.25       9.29
ss_cold         10    402.8     5.281           4.891        7.40       8.51
ss_hot          9     399.6     4.461           4.188        6.13       8.25
ff_cold         17    401.5     7.430           7.234        2.63       10.79
fs_lowres_cold  23    399.7     6.531           6.375        2.39       10.79
==============  ====  ========  ==============  ===========  =========  ========

Plots
-----

Sensitivity, least input for both moduli against frequency at tt, with the bias
block trimmed as the chip trims it, the input buffer, the extracted 4/5 core and the
toggle with its converter as the core's load (sensitivity_core through
scripts/sensitivity_sweep.py, build/sensitivity/extracted, on the circuit of 3f289b8).
The sweep's amplitudes run from 0.05 to 1 Vpp, so 0.05 Vpp means at most that. From
3.5 to 4.5 GHz the input lies near four times the core's own free-running frequency,
which it locks to with the least drive, and at 0.5 GHz the slow clock edge lets the
core run free near its crossing, so the least input rises again.

.. image:: sensitivity.png
   :width: 480

The least input for both moduli at tt, from the sweep (doc/data/sensitivity_tt.csv)
and from the model (``make model_sensitivity``, tt's parameters from
build/model/run12_tt, on the circuit of ee62832):

=====  ===========  ============
GHz    Transistors  Model
       (Vpp)        (mVpp)
=====  ===========  ============
0.5    0.10         62.5
1.0    0.07         78.1
1.5    0.07         93.8
2.0    0.07         117.2
2.5    0.07         148.4
3.0    0.07         187.5
3.5    0.05         234.4
4.0    0.05         296.9
4.5    0.05         390.6
5.0    none         640.6
=====  ===========  ============

At 5.0 GHz no amplitude up to 1 Vpp divides the transistors. The model's column comes
from the circuit of ee62832, which held its core still with an input offset, and was
not swept again. It now reads two to eight times the transistors' least input, and
it will be rerun with the model's next work.

Held swing after trim against temperature, trimmed and read at each temperature,
no mismatch, on the circuit of 3f289b8 (scripts/swing_temperature.py,
build/swing_temperature, extracted).

.. image:: swing_temperature.png
   :width: 480

Open items
----------

signoff/pending lists what is not built or not met. Every row of the specification
and of the project is met except model_fmax, which holds against the drawn core but
not against the schematic core that the specification names (the model's 3.56 GHz at
ss_hot against the schematic core dividing at 6 GHz). Open are the model's review
cases (its fit point chosen on the model_fmax row, and a model that does not divide
on its own defaults and has no EN), the 256/258 mode, and a dummy gate that would
balance Q3's load. The model's supply sensitivity is about half the transistors'
(5.55 ps against 12.88 ps at ss_hot, on the circuit of ee62832), so use the
transistor figure above for ripple.
