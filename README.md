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

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file. `cells/prescaler.spice` wires them with the ports INP INN MC OUT IREF VREF CAL_CLK CAL CMP CODE4..CODE0 VDD VSS. OUT is B4 resampled by the block retime, a CML flip-flop clocked by B0P/B0N, so its edges follow the CML clock and not the counter's ripple delay. The 4/5 core is drawn in Magic (`layout/core45.tcl`), and every whole-circuit bench simulates its extracted layout. The calibration SAR is `rtl/prescaler_cal.sv`, and `model/prescaler_model.sv` is a timed real-number model of the whole prescaler for the chip's simulations. `doc/datasheet.rst` is the datasheet.

## Results

The transistor figures below come from one run of `.ci/run` on a clean clone of commit 5851b79 with an empty HOME (`build/signoff/*/spec/values.csv` and the spread table that `.ci/run` prints), the model rows from `signoff sim` of the model bench on the same circuit with the model bench of the final commit. The final `.ci/run`, on a clean clone of b684738, reproduced every figure and ended SIGNOFF PASS for the three configurations. In every whole-circuit bench the 4/5 core is its extracted layout (Magic, capacitance only), and the other blocks are their schematics, with the kit cells from their extracted netlists. The calibration bench simulates the bias block and the comparator as schematics with the SAR in Icarus, and model_fmax compares the model with the extracted core. fs_lowres_cold is the worst crossing of the specification's ranges for headroom (fast pfets, slow nfets, low passives, 1.62 V, -40 C), kept as a corner of the project's configuration. A dash means the row is not run at that corner. A mismatch row gives the worst of its 20 samples, with the sample's number and the sigma of that figure over the 20 samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_lowres_cold | State |
|---|---|---|---|---|---|---|---|
| divide_128 | 127.5 to 128.5 input periods | 128.000 | 128.001 | 128.001 | 128.000 | 128.000 | met |
| divide_129 | 128.5 to 129.5 input periods | 129.000 | 129.000 | 129.000 | 129.000 | 129.000 | met |
| function_128, function_129 | as divide | 128.000, 129.000 | - | - | - | - | met |
| sensitivity_128, _129 (0.2 Vpp) | as divide | 128.000, 129.000 | - | - | - | - | met |
| swing_low | at least 360 mV | 402.1 | 401.5 | 395.6 | 397.9 | 399.5 | met |
| swing_high | at most 440 mV | 407.2 | 407.1 | 402.2 | 401.6 | 404.8 | met |
| swing_low_mismatch | at least 360 mV | 386.0 (19, 4.2) | 385.6 (19, 4.6) | 378.9 (19, 5.7) | 383.4 (19, 4.9) | - | met |
| swing_high_mismatch | at most 440 mV | 417.7 (18, 4.9) | 418.3 (18, 5.4) | 422.1 (18, 6.8) | 419.7 (18, 5.8) | - | met |
| calibration_time | at most 1000 ns | 245.36 | 245.37 | 245.37 | 245.38 | 245.36 | met |
| calibration_code | at most 1 LSB | 0 | 0 | 0 | 0 | 0 | met |
| ripple | at most 15 ps | - | - | 12.93 | - | - | met |
| supply_current | at most 12 mA | 9.78 | - | - | - | - | met |
| model_fmax (model against the extracted core) | at most 10% | 7.25 | 6.71 | 8.98 | 7.18 | 8.77 | met |
| sar_bench, sar_reset (failures, unknown outputs) | 0 | 0, 0 | - | - | - | - | met |
| sar_route (violations) | 0 | 0 | - | - | - | - | met |
| sar_setup_slow, sar_hold_slow | at least 0 ns | 10.707, 0.718 | - | - | - | - | met |
| sar_setup_fast, sar_hold_fast | at least 0 ns | 12.902, 0.092 | - | - | - | - | met |
| divide_3g_128, _129 (stretch, 3 GHz) | as divide | - | 128.001, 129.000 | 128.001, 129.000 | - | - | met |
| sensitivity_100mv_128, _129 (stretch, 0.1 Vpp) | as divide | no OUT period | - | - | - | - | missed, pending |
| drift_low (trim at -40 C, read at 85 C) | at least 360 mV | 380.9 (19, 5.8) | 388.7 (19, 4.7) | - | 383.5 (19, 5.1) | - | met |
| drift_high (trim at -40 C, read at 85 C) | at most 440 mV | 422.6 (18, 6.2) | 422.1 (18, 5.0) | - | 421.5 (18, 5.6) | - | met |
| cal_half_lsb | 0.4 to 0.6 LSB | 0.501 | 0.498 | 0.499 | 0.503 | 0.509 | met |
| trim_range_low, trim_range_high (codes) | 2 to 29 | 10 to 14 | 6 to 10 | 6 to 9 | 16 to 20 | 19 to 24 | met |
| tail_headroom | at least 0.15 V | 0.406 | 0.225 | 0.237 | 0.599 | 0.193 | met |
| swing_clock_low (0.152 and 0.365 V a side) | at least 360 mV | - | - | 365.4 (19, 5.0) | - | - | met |
| swing_clock_high (0.152 and 0.365 V a side) | at most 440 mV | - | - | 424.1 (18, 7.0) | - | - | met |
| idle_static (Q2 crossings with no input, 5 to 205 ns) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model_swing (model's swing at its trim code) | 360 to 440 mV | 400.1 | 402.5 | 395.1 | 397.8 | 399.2 | met |
| idle_hold (hold margin with no input) | at least 9 mV | 18.4 | 22.1 | 15.9 | 18.8 | 17.7 | met |
| or_track (tracking OR masters) | at least 340 mV | 355.2 (19, 6.9) | 365.2 (5, 6.9) | 347.7 (6, 8.5) | 366.7 (19, 6.7) | 364.3 (19, 6.1) | met |

`signoff/crossings.toml` holds the project's rows at two crossings, each with 20 samples and the core extracted:

| Row | Limit | Crossing | Worst (sample, sigma) | State |
|---|---|---|---|---|
| idle_static_crossing | 0 Q2 crossings | ff_highres_hot (ff, high passives, 1.62 V, 85 C) | 0 | met |
| idle_hold_crossing | at least 0 mV | ff_highres_hot | 8.9 mV (6, 2.45), mean 12.9 mV | met |
| drift_low_crossing | at least 360 mV | sf_highres_hot (sf, high passives, 1.62 V, trim at -40 C, read at 85 C) | 390.3 mV (19, 5.0) | met |
| drift_high_crossing | at most 440 mV | sf_highres_hot | 423.6 mV (18, 5.1) | met |

The project's own rows come after the locked ones. drift_low and drift_high trim at -40 C and read at 85 C with the code held (second review, case 1). swing_clock_low and swing_clock_high read the held swing at ss_hot with the clock amplitudes that 0.2 and 1 Vpp inputs give into the drawn core. Every swing row keeps at least 5 mV from its limit, the closest being swing_clock_low (5.4 mV). Outside CI, 0.2 Vpp divides at 2.5 GHz at every corner but ss_hot, where 0.3 Vpp divides (signoff/pending). The noinput bench runs the input buffer, the core, the toggle and the converter on the trimmed VBN, counts Q2 crossings for 200 ns with the inputs at rest, and then reads the hold margin, the gate offset at rest less the offset at which the core starts on a slow input. At ff_highres_hot the drawn core's start offset has a sigma of 2.49 mV over 20 samples, so the mean margin of 12.9 mV is five sigma. The SAR's slacks come from the stock flow at its slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5% derate. The six planted faults are caught: fault_replica_load by swing_high, fault_replica_load_model by model_swing, fault_strongarm_inputs by swing_low, fault_sar_polarity by sar_bench, fault_idle_hold by idle_static, and fault_layout_cross by lvs.

The drawn core passes DRC, LVS and extraction in `signoff/core45.toml`, and its row core_divide reads 4e-05, 7.75e-05, 6.5e-05 and 5e-06 input periods at tt, ss_cold, ss_hot and ff_cold (limit 0.25). Its area is 5886.2 um2 (core45.area_um2 from lvs, 74.8 x 78.7 um with the guard ring), with 670.1 fF of wiring. Each latch's loads are drawn A B B A with an end dummy a side, and `scripts/pair_caps.py` prints every differential pair's two net capacitances from the extraction (design notes, "4/5 core layout").

![4/5 core layout](doc/core45_layout.png)

`signoff/pending` lists every row that is not met or not built, with its reason. The attempts behind each open row are in `doc/design_notes.rst`.

## Setting up and testing

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice (with d_cosim's ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands install the packages and run the whole check:

```
apt-get update && apt-get install -y make python3 python3-pytest
make test
```

`make test` runs the unit tests of the scripts (`tests/`), draws the core (`make layout`, which writes `build/layout/core45.gds`), and then runs `signoff run` on `signoff/core45.toml`, `signoff/prescaler.toml` and `signoff/crossings.toml`. The first checks the drawn core alone (DRC, LVS, extraction and its row core_divide), the second every row of the specification with the core extracted, and the third the project's rows at two crossings. CI runs `.ci/run`, which does the same, prints each mismatch row's worst sample with its sigma (`scripts/spread.py`) and prints `signoff/pending`.

While you design, run one bench at one corner, for example `make swing CORNER=ss_hot` or `make sim BENCH=bias_dac CORNER=tt`. `make drift` trims the swing at the cold end of the temperature range and reads it at the hot end with the code held.

These runs are outside CI, and their results are recorded in `doc/datasheet.rst` and `doc/design_notes.rst`:

| Target | What it runs |
|---|---|
| `make sar`, `make sar_reset`, `make flow` | the SAR's testbench, reset test and OpenROAD flow alone |
| `make calibration_vref` | the calibration bench with VREF moved 4 mV either way, at every corner |
| `make startup_calibration CORNER=tt` | the whole prescaler from reset through calibration into division, 9 to 20 CPU minutes |
| `make model_sequence`, `model_phase`, `model_ripple`, `model_sensitivity` | the model's long MC sequence, MC at every phase, supply ripple and sensitivity sweeps |
| `python3 scripts/sensitivity_sweep.py`, `scripts/swing_temperature.py`, `scripts/supply_current_code.py` | the datasheet's sweeps; `scripts/plots.py` draws them (it needs matplotlib) |
| `python3 scripts/swing_parts.py FOLDER` | the held swing's spread split into replica, core against replica, latch and side, from a swing run folder |
| `python3 scripts/pair_caps.py` | each differential pair's two net capacitances from the core's extraction |
| `python3 scripts/spread.py FOLDER FIGURE...` | each group's worst sample and sigma from a bench's run folder, as `.ci/run` prints it |

## Benches

| Bench | What it runs | CPU minutes a run |
|---|---|---|
| divide | the whole prescaler: trim sweep, one OUT period with MC high and one with MC low, supply current | 5.3 (7.6 at most); seven runs, 37 in all |
| sensitivity | the divide deck at 0.2 and 0.1 Vpp | 5.2; two runs, 10.4 in all |
| swing | bias, strongarm, an idle input buffer for the clock level, core45, toggle and converter: trim search through the comparator, held swing with the clock stopped in each phase | 0.45; 205 runs with the mismatch samples, 92 in all, and 20 at sf_highres_hot in signoff/crossings.toml, 100 in all |
| ripple | two whole prescalers, on a clean and a rippled supply, at ss_hot, reading B0's and OUT's edges | 8.7 |
| noinput | input buffer, core45, toggle and converter on the trimmed VBN: 200 ns with the inputs at rest, then a slow input that starts the core (hold margin) | 0.62; five runs, 3.1 in all, and 20 at ff_highres_hot in signoff/crossings.toml, 15 in all; about 1.5 when the core runs free (fault_idle_hold) |
| noinput_chip | the whole prescaler with its inputs terminated and no signal (no row) | 1.4 |
| sensitivity_core | bias trimmed as the chip trims, inbuf, core45, toggle and converter, for scripts/sensitivity_sweep.py (no row) | 0.25 to 1.6 extracted, by frequency; the whole sweep about 49 |
| calibration | the SAR in Icarus through d_cosim with bias and strongarm, then a code sweep in the same transient | 0.28; five runs, 1.4 in all |
| model | block decks for the model's parameters, the drawn core's fmax and the model's (up to two ngspice runs at once) | 3.0 to 3.4 of wall time; five runs, 16 in all |
| sar_bench, sar_reset | the SAR's testbench and reset test in Icarus | 0.02 each |
| sar_flow | the SAR through the stock OpenROAD flow | 2.0 |
| startup_calibration | the whole prescaler from reset through calibration into division (no row) | 9 at tt, about 20 at ss_cold and ff_cold |
| core45_divide | the drawn core alone from a 2.5 GHz clock at the input buffer's level, toggle as load (signoff/core45.toml) | 0.37 extracted |
| retime_tt | retime's setup and hold margins on B0 | 0.4 |
| cml_latch_tt, cml_latch_hold, cml_latch_or_steer, inbuf_ac | one block each (`make sim`) | 0.02 each |
| core45_tt | input buffer and 4/5 core on a bench VBN | 0.1 |
| bias_dac | DAC sweep, CAL shift (row cal_half_lsb), VBN settling and supply step | 0.07 |
| strongarm_trip | comparator trip point and decisions | 0.18 |
| conv_tt | toggle, converter and counter from a CML driver | 0.95 |
| cml2cmos_ripple | the converter, clean and rippled | 0.15 |

The CPU minutes are the wall times of the single-threaded ngspice runs in the run folders of the final `.ci/run` (commit b684738, 8 runs at once on 8 cores); for model, sar_flow and the sweep they are the wall times of the whole command. retime_tt and the block benches come from `signoff sim` runs. That `.ci/run` took 35 minutes of wall time, of which the planted faults of signoff/prescaler.toml took 10.7 minutes, signoff/crossings.toml about 4 minutes and `signoff run signoff/core45.toml` under a minute, and it ended SIGNOFF PASS for all three configurations. `signoff run` runs only the benches that a row uses; the other block benches run with `make sim BENCH=... CORNER=...`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks, and `measure.py`, which reads the swing and ripple waveforms |
| `signoff/` | the two configurations, the locked limits (unchanged copies of the lock) and the pending list |
| `layout/` | the Magic Tcl script that draws the 4/5 core |
| `tests/` | tests of `benches/measure.py`, and the planted faults (`tests/faults/`) |
| `rtl/` | the calibration SAR in SystemVerilog |
| `tb/` | the SAR's testbench, its reset test and the d_cosim wrapper |
| `flow/` | the SAR through the stock OpenROAD flow (`make flow`) |
| `model/` | the real-number model and its SystemVerilog benches |
| `scripts/` | the drift run, the model bench and its long runs, the start-up run, the datasheet's sweeps and plots, the area estimate and the layout picture |
| `doc/` | the datasheet, the design review table, the design notes, the plots, and the sweeps' results in `doc/data/` (generated by the scripts named in each file) |
