Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Channel and bench parts
-----------------------

Sign lost in the predicted pulse
   The FFT prediction took the magnitude of the AC response below the first swept frequency and
   scaled an unwrapped phase, so an inverting response gave a DC bin of the wrong sign. The DC bin
   now takes the signed DC gain, and a known-answer test with an inverting first-order response
   against ``scipy.signal.lsim`` guards it.

Shorted loops in the package check
   Idle anodes tied to ground closed loops through the coupled bond wires, and the victim's pad source
   read 39 mA where the 15 fF pad coupling gives about 94 µA. Idle anodes are now left on their own
   nodes.

AC sweep forms
   ngspice refused ``ac list`` and ``ac lin 2`` returned one point, so the channel test sweeps
   ``ac dec`` and interpolates.

Behavioural lane
----------------

Stand-in delay line stalled the transient
   The first lane closed on behavioural stand-ins. Its FFE stand-in used an ideal transmission line
   for the 500 ps delay, and ngspice held the time step at the line's delay breakpoint, with 10 ns
   of lane taking more than five CPU minutes. An LC ladder of ten 50 ps sections replaced it, and
   the stand-in lane then ran 264 bits in 8 CPU seconds with no error.

Front end
---------

First TIA core too weak
   A core of nfet_01v8 and pfet_01v8 at 12 and 30 µm drew 0.37 mA and gave 255 ohm, because both
   devices have a threshold near 0.7 V at L = 0.15 µm. The nfet is now the LVT device and the pfet is
   160 µm wide, for 28 mS and an open-loop gain near 10.

ESD diode sized at the wrong bias
   The n+ diode was sized from a run in which it was forward biased, and the pad came out at 118 fF.
   Re-sized at its real reverse bias (0.6 V), the diode is 50.4 µm² and the pad is 148 fF.

Deck overrode the corner
   The front-end deck set its own ``.param vdd`` and ``.temp``, which win over the sign-off header
   because ngspice keeps the last definition. Both lines were removed.

Noise figure lost its reference
   The input-referred noise used the transimpedance vector of the AC plot, which is gone after the
   noise plots are selected. The value is now kept in a control variable.

Supply resistor rejected for the fast corner
   A 100 ohm supply resistor with a 3.6 pF local capacitor cut the TIA pair's current at ff and 85 °C
   from 9.8 to 7.0 mA, but it decouples only above about 440 MHz. The low-frequency shelf it adds is
   a long ISI tail that a two-tap FFE cannot remove, so it was dropped and the ff current stays over
   its budget.

TIA supply over corners
   The inverter core (32 µm nfet_01v8_lvt, 160 µm pfet_01v8, 479 ohm res_high_po) sits at its trip
   point, where both devices carry one current. That current grows with the square of what the two
   thresholds leave of the supply (vdd − Vtn − |Vtp|, a few hundred millivolts that move with
   process, supply and temperature), so the pair drew 0.87 mA at ss and −20 °C and 9.8 mA at ff and
   85 °C (4.3 mA at tt) against the plan's 6 mA, with 2.32 to 3.80 GHz of bandwidth (frontend deck,
   schematic with wire estimates, every corner at −20 and 85 °C). A second design scaled both
   devices to 20 and 100 µm. Width does not change the ratio of the overdrives, so ff at 85 °C still
   drew 6.1 mA while ss at −20 °C fell to 0.55 mA and 1.89 GHz, under the 2 GHz of
   ``frontend_bandwidth``; no width of the inverter meets both. A plain common-source nfet on a
   res_high_po load bounds the current by (vdd − vgs)/R, but with 10 mS into 700 ohm (gm·Rf near 4,
   Miller on the input) it gave 240 to 330 ohm and 1.55 to 2.4 GHz. The third design, which is
   drawn, adds a cascode and takes 160 µm of nfet_01v8_lvt on a 550 ohm load: 21 to 38 mS, the
   cascode's gate one vgs plus 0.3 V above ground from a diode and a divider, and 3.1 to 5.2 mA for
   the pair over every corner at −20 and 85 °C on the schematic, with 2.85 to 4.69 GHz, 334 to 437
   ohm and at most 0.78 µA of input noise. On the schematic with the old wire estimates the lane
   gave 0 errors in 256 bits at every corner on its trained codes, eyes of 105.1, 118.1 and 87.9 mV
   at tt, ss and ff (104.1, 119.4 and 80.8 mV with the inverter) and 15.25 pJ/bit at tt. Extracted,
   the pair draws 3.14 to 5.31 mA (row ``tia_supply``).

Cascode gate left to follow the output
   Without a capacitor on the cascode's gate, the 11 kohm divider let the gate follow the output
   through the cascode's gate-drain capacitance above about 70 MHz, and the transimpedance fell from
   440 ohm at 30 MHz to 404 ohm at 1 GHz (ss, 85 °C). A 340 fF MOS capacitor holds the gate, and the
   response is flat to within 0.3 % from 10 to 300 MHz.

Parallel res_high_po_2p85 strips in a subcircuit
   Inside a subcircuit, ngspice ignored ``m`` on res_high_po_2p85, whose kit model wraps the generic
   resistor: four strips of l = 10 µm read 1282 ohm, as one does, while the same line at the top
   level read 321 ohm. res_high_po with ``m mult`` and the MOS devices are multiplied correctly. Each
   load strip is now its own instance.

Replica dummy from the drawn load
   The extraction gives the accap bottom plate 356 fF to vss (370 fF estimated) and its top plate
   25 fF, and the dummy's own plates 25 fF of wiring. The dummy's shunt plate went from 16.1 to
   15.8 µm, so the replica input sees 534 fF to vss against the main input's 536 fF.

Front-end layout
----------------

Poly contacts at the gate bar ends
   The gate bars first ended flush with the outer gates, so their end contacts stood 0.01 µm past
   the poly. The KLayout deck and LVS passed it, and Magic's full rules flagged licon.1 and licon.8.
   Each bar now ends 0.08 µm past its outermost contact.

rpm on the narrow resistors
   The 0.35 µm bias resistors need rpm at least 1.27 µm wide (rpm.1a, KLayout deck only), so their
   rpm margin is 0.46 µm instead of the 0.2 µm that serves the 2.85 µm strips.

Implant slivers between close resistors
   Resistors 0.5 µm apart, each with its own implants, left rpm and psdm slivers that fail rpm.2 and
   psdm.1 in the KLayout deck while Magic and LVS passed. The implants of the resistor group are
   merged into one region.

Wider fingers for the simulations
   Drawn as 40 fingers of 4 µm, each of xmn and xmc extracts as 40 devices, and the front-end deck's
   65 ns transient took 30 CPU s on the extraction against 1 s on the schematic. The stack is now 20
   fingers of 8 µm, contacted from the input bar (at the kit's 48 ohm a square, about 860 ohm of
   distributed gate resistance a finger and 43 ohm for the device), and the schematic gives the same
   geometry. At that width the bias row first grew into the
   stack and the buses became wide met2 that needs 0.28 µm of spacing; the row is placed above the
   taller of the two and the buses stop at 1.1 µm. Two faults passed both DRC decks and only LVS
   caught them: the two rows' cascode gate straps were joined only by a riser that happened to reach
   the top strap at 4 µm, and the diode's source landed beyond the end of the shorter top tap. The
   transient, whose only figure was the output swing that no row reads, is no longer in the deck.

FFE and bias
------------

Reference device of another width
   The first constant-gm reference used 1 µm devices against the 5 µm pair devices, and narrow-width
   effects moved the stage gain from 0.895 to 1.05 for a small change in the reference. The reference
   device now has the pair device's geometry.

Constant-gm reference could not hold the chain gain
   G fell from 1.26 at −20 °C to 0.82 at 85 °C (0.67 at ff and 85 °C), and the 85 °C boost was 5.5 to
   7.1 dB. The chain's input devices sit about 1 V above their source reference and the reference
   device does not, so the gm ratio drifts by about 2 % a stage and compounds over eleven stages.
   Mixing res_xhigh_po into the reference, tuning its K, and moving the chain's common mode all
   failed. The bias now holds a replica ffe_buf at unity gain with an error amplifier, and G stays
   within 0.88 to 1.12.

Replica loop off by 10 %
   The amplifier's inputs at 0.64 V put its tail in triode, the three current sinks sat at different
   drain voltages (7 % error in the test step), and the amplifier's own offset cost about 2 % a stage.
   The compare inputs were shifted to about 0.4 V, every sink got the same series resistor, and the
   amplifier devices were lengthened to 2 µm.

Start-up of a large-mirror reference
   A constant-gm variant with large mirrors did not start at ss and −20 °C. The replica loop that
   replaced it is biased from ``vbn`` and has no zero-current state.

Bench vectors and the sign of α·G
   Vectors made after the first analysis were lost at the next one, the control language's ``min()``
   takes two values only, and magnitudes would hide a sign change of α·G. The bench creates its
   vectors first, reduces over vectors, and takes the real part of the gain ratio. The chain delay
   depends on the tap code because the post-tap pairs load the last stage, so every delay is read at
   tap code 15.

