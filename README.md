# emmwritepath

emmwritepath is the controller-side write path of one DQ bit of an LPDDR-style DRAM interface at 12 Gb/s, with a matched DQS path and the DRAM-side receivers that its benches need. It is designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V ±5% from 0 to 105 °C, and simulated in ngspice. Its DQ phase comes from a DC-modulated ramp phase interpolator: ramps on the 3 GHz quadrature clocks are shifted in DC level by a 6-bit resistor DAC through series capacitors, inverter comparators turn the crossings into fixed-width pulses, and the pulses injection-lock a four-stage ring. Two quadrant bits complete an 8-bit code over 360°, 1.3 ps a step.

```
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

RESULTS_TABLE

## Use

Two commands set up and run everything on a fresh machine of this kind (Debian with the tools below on PATH):

| Command | Does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner and prints its table |
| `make test` | runs the unit tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |

`bash .ci/run` installs the pinned Python packages of requirements.txt and then runs `make test`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine; it runs the benches at the locked corners and judges every row |
| ngspice 45 with the BSIM-CMG OSDI model | every circuit simulation |
| ASAP7 under `$PDK_ROOT` | device models and the kit cells (inverters and flip-flops in the benches) |
| Python 3.11 with numpy, scipy, matplotlib, scikit-rf, pytest | benches, measurements, the channel fit and the tests |

## Layout

| Folder | Contains |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits, and `interpolator.sp`, the level above the interpolator's blocks |
| `benches/dev/` | development decks for single blocks, run with `python3 -m writepath.spice DECK --corner tt` |
| `writepath/` | the bench entry point (`python3 -m writepath lane`), the lane deck, the eye extractor, PRBS7, the channel fit and the sizing-table generator |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the sizing tables, design failure notes and plots |
| `tests/` | pytest tests, with inputs written by the project in `tests/cases/` |

The logic (RTL, its cocotb bench and its flow), the statistical model and the block benches `zq`, `pi`, `drift`, `idle`, `sampler`, `blocks` and `mismatch` are not built yet. They stand in signoff/pending.
