Clocking
========

The clocking parent turns the bench's quadrature 1 GHz clocks into the four rail-to-rail slicer
clocks. ``ckbuf_in`` terminates and buffers the I and Q pairs, two ``pi`` interpolators (``xpid`` for
data, ``xpie`` for edges) share its outputs, and each interpolator drives its own ``ckamp`` and
``cml2cmos``. Every current is a multiple of the 20 µA ``vbn`` unit.

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - ports
     - supply current (tt)
   * - ckbuf_in
     - cki_p cki_n ckq_p ckq_n i_p i_n q_p q_n vbn vdd vss
     - 1.6 mA
   * - pi
     - i_p i_n q_p q_n th0 … th15 quad0 quad1 outp outn vbn vdd vss
     - 2.16 mA
   * - ckamp
     - inp inn outp outn vbn vdd vss
     - 0.5 mA
   * - cml2cmos
     - inp inn ck ckb vdd vss
     - about 0.4 mA
   * - clocking
     - cki_p cki_n ckq_p ckq_n pid_th0 … pid_th15 pid_quad0 pid_quad1 pie_th0 … pie_th15
       pie_quad0 pie_quad1 ckd ckdb cke ckeb vbn vdd vss
     - 7.7 mA with the bench loads

Input buffer
------------

Each pin pair is terminated by a 100 ohm res_high_po. The termination sets no common mode, so the
source must hold the pins at a DC level. The benches drive each pin from 50 ohm between 1.1 and
1.7 V (a 1.4 V common mode) with 50 ps edges, which leaves about 300 mV of swing per pin. Every
figure in this document is taken with that drive, except the aperture, whose deck drives the
converter directly. A source referred to ground, or AC coupled with no bias, leaves the input pairs
off and the slicers without a clock.

A 16 µm pair on a 0.8 mA tail switches fully and drives 500 ohm loads, so the interpolator pairs see
a 400 mV step. The outputs are left fast on purpose, because the interpolator pairs switch
completely and any rounding before the sum is lost.

Interpolator
------------

Four pairs share the 300 ohm loads: I, I crossed, Q and Q crossed. The sign-select switches route
the I bus to the crossed I pair when ``quad0`` is high and the Q bus to the crossed Q pair when
``quad1`` is high. Sixteen unit sources are steered between the buses, and ``th<k>`` high puts unit
k on the Q bus. The summed current steps are smoothed by a 580 fF capacitor on each output (about
200 ps with the load) and by a second 200 ps pole in ``ckamp``, so the signal reaching the
converter is close to a sine.

For a sine, equal units would give the arctangent phase law, about 4° off a straight line. The
units are weighted instead (9 7 6 6 5 5 5 5 5 5 5 5 6 6 7 9 times 20 µA for th0 to th15, 1.92 mA in
all), following sin θ / (sin θ + cos θ). Each pair tail also carries a 60 µA bleed so that no tail
floats, and the bleeds of the straight and crossed twins cancel at the output.

Code map
--------

Code c runs from 0 to 63, 5.625° a step. The quadrant is c // 16 and k = c % 16. A thermometer of
n ones sets th0 to th(n−1) high.

.. list-table::
   :header-rows: 1

   * - codes
     - quad1 quad0
     - ones in th
     - output
   * - 0–15
     - 0 0
     - k
     - (16 − k)·I + k·Q
   * - 16–31
     - 0 1
     - 16 − k
     - (16 − k)·Q − k·I
   * - 32–47
     - 1 1
     - k
     - −(16 − k)·I − k·Q
   * - 48–63
     - 1 0
     - 16 − k
     - −(16 − k)·Q + k·I

Every code step moves exactly one unit. The thermometer runs back down in quadrants 1 and 3 and
the quadrant bits follow a Gray code, so each quadrant change flips the sign of the pair that is
empty at the new code (I at codes 16 and 48, Q at codes 32 and 0). A thermometer that counted up in
every quadrant would have to re-route a loaded pair at each boundary. Swapping ``quad0`` and
``quad1`` exchanges quadrants 1 and 3, a 180° error on 32 codes, which the INL figure shows at once.

Amplifier
---------

``ckamp`` is a resistively loaded pair on a 0.5 mA tail with a gain near 3. Its 1.2 kohm loads and
130 fF capacitors form the second pole. Without it the converter saw less than 70 mV per side at
ss and −20 °C, and its delay then followed the waveform of each code.

Converter
---------