Replica loop lost the chain gain under mismatch
   Over 20 mismatch samples at tt the replica loop set the chain gain G anywhere from 0.004 to 87,
   2 samples of 20 within 0.8 to 1.25: the replica's own offset was larger than the step it
   regulated. The chain now has six source-degenerated stages (gm·Rs near one, so a bias error
   moves a stage's gain half as much) on a cascoded constant-gm core, and every multi-finger device
   carries ``mult`` so that the kit's mismatch sees its real area. G stays within 0.8 to 1.25 over
   30 samples (rows ``ffe_chain_gain_mismatch`` and ``ffe_alpha_g_top_mismatch``).

Output common mode moved with the tap code
   The post-tap tail current was switched on and off with the code, so the summer's load current
   and its output common mode moved 100 mV between tap codes 0 and 15 at ff and −20 °C, and reached
   1.72 V. Each tap bit now has a complementary dummy tail that takes the current the bit leaves, so
   the load current is constant; the shift is under 1 mV (row ``ffe_out_cm_shift``).

Delay trim off-centre and not monotonic
   The first chain, eleven stages each with binary MIM capacitors behind NMOS switches, needed code 6
   for one UI at ff and −20 °C, and its code 7 was shorter than code 6 at ss and 85 °C: the switches'
   own resistance and the MIM corner moved the steps apart. The six-stage chain trims with
   gate-switched PMOS capacitors of binary weight, which follow the oxide like the devices that set
   the stage delay, and every step is 55 to 79 ps. The code nearest 500 ps is 3 at tt, but 2 at ss
   and 85 °C and 5 at ff and −20 °C, because the stage delay itself spreads about ±16 % over the
   corners: two designs recorded, the row ``ffe_delay_code`` stays pending.

Crossed corners, low and high passives
   The first six-stage chain gave G 0.738 and 6.34 dB of boost at ss, low res and cap, 85 °C, and
   G 1.279 at ff, high res and cap, −20 °C, because the constant-gm core's devices had another
   channel length than the chain's pairs. The core now uses the pairs' 0.18 µm length, for G 0.832
   and 7.75 dB at the first crossing and 1.188 at the second.

Slicer
------

Offset at code zero from unequal loads
   The DAC's switch drains and the wire load differed between the two integrating nodes and gave 30 to
   40 mV of offset. The loads were balanced, and later the DAC steers a constant current between the
   two sides.

Trim of the wrong sign
   The DAC's current sources were switched at their source by the clock, and their channel charge
   lifted the integrating node and pulled ``vbn`` from 0.825 V to 0.5 V during evaluation. The sources
   now keep their sources at vss and use short L = 0.5 µm devices.

Large and uneven steps
   Static trim current during precharge dropped the integrating node through the precharge device
   (LSB of 9 mV). PMOS and NMOS switches gave a 145 mV jump at the sign change, and idle bits loaded
   one side during integration (27 and 33 mV at the carries). The DAC now steers a constant current
   differentially through NMOS switches, with cascodes on the summing nodes and a dummy branch for
   every bit, and the carry steps are 2.7 and 1.6 mV.

Binary weights off
   Multi-finger devices and narrow-width effects changed the current per finger. Every bit now uses
   one 0.65 µm finger family with L scaled for the low bits.

Hysteresis from the SR latch
   The NAND SR latch's gates loaded latp and latn directly, and the load on each side depended on the
   stored state, so the slicer needed +16.6 mV to switch to one after a zero and −20.5 mV to switch
   back (37 mV of hysteresis at tt, most of the 40 mV eye budget). The first slicer bench had missed
   it because it bisected a single decision from a fresh start, and its ±5 mV toggle test then never
   toggled. The latch is now a NOR latch driven through one inverter on each side, whose outputs are
   low at every precharge, and the bench reads 0.5 mV of hysteresis at tt. The bench now conditions
   the latch for two cycles before each decision and reads both thresholds.

Offset DAC low bits too heavy
   The three lowest bits step 6.4, 6.9 and 10.7 mV at tt where 2.6, 5.2 and 10.4 mV are meant, and
   some single-code steps go the wrong way, although their DC currents are binary to within 1 %.
   Charge on the long-L sources' drain nodes being dumped into the selected side at each evaluation is
   the likely cause; it is not proven. The trim search still reaches the offset limit, and the cell
   is left as it is until the trim is trained by the logic.

Falling decision too slow at ss and −20 °C
   A 5 mV input took 492 ps to a falling decision at ss, −20 °C and 1.71 V, which reached the first
   retiming flip-flop 93 ps before its clock. The StrongARM core was widened to 4 µm and the output
   latch now drives each output both ways, so q rises two gates after the split instead of three
   through a NOR latch. The decision now takes at most 311 ps (row ``slicer_decision_time``).

Uneven DAC steps
   The current DAC switched onto the integrating nodes left charge on its own nodes from one decision
   to the next, so the steps depended on the code. The trim now acts through a second pair on the
   tail whose gates sit at static levels, set by a current DAC of identical unit cells (bit k is
   2^k units), so the steps are binary and monotonic by construction, 1.92 to 2.58 mV from −8 to +8
   (rows ``slicer_dac_step`` and ``slicer_dac_monotonic``).

Trim reach and step at the crossed corners
   With low res and cap at ss the trim resistors gave too short a reach, and with high res and cap at
   ff the step reached 3.1 mV at 85 °C. The trim loads were lengthened to 6.3 µm, which centres the
   step between the two passive corners and keeps the reach above 120 mV.

First decision after the operating point
   The first decisions after the operating point start from a latch state that later cycles never
   see, so the bench reads its decisions only after the latch has been conditioned.

Gear and a 20 ps step misread the decision
   With gear integration or a 20 ps maximum step the decision times of a 5 mV input disagreed with a
   trapezoidal run at a 10 ps step. The slicer benches use trapezoidal integration and a 10 ps step.

Slow operating point under mismatch
   ngspice fell back to gmin stepping on mismatch samples of the offset-path bench, which made the
   operating point slow. A ``.nodeset`` near the operating point of each block removed it.

Trim search decided its last code twice
   The offset-path bench's trim search ran a final decision at the code it kept, but every code it
   keeps is one that a trial has just decided as one, so that decision repeated a known answer.
   It now runs only at the bottom rail, which no trial reaches: 20 decisions a tap code instead of
   22, with every trim record of the 30 samples at tt identical to the last clean-clone run.

Clock path
----------

S-shaped phase map
   The clock receiver's outputs were rounded by capacitors and the interpolator pairs were 4 µm wide,
   so they never switched fully and INL reached 25°. The receiver outputs are now fast, the
   interpolator pairs are 16 µm, and both smoothing poles sit after the sum.

Duty cycle 56 to 58 %
   Each single-ended converter path skewed its own duty cycle. A cross-coupled keeper on the third
   stage makes each output edge average both paths. On the second stage it had stopped ckd at code 8,
   where the weakest code could not overpower it.

Arctangent phase law
   Equal units give an arctangent phase law. The units are weighted 9 7 6 6 5 5 5 5 5 5 5 5 6 6 7 9
   (times 20 µA), so the near-sine sum steps evenly in phase.

Edge clock early
   cke arrived 16 ps early at the same code because its 35 fF load against ckd's 50 fF moved the edges
   of a weak last stage. A stronger last stage raised the data-to-edge spacing from 80.7° to 85.5°.

Slow converter at −20 °C and ss
   Slow first converter stages bowed the map (8.7° INL at tt and −20 °C), and at ss and −20 °C the
   passive second pole left under 70 mV a side at the converter (20.7° INL). The first stages were
   widened, and a ``ckamp`` stage with a gain near 3 now forms the second pole.

Demultiplexer
-------------

Characterisation clock of the wrong edge
   The setup and hold bisection's clock passed two inversions, so it tested a falling edge. The source
   polarity was fixed.

Bisection too slow
   ``alterparam`` with ``reset`` reloaded the kit models at every step, about 26 s a step. The bench
   moves the data edge with ``alter`` on the source and no reset.

Test flops sharing a buffer
   The four test flops shared one clock buffer, so a pass at a bound did not repeat. Each got its own
   loaded buffer and both ends of the bracket are rechecked 2 ps outside it.

Setup for falling data
   The flip-flop needed 70 ps of setup for falling data at tt with 1 µm input PMOS. The PMOS were
   widened to 2 µm, which gained about 15 ps.

Control-language redirection
   A ``>`` inside ``if`` and ``let`` wrote a stray file. The bench uses ``gt`` and ``lt``.

Deck overrode the supply
   The first demux deck set its own supply and so ran every corner at 1.8 V. It now takes the
   corner's supply.

Ideal sources hid the slicer's timing
   The demux bench switched ideal sources 350 ps after the clock and could not see a slow slicer.
   It is now driven by the four real slicers deciding 5 mV, with its rows at −20 and 85 °C.

Flop bisection paid for the idle circuit
   The setup and hold bisection ran eight transients of the whole bench, slicers, inputs and
   demultiplexer included, while only four characterisation flops switched, and each transient
   began with an operating point of the whole circuit. The characterisation flops now have a
   supply of their own and the rest stays unpowered until the bisection ends: 86 CPU s became
   59 s at tt and 85 °C. The flop needs and every margin are unchanged at 85 °C at every corner and
   at ff and -20 °C. At -20 °C the setup need moved from 76.1 to 75.5 ps at tt and from 113.0 to
   117.4 ps at ss, which took the worst setup margin from 154.0 to 149.6 ps (clean-clone CI runs
   before and after): the bisection's answer at -20 °C scatters by a few picoseconds with the time
   steps of the rest of the circuit.

Flop bisection still paid for the unpowered circuit
   Unpowered, the rest of the bench still cost 6 CPU s for each of the bisection's eight transients
   at tt and -20 °C, because every device of the bench stayed in the matrix, and the
   characterisation clock and data sources set time steps for the 34 ns demultiplexer run as well.
   The bench is now a command: a small deck of the four characterisation flops finds the setup and
   hold need (2.5 CPU s), then the demultiplexer deck runs as before. At tt and -20 °C the run fell
   from 191 to 136 CPU s; the flop needs read the same (setup 75.5 ps, hold 19.8 to 19.9 ps), and
   without the characterisation sources the 34 ns run takes other time steps, which moves the
   margins by up to 3 ps (``setup_margin_ps`` 274.1 to 271.6 ps, ``hold_margin_ps`` 318.3 to
   320.2 ps; signoff sim demux at tt against the last clean-clone run). At ss and -20 °C the flop
   needs again read the same (117.4 to 117.5 ps, 35.3 ps), but the worst setup margin went from
   149.6 to 162.4 ps: there the slicers decide 5 mV slowly, and their decision and latch delay
   (``sr_delay_do_ps``) read 332.1, 314.9, 304.1 and 320.1 ps in the old run, the new one, and the
   new deck with a 20 and a 10 ps maximum step, which gave setup margins of 173.8 and 158.5 ps. The
   regeneration from 5 mV takes its start from the time steps, so the setup margin at ss and
   -20 °C is known to about ±13 ps; the row's 100 ps holds in every one of these runs.

Lane bench
----------

First time step refused with the package in place
   With the signal, supply and ground bonds all ideal inductors, ngspice could not take the first
   time step after the operating point (time step too small at 20 fs), while any two of the three
   bond families ran. Each bond now carries 200 ohm of loss across its inductance, which stands for
   skin and radiation loss and changes the bond's impedance by under 2 % at 1 GHz.

Lane too slow for the sign-off time
   The first transistor lane ran at 37 CPU seconds a simulated nanosecond with the default sparse
   solver and gear integration, about 100 minutes for one corner, and a third of its time points were
   rejected. Parsing and subcircuit expansion of the kit's models cost a further 80 s a run. KLU and
   trapezoidal integration brought it to about 10.5 s a nanosecond. Looser abstol and vntol made it
   slower, because the Newton iterations per time point rose from 7 to 11.

Lane cut off by the bench time-out
   The lane bench was given 40 minutes, and under a full machine its first signed-off run at tt was
   stopped after 34 CPU minutes of transient and lost. The bench now has 75 minutes, about twice the
   time one lane takes with a core of its own.

First compared bit decided before the light
   On the extracted front end at ss the lane counted one error in 256 bits with a 118.8 mV eye: bit 0
   of the first compared word. The divider's first edge after the 10 ns settle came at 10.39 ns
   there (13.2 ns at tt and ff), and a word's earliest bit is decided up to 8.7 ns before its edge,
   so that bit was decided at about 1.7 ns, before the light reached the slicers at 2.35 ns. The
   schematic runs had matched it by chance. The settle is now 12 ns, and ss gives 0 errors with the
   same eye.

Solver settings kept
   A 50 ps maximum step with ``rshunt=1e9`` cut the lane's transient at tt by 15 % and a 25 ps step
   by 31 %, but on the same sampling instants the eye read 5.1 % and 4.0 % higher, and ``rshunt``
   alone 2.1 % higher, because the worst zero-side sample moved by 2 to 5 mV. None stayed within
   1 % of the run before it, so the lane keeps trapezoidal integration, KLU and a 10 ps maximum
   step.

CPU time grew with the number of runs
   The first clean-clone CI run of this design, with four benches at a time, took 240 CPU minutes
   and 72 minutes of wall time. Every ngspice run there took far more CPU time than alone: the
   model's clock sweep at tt took 96 to 105 CPU s with two copies running, 135 to 147 s with four,
   and 239 to 292 s beside three lanes, for the same 45,009 Newton iterations. A second clean-clone
   run with two benches at a time took 219 CPU minutes but 122 minutes of wall time, because the
   three fault runs of the model bench then share two slots. CI runs four at a time, and the work
   itself must shrink to fit a 2-core machine. A 40 ps maximum step in the sweep saved only 7 % of
   its iterations and was not taken.
   The first of those runs shared the machine with two lane runs of the step study for about a
   quarter of an hour, so part of its CPU time was the neighbours' load. Measured again with
   sign-off's start-up file, in rounds of one to four copies, the sweep took 149 to 170 CPU s
   alone, 152 to 193 s two at a time, 148 to 204 s three at a time and 175 to 203 s four at a
   time: the machine's own drift from one round to the next is as large as the effect of sharing.
   Yet inside the last clean-clone run, with the changes below, the same sweep took 273 to 320 CPU s
   within the lanes and 239 to 280 s within the model benches, and the whole run took 233.5 CPU
   minutes and 71 minutes of wall time with four benches at a time: beside the lanes and the demux
   runs (about 760 MB each), every run pays far more than alone.
   With the demux flops in a deck of their own, the clock sweep on KLU and the trim search's
   repeated decision gone (entries in the bench-part, demultiplexer and link-model sections), and
   three benches at a time, the next clean-clone run took 213.3 CPU minutes and 90 minutes of wall
   time, with every lane and model figure at every corner as in the run before. The sweep and
   aperture search there took 189 to 224 CPU s within the lanes, and the lane at tt 1,598 CPU s
   against 1,641 s. The margin to the 220-minute budget is
   3 %, less than the machine's drift from one run to the next.

Simulator launches of the logic paid for assertion rewriting
   Each cocotb launch installed its assertion-rewriting import hook, which recompiled every module
   imported after it (NumPy, SciPy and the model) in every launch: 12 of the 25 CPU s of a
   200,000-bit tracking run at tt. The runner now turns the rewriting off, and the harness clock
   toggles in the simulator's C layer instead of a Python task every half period. The same run
   takes 10 CPU s with the same lock cycles, slips, errors and dither. Called as the model bench
   calls them, on the tt link model of the first clean-clone run, the RTL training fell from 62 to
   37 CPU s and the two 10^6-bit tracking runs from 119 to 81 s, with the same trained codes and
   counts, and the logic bench prints the same lines as in that run.


Lane step of 15 and 20 ps
   On the trained codes at tt, a 15 ps maximum step cut the lane's transient by about 30 % and a
   20 ps step by a little more, and the decision instants moved by 0.9 and 1.2 ps against the
   sign-off run. Those two runs were made without sign-off's ngspice start-up file (compatibility
   mode ``hsa``), and the unchanged 10 ps deck run that way moves ``ckdb_decision_ps`` by 0.57 % and
   the eye by 0.41 % on its own, so the comparison mixed two effects; see the next entry.

