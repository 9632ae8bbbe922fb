# 128/129 dual-modulus prescaler for SKY130

This IP divides the 2.4 GHz synthesizer's VCO (2.5 GHz and up) by 128 when MC is high and by 129 when MC is low, on a 1.62 to 1.98 V supply from -40 to 85 C. Its first stages are current-mode logic (CML): an AC-coupled input buffer and a synchronous 4/5 core of master-slave latches with the OR gating folded into the latch input. A CML toggle stage, a CML-to-CMOS converter and a ripple /16 of sky130_fd_sc_hd flip-flops count 32 core cycles, and one of them lasts 5 input periods when MC is low. Every CML tail mirrors one bias line, VBN, set by a 5-bit DAC. At start-up a replica latch and a StrongARM comparator let a SAR search set the DAC code, so that the latch swing I x R stays at 400 mV over process and temperature.

```
 INP,INN -[inbuf]- CKP,CKN -[core45]- Q2P,Q2N -[toggle]- B0P,B0N -[cml2cmos]- B0 -[async16]- OUT
                                ^ M, MN (CMOS)                                      |  MC
                                +---------------------------------------------------+
 IREF -[bias]- VBN (every tail), VMID (OR latches), VREP -[strongarm]- CMP      VREF, CAL_CLK, CAL
         ^ CODE4..CODE0, CAL
```

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file. `cells/prescaler.spice` wires them with the ports INP INN MC OUT IREF VREF CAL_CLK CAL CMP CODE4..CODE0 VDD VSS. The SAR logic, the real-number model, the layout of the 4/5 core and the datasheet are not built yet (see `signoff/pending`).

## Results

RESULTS_TABLE

## Setting up and testing

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Magic and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands install the packages and run the whole check:

```
apt-get update && apt-get install -y make python3 python3-pytest
make test
```

`make test` runs the tests of the bench measurement script (`tests/`) and then `signoff run signoff/prescaler.toml`. CI runs `.ci/run`, which does the same and prints `signoff/pending`.

While you design, run one bench at one corner, for example `make swing CORNER=ss_hot` or `make sim BENCH=bias_dac CORNER=tt`. `make drift` trims the swing at the cold end of the temperature range and reads it at the hot end with the code held.

## Benches

| Bench | What it runs | CPU minutes a run |
|---|---|---|
BENCH_TABLE

The CPU minutes are the ngspice times of single runs on this machine. A `signoff` run also extracts the kit cells with Magic first.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks, and `measure.py`, which reads the swing and ripple waveforms |
| `signoff/` | the configuration, the locked limits (an unchanged copy of the lock) and the pending list |
| `tests/` | tests of `benches/measure.py` |
| `scripts/` | the drift run |
| `doc/` | the design review table and the design notes |
