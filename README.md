# emmwritepath

emmwritepath is the controller-side write path of one DQ bit of an LPDDR-style DRAM interface at 12 Gb/s, with a matched DQS path and the DRAM-side receivers that its benches need. It is designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from 0 to 105 °C, and simulated in ngspice. Its DQ phase comes from a DC-modulated ramp phase interpolator: ramps on the 3 GHz quadrature clocks are shifted in DC level by a 6-bit resistor DAC through series capacitors, inverter comparators turn the crossings into fixed-width pulses, and the pulses injection-lock a four-stage ring. Two quadrant bits complete an 8-bit code over 360°, 1.3 ps a step.

```
 [byte logic, rtl/write_byte: ZQ, band search, training and retracking, PRBS7, FIFO 2x16, 16:8]
        | ZQ codes, band, inj_block, DQ and DQS select words (Gray quadrant bits, DAC tap), 8-bit words on each lane's clk_div2
        v
 bench I, Q, Ib, Qb 3 GHz
        |
 [interpolator: pi_bias, pi_ramp x2, pi_dac, pi_coupler x4, pi_threshold,
                pi_comparator x4, pi_pulse x4, pi_quadrant, pi_ring]
        | ph0, ph90, ph180, ph270
        +--> [clock_divider] clk_div2 --> output registers (kit flip-flops) --> [ser2to1]
        |                                                                          | four 3 Gb/s streams
        +--------------------------------------------------> [ser4to1 main] [ser4to1 post]
                                                                   |            |
                                                  [driver_slice x12, ZQ legs, FFE k] --[pad]== channel ==[pad]--+-- 48 ohm
                                                                                      (3 coupled lines)          |
 DQS: [interpolator, fixed code] --> [ser4to1 1010 / 0101] --> [driver_slice x12] x2 --[pad]== 2 lines ==[pad]--+
                                                                                                                 |
                                            [dqs_receiver] --> clk_rise, clk_fall --> [sampler] x2 <-- DQ, VREF
```

## Results

