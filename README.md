# 128/129 dual-modulus prescaler for SKY130

This IP divides the 2.4 GHz synthesizer's VCO (2.5 GHz and up) by 128 when MC is high and by 129 when MC is low, on a 1.62 to 1.98 V supply from -40 to 85 C. Its first stages are current-mode logic (CML): an AC-coupled input buffer and a synchronous 4/5 core of master-slave latches with the OR gating folded into the latch input. A CML toggle stage, a CML-to-CMOS converter and a /16 of sky130_fd_sc_hd flip-flops (three ripple stages, and a last bit clocked from B0 with a carry) count 32 core cycles, and one of them lasts 5 input periods when MC is low. Every CML tail mirrors one bias line, VBN, set by a 5-bit DAC. At start-up a replica latch and a StrongARM comparator let a SAR search set the DAC code, so that the latch swing I x R stays at 400 mV over process and temperature.

```
 INP,INN -[inbuf]- CKP,CKN -[core45]- Q2P,Q2N -[toggle]- B0P,B0N -[cml2cmos]- B0 -[async16]- B4
                                ^ M, MN (CMOS)                                      |  MC
                                +---------------------------------------------------+
                                                  B0P,B0N, B4 -[retime]- OUT (resampled on B0)
 IREF -[bias]- VBN (every tail), VMID (OR latches), VREP -[strongarm]- CMP      VREF, CAL_CLK, CAL
         ^ CODE4..CODE0, CAL
```

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file. `cells/prescaler.spice` wires them with the ports INP INN MC OUT IREF VREF CAL_CLK CAL CMP CODE4..CODE0 VDD VSS. OUT is B4 resampled by the block retime, a CML flip-flop clocked by B0P/B0N, so its edges follow the CML clock and not the counter's ripple delay. The 4/5 core is drawn in Magic (`layout/core45.tcl`), and every whole-circuit bench simulates its extracted layout. The SAR logic, the real-number model and the datasheet are not built yet (see `signoff/pending`).

## Results

Every figure below is from the schematic with estimated wire loads (the kit cells from their extracted netlists), made by `signoff run signoff/prescaler.toml` in `.ci/run` on 2026-12-24 (`build/signoff/prescaler/spec/values.csv`), on commit b8b7455 and again on the commit that adds the row cal_half_lsb, with the same figures. Nothing is drawn or extracted yet. A dash means the row is not run at that corner. A mismatch row gives the worst of its 20 samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|---|---|
| divide_128 | 127.5 to 128.5 input periods | 128.000 | 128.002 | 128.000 | 127.999 | divide | met |
| divide_129 | 128.5 to 129.5 input periods | 129.000 | 129.000 | 129.000 | 129.000 | divide | met |
| function_128 | 127.5 to 128.5 input periods | 128.000 | - | - | - | divide | met |
| function_129 | 128.5 to 129.5 input periods | 129.000 | - | - | - | divide | met |
| sensitivity_128 (0.2 Vpp) | 127.5 to 128.5 input periods | 127.999 | - | - | - | sensitivity | met |
| sensitivity_129 (0.2 Vpp) | 128.5 to 129.5 input periods | 129.000 | - | - | - | sensitivity | met |
| swing_low | at least 360 mV | 399.5 | 394.5 | 402.3 | 397.5 | swing | met |
| swing_high | at most 440 mV | 401.5 | 396.6 | 405.7 | 398.8 | swing | met |
| swing_low_mismatch | at least 360 mV | 370.5 | 366.4 | 371.7 | 372.5 | swing | met |
| swing_high_mismatch | at most 440 mV | 428.7 | 426.9 | 432.5 | 428.9 | swing | met |
| calibration_time | at most 1000 ns | - | - | - | - | not built | pending |
| calibration_code | at most 1 LSB | - | - | - | - | not built | pending |
| ripple | at most 15 ps | - | - | 15.2 | - | ripple | missed, pending |
| supply_current | at most 12 mA | 8.15 | - | - | - | divide | met |
| model_fmax | at most 10% | - | - | - | - | not built | pending |
| sar_bench, sar_reset, sar_route, sar_setup_slow, sar_hold_slow, sar_setup_fast, sar_hold_fast | as locked | - | - | - | - | not built | pending |
| divide_3g_128 (stretch, 3 GHz) | 127.5 to 128.5 input periods | - | 128.002 | 128.000 | - | divide | met |
| divide_3g_129 (stretch, 3 GHz) | 128.5 to 129.5 input periods | - | 129.000 | 129.000 | - | divide | met |
| sensitivity_100mv_128 (stretch, 0.1 Vpp) | 127.5 to 128.5 input periods | 127.999 | - | - | - | sensitivity | met |
| sensitivity_100mv_129 (stretch, 0.1 Vpp) | 128.5 to 129.5 input periods | 129.000 | - | - | - | sensitivity | met |
| drift_low (project row: trim at -40 C, read at 85 C) | at least 360 mV | 372.3 | 371.7 | - | 366.1 | swing | met |
| drift_high (project row: trim at -40 C, read at 85 C) | at most 440 mV | 436.4 | 432.5 | - | 430.4 | swing | met |
| cal_half_lsb (project row: CAL high lowers the replica by half an LSB) | 0.4 to 0.6 LSB | 0.501 | 0.500 | 0.504 | 0.504 | bias_dac | met |