Lane solver study with sign-off's settings
   The tt lane deck of the first clean-clone run, rerun outside sign-off with its start-up file,
   gives every figure of that run exactly. Against it: ``abstol=1e-10 vntol=1e-5`` changed no
   figure and cut the Newton iterations by 3.3 % (CPU by 1.5 %), and is taken. ``rshunt=1e9`` left
   the analog figures within 0.11 % but started the divider one clock later (``pattern_shift`` 21 to
   19). A 12.5 ps maximum step saved 11 % of the CPU with the eye +0.50 % and ``ckdb_decision_ps``
   +0.23 %, and an 11 ps step 5 % with the eye +0.65 %, but both moved ``eye_best_offset_ps`` from 35
   to 30 ps, one step of its 5 ps grid, so the lane keeps its 10 ps step.

Neighbours without FFEs
   The neighbours reach the victim through their light, pads, bonds and the shared ground bond,
   and their FFEs are constant-current CML. On the tt lane deck of the first clean-clone run,
   leaving both neighbours' FFEs and bias cells out cut the transient's CPU by 20 % (888 to 714 s)
   and moved the lane's own figures by at most 0.34 % (``ckdb_decision_ps`` 88.2 to 87.9 ps, eye
   103.5 to 103.55 mV), but ``sampling_instant_error_ps``, the model's instant against the lane's,
   went from 2.7 to 3.0 ps. Left out of the model's block runs as well, they moved the model eye by
   0.05 % at tt (0.11 % at ss) with the same trained codes at every corner and took the large-signal
   transient from 83 to 34 CPU s, but ``model_eye_error_pct`` then reads 5.9 % instead of 5.8 %.
   Both figures moved by more than 1 %, so the lane and the model keep the neighbours whole.

