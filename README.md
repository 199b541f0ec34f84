# boulder-rx

boulder-rx is the receive slice of a 2 Gb/s NRZ multimode VCSEL module on SKY130 at 1.8 V ±5 % and
−20 to 85 °C. Photodiode current enters through a bond wire and a pad, is AC coupled into a
shunt-feedback TIA with a replica, equalised by a CML two-tap linear FFE and sampled by four half-rate
StrongARM slicers on clocks from two phase interpolators. TSPC flip-flops retime and demultiplex data
and edges to eight 250 Mb/s streams each, d[7:0] and e[7:0], for the logic that will hand out 16-bit
words at 125 MHz. Two neighbour channels with their own PRBS7 aggress the slice through the pads, the
bond wires and a shared ground bond. The receive FFE is the block the design stands on, and every
other block is kept plain.

```
 photodiode   bond   pad+ESD   accap    tia ──────┐             ┌─ slicer de (ckd)  ┐
 0.48 A/W ─── 0.4nH ─ 150fF ── 50pF ──▶ (Rf 480)  ├─▶ ffe_sum ──┼─ slicer do (ckdb) ├─ SR ─▶ demux ─▶ d[7:0]
 61 fF                                  tia rep ──┘   ▲   ▲     ├─ slicer ee (cke)  │                e[7:0]
                                                ffe_buf×11 (1 UI, trim)  └─ slicer eo (ckeb) ┘        clk_div4
 1 GHz I/Q ─▶ ckbuf_in ─▶ pi data ─▶ ckamp ─▶ cml2cmos ─▶ ckd/ckdb
                      └─▶ pi edge ─▶ ckamp ─▶ cml2cmos ─▶ cke/ckeb
```

## Results

Every figure comes from the schematic (kit transistors, resistors and capacitors with junction areas
and estimated wire loads). No layout is drawn yet, so no figure is extracted, and the link model, the
logic and the training code are not built. The lane's bits come from ngspice, whose devices are silent
in transient, so a run without errors proves no error rate. Rows that are not met stand in
`signoff/pending`.

The figures below come from one `bash .ci/run` on a clean clone (`signoff run signoff/rx.toml`, all
on the schematic), except where the run column names another command.

| row | limit | figure | run |
|---|---|---|---|
| prbs_typical: PRBS7 errors, aggressors on | 0 at tt | 0 errors in 256 bits | lane, tt |
| prbs_bits | ≥ 254 at every corner | 256 at tt; ss and ff unmet (not judged before extraction) | lane |
| prbs_corners | 0 at every corner, extracted | unmet: the front end is not drawn; the schematic gave 0 errors in 256 bits at ss and at ff | lane, ss and ff |
| eye_height at the slicer input | ≥ 40 mV at every corner, extracted | 117.1 mV at tt; ss and ff unmet (schematic 95.3 mV at ss, 58.2 mV at ff) | lane |
| eye_width (stretch) | ≥ 0.5 UI | 0.89 UI at tt (schematic 0.73 at ss, 0.74 at ff) | lane, tt |
| energy, clock buffers included | ≤ 50 pJ/bit at tt | 14.5 pJ/bit (29.0 mW) | lane, tt |
| edge_pairing (project row) | 0 at tt | 0 errors in 127 checked edges (also 0 at ss and ff) | lane, tt |
| edges moved 12 codes early, late | e[n] equals d[n−1], d[n] | 0 and 0 mismatches in 256 bits | `make lane-edges`, tt, before the slicer's latch drivers were added |
| lane CPU time | ≤ 1 s a bit (plan) | unmet: 8.3 CPU s a bit (2,129 CPU s for 256 bits) | lane, tt |
| ffe_boost at the top tap code | ≥ 7.5 dB at −20 and 85 °C | 8.26 dB worst (ss, 85 °C), 11.69 dB best (ss, −20 °C) | ffe |
| chain gain G (finding 1) | 0.8 to 1.25 | 0.88 (ff, −20 °C) to 1.12 (ss, −20 °C); α·G at the top code 0.53 to 0.69 | ffe |
| slicer_offset after trim, 30 samples | ≤ 10 mV | 3.06 mV worst of 30 samples | slicer, tt |
| slicer_sigma (stretch) | printed | 25.7 mV before trim | slicer, tt |
| pi_inl | ≤ 15° at −20 and 85 °C | 6.03° worst (ff, −20 °C) | pi |
| demux_setup, demux_hold (project rows) | ≥ 100 ps | setup 111.2 ps, hold 315.7 ps, both worst at ss | demux |
| aggressor_ratio | ≥ 0.8 | unmet: no TIA and FFE bench with aggressors yet | none |
| model, logic, training and flow rows | | unmet: not built | none |

The lane starts from the operating point at 300 µA mean photocurrent and compares 256 bits of PRBS7
(two pattern periods) with both neighbours running their own PRBS7 through identical front ends and
FFEs. Its codes (tap 12, delay 3, interpolator code 5, offsets 0) are in `tests/cases/lane_codes_tt.toml`
with the block runs that chose them.

![Eye at the slicer input, lane at tt](doc/img/lane_eye_tt.png)

![Channel loss](doc/img/channel_loss.png)

## Running it

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the sign-off command installed on the machine. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

On a fresh machine, the transistor lane at the typical corner runs with

    make venv lane

and the project's own tests with

    make venv test

CI runs `bash .ci/run`, which installs what it uses and calls `make ci`: the circuit check, the tests,
`signoff run` on every configuration in `signoff/`, and a print of `signoff/pending`.

| target | what it runs |
|---|---|
| `make lane` | `signoff sim signoff/rx.toml lane --corner tt` |
| `make ffe`, `make demux` | the block benches at tt |
| `make check-circuits` | fails on any element in `circuits/` that is not a kit device, a wire estimate or a subcircuit call |
| `make test` | `pytest` on `tests/` |
| `make signoff` | `signoff run` on each configuration |
| `make codes` | `benches/eye_scan.py`, the tt run that chose the lane's tap code and sampling phase |
| `make plots` | the channel-loss and eye plots in `doc/img/` |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file: the leaf cells, and the parents `frontend`, `ffe`, `clocking`, `demux` and `rx_slice`, which only instantiate leaves |
| `benches/` | the lane bench (`lane.py`) and its measurements (`lanemeas.py`), the block decks and their post scripts |
| `benches/parts/` | the optical channel and photodiode, and the package with bond wires, pad coupling and supplies; these are bench parts, not IP |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| `tests/` | the project's own tests; `tests/cases/` holds the inputs written here, such as the lane's codes |
| `doc/` | the review table, the design notes, the clocking notes and the plots |
