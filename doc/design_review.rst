Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked as a concrete failing case, and the plan was changed where the case
held. No requirement was eased. A second reading of the plan and the requirements added cases
R1 to R5, listed after the first nine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Eleven unity-gain delay stages on fixed tails give a chain gain of about 0.25 at 85 °C and about
       4 at −20 °C, so the top-code boost falls to 2 dB or the FFE's DC gain changes sign.
     - high
     - The delay stages and the summer are biased so that gm·R tracks the res_high_po loads. The chain
       gain G is budgeted at 0.8 to 1.25 at every corner and temperature, with α·G ≥ 0.48 at the top code.
     - The ``ffe`` bench prints ``chain_gain`` and ``alpha_g_top`` at tt, ss and ff, each at −20 and
       85 °C, beside the row ``ffe_boost``.
   * - 2
     - At ss, 1.71 V and −20 °C the shunt-feedback core trips near 0.78 V, which leaves an NMOS input
       pair no tail headroom.
     - high
     - The TIA and replica outputs are AC coupled into the FFE through cap_mim_m3_1 and biased at
       ``vcm_ffe`` (about 1.05 V) through res_xhigh_po.
     - The ``ffe`` bench prints the FFE input common mode and Vds − Vdsat of every CML tail and load at
       every corner and temperature. The ``frontend`` bench prints the TIA output level.
   * - 3
     - The four SR latch outputs change 250 ps apart, so no single sampling instant serves them all, and
       at ff the data-even stream has about 30 ps of hold against the divider.
     - high
     - Each latch output is retimed half a period after its decision (de and eo on ckdb, do and ee on
       ckd), and the ckd group is moved onto ckdb by one more flip-flop, so the 1:2 stages, clocked
       from one divider chain on ckd, see one group.
     - The ``demux`` bench prints setup and hold margin at every TSPC stage at every corner (budget
       100 ps). The lane rows compare every bit.
   * - 4
     - The model samples at the interpolator phase alone, while the lane's clock passes the clock
       receiver, interpolator, converter and buffer, 120 to 200 ps that move with the corner.
     - high
     - The model refers data and clock to the bench sources and takes the clock-path phase from block
       runs at the same corner.
     - Carried by the link model, which is not built yet (pending). The lane will print the
       model-to-lane sampling-instant error and the row ``model_agreement``.
   * - 5
     - The trimmed offset goes stale when the tap code changes, by 14 to 28 mV at one sigma, and a 6-bit
       DAC leaves too little room for its LSB.
     - high
     - The slicer has a 7-bit signed offset DAC. Training trims at the lowest and highest tap codes and
       interpolates.
     - The ``slicer`` bench prints the DAC step and reach. The trim interpolation is carried by the
       training code and a logic-bench case, not built yet (pending).
   * - 6
     - Tap and delay codes were scored with the interpolator at its reset code, before the CDR held
       the phase, so the score tracked when a candidate ran.
     - high
     - The CDR is brought up after trim at a middle tap code and keeps running through the sweep, with a
       settle time after each write.
     - Carried by the training code and logic-bench cases at ±300 ppm and several reset phases, not
       built yet (pending).
   * - 7
     - A self-seeding PRBS7 checker reports a dead input as error-free when the data slicers sit at
       all zeros.
     - medium
     - The checker never seeds from all zeros and counts a run of more than seven equal bits as an error.
       Lock needs a minimum transition density, and a railed trim stops the sequencer.
     - Carried by the logic bench's untrimmable-offset cases of both signs and the dark-input case, not
       built yet (pending).
   * - 8
     - The boost claimed at α = 0.47 left out the summer pole, 7.3 dB where 7.7 dB was claimed.
     - medium
     - The summer pole budget is 4 GHz and the top-code budget is α·G ≥ 0.48.
     - The row ``ffe_boost`` and the ``ffe`` bench's ``boost_047_db`` at every corner and temperature.
   * - 9
     - With the post-tap pair uncrossed, training settles at tap code 0 and no model row moves. One
       interpolator unit stuck on stays under the INL limit.
     - medium
     - The model-moving fault is the interpolator's quadrant select lines swapped. The uncrossed post-tap
       pair stays, aimed at ``ffe_boost``.
     - The four ``[[fault]]`` entries, not built yet (pending).
   * - R1
     - The retiming releases each data bit with the edge sample taken 250 ps before it. Logic that
       pairs e[n] with the transition after d[n] biases the phase detector off lock, and a lane that
       compares only data never shows it.
     - high
     - e[n] is defined as the sample 250 ps before d[n], and e[0] follows the previous word's d[7]. The
       demultiplexer is wired to this order, and the model and logic will use it.
     - The lane checks every edge bit taken between two equal data bits against them
       (``edge_pair_errors``, a row of the project's own configuration). ``make lane-edges`` runs the
       lane at tt with the edge clock 12 codes early and late, where e[n] must equal d[n−1] and d[n].
       The ``demux`` bench prints ``pairing_errors``.
   * - R2
     - A trimmed receiver sees noise and neighbour crosstalk on a dark input, toggles often and can
       declare lock where a time-out is required.
     - high
     - Lock will also require transitions to persist with the data thresholds moved each way beyond
       noise and crosstalk. The dark case runs after trim with noise and both neighbours on.
     - Carried by the logic and model, not built yet (pending, with the rule in its reason).
   * - R3
     - Four sigma of the FFE offset term alone at the top tap code is about 120 mV, so a ±80 mV trim
       covers about 2.7 sigma of the path and about one slice in a hundred cannot train.
     - high
     - The offset DAC's reach is above ±120 mV at every corner with an LSB of at most 3 mV.
     - The ``slicer`` bench prints the reach and step. A whole-path mismatch run is not built yet
       (pending).
   * - R4
     - If d and e leave the demultiplexer on the rising edge of clk_div4, the routed logic can capture
       the next word, and a generic input delay hides the hold violation.
     - high
     - The demultiplexer launches d[7:0] and e[7:0] on the falling edge of clk_div4, so the logic
       captures them half a period later.
     - The ``demux`` bench prints the shortest and longest launch delay after the falling edge
       (``launch_min_ps``, ``launch_max_ps``). The flow's input delays, taken from those figures at
       each corner, come with the OpenROAD flow (pending).
   * - R5
     - Every locked row sits in a configuration of kind models, so the drawn front end would get no DRC
       or LVS, and the lane could keep the schematic front end while the extracted rows pass.
     - high
     - The front end will get a configuration of kind analog with its own rows, and the lane will use
       that layout build's extracted netlist and fail when it is missing.
     - Carried by the front-end layout, not built yet (pending). Until then the lane prints its
       judged figures at tt only, and at ss and ff only as ``schematic_`` figures, so
       ``prbs_corners`` and ``eye_height`` stay open.