Device bypass broke the lane's clocking
   With ``option bypass=1`` the lane's transient took 30 % less CPU, but its CML clocks collapsed:
   ``ckd`` crossed mid-rail six times in 148 ns, nodes reached -0.9 and 2.7 V, and ``clk_div4``
   stopped after 7 ns. Bypass stays off in the lane. The demultiplexer bench's setup and hold
   bisection, the one place that used it, gave the same flop needs within 0.02 ps with and
   without it at tt and 85 °C; it now runs in a deck of its own without it. Kept on through that
   bench's 34 ns run it saved 12 % of the run but moved the retiming margins by up to 16 ps at tt
   and -20 °C, so it stays off there.

Eye read at the clock pin
   The lane read its eye at the rising crossing of ``ckd`` and ``ckdb``, while the model samples at
   the slicer's decision, which comes one aperture (26.5 ps at tt) later. The lane now adds the
   aperture that its own model measurement gives, so both read the same instant.

Neighbours wired inverted
   The lane's neighbours took the main TIA output on the positive FFE input, the opposite of
   ``rx_slice``, so their FFE outputs ran in the opposite sense to a victim with the same bits.
   They are now wired as the slice is.

Link model
----------

Pulse at the FFE input moves with the tap code
   The first composition took the pulse at the FFE input as fixed and applied the FFE's transfer
   to it, but the FFE input pulse peaked at 51.6 mV at tap 0 and 46.2 mV at tap 12. The model now
   composes from AC runs of the whole path, light source to slicer input, at each code.

Baseline wander left out
   The AC coupling's droop had been removed from the pulses, because it wrapped round the stored
   window as a ramp that looked like intersymbol interference. It is now put back as one high-pass
   pole at the measured corner, inside the window by filtering and beyond it as an exponential
   tail summed over all earlier bits, and a test compares it with a direct sum over 420 bits.

Post-tap pulse taken from small-signal runs
   At tt the lane's eye was 17 % below the model's. A regression of the lane's FFE output on the
   bits showed the difference to be a smaller and earlier post-tap pulse. The delay chain limits
   at the lane's swing, so each stage switches in less than its small-signal group delay: a PRBS7
   transient of the path at the top tap code fitted a post-tap pulse 0.90 times as large and 0.71
   times as late as the AC runs give, at delay codes 0, 3 and 7 alike, with the main path within
   1 %. The measurement now runs that transient at one delay code and scales every post-tap term
   by the fitted ratios. The lane and the model then agreed within 4 % at tt.

Clock edge counted twice
   At ss the clock measurement found two ``cke`` edges in one code window, because an edge sat at
   the start of a fixed one-period window and drifted as the converter settled. Each code now
   takes the last edge before the next code can arrive.

Clock sweep on the default solver
   The clock sweep and the aperture search ran on ngspice's sparse solver. On KLU the sweep's deck
   of the last clean-clone run at tt took 143.5 instead of 166 CPU s with every one of the 256 edge
   times the same to the written digits, and the aperture deck 10.1 instead of 12.3 s with the same
   printed apertures; both now use KLU. The path deck's operating points and AC runs took 187
   instead of 56 CPU s on KLU (its noise runs need the sparse solver), so it keeps the sparse solver.

Crosstalk test blind to its own errors
   The first known-answer test of the crosstalk rerun with the neighbours on the trained codes
   passed with the gain, the sign of the post-tap shift or the post-tap division removed, because
   its tolerances were scaled to the victim's peak, 50 to 100 times the crosstalk's. They are now
   scaled to the crosstalk's own peak, and each of those slips fails the test.

Logic and training
------------------

Integral wound up past the step clamp
   The integral register saturated at ±32767 while the step is clamped at one code, so a burst of
   false votes could leave it beyond the clamp and the code then turned at one step a cycle. It now
   saturates at ±511, half a step a cycle.

Stale window at the start of a trim step
   The trim took the ones count of the first window that ended after its settle time, and the
   free-running counter could close a window in that very cycle, one chance in 256 unless ONES_SEL
   had just been written. The counter is now restarted one cycle before the count state.

Loop wound up during the sweep
   A moved data threshold misreads bits, and the detector votes late on the false transitions for
   either sign of the move, so every score read 1,000 to 2,000 errors. The training holds the
   integral path in every margin window and ends each window with 32 cycles at zero margin.

Offset read back with the wrong sign
   The C cast the 16-bit register read to an 8-bit integer and read −4 as 124. The 7-bit field is
   now sign-extended.

Behavioural copy and RTL apart
   The behavioural copy diverged from the RTL at cycle 2,655 after the RTL registered its step and
   moved its flags to the edge that clears busy. A test now compares every link call and register
   read of the two over a register sequence in Icarus.

Slow logic simulation
   ``always_comb`` loops over the word cost 265 µs a cycle in Icarus with toggling inputs.
   Continuous assignments and ``$countones`` brought it to 136 µs.

Deep loop path
   A gain shifter, two adders and a clamp in series made 39 gate levels. The step is now
   registered, the gains are decoded a cycle ahead and the clamp tests bits, for 35 levels with
   the same loop latency.

Loop dither over ±3 steps
   A proportional gain of half a step a vote gave dither peaks of 2.2 to 3.2 steps with the
   model's noise. A quarter step (kp 8) gives 1.2 to 2.0 steps and still tracks ±300 ppm.

Loop faster in the model than on the chip
   The harness and the behavioural copy served each word on the code registered half a cycle
   before, while the demultiplexer takes a word's first decision two cycles earlier than that. With
   the words held two cycles in the link model, kp 8 and ki 2 gave 2.9 to 3.1 steps of dither at
   ±300 ppm over 10^6 bits on the behavioural copy at tt (seeds 11 to 14), against 2.5 to 2.6 without
   the hold. kp 7 with ki 2 gave 2.3 to 2.7 steps and 0.45 UIpp of jitter tolerance; kp 7 with ki 1
   gave 2.2 to 2.5 steps and 0.55 UIpp, and was taken.

Lock that counted transitions only
   The lock test counted data transitions, so it passed at any phase, and with the interpolator held
   at the data crossing the RTL reported lock and then counted errors. The trained window now also
   needs the checker clean and the votes balanced. On the behavioural copy at tt, windows of a locked
   loop leaned at most 0.17 of their transitions to one side over 30 starts, and a loop slipping at
   2,600 ppm leaned 0.29 to 0.67, so the balance bound is a quarter. An eighth would have failed
   about one first round in five on a loop that was already locked.

Lock window scored the moved threshold
   Words still in the pipeline when the offsets returned were decided at the moved threshold, so a
   link whose eye was just above the lock margin counted errors in every trained window. A gap of
   16 cycles at the trained thresholds, with the integral held and its words not counted, now comes
   before that window. On the behavioural copy at tt, tap 8 and delay 4 (eye 102.7 mV), a gap of one
   cycle timed out at margins from 20 codes (59.3 mV) on, and the gap of 16 cycles locked at every
   margin up to 28 codes (83.0 mV).

Quadrant fault stopped the bench instead of a row
   With lock needing a clean checker, the interpolator's swapped quadrant lines no longer let the
   training lock, and it ended in the lock time-out at every corner. The model bench then stopped
   with an error before the ppm runs, so the fault, planted to fail ``ppm_tracking``, turned no row
   from pass to fail. A training that ends in a failure outcome is now a figure of the model bench
   (row ``training``), and the fault is expected to fail that row.

Crossing case held the wrong code
   The first crossing case took the code half a UI from the model's largest eye but left out the
   data's start, 1.2 ns in that case, so it held the interpolator inside the eye and its released
   twin locked four codes away. The case now moves the eye by the start (64 codes a clock period)
   and fails unless the model's eye at the held code is closed.

Integral bound passed at the limit
   The first version of the settled-loop test bounded only the integral's net change over a trained
   window. A stand-in link whose words lean early in every tenth cycle (a clean checker, balanced
   votes and 51 of integral change a window) failed each window until the integral reached its
   limit, then passed two in a row and locked in round 11, because a saturated integral does not
   move. In the behavioural copy with data and edge words swapped, the integral reached the limit by
   the fourth trained window at all 30 starts. A trained window now also fails with the integral at
   either limit (−512 or +511, about 1,950 ppm), where no healthy link sits.

Clean-link codes moved by the longer lock
   With lock needing two trained windows, the training at +300 ppm on the typical link model picked
   tap 10 where it had picked 11 (seed 7). The choice between taps 10 and 11 follows the noise drawn
   during the sweep, and one idle cycle before the sweep moved it with the training as it was
   before. No change of the training logic keeps both, so the exact-code case at +300 ppm stays as
   a listed miss, and a second case checks the outcome, the margin, the delay and offset codes and a
   tap within one code.