The sign-off of this design is `signoff run signoff/writepath.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet stands in [signoff/pending](signoff/pending) with its reason, so the run ends in SIGNOFF OPEN.

The figures below come from the clean-clone CI run of commit 0ecd424 (`bash .ci/run` with an empty HOME, 2026-12-24), through `signoff` at each locked corner. They are schematic figures (pre-layout) unless the row says model; no figure comes from an extracted layout. That run ended in SIGNOFF OPEN, with every planted fault caught and only the rows on signoff/pending open. The flow rows come from a development run of the flow (doc/datasheet.rst, Logic implementation), and the interpolator's figures with its wire loads doubled are in doc/wire2x.rst. The lane ran at the ZQ codes, band, DQ code and DQS code that the byte's RTL found around its corner's model (doc/lane.rst), and the timing margin is taken at the codes that the RTL chose through the temperature ramp (doc/datasheet.rst).

| Row | Limit | tt (0.70 V, 25 °C) | ss (0.665 V, 105 °C) | ff (0.735 V, 0 °C) | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 of 137 | 0 of 138 | 0 of 136 | met |
| eye height at the sampler input, aggressors active | 70 mV at ss | 136.0 mV | 122.3 mV | 147.2 mV | met |
| eye width at the sampler input, aggressors active | 0.40 UI at ss | 0.751 UI | 0.747 UI | 0.742 UI | met |
| energy, DQS at one eighth | 1.4 pJ/bit at tt | 0.553 pJ/bit | 0.512 pJ/bit | 0.634 pJ/bit | met (stretch 1.0 met) |
| driver impedance after ZQ, pull-up / pull-down | 36 to 44 ohm | 40.0 / 40.2 | 40.1 / 40.2 | 40.3 / 40.6 | met |
| driver impedance at the reset code (untrimmed) | reported | 39.6 / 40.5 | 55.6 / 52.9 | 30.3 / 32.4 | reported |
| model against the lane, eye height / width | 20 % | 8.3 / 10.4 % | 12.2 / 15.2 % | 6.6 / 9.4 % | met |
| timing margin at 1e-12 through the 0 to 105 °C ramp, at the RTL's codes (model) | 0.25 UI | 0.431 UI | 0.450 UI | 0.389 UI | met |
| interpolator DNL (pi bench), least | above -1 LSB | -0.27 LSB | -0.25 LSB | -0.31 LSB | met |
| interpolator INL (pi bench), largest | at most 8 LSB | 5.29 LSB | 5.92 LSB | 5.75 LSB | met (stretch 3 LSB not met) |
| interpolator DNL under mismatch, worst of 3 seeds | above -1 LSB | -0.30 LSB |  |  | met |
| interpolator INL under mismatch, worst of 3 seeds | at most 8 LSB | 7.36 LSB |  |  | met |
| DQ-to-DQS skew drift at a held code, at the pads | 8 ps | 1.55 ps | 2.00 ps | 1.89 ps | met |
| phase error 15 ns after idle exit | 3 ps | 0.118 ps | 0.259 ps | 0.180 ps | met |
| band search on transistors: ring speed with the injection blocked against the bare ring, worst band (project row) | 2 % | 0.27 % | 0.04 % | 0.37 % | met |
| sampler offset, worst of 20 seeds | reported | 31.7 mV | 36.7 mV | 31.2 mV | reported |
| logic bench: failures in its cases (RTL in Icarus, no corner) | 0 | 0 of 16 |  |  | met |
| logic bench: codes whose select word is off the interpolator's code map (project row) | 0 | 0 |  |  | met |
| logic reset test: unknown outputs | 0 | 0 |  |  | met |
| logic's OpenROAD flow: violations after routing (development run) | 0 | 0 |  |  | open: not in CI (`flow-cpu`) |
| flow: setup / hold slack at slow, 5 % derate (development run) | 0 ns | +0.021 / +0.016 ns |  |  | open: not in CI (`flow-cpu`) |
| flow: setup / hold slack at fast, 5 % derate (development run) | 0 ns | +0.253 / +0.014 ns |  |  | open: not in CI (`flow-cpu`) |

The eye at tt (doc/eye_tt.png, drawn by the lane bench at tt in the clean-clone CI run of commit 5840442, before the injection enable; the eye of the run above is 0.2 mV taller and 0.003 UI wider):

![eye at tt](doc/eye_tt.png)

The channel's insertion loss and crosstalk (doc/channel_loss.png, `python3 -m writepath.channel plot`, schematic at tt) are 7.06 dB and -30.3 dB from each aggressor at 6 GHz.

![channel](doc/channel_loss.png)

Rows not met and parts not built yet are open in signoff/pending, each with its reason and best figure. The datasheet (doc/datasheet.rst) tables every row at each corner with the run that made it, the idle feature, the energy by block, the interpolator's DNL and INL, the eyes at tt and ss, the bathtub and training trace and the logic's flow, and doc/wire2x.rst gives every row with the interpolator's wire loads doubled.

## Use

### Setup

The machine needs the tools in the table below on PATH, and three variables set: `PDK_ROOT` (the folder that holds the ASAP7 kit), `FLOW_HOME` (OpenROAD-flow-scripts' `flow` folder with its asap7 platform) and `PYTHON_EXE`. The Python packages are pinned in requirements.txt and installed by make into the `python3` on PATH, once per build folder (`make build/packages.stamp` does only that).

Two commands then run everything. Each first installs the Python packages where they are missing:

| Command | Does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner and prints its table |
| `make test` | runs the unit tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |

`bash .ci/run` installs make where it is missing and runs `make test`. The corners and benches run in parallel; the CPU time of each bench is tabled in doc/benches.rst. The clean-clone run of commit 0ecd424 took 102 minutes on 8 cores (630 CPU minutes in the benches, then 18.5 minutes for the planted faults), over the 100 minutes aimed for, and the 30 minute aim of the specification is not met (signoff/pending, `ci-time`).

Longer runs are make targets whose results are recorded in doc/: `make dev-decks` runs every development deck under benches/dev once at tt, `make mismatch` runs the mismatch bench of the sign-off alone at tt, `make drift` runs the drift bench of the sign-off alone at three corners, `make flow` runs the logic's OpenROAD flow bench alone, `make crossed` runs the shortest case of each interpolator bench at the crossings of the specification's ranges (doc/crossed.rst), and `make wire2x` runs every bench whose deck holds an interpolator with its wire loads doubled, beside the last `make signoff` run (doc/wire2x.rst).

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine; it runs the benches at the locked corners and judges every row |
| ngspice 45 with the BSIM-CMG OSDI model | every circuit simulation |
| ASAP7 under `$PDK_ROOT` | device models and the kit cells (inverters and flip-flops in the benches) |
| Python 3.11 with numpy, scipy, matplotlib, scikit-rf, pytest, cocotb | benches, measurements, the statistical model, the channel fit and the tests; cocotb drives the byte's logic in the `zq`, `logic`, `blocks` and `lane` benches |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic's simulation under cocotb, and the taps and quadrant bits that every interpolator deck takes from `code_walk` (`tb/code_pins.sv`) |
| Verilator | `verilator --lint-only -Wall` of the RTL |
| Yosys with its built-in `read_slang` | the synthesis test of the RTL and the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, asap7 platform) | the logic's flow from synthesis to routing, and the `flow` bench's timing at the slow and fast corners |

## Layout

| Folder | Contains |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits, and `interpolator.sp`, the level above the interpolator's blocks |
| `benches/dev/` | development decks for single blocks, run with `python3 -m writepath.spice DECK --corner tt` |
| `rtl/` | synthesisable SystemVerilog of the byte's logic, top `write_byte` |
| `flow/` | the logic's OpenROAD flow: the run script, its ORFS configuration, the SDC and the per-corner timing script |
| `tb/` | the logic's testbench wrapper and the DRAM-side lane model that cocotb drives |
| `writepath/` | the bench entry point (`python3 -m writepath lane`), the lane deck, the statistical model (`model.py`, `pulses.py`, `pi_model.py`, `training.py`), the eye extractor, PRBS7, the channel fit and the sizing-table generator |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet (datasheet.rst), the lane bench (lane.rst), the logic (logic.rst), the design review, the sizing tables, design failure notes and plots |
| `tests/` | pytest tests, with inputs written by the project in `tests/cases/` and the planted faults in `tests/faults/` |

Every bench but `flow` (`zq`, `sampler`, `blocks`, `lane`, `logic`, `pi`, `mismatch`, `drift`, `idle`) runs in CI (doc/benches.rst). The `flow` bench runs with `make flow`, and stays out of CI until its routing time comes down (signoff/pending, `flow-cpu`).