``cml2cmos`` has one path per input. A 100 fF capacitor couples into an inverter self-biased at its
trip point by 40 kohm, and three more inverters follow. The ``ck`` path starts from ``inp``. A weak cross-coupled pair at the third-stage
outputs makes each output edge an average of both paths, which holds the duty cycle near 50 %.
The first two stages are wide because a slow front end delays each code by an amount that depends
on the shape of its summed waveform, which showed up as INL. The last stage (5 and 10 µm) is
strong, so the 15 fF difference between the data and edge loads moves the edges by only a few
picoseconds.

Bench
-----

The ``pi`` bench drives the clocking parent from the pin drive given under Input buffer, with the
slicer, demultiplexer and wire loads (50 fF on ``ckd`` and ``ckdb``, 35 fF on ``cke`` and ``ckeb``).
One transient steps ``pid`` through all 64 codes, 3 ns a code after 10 ns of start-up, with ``pie``
16 codes ahead, at a maximum time step of 10 ps. ``benches/pi_post.py`` reads the last two rising
edges before each code change, for both interpolators, and prints the figures below. It also writes
``pi_phase.csv`` (phase, rising-edge time, duty cycle and data-to-edge spacing for each code).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - inl_deg
     - the worse of the two interpolators: largest distance of the unwrapped ``ckd`` (data code) or
       ``cke`` (edge code) phase from a least-squares line of fixed slope 5.625° per code; each is
       also printed on its own
   * - dnl_deg
     - the worse of the two: largest step error, including the step from code 63 back to code 0
   * - duty_pct
     - the worse of ``ckd`` and ``cke``: largest distance of the duty cycle from 50 %, at vdd/2
   * - data_edge_deg
     - ``cke`` minus ``ckd`` rising edge, the value farthest from 90° over all codes
   * - delay_ps
     - ``ckd`` rising edge at code 0 after the ``cki_p`` source's rising edge at 50 %, modulo 1 ns

The phase is measured from the ``cki_p`` source (before its 50 ohm resistor) to the ``ckd`` pin.
The 3 ns dwell does not let the converter's self-bias settle completely after each code step (a
time constant near 0.8 ns): a run at tt and 27 °C with 8 ns a code gives an INL of 3.78°, a DNL of
2.14° and a data-to-edge spacing of 86.9°, so the bench reads the DNL about 1.2° high and the
spacing about 1.1° low.

The link model takes its own clock table from ``model/clock.py``, which runs the clocking parent
with the four real slicers and the demultiplexer's clock inverters as loads, 2 ns a code, and adds
the slicer's aperture, measured in a second short deck, to every clock crossing. The aperture deck
holds the slicer inputs at the FFE output common mode that the same measurement finds at the
corner, because the aperture shrinks as the common mode rises: 25.2 ps at tt (1.506 V), 36.0 ps at
ss (1.376 V) and 16.5 ps at ff (1.626 V) in the model bench of the clean-clone run of 5039f50, against
26.5, 33.8 and 18.7 ps at a fixed 1.45 V in model measurements outside sign-off (front end
extracted in both). The lane takes the same aperture for its own decision instants, so
``sampling_instant`` compares the clock paths alone.

Results
-------

The figures below are from the ``pi`` bench on the schematic with the bench loads, at −20 and
85 °C in each corner (``signoff sim signoff/rx.toml pi`` at each corner, one core).

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - inl_deg
     - dnl_deg
     - duty_pct
     - data_edge_deg
     - delay_ps
   * - tt
     - −20 / 85
     - 4.81 / 3.98
     - 3.17 / 3.76
     - 0.98 / 0.56
     - 85.5 / 85.8
     - 546 / 536
   * - ss
     - −20 / 85
     - 4.47 / 2.96
     - 3.85 / 3.54
     - 1.68 / 1.04
     - 82.9 / 84.7
     -
   * - ff
     - −20 / 85
     - 6.04 / 4.91
     - 2.51 / 3.22
     - 0.46 / 0.41
     - 86.3 / 86.5
     -

The crossed corners, run once outside CI, stay inside every row: INL 3.80 / 3.14° at ss with
1.89 V and high passives, 6.22 / 4.98° at ff with 1.71 V and low passives, 4.12 / 4.73° at ss with
low passives and 4.97 / 3.82° at ff with high passives (−20 / 85 °C).

With ``quad0`` and ``quad1`` swapped in the ``pi`` cell at tt, inl_deg reads 184.6° at −20 °C and
100.2° at 85 °C.
