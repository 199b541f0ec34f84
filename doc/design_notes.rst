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