Lock under sinusoidal jitter
   The jitter-tolerance scan used to start the jitter with the link and run the lock sequence under
   it. With the integral bound the model bench at tt read 0.15 UIpp against 0.70 before. Sinusoidal
   jitter at 2 MHz moves the data's frequency by up to 2πfA, about 940 ppm at 0.3 UIpp, and the
   trained window of 1.02 µs spans 2.05 jitter periods, so the integral's net change over it reaches
   about a third of its swing and passes the bound of 40 only below about 0.15 UIpp. The bound is
   what rejects swapped words, so it stays. Jitter tolerance is now taken as it is usually defined,
   with the loop locked first and the jitter started at zero phase, and the bench prints the
   amplitude up to which the lock sequence itself succeeds under the jitter beside it
   (``jtol_acquire_uipp``).

Swapped-words cases and the logic bench's cost
   With the cases at 0 and ±300 ppm and five starts each (15 cases sharing one trim, each run to the
   training's time-out of 64 windows), the logic bench took 127 CPU s against 43 s before on this
   machine. It runs three times in CI (itself and the two loop faults). The swapped cases at ±300
   ppm already timed out on the sequencer before the repair, while those at 0 ppm locked in round 1
   at every start, so every start at 0 ppm is kept, with two starts at each frequency offset
   (9 cases). Timed as whole processes, three runs each with one BLAS thread, the bench then took
   55.5 CPU s (median) against 32.1 s before, a ratio of 1.77. Those first figures (127 and 43 s)
   were taken with BLAS threads free and other work on the machine, and the bench now holds BLAS to
   one thread itself, as the model bench does.

Aggressor bench
---------------

ESD diode made transients erratic
   The kit's diode model adds an internal node behind a few picoohms of series resistance. The
   FFE output moved by 10 to 18 mV when only the time step changed, and the pad stepped 0.5 mV away
   from its operating point at the start. ``pad_esd`` sets ``rs_int=0`` on both diodes.

Maximum step of 50 ps
   At ss with low passives a 50 ps step read the quiet eye 18 % high against a 5 ps step. The bench
   uses 20 ps and fails when its superposition and its direct run differ by more than 5 %.

Stopped clocks
   The AC-coupled, self-biased converter with its keeper sits at its trip point with a DC input and
   falls at a random time, so the neighbours' clocking runs only in a short run of its own with the
   clocks running, and its periodic ripple is added to the long runs. Its start-up rings for about
   4.5 ns at ss and 85 °C, so the ripple is read after 6 ns and checked for settling.

Clock measurement for the model
-------------------------------

Aperture read from the next decision
   The aperture bisection stopped after the next clock edge, so every trial read as taken.
   Decisions are now read 0.7 ns after the clock crossing, and a result at either end of the
   bracket fails.

Failed measure at the last point
   A ``find`` exactly at the stop time failed and kept its old value. The run continues past the
   read time, and any failed measure fails the measurement.

Phase window took an unsettled edge
   The interpolator bench's 2.2-period window sometimes took a third edge 0.75 to 1.0 ns after the
   code change. It now takes exactly the last two edges, which moves the INL at tt and 27 °C from
   4.27° to 4.03° on the same waves.


Simulation cost
---------------

The entries below record every trial made to bring CI within its CPU budget on two cores, taken or
not. Unless an entry says otherwise, CPU figures are user plus system seconds on the 8-core
development machine shared with other runs (load 2 to 13), so only runs made side by side are
compared as ratios, and ngspice's own counts of time points and Newton iterations (``rusage``),
which do not depend on the load, are quoted beside them. Decks run outside sign-off used its
start-up file; without ``ngbehavior=hsa`` the large-signal deck moved by 1.2 mV and the aggressor
bench's quiet eye by 0.4 mV, so such runs cannot be compared with sign-off's.

Where the lane's time goes
   The tt lane deck of the sign-off run on the trained codes (tap 11, delay 2, interpolator 2,
   offsets −1), 148 ns at a 10 ps maximum step, rerun with ``rusage``: 20,323 time points (202
   rejected), 74,957 Newton iterations (3.7 a point), device load 75 % of the analysis time,
   factorisation 9.5 %, truncation-error checks 3.5 %, solves 2.6 %, and 7.6 s of parsing and
   subcircuit expansion. It gave every figure of the sign-off run exactly (eye 103.5 mV, width
   0.92 UI, 15.47 pJ/bit, ``ckd_decision_ps`` 588.4, ``ckdb_decision_ps`` 88.2). The floor set by
   the maximum step is 100 points a nanosecond; the other 37 a nanosecond followed the breakpoints
   of the four pulse clocks and the three light PWL sources (about fourteen a nanosecond), after
   each of which ngspice cuts the step to a tenth and the integration order to one.

Lane trials
   Each trial changed the deck above and nothing else; the figures are the lane's own at tt, all
   with 0 errors in 256 bits and the same trained codes, which the deck does not change.

   ==============================  ======  =========  =====  ======  =====  =====  =====
   trial                           points  Newton it  CPU s  eye mV  width  pJ/bit  ckdb
   ==============================  ======  =========  =====  ======  =====  =====  =====
   deck as signed off              20,323  74,957     992.6  103.50  0.92   15.47  88.2
   15 ps maximum step              16,671  65,308     891.5  104.01  0.92   15.47  88.6
   20 ps maximum step              15,480  61,820     837.5  103.95  0.91   15.47  88.9
   15 ps and ``trtol=20``          15,050  60,154     843.3  104.39  0.92   15.47  89.0
   settle 10 ns instead of 18      19,224  70,903     1001.0 103.50  0.92   15.47  88.2
   15 ps, settle 10 ns             15,763  61,760     862.1  104.01  0.92   15.47  88.6
   light as B sources              18,562  70,195     983.4  103.43  0.92   15.47  88.3
   light and clocks as B sources   14,812  60,106     815.7  103.44  0.92   15.47  88.2
   B sources, settle 10 ns         14,012  56,849     838.8  103.44  0.92   15.47  88.3
   the same, 12.5 ps step          11,213  48,217     757.8  104.50  0.92   15.47  88.7
   the same, 15 ps step            9,779   43,348     656.7  104.48  0.92   15.48  89.0
   the same, ``trtol=20``          14,010  56,889     832.4  103.93  0.92   15.47  88.2
   the same, ``reltol=2e-3``       14,011  55,344     760.7  103.98  0.92   15.47  88.2
   ==============================  ======  =========  =====  ======  =====  =====  =====

   The light and the quadrature clocks are now behavioural (B) sources whose ``pwl`` of time holds
   exactly the waveforms of the PWL and pulse sources they replace; a B source hands no corners to
   the time-step control, which now finds the edges by the truncation error alone. With the settle
   cut from 18 to 10 ns (the 32 compared words then start at 13.2 ns, 11 ns after the first bit;
   ``pattern_shift`` reads 5 instead of 21 because the same alignment is counted two words later)
   the deck needs 24 % fewer Newton iterations, and the eye moved by 0.06 %, the decision instants
   by 0.1 ps, width and energy not at all. This is taken. On top of it, a 12.5 or 15 ps maximum step
   moved the eye by 1.03 % and 1.01 %, past the 1 % the lane allows a change, and ``trtol=20`` and
   ``reltol=2e-3`` saved at most 2.6 % of the iterations for a 0.5 % move of the eye; none is taken.
   The 20 ps step alone narrowed the eye by one 5 ps step of its width grid. CPU seconds in the
   table come from single runs at loads between 2 and 11 and scatter by about 15 % for the same
   work. Run side by side at a load of 2 to 4, the signed-off deck took 1,080.4 CPU s and the new
   deck 852.2 s (0.79), 3.3 CPU s for each of the 256 compared bits, with the figures of the table.

Block measurement for the model
   The path deck's small-signal runs and the large-signal transient now share one ngspice session
   on one netlist, with the neighbours whole throughout. Leaving the neighbours' FFEs out of the
   crosstalk runs moved the crosstalk by 8 %, because a lit neighbour's FFE couples into the victim
   through the shared ground bond. The large-signal step went from 10 to 15 ps
   (output within 0.13 mV; 20 ps moved the fitted delay ratio by one step of its search and was not
   taken). The victim's slicers load the FFE without their set-reset output stage, which hangs on
   the latch nodes and holds still with the clocks low (transfers moved by 2e-6). The same reduced
   load in the clock sweep saved 30 % of the sweep but was taken back (entry below); without the
   slicers at all the clock edges moved by 14 ps. KLU was three times slower on the
   path deck's complex AC solves, node sets from an operating point gained nothing, and in the
   clock sweep a 40 ps step (edges moved by up to 5.1 ps), ``bypass=1`` (2.05 ps), a 5 ns start-up
   (0.72 ps), slicers without their offset DAC (0.9 ps) and looser Newton tolerances (3 % gain)
   were not taken. The quadrature clocks of the sweep as B sources saved 23 % of its iterations
   but moved its edges by up to 3.1 ps (1.06 ps rms) at its 20 ps step, so they were not taken
   there. Side by side at tt the measurement with the reduced sweep load and the dark neighbours
   below took 205.7 CPU s against 342.4 (path, crosstalk and large-signal decks 58.1 against
   174.3 s, clock part 140.0 against 160.7 s), the trained codes at tt and ss unchanged, the model eye 109.55 to 109.54 mV, and the
   clock times within 0.38 ps (0.02 ps at the trained codes). The sweep's edges at a 2 ns dwell lie 1.2 ps rms (2.3 ps
   at most) from those after a 3 ns dwell, which is more than any change here; the dwell was not
   cut.

