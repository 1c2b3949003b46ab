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

Circuits
--------

Hysteresis with a pMOS input pair
   The first hyst_comp had a pMOS input pair and did not give the hysteresis
   it was sized for at vcm. The pair is now nMOS, its tail fed by the bank's
   icmp leg.

Long thin-oxide nMOS leak more than short ones
   As off switches, long sg13_lv_nmos leaked more than minimum-length ones,
   so a long unit turned off at its gate does not turn a leg off. Every
   switched leg is a long unit in series with its own minimum-length
   thick-oxide switch.

Triode mirror diode in step_ref at ff_hot
   step_ref's thin-oxide nMOS mirror diode sat too low at ff_hot and its copy
   left saturation. The mirror is now two 8/10 µm thick-oxide devices.

Thin-oxide 1/10 µm units copied 25 to 35 % high
   A thin-oxide 1/10 µm nMOS mirror copied 25 to 35 % high. The bank units
   are 1/20 µm thick-oxide devices.

Slow settling of step_ref
   With a one-unit tail, step_ref settled too slowly after test entry. The
   tail is two bank units, 8 nA.

Channel operating point with unbiased test blocks
   In bandpass mode the bank's istep and icmp legs are off. The tail, the
   mirror and vstep of step_ref then floated, and the cross-coupled load of
   hyst_comp had no current, so it had no unique DC point. gmin and source
   stepping failed at tt and ss_cold, and the transient operating point
   ngspice fell back to was wrong (vcn 0.08 V in place of 0.21 V at tt, Gm2
   and Gm3 tails at 118 nA in place of 15 nA at ss_cold). Minimum-size switches on the inverted enable now
   park step_ref's tail and vstep at vss and hyst_comp's tail, left and right
   at vdd. The operating point converges by dynamic gmin stepping at tt,
   ss_cold and ff_hot (schematic, benches/ac.sp in plain ngspice at each corner).

Q centred at 4.0
   With IQ at 9 units and Iτ at 32, the IQ ratio alone gives Q = 3.56, but
   the ac bench measured Q = 3.80 and a midband gain of 1.08 at A = 1, as if
   Gm4 were about 0.7 units smaller. The four tails carry their nominal
   currents and the OTA's common-mode gain is 1e-4 of its Gm, so we take it
   for excess phase from the OTAs' internal poles in the gyrator loop. IQ is now 8.5 units (eight units and one half
   unit made of two units in series) and the Gm1 legs 8, 16 and 32 units:
   Q = 4.02 and midband gain 1.03 at tt (schematic, benches/ac.sp in plain ngspice).

f0 rises 40 % at ff_hot
   The thin-oxide degeneration diodes of the WLR OTA at W/L = 4 carry 1.7 nA
   in Gm1 and Gm4 and sit at VGS = VDS ≈ 50 mV, 2 UT, out of saturation. Their
   conductance rises with temperature and fast process, so Gm per unit of
   PTAT current rises 24 % from 27 to 70 °C and 14 % from tt to ff, and f0
   reaches 1.96 kHz at ff_hot against 1.75 kHz. The Gm figures come from one
   wlr_ota on the bank's 4.5 nA leg in a throwaway ngspice deck that is not in
   the repository. Three attempts, each with benches/ac.sp in plain ngspice
   at tt, ss_cold and ff_hot: thick-oxide diodes at W/L = 4 give f0 of
   1197 Hz at tt and 1386 Hz at ff_hot but 224 Hz at ss_cold; at W/L = 20
   and 40 (L = 0.5 µm) f0 at ss_cold is 176 Hz and 241 Hz. In the throwaway
   deck the thick-oxide diodes at W/L = 4 held Gm within ±2.5 % over process
   and temperature but lowered the tail from 0.51 V to 0.15 V at tt. The
   diodes stay thin-oxide and the f0 row at ff_hot is open.

Gain steps short at ff_hot
   The same unsaturated diodes make Gm per unit of tail current fall as the
   tail rises, because a larger current lifts VGS and saturates the diodes
   more. At ff_hot the midband gain at codes 1 to 6 is 1.04, 1.86, 2.61,
   3.32, 4.02 and 4.70, 22 % short at A = 6, while ss_cold gives 1.02 to 6.01
   and tt 1.03 to 5.66 (schematic, benches/codes.sp in plain ngspice at each
   corner). Only tt is a row for this figure, and it is met there. The fix is
   the same as for f0 at ff_hot, degeneration that stays saturated at every
   corner. At W/L ≥ 4 a thin-oxide diode cannot reach 4 UT at these currents,
   so it needs a change to the plan and a review of it. The ota_dc bench shows
   211 mV of input-stack headroom at ss_cold to spend on it.

Test oscillation below the bandpass f0
   The oscillation of test mode runs below the ac f0 of the same corner,
   2.0 % at tt and 3.4 % at ff_hot from vout's two-period time, about twice
   the φ4/Q that the plan expects from the reversed Gm4, and more when hot.
   lag_trim hangs a cap_cmim of 11.5 by 11.5 µm (0.20 pF) on vout through a
   minimum transmission gate that test opens. It lowers the ac f0 by 0.88 %
   at both corners and leaves the oscillation and the code as they were
   (signoff sim of the testmode bench with and without the cell, before the
   core is drawn):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - ac f0 without
        - ac f0 with
        - code_vs_f0 without
        - code_vs_f0 with
      * - tt
        - 144
        - 1406.9 Hz
        - 1394.5 Hz
        - −1.28 %
        - −0.40 %
      * - ff_hot
        - 105
        - 1961.8 Hz
        - 1944.5 Hz
        - −2.91 %
        - −2.04 %

   Because the lag differs between tt and ff_hot, no one capacitor cancels
   it at both. The cell is to be sized again on the extracted core. Note
   that the extra capacitance on C1 also raises Q by 1 %, so over 30
   samples Q now reaches 3.203 at ff_hot and 4.796 at ss_cold, both within
   3.2 to 4.8 by less than 0.01 (signoff sim of the ac bench).

