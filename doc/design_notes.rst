Design notes
============

Each failure met while building the channel, with its cause and the fix.

Benches and measurement
-----------------------

``>`` in an ngspice control expression
   ``let s = a > b`` wrote a file called ``b`` and left ``s`` equal to ``a``,
   because the control language takes ``>`` as output redirection. The
   benches use ``gt`` and ``le``.

``$level.txt`` in a control loop
   ngspice read ``level.txt`` as the variable name, so every level wrote to
   the same file. The thd bench names its files ``thd_$level`` with no suffix.

Vectors of an earlier plot
   A vector made with ``let`` belongs to the plot that was current, and is
   gone once ``reset`` and a new analysis make another plot current. f0 from
   the ac analysis is carried into the transients as a ``set`` variable.

Input bridges of the meter
   With ``in_low`` and ``in_high`` at 0.4 and 0.6 of vdd and slow input edges,
   ``adc_bridge`` gives an unknown value inside the band, and Verilog sees
   0 to x and x to 1 as two rising edges. hold fell after 9 cycles and the
   code read 992 in place of 143. Both thresholds are now ``vdd/2``.

Reset value of the meter's outputs
   ``d_cosim`` starts its outputs at 0 and passed the reset value of hold
   (1) only at its first time step, with an "impossible delay" warning, so
   hold read 0 at the operating point. The wrapper sends hold inverted, and
   the SPICE instance inverts it back.
