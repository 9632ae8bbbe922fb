# 128/129 dual-modulus prescaler for SKY130

This IP divides the 2.4 GHz synthesizer's VCO (2.5 GHz and up) by 128 when MC is high and by 129 when MC is low, on a 1.62 to 1.98 V supply from -40 to 85 C. Its first stages are current-mode logic (CML): an AC-coupled input buffer and a synchronous 4/5 core of master-slave latches with the OR gating folded into the latch input. A CML toggle stage, a CML-to-CMOS converter and a /16 of sky130_fd_sc_hd flip-flops (three ripple stages, and a last bit clocked from B0 with a carry) count 32 core cycles, and one of them lasts 5 input periods when MC is low. Every CML tail mirrors one bias line, VBN, set by a 5-bit DAC. At start-up a replica latch and a StrongARM comparator let a SAR search set the DAC code, so that the latch swing I x R stays at 400 mV over process and temperature. An enable input EN turns every tail off and holds OUT low.

```
 INP,INN -[inbuf]- CKP,CKN -[core45]- Q2P,Q2N -[toggle]- B0P,B0N -[cml2cmos]- B0 -[async16]- B4
                                ^ M, MN (CMOS)                                      |  MC
                                +---------------------------------------------------+
                                                  B0P,B0N, B4 -[retime]- OUT (resampled on B0)
 IREF -[bias]- VBN (every tail), VMID (OR latches), VREP -[strongarm]- CMP      VREF, CAL_CLK, CAL
         ^ CODE4..CODE0, CAL
```

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file. `cells/prescaler.spice` wires them with the ports INP INN MC EN OUT IREF VREF CAL_CLK CAL CMP CODE4..CODE0 VDD VSS. OUT is B4 resampled by the block retime, a CML flip-flop clocked by B0P/B0N, so its edges follow the CML clock and not the counter's ripple delay. The 4/5 core is drawn in Magic (`layout/core45.tcl`), and every whole-circuit bench simulates its extracted layout. The calibration SAR is `rtl/prescaler_cal.sv`, and `model/prescaler_model.sv` is a timed real-number model of the whole prescaler for the chip's simulations. `doc/datasheet.rst` is the datasheet.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 73ac931 with an empty HOME (`build/signoff/*/spec/values.csv` and the spread table that `.ci/run` prints). It ended SIGNOFF PASS for the three configurations in 16 minutes of wall time and 82.4 CPU-minutes. In every whole-circuit bench the 4/5 core is its extracted layout (Magic, capacitance only), and the other blocks are their schematics, with the kit cells from their extracted netlists. The calibration bench simulates the bias block and the comparator as schematics with the SAR in Icarus, and model_fmax compares the model with the extracted core. The specification's model_fmax row names the schematic core, and against it the model is not within 10%, so that row is unmet: the schematic core still divides at 6 GHz at ss_hot (datasheet, section "Input buffer and 4/5 core"), where the model's limit is 3.56 GHz, at least 40.7% below (listed in signoff/pending). fs_lowres_cold is the worst crossing of the specification's ranges for headroom (fast pfets, slow nfets, low passives, 1.62 V, -40 C), kept as a corner of the project's configuration. A dash means the row is not run at that corner. A mismatch row gives the worst of its 20 samples, with the sample's number and the sigma of that figure over the 20 samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_lowres_cold | State |
|---|---|---|---|---|---|---|---|
| divide_128, divide_129 | 127.5 to 128.5, 128.5 to 129.5 input periods | 128, 129 | 128, 129 | 128, 129 | 128, 129 | 128, 129 | met |
| function_128, function_129 | as divide | 128, 129 | - | - | - | - | met |
| sensitivity_128, _129 (0.2 Vpp) | as divide | 128, 129 | - | - | - | - | met |
| swing_low | at least 360 mV | 402.0 | 401.3 | 395.3 | 397.8 | 399.1 | met |
| swing_high | at most 440 mV | 406.9 | 406.9 | 402.0 | 401.8 | 404.9 | met |
| swing_low_mismatch | at least 360 mV | 381.7 (19, 6.6) | 386.8 (16, 5.0) | 381.6 (16, 6.3) | 384.5 (19, 5.6) | - | met |
| swing_high_mismatch | at most 440 mV | 420.1 (1, 6.5) | 418.8 (1, 4.8) | 418.0 (1, 5.8) | 419.4 (1, 5.4) | - | met |
| calibration_time | at most 1000 ns | 665.39 | 665.38 | 665.37 | 665.37 | 665.37 | met |
| calibration_code | at most 1 LSB | 0 | 0 | 0 | 0 | 0 | met |
| ripple | at most 15 ps | - | - | 13.39 | - | - | met |
| supply_current | at most 12 mA | 9.79 | - | - | - | - | met |
| model_fmax (model against the extracted core) | at most 10% | 7.25 | 6.71 | 8.98 | 6.62 | 8.77 | unmet: met against the extracted core only (see above) |
| sar_bench, sar_reset (failures, unknown outputs) | 0 | 0, 0 | - | - | - | - | met |
| sar_route (violations) | 0 | 0 | - | - | - | - | met |
| sar_setup_slow, sar_hold_slow | at least 0 ns | 10.721, 0.785 | - | - | - | - | met |
| sar_setup_fast, sar_hold_fast | at least 0 ns | 12.886, 0.100 | - | - | - | - | met |
| divide_3g_128, _129 (stretch, 3 GHz) | as divide | - | 128, 129 | 128, 129 | - | - | met |
| sensitivity_100mv_128, _129 (stretch, 0.1 Vpp) | as divide | 128, 129 | - | - | - | - | met |
| drift_low (trim at -40 C, read at 85 C) | at least 360 mV | 386.2 (12, 6.2) | 391.8 (8, 5.1) | - | 388.1 (19, 6.0) | - | met |
| drift_high (trim at -40 C, read at 85 C) | at most 440 mV | 427.2 (1, 6.3) | 428.2 (1, 5.0) | - | 426.5 (1, 6.3) | - | met |
| cal_half_lsb | 0.4 to 0.6 LSB | 0.501 | 0.498 | 0.499 | 0.503 | 0.509 | met |
| trim_range_low, trim_range_high (codes) | 2 to 29 | 10 to 14 | 6 to 10 | 6 to 9 | 15 to 20 | 19 to 24 | met |
| tail_headroom | at least 0.15 V | 0.395 | 0.218 | 0.233 | 0.596 | 0.188 | met |
| swing_clock_low (0.152 and 0.365 V a side) | at least 360 mV | - | - | 367.8 (16, 4.5) | - | - | met |
| swing_clock_high (0.152 and 0.365 V a side) | at most 440 mV | - | - | 420.6 (1, 6.1) | - | - | met |
| or_track (tracking OR masters) | at least 340 mV | 341.3 (19, 9.8) | 361.3 (12, 9.1) | 341.8 (12, 9.1) | 360.9 (19, 7.7) | 359.6 (19, 8.1) | met |
| model_swing (model's swing at its trim code) | 360 to 440 mV | 400.0 | 402.3 | 394.8 | 397.8 | 398.8 | met |
| idle_static (EN low, largest Q2P - Q2N) | at most 50 mV | 0.062 | 0.058 | 0.064 | 0.065 | 0.047 | met |
| idle_out (EN low, highest B0 and OUT) | at most 0.1 VDD | 3e-7 | 5e-8 | 6e-7 | 9e-8 | 6e-8 | met |
| standby_current (EN low, IREF stopped) | at most 10 uA | 0.009 | 0.001 | 0.023 | 0.019 | 0.002 | met |
| supply_current_enable (EN high) | at most 9.88 mA | 9.79 | - | - | - | - | met |
| enable_time | at most 500 ns | 138.5 | 152.6 | - | - | - | met |
| sensitivity_200mv_128, _129 (0.2 Vpp) | as divide | 128, 129 | 128, 129 | 128, 129 | 128, 129 | 128, 129 | met |

`signoff/crossings.toml` holds the project's rows at two crossings, with the core extracted:

| Row | Limit | Crossing | Worst (sample, sigma) | State |
|---|---|---|---|---|
| standby_current_crossing | at most 10 uA | ff_highsupply_hot (ff, low passives, 1.98 V, 85 C) | 2.12 uA | met |
| drift_low_crossing | at least 360 mV | sf_highres_hot (sf, high passives, 1.62 V, trim at -40 C, read at 85 C) | 387.3 mV (19, 6.1) | met |
| drift_high_crossing | at most 440 mV | sf_highres_hot | 430.0 mV (1, 6.2) | met |

The project's own rows come after the locked ones. drift_low and drift_high trim at -40 C and read at 85 C with the code held (second review, case 1). swing_clock_low and swing_clock_high read the held swing at ss_hot with the clock amplitudes that 0.2 and 1 Vpp inputs give into the drawn core. The standby bench runs the whole prescaler with EN low for 200 ns, once with a 1.0 Vpp input and once with none, and the enable bench raises EN and IREF while 0.5 Vpp runs into the bias, input buffer, core, toggle and converter with the code held (datasheet, section "Enable and no input"). The devices that EN added moved the mismatch draws of the bias block and the comparator, so the swing rows' samples are a new set: the replica's part of the held swing's sigma reads 5.2 mV at tt against 2.8 mV before, and the comparator's own offset sigma over 20 samples of strongarm_trip is 2.7 mV (build/sa_mc). or_track keeps only 1.3 mV at tt and 1.8 mV at ss_hot from its limit, about 0.15 sigma of its spread, and at the hot crossings with high passives, which it does not run, the tracking OR masters read 323.9 to 339.2 mV (datasheet, section "Crossings"; listed in signoff/pending). The SAR's slacks come from the stock flow at its slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5% derate. The six planted faults are caught: fault_replica_load by swing_high, fault_replica_load_model by model_swing, fault_strongarm_inputs by swing_low, fault_sar_polarity by sar_bench, fault_enable by standby_current, and fault_layout_cross by lvs.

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

`make test` runs the unit tests of the scripts (`tests/`), draws the core (`make layout`, which writes `build/layout/core45.gds`), and then runs `signoff run` on `signoff/core45.toml`, `signoff/prescaler.toml` and `signoff/crossings.toml`. The first checks the drawn core alone (DRC, LVS, extraction and its row core_divide), the second every row of the specification with the core extracted, and the third the project's rows at two crossings. CI runs `.ci/run`, which does the same, prints each mismatch row's worst sample with its sigma (`scripts/spread.py`), prints `signoff/pending`, and ends with its own CPU minutes against the 160-minute budget.

While you design, run one bench at one corner, for example `make swing CORNER=ss_hot` or `make sim BENCH=bias_dac CORNER=tt`. `make drift` trims the swing at the cold end of the temperature range and reads it at the hot end with the code held.

These runs are outside CI, and their results are recorded in `doc/datasheet.rst` and `doc/design_notes.rst`:

| Target | What it runs |
|---|---|
| `make sar`, `make sar_reset`, `make flow` | the SAR's testbench, reset test and OpenROAD flow alone |
| `make calibration_vref` | the calibration bench with VREF moved 4 mV either way, at every corner |
| `make startup_calibration CORNER=tt` | the whole prescaler from reset and EN through calibration into division |
| `make freerun`, `make standby_iref` | the free-running frequencies with EN high and no input at every corner, and EN low with the reference left running |
| `make model_sequence`, `model_phase`, `model_ripple`, `model_sensitivity` | the model's long MC sequence, MC at every phase, supply ripple and sensitivity sweeps |
| `python3 scripts/sensitivity_sweep.py`, `scripts/swing_temperature.py`, `scripts/supply_current_code.py` | the datasheet's sweeps; `scripts/plots.py` draws them (it needs matplotlib) |
| `python3 scripts/swing_parts.py FOLDER` | the held swing's spread split into replica, core against replica, latch and side, from a swing run folder |
| `python3 scripts/pair_caps.py` | each differential pair's two net capacitances from the core's extraction |
| `python3 scripts/spread.py FOLDER FIGURE...` | each group's worst sample and sigma from a bench's run folder, as `.ci/run` prints it |

## Benches

| Bench | What it runs | CPU minutes a run |
|---|---|---|
| divide | the whole prescaler: bisected trim search, one OUT period with MC high and one with MC low, supply current | 1.37; seven runs, 9.6 in all |
| sensitivity | the divide deck at 0.2 Vpp at every corner and 0.1 Vpp at tt | 1.38; six runs, 8.3 in all |
| swing | bias, strongarm, an idle input buffer for the clock level, core45, toggle and converter: trim search through the comparator, held swing with the clock stopped in each phase | 0.18; 205 runs with the mismatch samples, 37.9 in all, and 20 at sf_highres_hot in signoff/crossings.toml, 4.0 in all |
| ripple | two whole prescalers, on a clean and a rippled supply, at ss_hot, reading B0's and OUT's edges | 4.0 |
| standby | the whole prescaler with EN low, 200 ns with a 1.0 Vpp input and 200 ns with none | 0.97; five runs, 4.9 in all, and 0.73 at ff_highsupply_hot in signoff/crossings.toml |
| enable | bias, inbuf, core45, toggle and converter: trim, then EN and IREF raised while 0.5 Vpp runs, 560 ns | 0.98; two runs, 2.0 in all |
| calibration | the SAR in Icarus through d_cosim with bias and strongarm, EN and RST_N raised together, then a code sweep in the same transient | 0.34; five runs, 1.7 in all |
| model | block decks for the model's parameters, the drawn core's fmax and the model's (up to two ngspice runs at once) | 3.15 of wall time; five runs, 15.7 in all |
| model_swing | the model bench's replica sweep alone, for the row model_swing and fault_replica_load_model | 0.25; five runs, 1.3 in all |
| bias_dac | DAC sweep, CAL shift (row cal_half_lsb), VBN settling and supply step | 0.10 |
| sar_bench, sar_reset | the SAR's testbench and reset test in Icarus | 0.00 and 0.06 |
| sar_flow | the SAR through the stock OpenROAD flow | 2.5 |
| core45_divide | the drawn core alone from a 2.5 GHz clock at the input buffer's level, toggle as load (signoff/core45.toml) | 0.30 extracted |
| noinput_chip | the whole prescaler with EN high, its inputs terminated and no signal, 90 ns (`make freerun`, no row) | 5.8 to 9.9 |
| sensitivity_core | bias trimmed as the chip trims, inbuf, core45, toggle and converter, for scripts/sensitivity_sweep.py (no row) | 0.21 to 1.39 by frequency; the whole sweep 37 |
| startup_calibration | the whole prescaler from reset and EN through calibration into division, 870 ns (no row) | 13 to 18 of wall time |
| retime_tt | retime's setup and hold margins on B0 | 0.4 |
| cml_latch_tt, cml_latch_hold, cml_latch_or_steer, inbuf_ac | one block each (`make sim`) | 0.02 each |
| core45_tt | input buffer and 4/5 core on a bench VBN | 0.1 |
| strongarm_trip | comparator trip point and decisions | 0.18 |
| conv_tt | toggle, converter and counter from a CML driver | 0.95 |
| cml2cmos_ripple | the converter, clean and rippled | 0.15 |

The CPU minutes of the benches that CI runs are the wall times of the single-threaded ngspice runs in the run folders of the `.ci/run` of 73ac931 (8 runs at once on 8 cores); for model and sar_flow they are the wall times of the whole command. The benches outside CI come from `signoff sim` runs with their scratch folders under build/ds, and the block benches from earlier `signoff sim` runs. That `.ci/run` took 16 minutes of wall time and 82.4 CPU-minutes (user and system of everything it started, which `.ci/run` prints at its end against the 160-minute budget), of which the planted faults of signoff/prescaler.toml took 3.0 minutes of wall time. `signoff run` runs only the benches that a row uses; the other block benches run with `make sim BENCH=... CORNER=...`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks, and `measure.py`, which reads the swing, ripple and enable waveforms |
| `signoff/` | the three configurations, the locked limits (unchanged copies of the lock) and the pending list |
| `layout/` | the Magic Tcl script that draws the 4/5 core |
| `tests/` | tests of `benches/measure.py`, and the planted faults (`tests/faults/`) |
| `rtl/` | the calibration SAR in SystemVerilog |
| `tb/` | the SAR's testbench, its reset test and the d_cosim wrapper |
| `flow/` | the SAR through the stock OpenROAD flow (`make flow`) |
| `model/` | the real-number model and its SystemVerilog benches |
| `scripts/` | the drift run, the model bench and its long runs, the start-up run, the datasheet's sweeps and plots, the area estimate and the layout picture |
| `doc/` | the datasheet, the design review table, the design notes, the plots, and the sweeps' results in `doc/data/` (generated by the scripts named in each file) |
