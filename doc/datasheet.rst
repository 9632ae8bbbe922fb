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
and every latch delay follow that swing.

Block diagram
-------------

::

   INP,INN -[inbuf]- CKP,CKN -[core45]- Q2P,Q2N -[toggle]- B0P,B0N -[cml2cmos]- B0 -[async16]- B4
                              ^ M, MN (CMOS)                                      |  MC
                              +---------------------------------------------------+
                                                B0P,B0N, B4 -[retime]- OUT
   IREF -[bias]- VBN (every tail), VMID (OR latches), VREP -[strongarm]- CMP -[prescaler_cal]-+
          ^ CODE4..CODE0, CAL <----------------------------------------------------------------+
                                                       VREF, CAL_CLK, RST_N   DONE

The analog top level is cells/prescaler.spice. The SAR sits beside it in the
chip's logic and connects through CMP, CODE4..CODE0 and CAL.

Pins
----

=============  =========  ===========================================================
Pin            Direction  Function
=============  =========  ===========================================================
INP, INN       in         differential input, AC-coupled inside (1.8 pF a side)
MC             in         modulus control, CMOS: high divides by 128, low by 129
OUT            out        divided output, CMOS, rises once every 128 or 129 input periods
IREF           in         reference current, 20 uA drawn out of the pin to VSS
VREF           in         calibration reference, VDD - 0.4 V taken at the VDD pin
CAL_CLK        in         calibration clock, 50 MHz, also the SAR's CLK
CAL            in         from the SAR: enables the comparator and adds the half-LSB shift
CMP            out        comparator decision, high while the replica swing is below 400 mV
CODE4..CODE0   in         trim code from the SAR, CMOS
VDD, VSS                  supply, 1.62 to 1.98 V
RST_N          in (SAR)   SAR reset, active low, released in step with CAL_CLK
DONE           out (SAR)  high once the code is set
=============  =========  ===========================================================

Operating conditions
--------------------

===================================  ========  ========  ========  ======
Condition                            Min       Typ       Max       Unit
===================================  ========  ========  ========  ======
Supply VDD                           1.62      1.8       1.98      V
Temperature                          -40       27        85        C
Input frequency (0.2 Vpp at tt)      0.5       2.5       3.0       GHz
Input amplitude, differential        0.2                 1.0       Vpp
Source resistance, each side                   100                 ohm
IREF                                           20                  uA
CAL_CLK                                        50                  MHz
===================================  ========  ========  ========  ======

The sensitivity plot below gives the least input at other frequencies.

Electrical characteristics
--------------------------

Each figure names its source: the transistor-level whole circuit with the drawn
4/5 core extracted (extracted), a schematic bench (schematic) or the real-number
model (model). Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold
and ss_hot (ss, 1.62 V, -40 and 85 C, high passives), ff_cold (ff, 1.98 V, -40 C,
low passives) and fs_lowres_cold (fs, 1.62 V, -40 C, low passives), from the CI
run of commit ee62832 unless the row names another run.

======================================  ==========  ========  ========  ========  =======  ===========
Parameter                               Condition   Min       Typ (tt)  Max       Unit     Source
======================================  ==========  ========  ========  ========  =======  ===========
Division ratio, MC high                 2.5 GHz,    128.000   128.000   128.000   input    extracted
                                        0.5 Vpp                                   periods
Division ratio, MC low                  2.5 GHz,    129.000   129.000   129.000   input    extracted
                                        0.5 Vpp                                   periods
Division at 0.2 Vpp, 2.5 GHz            tt          128, 129  128, 129  128, 129           extracted
Division at 3.0 GHz (stretch)           ss, 1.62 V  128, 129            128, 129           extracted
Division at 0.1 Vpp, 2.5 GHz (stretch)  tt          none      none      none               extracted
Held latch swing after trim             no          399.9     399.9     406.9     mV       extracted
                                        mismatch
Held latch swing after trim             20 samples  377.8     379.5     430.7     mV       extracted
Held swing, trimmed at -40 C, read      20 samples  382.9     388.6     439.7     mV       extracted
at 85 C
Held swing at the clock of 0.2 and      ss_hot, 20  360.3               434.5     mV       extracted
1 Vpp inputs                            samples
Trim code                               20 samples  7         11        25
Core tail headroom at the clock         20 samples  0.159     0.392     0.596     V        extracted
crossing
Calibration time, reset release to                  205.36    205.36    205.39    ns       schematic
DONE                                                                                       with logic
Calibration code against the sweep's                0         0         0         LSB      schematic
nearest                                                                                    with logic
CAL shift of the replica                            0.499     0.501     0.515     LSB      schematic
OUT edge under 50 mVpp, 100 MHz         ss_hot                          12.88     ps       extracted
supply ripple
Supply current, 2.5 GHz, calibrated                 8.46      9.70      11.58     mA       extracted
Q2 crossings with no input                          0         0         0                  extracted
4/5 core maximum toggle frequency                   4.46      5.52      7.43      GHz      extracted
4/5 core maximum toggle frequency                   4.19      5.28      7.23      GHz      model
Model fmax error against transistors                2.39      4.25      7.40      %        model
======================================  ==========  ========  ========  ========  =======  ===========