RTL runs of the model bench and the logic bench
   A cycle of the RTL in Icarus around the model cost about 375 µs, against 96 µs for the Python
   copy of the logic: Icarus about 95 µs, cocotb's scheduling 20 µs, the code read 10 µs, the sample
   write with its read-write callback 10 µs and the link model 120 to 200 µs. The link model now
   takes a steady cycle's 16 decisions one at a time from flat tables instead of about 20 NumPy
   calls on 16-element arrays, draws its normals in blocks that give the same stream, and computes
   the steady baseline wander once a sampler instead of for each of the 131 tap and delay pairs
   that training visits (67 ms each). The harness writes the samples immediately, which is exact
   because ``d`` and ``e`` feed only the sample registers two nanoseconds later, and the logic bench
   runs its reset test and its cases in one simulator launch, the reset test first so that it
   still meets the power-up state. The RTL steps of the model bench on the saved tt parameters
   took 76.8 CPU s against 139.8 (median of two pairs) and the logic bench 56.0 against 85.0, with
   every result file equal byte for byte, also under both planted faults. Trusting cocotb's
   inertial writes saved another 10 % but relies on VPI behaviour that Icarus documents as
   unreliable, and was not taken.

Demultiplexer and interpolator benches
   The demultiplexer bench's slicer threshold search (five short transients, each after an
   operating point of the whole demultiplexer) now runs in a deck of its own holding the slicers,
   their FFE and bias and the retiming flops and clock inverters that load them; both decks give
   1065.43 µV at tt and −20 °C when run to 12 steps, every printed figure at every corner and
   temperature is unchanged, and the bench took 212.1 CPU s against 240.8 side by side. The 34 ns
   retiming run was left as it is: ``reltol=2e-3``, bypass, a 100 ps step and Gear moved stage
   margins by 7 to 18 ps, and a run at ``reltol=1e-4`` differs from it by up to 7.6 ps, because
   slicers regenerating from 5 mV amplify solver error. Source stepping for its operating point
   landed in another state. In the interpolator bench a third of the time points sat after the
   pulse corners of the quadrature sources; the sources are now B sources of the same waveform
   (iterations 87,666 to 75,355) and the crossings are read on a cubic through two samples either
   side. Against a 2.5 ps reference, INL at −20 °C reads 4.744° (was 4.814°, reference 4.751°) and
   DNL 3.059° (3.166°, 3.057°); the duty error at 85 °C moved from 0.563 to 0.555 % against a
   reference of 0.578 %, the one figure that moved away from it, by 0.08 ps of the period, and no row
   reads it. 196.4 CPU s against 221.7 side by side. Larger steps, ``trtol``, Gear, bypass and a
   shorter dwell moved INL by 2 to 28 %, and ``trtol=1`` was slower. The ``ffe`` and ``ffe_mismatch`` benches (24 and 36 CPU s
   at tt) were not changed.

Aggressor bench
   The quiet and step runs and the direct runs at the worst skews now share one ngspice session fed
   through its pipe, and the direct runs stop half a UI after the last eye instant. The waveforms
   are now read through a cubic spline: thinned from a 5 ps run to 50 ps points, straight lines read
   the quiet eye 0.7 % low and the spline exactly. With the spline a 40 ps maximum step (was 20 ps)
   keeps every figure within 0.2 % and moved ``superposition_error_pct`` from 0.06 to 0.01 towards
   a 5 ps reference's −0.00. A 50 ps step moved the sampling phase from 140 to 135 ps and was not
   taken; coarser steps for the step runs alone read the neighbour step 2 to 6 % high. The unclocked
   deck's operating points go straight to gmin stepping (``noopiter``), because plain Newton failed
   there every time after 100 iterations; on the clocked ripple deck the same option doubled the
   iterations and was removed. The ripple runs are bound by the clock edges: Gear, ``trtol=10``,
   ``reltol=2e-3`` and a 5 ns settle moved the ripple by 2 to 60 %, and bypass read the neighbour
   step four times too large. At tt the bench took 262.4 CPU s against 445.9 in one pair (0.59 to
   0.67 over three pairs), and every row passed at ss (ratios 0.9897 and 0.9891) and ff (0.9961
   and 0.9947).

Supply ring in the ripple run
   With the resistor-loaded TIA the ripple fold at ss and 85 °C differed by 0.16 mV between
   periods against a limit of 0.14 mV, because the start-up ring of the supplies and bonds (about
   2 ns a period) still reached the FFE output between 6 and 8 ns. A 16 ns run showed the fold
   settled from 8 ns (0.027 mV against 0.111 mV), so the ripple runs now settle 8 ns.

Slicer, slicer corners and offset path benches
   Every decision of these trim and threshold searches is a transient of two clock cycles after
   its own operating point. A decision now stops once the strongarm has regenerated and the
   set-reset latch holds (after 1 ns, ``sp`` and ``q`` above 90 % of the supply and ``sn`` and ``qb``
   below 10 %, or the reverse), only the four nodes read are saved, a residual probe of zero and the
   slicer bench's repeated final trim decision reuse the decision already made, and the untrimmed
   search starts on the inner ±64 mV and widens only when it ends on an edge. Node sets on the bias
   core, the trim gates and (in slicer corners) the summer and chain outputs let plain Newton solve
   every operating point at tt, where 187 of the 750 in offset path and nearly all in slicer corners
   had fallen back to gmin stepping; the operating-point figures of offset path moved by up to
   89 µV, each towards a solution at ``reltol=1e-7``. The slicer corners timing run moved from a 2
   to a 5 ps step (decision times within 0.2 ps). Every trim record of the 30 samples of slicer and
   offset path and every DAC and hysteresis threshold at tt is unchanged, and every row passes at ss
   and ff. Stopping on ``sp`` or ``sn`` alone at half the supply changed sample 24 of the slicer
   bench, whose decision at code −5 and −1.75 mV is metastable until 1.45 ns. A larger step, Gear
   or truncation control moved thresholds by 0.1 to 4 mV, because the first cycle's trim-gate kick
   is what the step must follow, and ``bypass``, ``rshunt`` and looser tolerances gained at most
   5 %. The Newton iterations fell to 0.63 (offset path sample 7), 0.75 (slicer sample 1) and 0.70
   (slicer corners at −20 °C) of the unchanged decks.

Decision stop on the last time point
   The first ss run with the early stop lost 10 of 30 slicer samples ("indexing a scalar"): a slow
   decision met the stop condition on the transient's final point, the transient ended normally,
   and the pause it had asked for halted the next decision at its first point. The stop now applies
   only before 1.49 ns, where ``q`` and ``qb`` already hold their final state, and a decision record
   shorter than 100 points ends the run with an error.

Whole CI on two cores
   The clean-clone run of this design on two cores (``taskset -c 0,1 bash .ci/run``, two benches
   at a time) was green in 85.9 minutes of wall time and took 155.4 CPU minutes, against the 120 that
   CI must come to. Its parts, from the runs' own ``cpu_s`` lines where a bench prints them and from
   the run folders' times otherwise (each run had a core to itself): the lane 59.9 CPU minutes at
   three corners (1,167 to 1,219 s a corner, 254 to 266 s of it block measurement, 178 to 186 s of
   that the clock sweep), the model bench 16.7, the interpolator fault's three reruns of the model
   bench 14.8, the aggressor bench 12.3, the demultiplexer bench about 12.4, the interpolator bench
   11.2, offset path 11.5, slicer corners 7.6, slicer 2.4, the FFE benches 2.5, the logic bench and
   its fault 1.6, and the tests under one. Every bench ran 20 to 30 % slower on this machine that day
   than in the run that gave 164 CPU minutes: the unchanged lane deck alone took 1,080 CPU s of
   transient here, where that run's lanes spent about 830 to 980 s. The saving of each change is
   therefore quoted from the side-by-side runs above, and the CPU budget stays open. The run still
   had the clock sweep with its reduced slicer load and the dark neighbours' FFEs as current
   sources, both taken back below, which adds about 45 and 50 CPU s to each of the nine
   measurements.

