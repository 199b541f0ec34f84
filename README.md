# boulder-rx

boulder-rx is the receive slice of a 2 Gb/s NRZ multimode VCSEL module on SKY130 at 1.8 V ±5 % and
−20 to 85 °C. Photodiode current enters through a bond wire and a pad, is AC coupled into a
cascoded common-source shunt-feedback TIA with a replica, equalised by a CML two-tap linear FFE and sampled by four half-rate
StrongARM slicers on clocks from two phase interpolators. TSPC flip-flops retime and demultiplex data
and edges to eight 250 Mb/s streams each, d[7:0] and e[7:0]. The logic, `rx_logic`, recovers the
sampling phase with a bang-bang loop, trims the slicers, checks PRBS7 and hands out 16-bit words at
125 MHz. C training code sets the FFE's tap and delay codes and the slicer offsets through the
register port. Two neighbour channels with their own PRBS7 aggress the slice through the pads, the
bond wires and a shared ground bond. The front end (TIA, replica dummy and coupling capacitor) is
drawn by `layout/frontend.py` and simulated from its extraction everywhere it appears.

```
 photodiode   bond   pad+ESD   accap    tia ──────┐             ┌─ slicer de (ckd)  ┐
 0.48 A/W ─── 0.4nH ─ 150fF ── 50pF ──▶ (Rf 480)  ├─▶ ffe_sum ──┼─ slicer do (ckdb) ├─ SR ─▶ demux ─▶ d[7:0] ─┐
 61 fF                                  tia rep ──┘   ▲   ▲     ├─ slicer ee (cke)  │                e[7:0] ─┤
                                           ffe_buf×6 (1 UI, trim) └─ slicer eo (ckeb) ┘         clk_div4 ─┤
 1 GHz I/Q ─▶ ckbuf_in ─▶ pi data ─▶ ckamp ─▶ cml2cmos ─▶ ckd/ckdb                                       │
                      └─▶ pi edge ─▶ ckamp ─▶ cml2cmos ─▶ cke/ckeb                                       │
        ▲ pid_th, pid_quad, pie_th, pie_quad    ▲ tap, dly, off_de … off_eo                             │
        └───────────────────────────────────────┴────────────── rx_logic ◀──────────────────────────────┘
                                                                 │  phase detector, loop, PRBS7 checker,
                                                                 │  ones counters, sequencer, registers
                                                                 ├─▶ word[15:0], word_valid (125 MHz)
                                                                 └─◀▶ register port ◀── training (C)
```

The link model (`model/`) stands beside the circuit. It composes each sample from pulses, offsets
and clock phases that it measures from the block netlists at the corner it serves, adds noise and
crosstalk, and serves d and e words to the RTL in cocotb or to its own cycle-exact copy of the
logic. The training code runs against either.

## Results

The figures below come from one `taskset -c 0,1 bash .ci/run` on a clean clone of 091150b
(`signoff run` on `signoff/frontend.toml` and `signoff/rx.toml`, green in 99.8 minutes). The
front end is simulated from its extraction (capacitance only) and every other block from its
schematic. Where a row gives a corner, the figure is the worst over the corners and temperatures
it runs at.

