Design notes
============

Counter and converter
---------------------

The /32 counter behind the core is a CML toggle stage, a CML-to-CMOS converter
and a ripple /16 in kit cells.

toggle shifts Q2 down to the clock level in a buffer with a 0.3 mA tail, two
load units and a common-mode drop of two more load units in series (2 kohm),
so its outputs sit at VDD - 0.6 V and VDD - 0.9 V. Two cml_latch cells then
divide by two. The slave is transparent while CP is low, so B0P/B0N change on
CP's falling edge.

cml2cmos keeps the decision differential up to its output inverter. An nfet
pair on a 0.3 mA tail feeds two pfet diodes. One pfet mirror (1.5x) pulls the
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
cells' extracted netlists. VBN is 0.5 mA from the bench into the nfet diode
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