First code one period late
   hyst_comp powers up as test rises, before hold has tied vout to vcm, and
   takes the sign of vout − vcm at that moment. vout then sits at vcm inside
   the ±3 mV hysteresis, so the comparator keeps that state through hold.
   When it is high, the kick after hold gives no rising edge, the meter
   ignores the next one, and the first code comes one oscillation period
   later with the same value. At tt the earlier testmode bench, which entered
   test mode after a ring-down, left cmp high and gave t_code_ms = 3.59 ms.
   The present one leaves it low and gives 2.87 ms (both runs repeated with
   v(xdut.cmp) saved). Over 10 mismatch samples at tt, t_code_ms is 2.81 to
   2.90 ms in six samples and 3.58 to 3.66 ms in four. The bench does not
   choose the comparator's state, so its t_code_ms is the worst case only
   by chance. Holding cmp low during hold would remove the dependence.

Benches and co-simulation
-------------------------

The meter runs once per ngspice run
   Icarus, behind ``d_cosim``, runs its simulation once per process. Every
   later analysis prints "This VVP simulation has already run and can not be
   reused" and a warning that the meter has no ports, which voids a sign-off
   run, and a ``reset`` reloads the circuit into the same state. The codes
   bench hung at its fifth ``reset`` and the thd bench at ss_cold hung in its
   fifth analysis. The benches that stay in bandpass mode now include
   meter_logic_off.spice, the meter with its rail off, whose outputs follow
   the dead rail. The testmode and channel benches keep the co-simulated
   meter and run one transient each. The channel bench drives its tone at
   the nominal 1.4 kHz. The testmode bench is a command bench
   (scripts/testmode.tcl) that runs benches/ac.sp and then its own transient
   as two ngspice runs on signoff's header and netlist, so both see the same
   corner and mismatch seed.

``stop when`` outlives its transient
   The testmode bench stops 130 µs after the first word starts, with
   ``stop when``. A condition on ``time`` left in place made the ac analysis
   that follows print "time: no such node" at every point. The bench deletes
   its stop conditions after the transient.

Hold release taken for an edge
   At hold release vout wiggles a fraction of a millivolt about vcm, and the
   first decoder of the testmode bench counted those zero crossings as edges
   of the oscillation. At ff_hot it reported a two-period time of 98.8 counts
   against a code of 105, while vout's period gave 105.5. Crossings now count
   only once vout has swung 1 mV past vcm, and the reference is the mean of
   every two-period window between hold and the word.

Bandpass f0 read from the ring-down
   While the testmode bench could run only one analysis, it took the
   bandpass f0 from the ring-down after a 20 mV step before test entry. The
   ring-down read lower than the ac analysis that the f0 row uses: 1401.6 Hz
   against 1406.9 Hz at tt, 1220.9 Hz against 1225.2 Hz at ss_cold and
   1947.6 Hz against 1961.8 Hz at ff_hot. Its cause was not found. The bench
   now compares the code with the ac f0 of the same netlist, corner and seed,
   and code_vs_f0 at tt moved from −0.91 % to −1.28 % (signoff sim of the
   testmode bench at tt, before lag_trim was added). A seed gives the same mismatch draw in both runs:
   at tt, sample 3, benches/ac.sp gives f0 = 1413.6335 Hz, and the test-mode
   netlist with the same ac analysis gives 1413.6330 Hz (plain ngspice on
   the header that signoff writes for that sample).

THD list stopped at 80 mVrms
   The thd bench ran a fixed list of levels up to 80 mVrms, where THD at tt
   was 0.87 %, so vin_max_mvrms was only a lower bound. The bench now raises
   the level until THD passes 2 %. At tt THD is 1.40 % at 160 mVrms and
   2.19 % at 226 mVrms, which gives 210.6 mVrms (signoff sim of the thd bench
   at tt, before lag_trim was added). At ff_hot the bench gives 147.7 mVrms
   and at ss_cold 215.4 mVrms.

Ten mismatch samples of test mode
   ``make testmode-mismatch`` at tt (seeds 1 to 10, before lag_trim was
   added) gives f0_err_pct from −4.68 % to −0.79 %, with a mean of −1.72 %
   and a sigma of 1.11 %, and code_err_counts from −1.42 to +1.19. Sample 7
   is outside ±3 %. Its two-period time of 142.8 counts puts the oscillation
   3.9 % below its ac f0 of 1457.0 Hz, where the nominal circuit runs 2.0 %
   below, and its code of 144 reads another 0.8 % low. At ff_hot, with
   lag_trim in place, the same run gives −4.38 % to −1.45 %, with a mean of
   −2.88 % and a sigma of 1.03 %, and samples 2, 5, 7 and 8 are outside
   ±3 %. With a sigma of about 1 % at both corners, cancelling the nominal
   lag alone does not meet the row. The cause of the spread is not found
   yet.
