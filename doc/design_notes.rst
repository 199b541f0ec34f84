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