Cost of the drawn front end
   One clean clone of this design and one of the design before the layout (638bc4e) ran
   ``taskset -c 0,1 bash .ci/run`` one after the other on the same machine, both green: 64.8 CPU
   minutes and 35.8 minutes of wall time against 62.6 and 34.7, so the layout, its checks, its fault
   and the extraction in every bench add 2.2 CPU minutes. By bench, from the runs' own ``cpu_s``
   lines: the lane 1,412.1 CPU s at three corners against 1,362.5 (tt 434.1 against 454.9), the
   model bench 492.9 s against 461.7, the aggressor bench 342.8 s against 254.4 (it now settles its
   ripple 2 ns longer and runs the front-end deck on the schematic as well), and
   ``signoff run signoff/frontend.toml`` (DRC, LVS, extraction, the deck at six points and the
   missing-via fault) 31.5 CPU s on the same two cores. 8b68372, whose benches differ from 638bc4e
   only in the logic's sequencer, took 129.7 CPU minutes in its recorded run on another machine, so
   machines of this kind differ by about a factor of two, and a figure is compared here only with
   one from the same machine. At tt the lane spent 104.7 CPU s in the block measurement and 329.4 s
   in training and the transient, 1.29 CPU s for each of the 256 compared bits and 1.16 for each of
   the 284 simulated ones, inside the plan's 2 and about 1 on this machine.

Cost of the loop, lock and training work
   The clean-clone run of 5039f50 on two cores was green in 43.0 minutes with 78.4 CPU minutes,
   against 64.8 for 0e44193 on the same machine (8afd6ed, which moves the integral's limit flag
   into the loop filter, then took 83.3 CPU minutes and 46.3 minutes with the same figures). The machine ran slower in the later run: the
   aggressor bench, which did not change, took 490.0 CPU s against 342.8, and the lane at tt, on the
   same codes, 554.5 s against 434.1. The two runs therefore do not price the changes, and the parts
   are taken from the benches' own figures. The logic bench took 47.1 CPU s. Timed as whole
   processes on a quiet machine (three runs each, one BLAS thread) it takes 1.77 times the bench
   before, about 20 s more at the run's speed (about 27 s before). The planted phase-detector
   fault's rerun took 66.4 s, 40 s more than that clean bench before (its lock cases run to the
   time-out), the new loop register fault 56.3 s, and the FFE post-tap fault about 89 s of
   simulator time in its six runs. Training is 4,144 cycles longer, about 0.5 CPU s on the RTL at
   each of its nine runs in CI and less on the model. The new cases, the longer training and the two
   new faults so add about 3.5 CPU minutes. Outside that count, the
   crosstalk run with the neighbours on the trained codes took 5.9 to 8.1 CPU s at each of its six
   calls (41.5 s), and the jitter scan with the lock under jitter adds three model runs at each
   corner.

An ideal source stood in for the neighbours' FFEs
   For the clean-clone run the path session replaced each dark neighbour's FFE with a DC source of
   the supply current that a separate crosstalk deck read at its operating point (3.14 mA at tt),
   which halved the large-signal transient and moved the victim's output by 0.036 mV of its 96 mV
   swing. An ideal source then stood in for a block of the IP in the runs that give the model its
   terms, which the benches must never do. The neighbours' FFEs are whole again in every run and
   the crosstalk runs are back in the path session, which took 112.8 CPU s at ss with four runs
   sharing the machine, against 61.1 s for the two decks of the clean-clone run. The model bench at
   tt, ss and ff then gave every row's figure and trained code of the runs before it (tap 11, delay
   2, interpolator 2 at tt, 10, 2, 59 at ss and 10, 4, 10 at ff; model eye 109.54, 125.05 and
   86.3 mV).

Clock sweep's reduced slicer load moved a trained code
   In that run the trained tap code at ff was 11, where the unchanged measurement had given 10 (the
   model bench at ff: tap 10, delay 4, interpolator 10, model eye 86.3 mV, against tap 11 and
   86.6 mV). Model runs at ff with three of the measurement changes taken back one at a time found the cause:
   the 15 ps large-signal step and the path decks' reduced slicers left the code at 11, and the
   clock sweep with whole slicers gave tap 10 and 86.3 mV again. The sweep's clock times had moved
   by at most 0.4 ps at tt, at the quadrant changes, and two tap codes lie that close at ff. The sweep
   keeps its slicers whole; the path decks keep the reduced load. The model bench then gave every
   row's figure and trained code of the clean-clone run at tt and ss again, and the lane at ff, on
   tap 10, 0 errors in 256 bits with an eye of 80.26 mV (80.59 mV on tap 11 in the clean-clone run,
   80.9 mV on tap 10 before the lane's sources changed).

Lane step against a 5 ps reference
   The lane's eye was read by straight lines between the simulator's time points, which at a
   coarser step reads a curved waveform low or high between its points. The eye and the eye-width
   scan are now read on the cubic spline through the time points that the aggressor bench already
   used (``resample``, now shared in the lane measurement). The tt lane deck of the table above was
   rerun at a 5 ps maximum step as a reference (28,009 time points, 92,695 Newton iterations) and
   the same waves of each step read both ways:

   ==========  =========  ===========  =====  ======  ======  =====  ==========
   max step    eye, line  eye, cubic   width  ckd ps  ckdb    pJ/bit Newton it
   ==========  =========  ===========  =====  ======  ======  =====  ==========
   5 ps        103.22     103.07       0.92   587.9   87.7    15.47  92,695
   10 ps       103.44     103.34       0.92   588.5   88.3    15.47  56,849
   12.5 ps     104.50     104.08       0.92   588.9   88.7    15.47  48,217
   15 ps       104.48     104.14       0.92   589.2   89.0    15.48  43,348
   20 ps       104.77     104.54       0.91   590.2   90.0    15.48  38,664
   ==========  =========  ===========  =====  ======  ======  =====  ==========

   Every run gave 0 errors in 256 bits on the same codes. Against the 5 ps run the 10 ps deck reads
   the eye 0.26 % high and its data clocks 0.6 ps late; the 15 ps deck 1.04 % and 1.3 ps. Against the
   run before the change (10 ps read by straight lines, 103.44 mV) the 15 ps deck read on the cubic
   moves the eye by 0.68 %, energy by 0.06 %, the decision instants by 0.7 ps and the width not at
   all, inside the 1 % that a change of the lane deck may move them, for 0.76 of the Newton
   iterations. It is taken. The decision instants come later by 0.7 ps, which moves
   ``sampling_instant_error_ps`` (the model's instant less the lane's) by the same amount towards
   zero. ``eye_best_offset_ps`` stays at 35 ps at 5, 10 and 15 ps, where 20 ps gives 40 ps. The
   20 ps step moved the eye by 1.06 % and narrowed it by a width step, and is not taken.
   The clock crossings read on a cubic (as the interpolator bench reads them) moved no decision
   instant by more than 0.2 ps and are not used. The whole lane bench with the change (``signoff
   sim signoff/rx.toml lane`` at each corner, three benches at a time) trained the codes of the
   runs before it at every corner (tap 11, delay 2, interpolator 2 at tt; 10, 2, 59 at ss; 10, 4,
   10 at ff) and gave at tt 0 errors in 256 bits, an eye of 104.1 mV, 0.92 UI and 15.48 pJ/bit, in
   865.2 CPU s of which 268.6 s were the block measurement. ``sampling_instant_error_ps`` reads
   −2.5 ps where it read +2.6: it is the worse of the two data slicers, and with the lane's
   clocks 0.7 ps later the ``ckd`` slicer's error (−1.8 to −2.5 ps) now exceeds the ``ckdb``
   slicer's (+2.6 to +1.9 ps). On the schematic the lane at ss gave 0 errors, 119.3 mV (119.19
   before), 0.91 UI, and at ff 0 errors, 80.84 mV (80.26), 0.90 UI (0.91).

Clock sweep against a 5 ps reference
   The clock sweep's 64 codes at tt, rerun at a 5 ps maximum step (30,685 time points, 102,227
   Newton iterations, 2.6 times the CPU), give the accuracy of the sweep as it is: at its 20 ps step
   every edge comes 2.07 ps late on average (2.2 ps rms, 3.5 ps at most), a common delay of the
   clock chain's integration that the lane's own clocks show too (0.6 ps at the lane's 10 ps
   step). Against that reference ``bypass=1`` (26 % less CPU) lay 1.96 ps late on average but moved
   single edges by up to 2.05 ps from the sweep as it is; B-source clocks at 20 ps lay 2.49 ps late
   (22 % fewer iterations), at 30 ps 5.25 ps; a 40 ps step with pulse clocks 3.42 ps and needed
   only 7 % fewer iterations, its breakpoints holding the step down. Cubic crossings changed none of
   these by more than 0.3 ps, so the differences are the simulation's and not the reading's. No
   change was taken: each moves the clock times by more than the 0.4 ps that turned a trained code
   at ff before.

