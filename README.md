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

RESULTS_TABLE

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