The specification's limits are 127.5 to 128.5 and 128.5 to 129.5 input periods for
the ratios, 360 to 440 mV for the held swing, 1000 ns and 1 LSB for calibration,
15 ps for the ripple row, 12 mA at tt for the supply current and 10% for the model.
The project adds 2 to 29 for the trim code, 0.15 V for the tail headroom and 0.4
to 0.6 LSB for the CAL shift. Every row is met except the 0.1 Vpp stretch row:
the input buffer's built-in offset, which holds the core still without an input,
outweighs a 0.1 Vpp input once the drawn core's clock wiring loads the buffer. The
held swing trimmed at -40 C and read at 85 C, and the held swing at the clock of a
0.2 Vpp input, keep less than a millivolt to their limits. The fmax figures are
the model bench's (build/model/run12, run13 and the CI run).

Area
----

=============  ===========  ==================================================
Block          Area (um2)   Source
=============  ===========  ==================================================
inbuf                4,902  estimate from device areas
core45               4,716  drawn layout, LVS
toggle               2,230  estimate from device areas
cml2cmos               451  estimate from device areas
async16                154  estimate from device areas
retime               3,260  estimate from device areas
bias                15,310  estimate from device areas
strongarm            1,391  estimate from device areas
total               32,414  drawn core and estimates
=============  ===========  ==================================================

The 4/5 core's area is its drawn layout with the guard ring, from LVS
(core45.area_um2). The other blocks are not drawn. Their areas are estimates:
the sum of W x (L + 0.58 um) over the transistors and of the poly resistors'
bodies, scaled by the drawn core's ratio of layout area to device area (5.86),
plus the MIM capacitors and the standard cells' footprints
(scripts/area_estimate.py, doc/data/area_estimate.csv).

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

Without an input
----------------

With no input the input buffer's built-in offset of about 2% of VDD holds CKP
above CKN, so the core stays still and OUT does not run free. The noinput bench
counts no Q2 crossing at any corner (row idle_static, extracted). OUT then holds
its last level.

Calibration
-----------

1. Apply VDD, IREF and VREF, and run CAL_CLK at 50 MHz.
2. Hold RST_N low, and release it in step with CAL_CLK (the SAR has no
   synchroniser). CODE starts at 10000.
3. CAL rises on the first clock edge. The SAR tries each bit from the MSB, two
   edges a bit, and keeps a bit when CMP is high.
4. On the eleventh edge CAL falls and DONE rises, 205.4 ns after the release at
   every corner (extracted start-up run and the calibration bench).
5. The code then holds until the next reset. The comparator is not clocked once
   CAL is low, although CAL_CLK may keep running.

The prescaler divides during calibration, but its latch swing follows the code
steps, so you should not use OUT until DONE is high. Recalibrate after a
temperature change of 50 C. A code trimmed at -40 C and read at 85 C still keeps
the swing within 360 to 440 mV over 20 mismatch samples (rows drift_low and
drift_high), but with less than a millivolt to spare at ss, and one sample
exceeds 440 mV by 1.1 mV at the sf crossing (see Open items).

Supply current
--------------

Each figure is the average supply current over one OUT period in the divide
bench at 2.5 GHz and 0.5 Vpp, calibrated, with the drawn core extracted (CI run of
commit ee62832). The plot below forces the code at tt (scripts/supply_current_code.py,
build/supply_current_code), about 0.18 mA a code.

==============  ====  ==============
Corner          Code  Current (mA)
==============  ====  ==============
tt              12    9.70
ss_cold         10    8.74
ss_hot          9     8.46
ff_cold         17    11.58
fs_lowres_cold  23    11.08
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
needs a stability or start-up check.

Plots
-----

Sensitivity, least input for both moduli against frequency, input buffer and
drawn core at tt (scripts/sensitivity_sweep.py, build/sensitivity, extracted).
Below 1 GHz the slow clock edge lets the core run free near its crossing, so the
least input rises again.

.. image:: sensitivity.png
   :width: 480

Held swing after trim against temperature, trimmed and read at each temperature,
no mismatch (scripts/swing_temperature.py, build/swing_temperature, extracted).

.. image:: swing_temperature.png
   :width: 480

Open items
----------

signoff/pending lists what is not met. Today that is the stretch rows at 0.1 Vpp
(sensitivity_100mv_128 and _129), with three recorded attempts, and the held swing
trimmed at -40 C and read at 85 C at the crossing of sf transistors with high
passives at 1.62 V, where one of 20 samples reads 441.1 mV (extracted, run outside
CI, build/hr/x). The model's supply
sensitivity is about half the transistors' (5.55 ps against 12.88 ps at ss_hot), so
use the transistor figure above for ripple.