In the same run the divide bench's sweep chose trim code 15 at tt, 12 at ss_cold and ss_hot and 20 at ff_cold, and the supply current was 7.22 mA at ss_cold, 7.04 mA at ss_hot and 9.56 mA at ff_cold (no row judges those corners). The ripple run read 5.5 mV peak to peak on VBN. `signoff/pending` lists every row that is not met or not built, with its reason; the ripple row's three attempts are in `doc/design_notes.rst`.

## Setting up and testing

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands install the packages and run the whole check:

```
apt-get update && apt-get install -y make python3 python3-pytest
make test
```

`make test` runs the tests of the bench measurement script (`tests/`), draws the core (`make layout`, which writes `build/layout/core45.gds`), and then runs `signoff run` on `signoff/core45.toml` and on `signoff/prescaler.toml`. The first checks the drawn core alone (DRC, LVS, extraction and its row core_divide), the second every row of the specification with the core extracted. CI runs `.ci/run`, which does the same and prints `signoff/pending`.

While you design, run one bench at one corner, for example `make swing CORNER=ss_hot` or `make sim BENCH=bias_dac CORNER=tt`. `make drift` trims the swing at the cold end of the temperature range and reads it at the hot end with the code held.

## Benches

| Bench | What it runs | CPU minutes a run |
|---|---|---|
| divide | the whole prescaler: trim sweep, one OUT period with MC high and one with MC low, supply current | DIVIDE_CPU |
| sensitivity | the divide deck at 0.2 and 0.1 Vpp | SENS_CPU |
| swing | bias, strongarm, an idle input buffer for the clock level, core45, toggle and converter: trim search through the comparator, held swing with the clock stopped in each phase | SWING_CPU |
| ripple | two whole prescalers, on a clean and a rippled supply, at ss_hot, reading B0's and OUT's edges | RIPPLE_CPU |
| noinput | the whole prescaler with its inputs terminated and no signal | NOINPUT_CPU |
| core45_divide | the drawn core alone from a 2.5 GHz clock at the input buffer's level, toggle as load (signoff/core45.toml) | 0.35 extracted, 0.08 schematic |
| retime_tt | retime's setup and hold margins on B0 | 0.4 |
| cml_latch_tt, cml_latch_hold, cml_latch_or_steer, inbuf_ac | one block each (`make sim`) | 0.02 each |
| core45_tt | input buffer and 4/5 core on a bench VBN | 0.1 |
| bias_dac | DAC sweep, CAL shift (row cal_half_lsb), VBN settling and supply step | 0.07 |
| strongarm_trip | comparator trip point and decisions | 0.18 |
| conv_tt | toggle, converter and counter from a CML driver | 0.95 |
| cml2cmos_ripple | the converter, clean and rippled | 0.15 |

CPU_NOTE

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks, and `measure.py`, which reads the swing and ripple waveforms |
| `signoff/` | the two configurations, the locked limits (unchanged copies of the lock) and the pending list |
| `layout/` | the Magic Tcl script that draws the 4/5 core |
| `tests/` | tests of `benches/measure.py`, and the planted faults (`tests/faults/`) |
| `scripts/` | the drift run, and the layout picture (`make layout_png`) |
| `doc/` | the design review table, the design notes and the layout picture |