| row | limit | figure | source |
|---|---|---|---|
| prbs_typical: PRBS7 errors, aggressors on | 0 at tt | 0 errors in 256 bits | lane, tt, on the RTL's trained codes (tap 10, delay 2, interpolator 2, offsets −1) |
| prbs_corners: the same, front end extracted | 0 at every corner | 0 errors in 256 bits at tt, ss and ff, each on its own trained codes (ss: tap 10, delay 2, interpolator 60; ff: 10, 4, 10) | lane |
| prbs_bits | ≥ 254 at every corner | 256 at every corner | lane |
| eye_height at the slicer input | ≥ 40 mV at every corner | 88.24 mV worst (ff); 106.57 mV at tt, 120.36 mV at ss | lane |
| eye_width (stretch), front end extracted | ≥ 0.5 UI | 0.92 UI worst (ss and ff); 0.95 at tt | lane |
| energy, clock buffers included | ≤ 50 pJ/bit at tt | 15.29 pJ/bit (30.57 mW) | lane, tt |
| model_agreement: model eye against the lane's | ≤ 20 % | 7.1 % worst (ff); 5.6 % at tt, 4.5 % at ss | lane and model, neighbours on the trained codes in both |
| sampling_instant (project row), clock path only | ±25 ps | −2.4 ps at tt, −1.3 ps at ss, 1.3 ps at ff | lane and model; both add the aperture measured at the corner's FFE output common mode (25.24 ps at 1.506 V at tt, 35.99 ps at 1.376 V at ss, 16.46 ps at 1.626 V at ff) |
| edge_pairing (project row) | 0 | 0 errors in 127 checked edges at every corner | lane |
| eye_height_model | ≥ 40 mV | 94.46 mV worst (ff), 112.59 mV at tt, 125.72 mV at ss | model, noise-free eye, neighbours on the trained codes |
| ppm_tracking, ppm_bits | 0 slips in ≥ 10^6 bits at ±300 ppm | 0 slips in 1,000,064 bits at each offset, every corner | model bench, RTL in Icarus around the model |
| training_match | ≤ 1 step | 0 steps at every corner | model bench, C training on the model and on the RTL |
| training (project row) | 0 failed trainings | 0 at every corner | model bench, C training on the model and on the RTL |
| loop_dither (project row) | ≤ 3 steps | 2.80 steps worst (ff), 2.72 at tt, 2.31 at ss | model bench, RTL in Icarus around the model, 10^6 bits at each offset |
| loop_latency (project row) | ≤ 6 cycles | 6 cycles on the RTL and on the behavioural copy, least over 32 half-UI steps at one step a vote | logic bench, RTL in Icarus around the model |
| loop_slew, loop_slew_held (project rows) | ≥ 0.35 and ≥ 0.096 steps a cycle | 0.624 with the integral free and 0.124 with it held, at the trained gains (kp 7, ki 1) | logic bench |
| jtol (stretch) | ≥ 0.3 UIpp at 2 MHz | 0.60 UIpp at tt, 0.65 at ss and ff, jitter started once the loop is locked; the lock sequence itself succeeds under jitter up to 0.15 UIpp at tt and ss and 0.10 at ff; 200,000 bits a point, estimate | model, 1.5 ps rms random jitter, 1.0 mV rms slicer noise |
| logic_bench, logic_cases, reset_unknown | 0 failures, ≥ 12 cases, 0 unknown | 0 failures in 32 cases, 0 unknown outputs after reset; lock in round 2 at 0 ppm and round 3 at ±300 ppm, and the nine cases with data and edge words swapped end in the time-out | logic (cocotb on Icarus around the model at tt) |
| frontend_bandwidth, front end extracted | ≥ 2 GHz at every corner, −20 and 85 °C | 2.71 GHz worst (ss, 85 °C), up to 4.49 GHz (ff, −20 °C) | frontend deck, `signoff/frontend.toml` |
| tia_supply (project row), TIA pair | ≤ 6 mA at every corner, −20 and 85 °C | 3.14 to 5.31 mA (5.31 at ff, −20 °C; 4.04 at tt) | frontend deck |
| tia_input_noise (project row), to 2 GHz | ≤ 1 µA rms | 0.83 µA worst (ss, 85 °C) | frontend deck |
| transimpedance, peaking (printed) | near 400 ohm | 337 to 442 ohm, 0.22 to 1.18 dB of peaking | frontend deck |
| drc, lvs, pex of tia, tia_dummy, accap | clean, match | clean in the kit's KLayout deck and Magic's full rules; LVS matches | `signoff/frontend.toml` |
| TIA input capacitance (printed) | none | 243.9 fF extracted against 229.9 fF on the schematic, at tt | frontend bench |
| coupling capacitor (printed) | about 50 pF | 53.13 pF extracted against 50.91 pF on the schematic at tt (plate wiring of about 79 fF a plate), its bottom plate 355.5 fF to vss | frontend bench |
| ffe_boost at the top tap code | ≥ 7.5 dB | 10.18 dB worst (ff, 85 °C) | ffe |
| aggressor_ratio at the worst skew | ≥ 0.8 | 0.993 worst (ss, 85 °C) | frontend bench, front end extracted |
| slicer_offset after trim, 30 samples | ≤ 10 mV | 2.38 mV worst (σ 14.8 mV before trim) | slicer, tt |
| offset_path (project row), 30 samples | ≤ 10 mV, no railed search | 2.5 mV worst, no search on a rail | offset_path, tt, front end extracted |
| pi_inl | ≤ 15° | 6.07° worst (ff, −20 °C), worse of the two interpolators | pi |
| slicer_decision_time (project row), 5 mV | ≤ 350 ps | 310.6 ps worst (ss, −20 °C) | slicer_corners |
| slicer_dac_step, slicer_dac_monotonic, slicer_reach (project rows) | ≤ 3 mV, ≥ 1 mV, ≥ 120 mV | steps 1.92 to 2.58 mV, reach 123.6 mV worst | slicer_corners |
| demux_setup, demux_hold (project rows) | ≥ 100 ps | setup 162.4 ps, hold 290.8 ps, both worst at ss, −20 °C | demux, real slicers deciding 5 mV |
| ffe_chain_gain, ffe_alpha_g_top, with mismatch (project rows) | G 0.8 to 1.25, α·G ≥ 0.48 | G 0.986 to 1.035 over corners, 0.889 to 1.101 over 30 samples; α·G ≥ 0.551 | ffe, ffe_mismatch |
| ffe_delay_code (project row) | code 3 or 4 nearest 500 ps | unmet: 2 at ss, 85 °C and 5 at ff, −20 °C | ffe |
| setup_slack, hold_slack: `rx_logic` routed, worst over `ss_100C_1v60` and `ff_n40C_1v95`, 5 % derate | ≥ 0 ns | setup +0.071 ns (at the slow corner, in the checker's sync flag), hold +0.090 ns, after routing; the flow took 28.7 CPU minutes on one thread | flow, one nominal extraction of the routed block |
| route_violations: detailed route and antenna | 0 | 0 after detailed routing, 0 antenna nets and pins | flow |

The five planted faults are caught: the phase detector's early and late swapped fails `logic_bench`
(14 of 32 cases fail, every one that must lock, and both slews turn negative), one more register
between the detector and the loop filter in the RTL alone fails `logic_bench` through
`loop_latency` (7 cycles against the behavioural copy's 6), the interpolator's quadrant lines
swapped fail `training`, because the loop then cannot hold the data and the training on the RTL
ends in the lock time-out at every corner, the FFE's post-tap pairs wired uncrossed fail
`ffe_boost` (−7.35 to −7.77 dB), and the lower row of the TIA's cascode stack drawn without its vias
to the output plate fails `lvs` in `signoff/frontend.toml`.

The front end is drawn and extracted with capacitance only; every other block is simulated from its
schematic (kit transistors, resistors and capacitors with junction areas and estimated wire loads),
which signoff labels "met on the schematic" for every row whose bench holds one. The lane's bits
come from ngspice, whose devices are silent in transient, so a run without errors proves no error
rate. Rates and tolerances from the model are estimates at the noise and jitter named beside them.
Rows that are not met stand in `signoff/pending`, which CI prints.

`rx_logic` goes through the kit's stock OpenROAD flow on sky130hd (`flow/`), on one thread in
sign-off. Its timing rows come from the flow's own reports at the slow and fast Liberty, with one
nominal extraction of the routed block for both; the routed netlist is not simulated, the flow's
LVS does not run as installed, and no DRC runs beyond the detailed router's own check and the
antenna check. `doc/logic.rst` gives the constraints and how the loop keeps its latency at 250 MHz.

The lane starts from the operating point at 300 µA mean photocurrent and compares 256 bits of PRBS7
(two pattern periods) with both neighbours running their own PRBS7 through identical front ends and
FFEs, at the skew that the model finds worst for the victim. Its codes are the ones that the RTL,
trained by the C code on the model at the same corner, settled on. Training ends in a failure of its
own, never in success, when its final codes count errors, the checker is out of sync or no tap and
delay cell scores better than the rest, and the benches then stop with it.

![Eye at the slicer input, lane at tt with the front end extracted, from the clean-clone run above](doc/img/lane_eye_tt.png)

![Eye at the slicer input, lane at ss with the front end extracted, from the clean-clone run above](doc/img/lane_eye_ss.png)

![The drawn TIA: load strips on the left, feedback resistor on the axis, the cascode stack in two rows, bias and MOS capacitor on the right](doc/img/frontend_layout.png)

![Training on the model at tt](doc/img/training_trace.png)

![Channel loss](doc/img/channel_loss.png)

![rx_logic as routed by the kit's OpenROAD flow on sky130hd, from the clean-clone run above](doc/img/logic_routed.png)

## Running it

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT`, Icarus Verilog 13, gcc, Python 3.11
with the packages in `requirements.txt`, OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd
platform, and `signoff`, the sign-off command installed on the
machine. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

On a fresh machine, the transistor lane at the typical corner runs with

    make lane

and the project's own tests with

    make test

CI runs `bash .ci/run`, which installs what it uses and calls `make ci`: the circuit check, the
training library, the front-end layout, the tests, `signoff run` on every configuration in
`signoff/`, and a print of `signoff/pending`. It prints its wall and CPU time. CI must come to at
most 130 CPU minutes and 75 minutes of wall time on a 2-core machine, and 30 minutes of wall time on
eight cores. The clean-clone run of 10543cc on two cores (`taskset -c 0,1 bash .ci/run`, shared/
beside it) was green in 57.0 minutes with 103.2 CPU minutes. The run of ea69e55 on eight cores was
green in 31.5 minutes with 128.9 CPU minutes, over its aim, and the two-core run of 091150b in an
earlier session took 99.8 minutes and 181.8 CPU minutes. There the flow added 28.7 CPU minutes on
one thread and started only after the corner benches, and the restructured logic is several times as
slow in Icarus, which the logic bench, the model bench's runs of the RTL and the faults that rerun
them all pay (the design notes give that run bench by bench). The run of 8afd6ed before the flow and
the restructuring was green in 46.3 minutes with 83.3 CPU minutes.

| target | what it runs |
|---|---|
| `make lane` | the lane bench at tt: block measurement, model, training on the model and on the RTL, and the transistor lane on the RTL's codes |
| `make model` | the model bench at tt: the same measurement and training, ±300 ppm over 10^6 bits each on the RTL, jitter tolerance |
| `make logic` | the cocotb bench of `rx_logic` around the model, and the Icarus reset test |
| `make flow` | `rx_logic` through the kit's OpenROAD flow into `build/flow` (`flow/run.sh`), and the picture of the routed block |
| `make ffe`, `make frontend`, `make demux`, `make slicer`, `make pi` | the block benches at tt |
| `signoff run signoff/frontend.toml` | DRC, LVS and extraction of the drawn front end, its layout fault, and the frontend deck on the extraction at every corner, −20 and 85 °C |
| `make lane-edges` | the lane at tt with the edge clock 12 codes early and late, outside sign-off on the extracted front end |
| `make link-params` | `tests/cases/link_tt.json`, the typical link parameters that the logic bench and the tests use, from the present circuits |
| `make layout` | `build/layout/tia.gds`, `tia_dummy.gds` and `accap.gds` from `layout/frontend.py` |
| `make extract` | `build/extracted/CELL.spice` of the three drawn cells, which runs outside sign-off take in place of their schematics |
| `make training` | `build/training/librxtrain.so` from `training/rx_train.c` |
| `make check-circuits` | fails on any element in `circuits/` that is not a kit device, a wire estimate or a subcircuit call |
| `make test` | `pytest` on `tests/` |
| `make signoff` | `signoff run` on each configuration, one bench for each core (`JOBS`) |
| `make plots` | the channel-loss, training-trace, layout and eye plots in `doc/img/` |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file: the leaf cells, and the parents `frontend`, `ffe`, `clocking`, `demux` and `rx_slice`, which only instantiate leaves |
| `rtl/` | `rx_logic` and its modules, one a file |
| `flow/` | `run.sh`, which takes `rx_logic` through the kit's OpenROAD flow, its `config.mk` and `constraint.sdc`, and `image.py`, which draws the routed block |
| `model/` | the link model: block measurement, pulse composition, clock phases, eye, jitter tolerance, and the behavioural copy of the logic |
| `training/` | the C training code and its hooks to the model and to the RTL |
| `benches/` | the lane and model bench (`link.py`), the front-end and demultiplexer benches (`aggressor.py`, `demux.py`) and the decks they run, the other block decks and their post scripts, and `benches/rtl/` with the cocotb benches |
| `benches/parts/` | the optical channel and photodiode, the package with bond wires, pad coupling and supplies, and the FFE, slicers and clock drivers that drive the demultiplexer benches; these are bench parts, not IP |
| `layout/` | `frontend.py`, which draws the TIA, the replica dummy and the coupling capacitor from the kit's layers, and `render.py`, which draws the TIA's picture |
| `signoff/` | `rx.toml` (the slice, kind models), `frontend.toml` (the drawn front end, kind analog), the locked limits files and `pending` |
| `tests/` | the project's own tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/` | the logic and clocking references, the review table, the design notes and the plots |