Large-signal step of 30 ps moved a trained code
   The path deck's large-signal transient took 64 CPU s of the path deck's 125 at tt. Fits of the
   transient at 5, 10, 15, 20 and 30 ps steps against the link parameters of a finished run agreed
   within 0.1 %, and a 30 ps step took 0.62 of the CPU of 15 ps. That check was wrong: those
   parameters already carried the fit's own scaling, so it compared nothing that the measurement
   compares. The model bench with the 30 ps step fitted a delay ratio of 1.0062 against 0.9959
   (one step of the fit's search), a main gain of 0.9863 against 0.9916, and gave the model eye
   109.09 mV at tt (109.54), 124.41 mV at ss (125.05) and the interpolator code 11 at ff instead of
   10 (eye 87.36 mV against 86.3). It is not taken; the step stays at 15 ps.

Operating points of the path deck
   Each of the path deck's 21 ac, noise and op analyses solves its own operating point, about 2 CPU
   s each (163 Newton iterations) with gmin stepping from the start. On the four single-bit ac runs
   plain Newton first took 964 iterations against 653, ``gminsteps=0`` 2,536, and KLU 5,794; none is
   taken.

Demultiplexer clocks as B sources
   The retiming run's four pulse clocks and two pattern PWL sources set about 24 breakpoints a
   nanosecond against the 25 time points of its 40 ps maximum step. Written as B sources of the same
   waveforms the run took 0.63 to 0.80 of the CPU at the six corner and temperature pairs (runs side
   by side with other work), but the worst setup margin (ss, −20 °C) read 147.0 ps against 162.4.
   Against a 5 ps run of the pulse deck there (163.1 ps setup, 292.3 ps hold) the pulse deck at 40
   ps reads 162.4 and 290.8, at 10 ps 158.5 and 292.1, the B-source deck at 10 ps 157.7 and 292.3
   and at 40 ps 147.0 and 283.4: the breakpoints are what hold the 40 ps run on the clock edges. It
   is not taken.

Second clean-clone run on two cores
   The clean-clone run on two cores of the design with the lane at its 15 ps step, the clock sweep
   with whole slicers and the neighbours' FFEs whole in every measurement, was green in 86.1 minutes
   and took 151.0 CPU minutes: the lane 51.2 (1,002.6, 941.5 and 1,128.4 CPU s at tt, ss and ff, of
   which 295.9, 260.6 and 361.6 s block measurement), the model bench 21.2, the interpolator fault's
   three reruns of the model bench 19.8, the aggressor bench 12.2, the demultiplexer bench's decks
   11.6, the interpolator bench 11.2, slicer corners 7.3, offset path 7.2, slicer 2.4, the FFE
   benches 2.6, the logic bench 0.6 and its fault about as much, and the tests under one. The nine
   block measurements alone took 47.1 CPU minutes (252 to 362 s each; 158 to 213 s of it the clock
   sweep in the six runs that print it). Every figure and trained code of the run equals those of
   the lane and model runs quoted above. The lane's transients fell by about a quarter against the
   run before; the measurements, with their whole slicers and neighbours back, rose by about a
   fifth. The parts come from the runs' own ``cpu_s`` lines where a bench prints them and from the
   run folders' times otherwise. The total is over the 120 CPU minutes that CI must come to and
   still 1.0 over the standing 150.

Clean-clone run with the lock and training rework
   The clean-clone run on two cores after the loop latency, lock and training changes was green in
   72.3 minutes and took 129.7 CPU minutes: the lane 44.1 (868.9, 806.1 and 973.5 CPU s at tt, ss and
   ff), the model bench 17.3 (330.9, 306.4 and 399.8 s). The interpolator fault's three reruns of the
   model bench now stop at the training after their block measurements (247 to 302 s each), where
   they used to run the ppm and jitter runs on a slipping loop. The logic bench has 21 cases. The
   total is inside the standing 150 and over the 120 that CI must come to.

Logic timing at 250 MHz
-----------------------

Setup missed at the slow corner
   A trial of the stock flow on the RTL as it stood missed setup by 8.62 ns at
   ``ss_100C_1v60`` after routing. Synthesis maps against the typical Liberty, so adders came out as
   ripples of majority cells, which take 0.7 ns each at 1.60 V. Pipelining the sequencer, the
   checker and the register port, and forming the loop's candidates from registers, left -2.80 ns
   at the clock tree. Parallel-prefix incrementers, one-hot picks, kept modules and a ban on the
   slowest cells left -0.74 ns. The interpolator stepper's own difference register, with candidates
   chosen by registers, then its step, then the fraction's carry, left -0.24 ns after routing, in
   that register. Every other path was within 0.11 ns.

Setup met at the slow corner
   Four changes closed the last paths without a loop cycle more. The stepper's choice by registers
   and its choice by its own step became one one-hot level each way, with selects formed from the
   loop's choice and the step while the candidates are summed; the carry still picks last. Flags on
   the step's path that reset to one used a flip-flop with a set input, 1.09 ns from the clock to a
   rising output into 4.4 fF at the slow corner against 0.66 ns for one with a reset (the kit's
   Liberty), and now reset to zero. The step's clamps and enables, which gated the sums (0.29 ns),
   join the vote in its selects instead. The port decodes the start commands as it registers a
   write. At the clock tree the worst path went from -0.264 to -0.054 ns; after routing it was
   -0.034 ns at 45 % utilisation and -0.124 ns at 55 %, in the fraction's carry into the code and
   the stepper and in the checker's error count. The step and the phase then lost their resets (a
   flip-flop with one takes 0.76 ns from the clock to a falling output against 0.59 ns without, into
   4.4 fF), which gave +0.071 ns of setup and +0.090 ns of hold after routing in a scratch run on
   one thread, worst in the checker's sync flag.

   Placement moves the routed slack by about 0.1 ns either way with any change to the netlist. An
   error count whose high part is an increment chosen by a four-bit sum's carry, and a sync test
   from each half word's tally in thermometer form, each shorter in levels, ended at -0.057 and
   -0.034 ns after routing (-0.036 ns with both), so neither was kept. A repair after global
   routing (``SKIP_INCREMENTAL_REPAIR = 0``) ended at -0.047 ns on the RTL before the reset change
   and cost 3.7 CPU minutes more, so it stays off. The stepper's eight-way choice and the step's
   six-way choice are the same and-or form at two sizes; one module with two parameters in their
   place changed the synthesised netlist and ended at -0.078 ns after routing, so they stay two
   modules.

Clean-clone run with the flow over the CPU budget
   The clean-clone run of 091150b on two cores was green, with setup +0.071 ns, hold +0.090 ns and
   no routing or antenna violation, but took 99.8 minutes of wall time and 181.8 CPU minutes, over
   the standing 150 and the planned 120. By the runs' own ``cpu_s``: the lane 45.8 CPU minutes
   (951.4, 906.4 and 890.0 s at tt, ss and ff), the flow 28.7 (1,720.6 s on one thread), the model
   bench 25.0 (502.3, 497.3 and 497.3 s, against 330.9, 306.4 and 399.8 before the restructured
   logic), the logic bench 5.8 (349.0 s), and the three faults that rerun the logic and model
   benches 33.6 (568.8 s for the swapped detector, 415.8 s for the extra loop register, 1,034.4 s for
   the swapped quadrant lines); the faults took 1,242 s of wall time against 316 s in the run of
   8afd6ed. Sign-off started the flow only after the corner benches, at about 50 minutes into the run.
   The restructured RTL makes Icarus 4.7 times as slow on the logic bench (below); which of its
   constructs cost the time was not profiled. The budget is not met and stays open.

Repair could not upsize
   The platform matches cell footprints in repair, so a weak gate could not take a larger size and
   repair after the clock tree moved nothing. The flow now lets sizing change a footprint and
   repairs every path within 0.3 ns of failing.

Hold buffers on the register port
   With a minimum input delay of zero the fast corner's clock tree latency (0.41 ns) gave hold
   violations at the port registers, and the hold buffers (1.4 ns each at the slow corner) then broke
   setup. The host is taken to sit on the same clock tree, at least 0.4 ns after the clock pin.

Cost of the flow and the larger logic
   A flow run on two threads was once timed at 13.8 CPU minutes of user time at a core utilisation
   of 45 % and 19.7 at 35 %. In sign-off the flow gets one thread, and the first CI run with the flow
   bench failed when the flow had not finished after the bench's 30 minutes. Ten scratch runs on one
   thread took 24.1 to 35.1 CPU minutes: pin access about 5 minutes in each of global and detailed
   routing, detailed routing 11 to 17 minutes, and where the antenna check after detailed routing
   adds a diode, pin access and routing once more. The flow bench of the clean-clone run printed
   1,720.6 CPU s. That is about twice the 15 CPU minutes planned for the flow, which stays unmet; the
   bench now has 75 minutes.
   The restructured RTL makes the logic bench 4.7 times as slow in Icarus (209.8 against 44.8 CPU s,
   medians of three runs each, whole process).
