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

Saturated degeneration (fix of the two entries above)
   After the second review the OTA was split into an input slice (wlr_slice)
   and a shared load (wlr_load). The degeneration diodes are 1/20 µm and the
   bump diode 0.5/20 µm, all thin oxide, and every OTA runs its slices at
   about one current density: Gm4 one slice, Gm2 and Gm3 four, Gm1 one, two
   and four on the word's legs into one load. The input pair is 20/2.5 µm
   (two fingers) and the bump devices are 2 × 5/2.5 µm, which brings VL from
   181 mV to 142 mV at tt. The ota bench (Gm4 on its bank leg, schematic,
   signoff sim at each case) gives:

   .. list-table::
      :header-rows: 1

      * - Case
        - Gm·UT/I
        - diode VDS
        - φg
      * - tt
        - 0.1866
        - 6.5 UT
        - 0.027 rad
      * - ss_cold
        - 0.1874
        - 8.7 UT
        - 0.027 rad
      * - ff_hot
        - 0.1865
        - 4.1 UT
        - 0.028 rad
      * - ff, 70 C, 1.08 V
        - 0.1847
        - 3.7 UT
        - 0.028 rad
      * - ss, 0 C, 1.32 V
        - 0.1906
        - 9.2 UT
        - 0.026 rad

   Gm/I stays within −1.0 % and +2.2 % of tt. A single slice at the 28 nA of
   the old code-6 tail loses 10 % of Gm/I, which is why Gm1 is built from
   slices. These figures are from the load as it stood before the input pair
   was split into two fingers.

Thin-oxide output mirror compresses the gain
   With the nMOS output mirror of wlr_load at 1/20 µm thin oxide, the gain
   per unit of Gm1 current fell 3 % from code 1 to code 6, because the copy
   sits at 0.22 to 0.27 V and the diode at 0.11 to 0.17 V, and the thin
   device's drain-induced shift differs with the current (scratch deck of one
   and six slices on one load, tt). A thick-oxide mirror gave 0.7 %. The
   mirror is sg13_hv_nmos 2/10 µm.

Excess phase of the gyrator loop
   The first load had two 10/2 µm output cascodes, three 10/4 µm nMOS
   cascodes, two 10/1 µm tops and a 2/20 µm output mirror, and the ota bench
   measured φg = 0.038 rad. One 5/1 µm cascode, one 4/2 µm nMOS cascode, one
   5/1 µm top and a 2/10 µm mirror bring it to 0.027 rad. The plan's 0.025 rad
   is not reached. Smaller pMOS mirrors (1.5/6 µm) would take another
   0.004 rad but raise σ(Q) by about 30 %.

Mismatch contributions to Q
   scripts/mismatch_split.tcl reruns one ac sample with only one block
   mismatched, 20 seeds a block (schematic). With the first load at tt the
   spread of Q came from Gm4's load (σ 0.080), the bank (0.073), Gm2's and
   Gm3's loads (0.041 and 0.038) and Gm4's slice (0.013); the slices of Gm1,
   Gm2 and Gm3 and the capacitors gave under 0.004 each. With the faster load
   at ss_cold (before the operating point fix below) Gm4's load gave 0.14
   and Gm2's and Gm3's 0.09 and 0.08. Gm4 therefore runs on two loads in
   parallel, which halves the variance of its mirrors at no cost in φg,
   because only the Gm2 and Gm3 poles set the loop's excess phase. The run
   with the final netlist was not finished. Over 30 samples of the
   extracted core σ(Q) is 0.171 at tt, 0.184 at ss_cold and 0.151 at ff_hot
   (signoff sim of the ac bench), so the plan's 0.18 is missed at ss_cold by
   0.004, while every sample lies within 3.57 to 4.34 against 3.2 to 4.8.

Operating point lost at some mismatch samples
   At ss_cold some samples failed gmin and source stepping, and ngspice's
   transient fallback left vcp at 0.27 V in place of 0.54 V, which gave a
   midband gain of 24 at 100 Hz and an f0 far off. Such samples inflated
   σ(Q) at ss_cold from 0.143 to 0.188 without any error. More Newton
   iterations for the operating point (itl1 = 5000) make every such case
   converge by dynamic gmin stepping. The setting is in [spice] of both
   configurations.

Input fingers in the schematic
   The first extraction of the drawn core gave f0 of 1333 Hz against
   1408 Hz for the schematic at tt. Without any extracted capacitor it gave
   1358 Hz, and a schematic with the 20 µm input devices split into two
   10 µm devices, as drawn, gave 1355 Hz: the model gives the 10 µm fingers
   less transconductance than one 20 µm device. The schematic now has the
   two fingers, and Iτ went from 27 to 28 units. The extracted capacitance
   (about 0.25 pF on vout and 0.15 pF on v1, wiring and couplings) then
   lowers f0 a further 1.5 % and raises Q about 2 %.

Gain compression over the codes
   Even with the thick-oxide mirror, the gain per unit of Gm1 current falls
   about 1.7 % from code 1 to code 6 on the extracted core. The 4 leg is
   therefore 1.7 % long (31 units against 4 × 7.625). The largest gain error
   over codes 1 to 6 is 0.78 % at tt, 1.21 % at ss_cold and 0.87 % at ff_hot
   (extracted core, signoff sim of the codes bench), the row gain_codes. At
   the crossing ff, 70 C, 1.08 V an earlier trim gave 2.07 %. The final
   circuit gives 1.89 % there, with a shift of f0 and Q over the codes of
   0.55 % (``signoff sim signoff/shrellow.toml codes --corner ff_hot --at
   vdd=1.08``, extracted core).

Noise and VL
   The thd bench reaches THD = 2 % only at 171 mVrms at tt (extracted core,
   before the last trim), so there is a large linear-range margin to spend
   on noise. It cannot be spent through VL, though: VL is set by the
   saturated diode degeneration, and the bump width and the input width move
   it by at most 7 % (from 145 to 135 mV in a scratch deck), about 3.5 % of
   noise. Because C1 and C2 are fixed at 10 pF, the input-referred noise goes
   as the square root of VL over C and does not improve with current. The
   noise at A = 6 is 47.7 µVrms at tt, 44.5 at ss_cold and 52.5 at ff_hot
   (extracted core, signoff sim of the noise bench, before the last trim),
   so the stretch bound of 50 is missed at ff_hot. With the final trim the
   CI run of commit a80bdbe gives 43.1 to 50.9 µVrms and a largest input of
   155.8 to 188.3 mVrms over the corners.

Channel gain error at the nominal tone
   The channel bench plays 1.4 kHz, which on the extracted core with the
   0.87 pF trim is 5 % above f0 (1333 Hz at tt). Its largest gain error rose
   from 5.83 % on the first circuit to 8.51 % (CI run of commit a80bdbe),
   against 10 %. The codes bench measures the gain at the peak and gives
   0.78 %. A higher Iτ would bring f0 back to 1.4 kHz at the cost of Q and
   Gm1 re-centring, and was not done.

Crossings
   ``make crossings`` runs the ac, codes, noise, ring, powerup, ota and
   ota_dc benches at ss, 0 C, 1.32 V and at ff, 70 C, 1.08 V with signoff
   sim, and the deck benches again in plain ngspice with the passives at the
   opposite extreme (scripts/passive_crossing.tcl). On the extracted core,
   before the last trim of the Q ratio and the Gm1 legs:

   .. list-table::
      :header-rows: 1

      * - Case
        - f0
        - Q, nominal and 30 samples
        - other
      * - ss, 0 C, 1.32 V
        - 1295 Hz
        - 4.01, 3.67 to 4.40
        - noise 44.1 µVrms, gain error 0.81 %
      * - ff, 70 C, 1.08 V
        - 1513 Hz
        - 4.07, 3.78 to 4.38
        - noise 52.5 µVrms, gain error 2.07 %
      * - ss MOS, capacitors and resistors bcs
        - 1530 Hz
        - 4.09
        - noise 47.5 µVrms
      * - ff MOS, capacitors and resistors wcs
        - 1271 Hz
        - 3.96
        -

   The testmode and thd benches were not run at the crossings. Only the
   codes bench was run again at ff, 70 C, 1.08 V on the final circuit
   (gain error 1.89 %, see above).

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
   it at both. The cell is to be sized again on the extracted core.

   On the extracted core with Gm4 on two loads, whose poles at the test
   leg's current are slower still, the 0.2 pF trim left code_vs_f0 at
   −2.64 % at tt, −2.62 % at ff_hot and −3.52 % at ss_cold. The trim is now
   24 by 24 µm (about 0.87 pF), and IQ and the Gm1 legs were re-centred for
   the larger C1. code_vs_f0 is then +0.05 % at tt, −1.44 % at ss_cold and
   +0.06 % at ff_hot, with code_vs_period at −0.53, +1.21 and −0.29 counts
   (extracted core, signoff sim of the testmode bench). The schematic gives
   −0.13 % at tt. Note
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
   by chance. meter_power now holds cmp_m low while hold is high (its cmp
   gate is a three-input NAND with the inverse of hold), so the first rising
   edge after hold is always the kick's. On the extracted channel ``make
   testmode-mismatch MISMATCH_CORNERS=tt JOBS=6`` gives t_code_ms from 2.67
   to 2.98 ms over the ten samples, a spread of 0.31 ms, with no second
   group (section Ten mismatch samples on the extracted channel).

f0 4.8 % below 1.4 kHz
   With a reference diode of 8 units, Iτ was 28 units of 0.5 nA and f0 at tt
   came out at 1332.7 Hz on the extracted core, 4.8 % below the specified
   1.4 kHz. A channel of a bank mistuned by that much reads its 1.4 kHz tone on the skirt, which cost
   the channel row 5 of its 8.5 %. Every bank current is a ratio to the
   reference diode, so the diode alone is made smaller: 7 units with a
   two-unit and an eight-unit series chain, 7.625 units in all, which raises
   every leg by 8/7.625 and leaves Q and A, both bank ratios, where they
   were. An ac run of the extracted core with iref scaled by the same factor
   gave 1396.5 Hz, Q 3.986 and a gain of 1.005 at tt. The extracted channel
   gives 1386.1 Hz, because the cells around the core and their wiring add
   about 0.4 pF on vout (``signoff sim signoff/shrellow.toml testmode --corner
   tt``, whose bandpass f0 comes from the ac bench). The bank
   grows by two rows of units, and power at A = 6 rises from 143.2 to
   149.9 nW (``signoff sim`` of the power bench).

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

   On the extracted core with the 0.87 pF trim, ``make testmode-mismatch
   MISMATCH_CORNERS=tt`` (commit 2ce769d state) gives f0_err_pct from
   −2.47 % to +2.04 % (mean −0.03 %, sigma 1.32 %), code_err_counts from
   −1.46 to +1.01 and t_code_ms from 2.85 to 3.74 ms. Every one of the 10
   samples is within its limits. At ff_hot the same run on the same circuit
   (``make testmode-mismatch MISMATCH_CORNERS=ff_hot JOBS=3``, commit
   d3b4440 state) gives f0_err_pct from −1.73 % to +1.32 % (mean +0.37 %,
   sigma 1.02 %), code_err_counts from −1.38 to +0.07 and t_code_ms from
   2.59 to 3.32 ms, codes 131 to 140. Every sample is within its limits
   there too. The spread of the earlier circuits came with their lag, which
   the trim now cancels at the nominal point.

Ten mismatch samples on the extracted channel
   ``make testmode-mismatch MISMATCH_CORNERS=tt JOBS=6`` on the extracted
   channel (tree of commit f1ba65c, 26 minutes on 8 cores beside other runs)
   gives t_code_ms from 2.67 to 2.98 ms, codes 131 to 148, f0_err_pct from
   −1.44 to +3.41 % (mean +0.55 %, sigma 1.61 %) and code_err_counts from
   −2.43 to +0.02 (mean −1.17, sigma 0.98). Samples 1, 2 and 10 are outside
   ±2 counts (−2.38, −2.24 and −2.43), and sample 1 is outside ±3 %
   (+3.41 %), so this run misses the rows in three of ten samples. It is on
   the pending list.

   The mean of code_err_counts has moved about one count down from the
   extracted core's −1.46 to +1.01. Two effects are seen. Holding cmp low
   during hold makes every die count its first windows right after the
   kick, at the smallest amplitude, where half the dice used to start a
   period later. Emulating an ideal ±3 mV comparator on each sample's vout
   (a short script outside the project, with the meter's windows taken from
   vout's own crossings) reads 0.33 counts
   below the bench's two-period time on average, because the bench averages
   every window up to the word while the oscillation's period grows by
   about 0.3 % a period as its amplitude grows. The codes themselves read
   another 0.8 counts below that emulation on average, which points at the
   comparator's delay falling as the amplitude grows. Taking every
   capacitor on the comparator's inner nets and on icmp out of sample 10's
   extracted netlist moved its code_err_counts only from −2.43 to −2.29, so
   the wiring is not the cause there. A run with the comparator's tail
   doubled was confounded, because adding devices to the netlist changes
   every later device's mismatch draw, and it is not counted as an attempt.
   What is left to try is a faster comparator (more tail current on its own
   bank leg) or counting from one period later.

Operating point of one sample at the slow crossing
   At ss, 0 C, 1.32 V, mismatch sample 19 of the ac bench fails gmin and
   source stepping, and ngspice's transient fallback returns an operating
   point with vout at 0.20 V and v1 at 3 mV. The ac run about that point has
   no lower band edge, so the sample gives no Q, and the crossing's
   q_mismatch is not measured there (29 samples give 3.70 to 4.35). A 20 ms
   transient of the same deck from that point has vout at 0.471 V after
   2 ms and 0.668 V after 19.9 ms against vcm at 0.660 V, so the circuit
   leaves that state by itself. The sign-off corners converge in all 93 runs.

CI time with the drawn channel
   The clean-clone CI run of commit 514ee3c took 1560 s on 8 cores, against
   2111 s for commit 373db1d, with SIGNOFF PASS for all three
   configurations. The testmode bench (``set xtrtol=7`` in the deck, about
   740 s against 1105 s at tt) and the bracketing thd search (219 s against
   647 s at tt) were cut; the whole runs were not compared bench by bench. The main configuration's
   rows start their benches in the order of the locked rows, so the 93 ac
   runs of q_mismatch fill every core for about 270 s before the testmode
   bench starts, and testmode then sets the end at about 18 minutes after
   the start of that configuration. The aim of 25 minutes is missed by one.

Real-number model
-----------------

The model in model/ (its equations are in Real-number model of the channel,
section Equations) takes its parameters from block runs of the extracted
channel at each corner, with vout and v1 held by sources (v1 as the inner
node xchan.v1). Test mode's legs come from the extracted core, because the
channel's operating point in test mode does not converge, and the trim's
change between the modes from its schematic. Each OTA's Ib is half the
distance between its two saturated ends (the flattest step on each side,
which must be under 5 % of the slope at zero), and VL is Ib over the slope
at zero, so that Ib/VL is exactly the small-signal transconductance. The
tanh fit over ±160 mV is still printed beside them. The model bench
(scripts/model.tcl, ``signoff sim signoff/shrellow.toml model --corner X``)
compares the model's f0 with benches/ac.sp on the same header and netlist,
and the model's f0 shift at 50 mVrms with the transistors' (the level
bench's three tones and its bandpass fit, with the model's own tones at
1 mVrms as its small-signal reference). Each run takes about 1 minute 45 s
on two to three cores. The figures below are from ``signoff sim`` of the
bench at each corner on the tree committed with this section:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, model
     - f0, transistors
     - f0_err_pct
     - Q, model
     - f0 shift at 50 mVrms, model
     - f0 shift, transistors
     - f0_shift_err_pp
     - vin_max_mvrms
     - vn_in_a6_uv
     - dr_db
   * - tt
     - 1368.6 Hz
     - 1367.7 Hz
     - +0.069 %
     - 3.67
     - −3.24 %
     - −2.67 %
     - −0.58
     - 215.2
     - 47.6
     - 73.1
   * - ss_cold
     - 1256.2 Hz
     - 1255.3 Hz
     - +0.070 %
     - 3.68
     - −3.86 %
     - −3.23 %
     - −0.63
     - 195.9
     - 44.3
     - 72.9
   * - ff_hot
     - 1518.4 Hz
     - 1517.2 Hz
     - +0.078 %
     - 3.63
     - −2.58 %
     - −1.94 %
     - −0.65
     - 247.3
     - 52.5
     - 73.5

The block runs on the extracted channel and VL from the slope at zero
brought f0_err_pct from +2.35 to +2.46 % (the block runs of the core with
the cells around it as schematics, tanh fitted over ±160 mV) to +0.07 %.
The model's f0 shift at 50 mVrms runs 0.6 points beyond the transistors' at
every corner, because the bump pair holds its transconductance flatter than
a tanh of the same slope and then saturates more sharply (the fitted tanh's
VL is 5 to 10 % above Ib over the slope at zero). With the 0.8 µm bump diode
of Level window at ss_cold the gap grew to 0.8 to 1.0 points, so a model OTA
shaped like the bump pair, rather than a tanh, is the next step for the
model. The model's Q is
3.6 to 3.7 against 4.1 to 4.2 for the transistors' fit, mainly because the
model has no excess phase in the Gm2 and Gm3 loop, so its peak gain is 0.89.
Its largest input, 196 to 247 mVrms, is above the thd bench's, because a
tanh has no rail. dr_db is 73 to 74 dB against the stretch bound of 54 dB.

``make model-sweep`` runs the same bench at the three corners with the block
noise at every code and the THD levels in steps of 1.5 dB (19 to 20 levels).
Its input-referred noise falls nearly as 1/A, and the finer THD steps move
vin_max_mvrms by less than 1.5 %. From that run, made before the Gm1 and
test-leg sweeps were narrowed at ss_cold (not rerun since):

.. list-table::
   :header-rows: 1

   * - Corner
     - A = 1
     - A = 2
     - A = 3
     - A = 4
     - A = 5
     - A = 6
     - vin_max_mvrms
     - dr_db
   * - tt
     - 233.1
     - 122.5
     - 85.1
     - 66.1
     - 55.0
     - 47.6
     - 214.5
     - 73.1
   * - ss_cold
     - 216.4
     - 113.7
     - 79.0
     - 61.4
     - 51.1
     - 44.3
     - 193.5
     - 72.8
   * - ff_hot
     - 257.4
     - 135.5
     - 94.0
     - 73.2
     - 60.8
     - 52.5
     - 245.1
     - 73.4

Noise is in µVrms, from the model's small-signal equations and the block
runs' .noise.

Tanh fitted over the whole curve
   Fitted over ±400 mV, every OTA's tanh gave Ib/VL 4.7 to 4.8 % above the
   slope at zero, and the model's f0 read 1392.8 Hz against 1332.7 Hz at tt
   (+4.5 %). The bump pair holds its transconductance flat and then
   saturates more sharply than a tanh (the VL implied at each point falls
   from 154 mV at 20 mV to 124 mV at 300 mV for Gm2 at tt). A fit over ±300,
   ±200, ±150 and ±100 mV gave +3.9, +2.7, +1.6 and +0.9 %, and weighting the
   whole curve by the tanh's own slope (sech² and sech⁴) gave +3.4 and
   +2.5 %. The bench fits over ±160 mV, which gives +2.0 % and the f0 errors
   above. The fitted Ib is then 7 % above the saturated current (15.59 nA
   against 14.60 nA for Gm2 at tt).

Block runs at code 0 at ss_cold
   With the word at 0, Gm1's load has no current, and every operating point
   of the core with its ports held failed dynamic gmin, true gmin and source
   stepping at ss_cold. The transient fallback gave a noise current into v1
   of 4.35e-13 A/√Hz at 1.4 kHz against 1.56e-13 at tt, and Gm2's fitted Ib
   at 13.56 nA against 13.99 nA at code 1, which moved f0_err_pct from +1.79 % to
   −1.16 %. The block runs now never use code 0, and a transient fallback
   voids every block run but the trim's, whose capacitor plate behind the
   open switch has no DC path.

Test mode of the node run at ss_cold
   The node capacitances with every cell on vout would not converge in test
   mode at ss_cold, even with vout 10 mV off vcm (transient fallback, then
   "timestep too small"). The trim's share now comes from two copies of
   lag_trim, one in each mode, in a deck of their own: 0.869 pF at tt. The
   first run, which took the difference of vout in the two modes, gave
   0.596 pF, probably because the reversed Gm4's excess phase, which adds to
   the capacitance of vout, changes sign with it.

Extreme inputs at ss_cold
   Swept to ±400 mV, Gm2's and Gm3's currents at the ends of the sweep read
   50 nA at ss_cold, and Gm4's test leg jumped to another operating point
   above +260 mV. The sweeps now span ±300 mV, and ±200 mV for Gm4's test
   leg, outside the fitted ±160 mV.

Direct Newton iterations
   The configuration's itl1 = 5000 spent about 18 s on direct Newton
   iterations before dynamic gmin stepping found each operating point of
   the core with its ports held, at every analysis. The block decks set
   ``noopiter``, which gives the same operating point (v(xcore.t2) =
   0.417077 V at tt either way) in 2.7 s.

Planted fault of the model row
   tests/faults/bump_diode_wide.patch makes the bump diode M5 of wlr_slice
   2 µm wide in place of 0.5 µm, in the schematic and the layout. With the
   patch applied to a copy of the tree, the model bench gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - f0, model
        - f0, transistors
        - f0_err_pct
        - model_f0
      * - tt
        - 1216.1 Hz
        - 1176.2 Hz
        - +3.39 %
        - missed
      * - ss_cold
        - 1089.6 Hz
        - 1045.1 Hz
        - +4.26 %
        - missed
      * - ff_hot
        - 1388.5 Hz
        - 1353.2 Hz
        - +2.61 %
        - met

   VL rose from 158 to 192 mV at tt. A 1 µm diode gave +2.28 % at tt (met),
   and a 5 µm diode unbalanced the OTAs so far that benches/ac.sp found no
   lower −3 dB point.

   Once VL came from the slope at zero, the model's small-signal f0 followed
   the slipped transistors too: with the patch applied to a copy of the
   tree, the model bench at tt gave f0_err_pct +0.10 % (model_f0 met) and
   f0_shift_err_pp −1.86 (the model −2.62 %, the transistors −0.76 %), so
   the fault now names model_level_shift. At ss_cold and ff_hot the bench
   stops under the slip (model_loop's operating point needs the transient
   fallback at ss_cold, and Gm4's curve no longer saturates inside its sweep
   at ff_hot, in the clean-clone CI run of commit a78f7c6), so the faults
   check reads an error, and the fault is on the pending list as a miss. A 1.2 µm diode stops at ff_hot the same way (−1.17 points at tt).
   tests/faults/ota_half_limit.patch, which makes the model's OTA saturate
   at half its Ib with the same slope at zero, is caught by the same row:
   −12.16 points at tt and −8.59 at ff_hot, with model_f0 unchanged.

Sweeps near the rails at ss_cold
   Swept to 40 mV inside the rails, Gm1's code-1 leg at ss_cold needed the
   transient fallback at −440 mV, 100 mV above ground, which read −28.5 nA
   at that point and left vout's current 0.09 nA apart on either side of it
   depending on the sweep's direction (swept from 0 outward, the same).
   The bench voids a block run with a transient fallback, so the model bench
   failed at ss_cold. With the wider bump diode that was tried for the level
   window (Level window at ss_cold), Gm4's test leg did the same at 190 mV
   above ground, with one point reading +0.97 nA in a curve
   saturated at −0.87 nA. The Gm1 legs and the test legs are now swept with
   their inputs 200 mV inside the rails, where the input pair's tail still
   has room and each leg has saturated.

Gm4 through swap
   On the channel Gm4's inverting input is swap's output, not a port, so
   Gm4's curve is read as vout's current while vout is swept, which also
   carries every other conductance on vout. The Gm1 legs' sweeps hold Gm4's
   input (xchan.xfilter_g4n) at vcm, so the code-1 sweep of vout gives
   exactly that other conductance, and it is taken off Gm4's curve before
   Ib and VL are found.

Fault patches after the schematic redraw
   The leaf schematics were redrawn with wires in place of a label on every
   pin, and the two schematic fault patches (swap_inn_from_inp and
   bump_diode_wide) no longer applied to the new files. The swap patch was
   rebased before CI. The bump-diode patch was not, and the clean-clone CI
   run of commit 19eeea9 failed its faults check with "patch exited with 1"
   while every row passed. Both patches now edit the redrawn files (the
   drain wire of the swap gate, the width on M5's line), and the CI run of
   commit 0d1c8a8 caught all four faults. A patch has to be checked with
   ``git apply --check`` whenever the file it edits is rewritten.

Test-mode meter
---------------

f0_meter is checked in Icarus by two testbenches and placed and routed by
the kit's ORFS flow. ``make logic`` (scripts/logic.tcl) runs both
testbenches, and ``make flow`` (flow/run.tcl) runs the flow into build/flow
and reads its figures. Both are command benches of signoff/shrellow.toml
(logic and flow).

Logic benches
   benches/f0_meter_tb.sv runs the real-number model (model/) with the meter
   inside it, one model for each case, each with its own clock phase. The
   bench records the comparator's edges and counts the clock cycles between
   them, and from these it works out every code that the meter should send.
   It reads every frame from sdo at the falling clock edge.

   .. list-table::
      :header-rows: 1

      * - Case
        - What is checked
      * - TAU_SCALE 0.62 to 1.55, nine models
        - every code within ±1 count of (Nrise + Nfall + 1) / 2 counted by
          the bench, the first window on the second rising edge of the
          session, later windows following at once, the code loaded within
          three cycles of its closing edge, sdo_valid high for exactly
          10 cycles
      * - cmp forced low
        - one frame of 1023, 560 to 570 cycles after test rises
      * - cmp forced to 652 Hz from 300 µs after test rises, so that the
          first window closes five cycles into the watchdog frame
        - a whole frame of 1023, then measured codes
      * - test high at time 0, reset released 5.7 µs after a rising clock edge
        - codes as above, no unknown on sdo or sdo_valid
      * - test low throughout, cmp forced to toggle at up to 200 kHz
        - sdo and sdo_valid stay low
      * - test falls three cycles into the first frame and returns 1 ms later
        - sdo and sdo_valid low at once and while test is low, a fresh first
          code after the return

   The first codes run from 93 (2144 Hz at TAU_SCALE 1.55) to 254 (786 Hz
   at 0.62), and 147 (1361 Hz) at 1.0. The oscillation slows as it grows,
   so the later codes of each case climb (147 at first to 199 by 10 ms at 1.0).
   Every case runs for 10 ms.

   benches/f0_meter_reset_tb.sv powers the meter up with every flop, rst_n
   and cmp unknown, then asserts and releases reset four times: released
   mid-cycle with cmp low, on a falling edge with cmp high, at the rising edge
   itself with cmp toggling at 1.4 kHz, and 1 ns after a rising edge with cmp
   toggling every 4.9 cycles. Each release is followed by 600 cycles, which
   covers the watchdog frame. Every cycle after the first assertion (2528 in
   all) is checked just after its rising edge and at its falling edge.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Result
      * - failures
        - 0
      * - reset_unknowns
        - 0

   Both come from ``signoff sim signoff/shrellow.toml logic --corner tt``
   with the model of commit d284162 copied into model/. Without model/ the
   script stops, so the logic rows stay on the pending list until the model
   is in the tree.

Flow
   flow/config.mk runs f0_meter through the stock ORFS flow for ihp-sg13g2
   with both Liberty corners (slow at 1.08 V, 125 C and fast at 1.32 V,
   −40 C), a hold margin of 0.1 ns, clock-tree clusters of 8 and buffers
   100 µm apart, tracks on the cells' 0.48 × 0.42 µm grid, a routing
   adjustment of 0.3, fill cells only (sg13g2_fill_1 and sg13g2_fill_2, no
   decaps, design review DR3), two threads and a fixed detailed-route seed.
   The SDC bounds cmp and rst_n at 1 µs from the pin and drops their hold
   checks, because both are synchronised before use. After the flow, each
   Liberty is loaded alone on the routed database with its SPEF and a 5 %
   derate, and the typical Liberty gives the leakage.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Result
      * - route_violations
        - 0
      * - slack_slow_ns (worst of setup and hold)
        - 0.3660 (hold)
      * - slack_fast_ns (worst of setup and hold)
        - 0.0941 (hold)
      * - leakage_nw, typical Liberty (1.2 V, 25 C)
        - 94.1
      * - run time of the flow
        - 76 to 104 s over four runs on two threads

   The die is 183.4 µm square. The routed meter holds 72 flip-flops,
   17 clock buffers, 8 clock inverters, 45 buffers added by repair (at the
   ports, for fanout and for hold) and 295 other cells. Setup is far from
   binding at 100 kHz. The smallest setup slack, 998.3 ns at slow, is the
   1 µs bound from rst_n to the flops' asynchronous clears, and the
   smallest hold slack is on the counters' flops. These figures are for the
   meter with the frame fix below, from ``signoff sim signoff/shrellow.toml
   flow --corner tt``.

Window closing during the watchdog frame
   With the comparator forced to 652 Hz, the first window closed five cycles
   after the watchdog had loaded 1023. The meter loaded the measured code
   into the shift register in the middle of the frame, so sdo_valid stayed
   high for 16 cycles and the tester would have read 1023's first bits
   followed by the code. The same happened with the model of commit 4c128cb
   at TAU_SCALE 0.528 to 0.532 (about 630 to 680 Hz), where the first window
   closes near cycle 560. The load now waits for the end of a frame (``!sdo_valid``), and a
   code whose window closes during a frame is not sent. The next window
   follows at once, so its code comes two periods later. The late_window
   case of the logic bench covers it. With the fix, the co-simulated
   testmode bench at tt gives a code of 150, code_vs_period −0.526 counts
   and code_vs_f0 +0.05 % (``signoff sim`` of the testmode bench).

Planted fault
   tests/faults/frame_one_bit_long.patch loads the shift counter with 10 in
   place of 9, so every frame is 11 cycles long. With the model in model/,
   ``signoff run --only faults`` on a configuration that holds only the
   logic bench and this fault catches it by spec:logic_bench, with 113
   failures (the length and the code of each frame).

Leakage of the meter above the review's estimate
   The design review (DR3) put the leakage of the meter's flops and gates at
   about 26 nW. The routed meter gives 94.1 nW at the typical Liberty, of
   which 35.5 nW is in the flip-flops, 46.4 nW in the logic and buffers and
   12.3 nW in the clock tree. The meter's rail is switched off outside test
   mode, so this does not reach the power row, but it is the figure to list
   beside the power row in the datasheet.

``$isunknown`` of a concatenation in Icarus 13
   ``$isunknown({sdo, sdo_valid})`` returned 1 with both outputs at 0, and
   the first logic bench reported unknown outputs in every case. The
   testbenches take ``$isunknown`` of a vector assigned from the outputs.

Layout of the channel
---------------------

The seven cells around the core are drawn with Metal1 to Metal3 only, their
pins on Metal3, so that the channel routes over them on Metal4 and Metal5.
Each cell's pins leave either straight to the right or up through a band of
Metal4 tracks above the cell, to one Metal5 spine a net to the right of the
column. Failures met on the way:

Devices off their row
   With a single gate contact the kit's generator centres a device on its
   bounding box, not on its channel, and the switch cells' devices landed
   0.095 µm off their rows with Metal1 spacing errors. The device is placed
   once, measured and placed again with its channel on the row.

Via enclosures
   A bare 0.3 µm via1 or via2 with no metal grown around it failed Magic's
   enclosure rules, and so did a via3 stacked on a via4 in lag_trim. Metal
   is grown 0.05 µm around each cut (the ``stack`` procedure does it for a
   stack), which widened the switch cells' column pitch to 2.0 µm.

Metal2 notches
   A 0.3 µm riser between two 0.4 µm via pads left 0.05 µm notches (M2.b).
   Risers are as wide as the pads.

Unequal coupling in hold_sw
   In the first hold_sw, vout coupled 0.80 fF to hold and v1 only 0.22 fF,
   because a short hold track ran beside v1 alone, so charge injection would
   have differed on the two nets. The hold track runs the full width, which
   gives 0.83 and 0.77 fF. swap got mirrored columns and full-width tracks
   for the same reason: outp and outn carry 4.94 and 4.93 fF.

Off-grid devices
   Taking the centre of a label's 5 nm box put every device of hyst_comp,
   step_ref and meter_power 2.5 nm off the grid, with Metal1 slivers. The
   label's corner is used.

Gate contacts under the Metal1 minimum area
   With the generator's own vias turned off, both gate contacts of a bare
   device are under the Metal1 minimum area. Each gets a pad of at least
   0.26 × 0.36 µm.

N-well spacing
   Separate n-wells of one net 0.7 µm apart broke NBL.b (1.5 µm). Wells of
   one net in adjacent rows merge, and rows with several segments are 1.6 µm
   apart.

Magic's count of NBL.d
   ``make layout`` prints "Magic DRC errors 2" for filter_core and 4 for
   channel (the first at 102.25, 5.5 µm and at 100.05, 58.9 µm since the
   bank took the detector legs). All are
   NBL.d. The kit's Magic output rule writes nBuLay over every n-well that
   holds an n-tap (a scratch cell of one tapped well showed it), so each of
   bias_bank's tapped well segments carries its own nBuLay. The segments of
   a row are 1.6 µm apart and all on vdd. Magic's NBL.d (2.2 µm) cannot tell
   nets apart and counts them, while the kit's KLayout deck, which signoff
   runs, applies NBL.d between different nets only and passes. Merging the
   segments' wells would clear Magic's count too, and is left for the next
   redraw of the bank.

The bank's detector legs
   The detector legs (two units to idet, one to itimer, each through a
   switch on den) fill 185 of the bank's 188 slots. With their switches in
   the periphery row, the 1/2 µm pMOS devices Mpt and Mpd moved to 2.0 µm
   apart, and Magic's count rose by two in filter_core and channel. The
   row's n-well stopped 0.7 µm above the row's centre while those devices
   carry their own well to 0.81 µm, and Magic wrote nBuLay over each 0.11 µm
   step. Every pMOS row's well now reaches over its tallest device's well,
   which brought the counts back to 2 and 4. v1 leaves the channel on its
   right edge, level with its run from the core, and adds 1.4 fF to the
   node (194.2 to 195.5 fF of wiring in the extraction). A pin on the top
   edge ran v1's spine 184 µm up beside vout's and added 38.6 fF, half of
   it to vout. An ac run at tt of the channel alone gave f0, Q and gain of
   1367.57 Hz, 4.0562 and 1.00449 against 1367.69 Hz, 4.0563 and 1.00451
   before the legs.

Open top plate of the reset capacitor
   A 0.42 µm TopVia1 area in meter_power got no cut from Magic, which needs
   0.62 µm, and LVS found the capacitor's top plate open. The area is 0.62 µm.

Implant past the cell's box
   The bottom substrate tie's p+ implant reached 30 nm below the cell, so the
   GDS box began at y = −0.03 and the channel would have placed the cell
   off by that much. The Metal1 over each tie strip reaches 0.03 µm past the
   tie, and every cell's box begins at (0, 0).

Pins that cannot leave to the right
   The switch cells put their pins in two staggered columns at the cell's
   right edge, and the other three in two staggered rows along the top edge,
   where a Metal4 run to the right from one pin would cross the pads of the
   pins beside it. channel.tcl checks each run against the other pins and the
   capacitor, takes top-edge pins up through a band of tracks, one track a
   pin, and flips lag_trim, whose pins sit left of its capacitor.

A long comparator tail moved the test code by a count
   In the first channel layout the comparator sat in the column to the right
   of the core, and its tail, the bank's icmp leg, ran from the bank's port
   at the core's left edge under the whole core and up a spine, 157 fF of
   wiring. At tt the first
   code read 143 against a two-period time of 144.64 counts (−1.64 counts,
   +0.77 % on f0), where the schematic cells had given +0.27 counts. The
   same run with every capacitor on icmp taken out of the extracted netlist
   gave 144 and −0.61 counts, so the comparator now sits under the core
   beside the icmp port, with its inputs on spines at the core's left edge
   and cmp taken to meter_power along the band under the core. icmp keeps
   80 fF, and the testmode bench at tt gives
   code 144, −0.87 counts and +0.20 % (``signoff sim signoff/shrellow.toml
   testmode --corner tt``).

Read-out per die
----------------

The test code has to hold on every die, because it replaces the analyser.
The testmode bench prints three figures of margin beside the code: the peak
of vout's first lobe after hold (kick_mv), the largest excursion of vout over
the period that opens the first counted window (window_mv), and the mean lag
of the counted edges of cmp_m behind vout's crossings of vcm in the same
direction (lag_us). ``make testmode-mismatch`` tabulates them per sample.

Comparator lag and hysteresis
   Each counted edge comes when vout has crossed vcm by the comparator's
   hysteresis plus what its latch needs to flip. The oscillation grows about
   1.28 times a period, so the edges that close a window come sooner after
   their crossing than those that open it, and every window reads short. In
   a throwaway deck (not in the repository) that drives hyst_comp alone with
   a sine growing 1.28 times a period from 8 mV, the first comparator
   (±3.0 mV static hysteresis, 16 nA tail) lagged 65 µs at the first counted
   edges and 30 µs six edges later, and its two-period windows read 1.07 %
   short at the first window (about 11 mV). That is the −2.4 counts of the
   small-kick dice of the fourth review.

   hyst_comp now has a 64 nA tail from a mirror of four copies on the bank's
   16 nA leg, and latch halves 1.16 times as wide as its diode halves, both
   1 and 1.16 µm wide and 8 µm long. In the same deck this gives ±1.11 mV at
   tt, ±1.22 mV at ss_cold and ±0.85 mV at ff_hot, lags of 29 falling to
   15 µs and windows 0.44 % short at the first window. Over ten mismatch
   seeds at tt the hysteresis lies between ±1.0 and ±1.55 mV. A first try
   with 0.58 µm latch halves against a 1 µm diode (the same drawn ratio)
   gave ±2.8 mV at tt, ±1.8 mV at ss_cold and ±4.1 mV at ff_hot, because the
   narrow devices carry more current per width, so the halves are now all
   about as wide.

   The input pair has four 2/2 µm devices a side. Its offset, about 1 mV
   over the ten seeds, moves the rising and the falling edges the opposite
   way, and the meter's mean of a rising and a falling window cancels it to
   first order. What is left is the offset times the growth of the
   amplitude over half a period, about a tenth of the offset as hysteresis,
   so the pair was not made large enough for the 0.3 mV of the plan, which
   would have put about 0.3 pF of gate on vout in test mode only.

The test oscillation's frequency against its amplitude
   The oscillation's own period depends on its amplitude, because Gm2 and
   Gm3 compress as it grows. From vout's upward crossings on the extracted
   channel of commit 4b11dd3 at tt, the nominal die runs 0.39 % above its ac
   f0 over a period at 25 mV, 0.03 % at 33 mV and 0.59 % below at 44 mV,
   and mismatch sample 1 runs 0.65 to 0.77 % above its own ac f0 at 13 to
   17 mV. So sample 1 ran fast because its kick was small: its counted
   periods sat at half the amplitude for which lag_trim was sized. v1's DC
   offset in that sample moves the kick, not the frequency at a given
   amplitude. The remedy is a kick of well-defined size, which is not built
   (section Kick size).

cmp beside vcm
   In the first layout of the new comparator the comparator's pins went up
   to their band tracks in the order of its ports, so cmp's Metal4 track ran
   next to vcm's over the comparator, 9.2 fF. Through the bench's 10 kΩ on
   vcm, each edge of cmp moved vcm by up to 4.4 mV for about 0.1 µs. With the
   slow comparator such a spike came when vout was 4 to 6 mV past vcm; with
   the fast one it came 1 to 2 mV past, vout − vcm crossed back, and in
   mismatch sample 5 at tt the bench's two-period time read 105.9 counts
   against a code of 141. The tracks now run in the order vout, vcm, vss,
   vdd, icmp, test, hold, cmp, which leaves 0.10 fF between cmp and vcm
   (extraction of the channel by signoff).

Comparator resolving with its inputs tied (R4.8)
   The old channel at ss_cold, mismatch sample 8 (plain ngspice on the
   testmode deck with the comparator's nodes saved), stops with "Timestep
   too small" at 2.50868 ms, 8.7 µs after test entry, as in the fourth
   review. At that moment hold ties vout and v1 to vcm, the comparator has
   just powered up with both inputs 2 mV apart, its output went high as it
   woke (the output gate's stage was parked low), and its latch nodes are
   still falling slowly from vdd (0.75 and 0.70 V at the stop). No saved
   node steps at that instant and ngspice names no node. The new comparator
   stopped the same way at tt in the channel's step_ref bench, 17.8 µs after
   test entry ("trouble with node vcm"), where hold stays high: its latch was
   resolving on its offset with tied inputs.

   A first fix kept the comparator off until hold fell. Over ``make
   testmode-mismatch`` it still stopped in four runs of thirty, and the same
   decks rerun with the inner nodes saved show three kinds of stop: tt
   sample 5, 15 µs after hold fell, with the latch waking up while vout was
   0.6 mV from vcm and its stage drifting through the first inverter's
   threshold; ss_cold sample 5, 3.909 ms, in an ordinary falling edge, with
   the latch crossing over in about 13 µs and its stage at 0.39 V; and
   ss_cold sample 6, 29.6 µs after test entry, with the comparator off and
   meter_power's reset timer ramping (its capacitor at 0.68 V, the Schmitt
   trigger's lower node at 0.50 V and falling) just before the Schmitt
   trigger flips. ff_hot sample 7 stopped at 4.709 ms.

   The comparator now runs from test entry, and MOl, the switch that parks
   its latch's left node at vdd while it is off, also holds that node at
   vdd while hold is high (its gate is en and not hold, a NOR inside
   hyst_comp with hold as a new port). The latch waits in its low state with
   its bias settled, and leaves it only when vout passes the upper
   threshold, so it never resolves with its inputs tied or wakes up at hold
   release. The stage is parked high while the comparator is off, so cmp
   wakes up low at test entry. The step_ref bench passes at every corner
   (signoff run signoff/channel.toml). What this leaves of the stops is in
   section Ten mismatch samples at three corners.

Kick size
   The kick is the distance from the point where hold leaves vout and v1
   (vcm) to the test-mode loop's own equilibrium, whose v1 sits at
   (Gm1/Gm3)·(20 mV + Gm1's offset) + Gm3's offset from vcm. Over the ten
   seeds at tt on the new comparator it runs from 10 to 37 mV, and the first
   counted window from 17 to 48 mV, where the oscillation runs +0.9 % and
   −2.2 % against its ac f0 (section The test oscillation's frequency
   against its amplitude). A hold that lets the loop settle at its own
   equilibrium before the step would remove the offsets from the kick. We
   looked at two ways by hand and built neither. A damping conductance G
   from vout to vcm while hold is high leaves G·(Gm2's offset) in vout's
   node at the equilibrium, which moves v1 by (G/Gτ) times Gm2's offset
   (4.35 mV σ) along the kick itself, and settling within a few hundred
   microseconds needs G near 2·Gτ, so it spreads the kick more than the
   offsets do now. The same conductance from v1 to vcm leaves its error on
   vout, at right angles to the kick in the plane of vout and v1, so it adds
   to the amplitude in quadrature (22 mV with a 12 mV error gives 25 mV). It
   needs a millivolt-accurate hold of a few hundred microseconds after a
   strong tie that clears the tone, so a longer hold in the meter, a second
   phase in hold_sw with a resistor of about 5 MΩ, the model and the logic
   benches. The die-to-die scatter of the frequency at one amplitude, about
   ±1 % at 35 mV over the samples at tt (section Ten mismatch samples at
   three corners), would stay.

Ten mismatch samples at three corners
   Each run below is ``make testmode-mismatch`` (seeds 1 to 10 and the
   nominal die) on the extracted channel. A change of layout reorders the
   extracted devices, so a seed does not draw the same die in two runs.

   With the new comparator and the 0.87 pF trim (tt only, the tree of
   commit 8b6c6f3), code_vs_f0 ran from
   −3.32 to +0.96 % (mean −1.10 %, σ 1.09 %) and code_vs_period from −0.37
   to +1.07 counts. The comparator no longer shortens the windows, so the
   codes read the oscillation's own frequency, which lies below the ac f0 at
   the windows' 33 to 48 mV. Sample 6 missed by 0.32 % with a 37 mV kick.
   The trim is now 28 by 28 µm (about 1.18 pF), which moves every die by
   about +1.2 %, and lowers the ac f0 by the same amount and raises Q by
   about 1 %.

   With that trim and the comparator kept off until hold fell (commit
   8cca464), 26 of the 30 runs gave a code, every one within its limits:
   code_vs_f0 −0.60 to +1.99 % at tt, −1.00 to +2.52 % at ss_cold and −0.80
   to +1.93 % at ff_hot, code_vs_period −1.61 to +0.93 counts, the first code
   at most 3.20 ms after test entry. The kick ran from 3.1 to 35.2 mV and
   the first window from 9.8 to 45.6 mV. The smallest kicks gave the
   largest errors (ss_cold sample 2: 3.1 mV kick, 9.8 mV window, −1.61
   counts, +2.52 %). Four runs stopped with "Timestep too small" (section
   Comparator resolving with its inputs tied).

   With the latch held low while hold is high (tree of commit 385ef03, the
   record of the read-out per die), 29 of the 30 runs give a code, and every
   one is within its limits:

   .. list-table::
      :header-rows: 1

      * - Corner
        - code_vs_f0
        - code_vs_period
        - first code
        - kick
        - first window
        - lag
      * - tt (9 samples)
        - −1.29 to +2.71 %, σ 1.24 %
        - −1.55 to +1.58 counts
        - 2.81 to 2.95 ms
        - 5.3 to 33.3 mV
        - 13.2 to 43.0 mV
        - 15.5 to 30.2 µs
      * - ss_cold (10)
        - −1.00 to +2.52 %
        - −1.52 to +0.96 counts
        - 3.03 to 3.20 ms
        - 3.5 to 31.2 mV
        - 10.1 to 40.0 mV
        - 17.7 to 40.1 µs
      * - ff_hot (10)
        - −0.47 to +1.93 %, σ 0.79 %
        - −0.70 to +0.96 counts
        - 2.56 to 2.68 ms
        - 8.1 to 35.1 mV
        - 17.4 to 45.4 mV
        - 13.1 to 21.9 µs

   The nominal dice read +0.85, +0.84 and +0.63 % and −0.37, −0.25 and
   +0.12 counts at tt, ss_cold and ff_hot. ss_cold samples 5 and 6, which
   stopped in the run before, now run, and tt sample 8, which ran before,
   stops at 4.186 ms, 1.48 ms after hold fell, in the middle of the
   oscillation. The stops move between dice and instants with small changes
   of the circuit, so they are numerical, but they come at the comparator's
   edges and at the reset timer's Schmitt trigger, and no change of ours has
   removed them: the miss stays on the pending list after three attempts
   (this section, and A long comparator tail moved the test code by a count
   and Ten mismatch samples on the extracted channel). The aim of ±1 count
   and ±1.5 % is missed by the dice with the smallest kicks (tt sample 2:
   5.3 mV kick, −1.55 counts, +2.71 %), which a kick of well-defined size
   would serve (section Kick size).

Level and supply
----------------

The OTAs are tanh-like, so their describing-function gain falls as vout
and v1 swing, and f0 falls with it. THD at vout does not show this, because
the resonator filters its own harmonics, so the level bench
(scripts/level.tcl, benches/level.sp and benches/level_ac.sp) measures the
detuning directly. At each level it runs three tones side by side, at
f0/1.18, f0 and 1.18·f0 about the ac bench's f0, each settled for 6 ms and
read over the next four periods. The fundamental of vin and vout gives each
tone's complex gain, and a linear least-squares fit of a second-order
bandpass through the three gains gives f0, Q and the peak gain. The same fit
through ac gains at the same three tones is the small-signal reference, so
the fit's own bias cancels in the shift (the fitted f0 lies 0.84 % below the
ac bench's band-edge f0 at tt). The bench starts at 50 mVrms and brackets
the level at which f0 has moved 2 % or the gain at the small-signal f0 has
moved 1 dB, whichever comes first, in four levels at most between 5 and
150 mVrms, and interpolates vin_linear_mvrms between the last two.

At 5 mVrms the fit reads f0 0.05 % below the ac fit at every corner, which is
the transient's own error. A 3 µs step reads f0 0.016 % below a 1 µs step at
50 mVrms and tt. ``make level-curves`` runs the fixed levels 5, 10, 20, 35,
50, 70, 100 and 150 mVrms at the three corners, and ``make level-plot``
draws doc/level_curves.png from them. From that run on the tree committed
with this section:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 shift at 35 / 50 / 70 / 100 mVrms
     - Q at 5 / 50 / 100 mVrms
     - gain change at 50 / 70 mVrms
     - largest input within 2 % and 1 dB
   * - tt
     - −1.36 / −2.67 / −4.85 / −14.1 %
     - 4.20 / 4.14 / 2.73
     - −0.41 / −1.13 dB
     - 42.3 mVrms
   * - ss_cold
     - −1.68 / −3.23 / −6.14 / −17.4 %
     - 4.15 / 4.07 / 2.47
     - −0.57 / −1.45 dB
     - 38.1 mVrms
   * - ff_hot
     - −0.96 / −1.94 / −3.58 / −8.09 %
     - 4.23 / 4.18 / 3.47
     - −0.24 / −0.74 dB
     - 50.7 mVrms

The f0 criterion binds at every corner. The bracketing search of the bench
itself gave 42.7, 38.3 and 50.8 mVrms, because it interpolates between
levels closer to the crossing. The level_linear row (40 mVrms) is missed at
ss_cold, where VL is smallest (137 mV against 151 mV at tt, from the model
bench's slopes at zero), and stays on the pending list (next entry).

Level window at ss_cold
   Three attempts on copies of the schematic channel, each with f0 brought
   back by the bank's reference diode, were run with the level, ac, noise,
   power and thd benches at tt and ss_cold (``signoff sim ... --schematic``,
   run folders not kept). Against the circuit as it was (38.4 mVrms at
   ss_cold, 42.9 at tt, on the schematic):

   .. list-table::
      :header-rows: 1

      * - Change
        - vin_linear, ss_cold / tt
        - Noise at A = 6, tt
        - Power at A = 6, tt
        - Cost
      * - bump diode M5 0.8/20 µm in place of 0.5/20, reference diode 7.375
          units in place of 7.625
        - 43.3 / 46.9 mVrms
        - 46.07 µVrms (46.10 before)
        - 154.6 nW (151.5)
        - none in the slice's footprint; two more series units in the bank
      * - degeneration M2a and M2b 0.7/20 µm in place of 1/20, the same
          reference diode
        - 42.6 / 47.0 mVrms
        - 46.24 µVrms
        - 154.7 nW
        - four devices a slice redrawn
      * - Gm3 of six slices on a 42-unit leg with C2 of 15 pF, so that v1
          swings two thirds as much, IQ cut to 8.25 units to bring Q back
        - 45.8 / 51.0 mVrms
        - 48.64 µVrms
        - 168.3 nW
        - 5 pF of MIM, two slices and 14 bank units more

   The third change gives the most range, but Gm3's noise and current are
   what it pays with, and 168 nW leaves nothing of the power budget for agc
   mode. The wider bump diode passes more bump current, which holds gm flat
   over a wider swing and lowers gm at zero a little, so f0 falls and the
   reference diode gives it back. THD improves with it (183.5 against
   178.0 mVrms at tt, 169.2 against 162.2 at ss_cold).

   The first change was built: M5 0.8/20 µm in wlr_slice's schematic and
   layout, the reference diode's series half unit drawn as four units in
   series, and the bank's chain block 20 rows high in place of 18. channel
   and filter_core passed DRC and LVS, the level bench on the extracted
   channel gave 43.3 mVrms at ss_cold, and the testmode bench at tt gave
   code 144, −0.09 counts and +0.93 %. In the clean-clone CI run of commit
   0b1bdc3, however, the nominal test-mode transient at ss_cold stopped with
   "Timestep too small" at 3.896 ms, so three locked rows had no figure at
   ss_cold, and model_level_shift came within 0.01 point of its bound there
   (the model −3.63 %, the transistors −2.64 %). The change was taken back,
   and level_linear stays on the pending list with these attempts. Building
   it again needs the test-mode transient at ss_cold to run through, the
   same numerical stop that the mismatch record already shows on one die
   (Read-out per die), and a model OTA shaped like the bump pair.

Supply rejection
   benches/supply.sp drives vdd with an ac source of 1 V, holds vcm and iref
   still (they come from outside the channel) and lets the word's high bits
   ripple with vdd, because the logic that drives them shares the supply. On
   the extracted channel vdd reaches vout at f0 26 to 27 dB down at A = 1 and
   at A = 6, and 62 to 70 dB down at 100 Hz. The supply_f0 row asks for
   −40 dB at A = 1 and stays on the pending list.

   With vout and v1 held by sources, the current that vdd pushes into each
   rises in proportion to frequency, so the path is capacitive: 1.44 nA into
   vout and 0.54 nA into v1 per volt at 1.45 kHz on the extracted channel.
   On the schematic channel, with each cell's supply split off in turn, 0.65
   of the 0.89 nA into vout comes through Gm2's slices, whose inputs are on
   vout, and 0.45 of the 0.46 nA into v1 through Gm3's slices. swap gives
   0.12 nA and the comparator 0.08 nA. The cause is the gate-drain
   capacitance of each slice's input devices, about 0.6 fF per µm of width:
   the pair's drains sit on the load's arms, which follow vdd at about 0.96
   of its ripple, and the bump devices' drains are on vdd itself. Forcing
   the loads' bias lines (vcp, vcn) to track vdd changed nothing, and the
   extracted wiring between vout and vdd (12.9 fF) and between v1 and vdd
   (4.6 fF) adds about 1.8 dB.

   Three attempts, each an ac run of the supply deck on a copy of the
   schematic channel (not committed), at A = 1 and f0:

   1. iref's own 1 pF to ground instead of to vdd, as a bound on what
      filtering the bias against vdd can give: −28.9 dB against −27.9 dB at
      tt.
   2. A cascode on the bump devices alone, its gate from an ideal source
      with no ripple: −29.2 dB at tt.
   3. Cascodes (10/0.5 µm) on the input pairs and the bump devices of every
      slice, their gate from an ideal source with no ripple: −39.5 dB at tt
      (vcas 0.85 V), −40.0, −39.3 and −37.2 dB at ss_cold (vcas 0.72, 0.78
      and 0.84 V, against −28.4 dB without) and −39.6 and −39.1 dB at ff_hot
      (vcas 0.91 and 1.01 V, against −27.7 dB). At ss_cold a vcas of 0.84 V
      leaves Gm2's curve over ±0.3 V as it was, 0.78 V compresses it by
      about 5 % at +0.24 V, and 0.72 V more.

   So even ideal cascodes stay at about −39.5 dB on the schematic, about
   −37.5 dB with the extracted wiring. The best vcas moves with the corner's
   vdd, so building them needs a cascode bias that follows vdd at DC and is
   filtered against its ripple (a replica pMOS diode from
   vdd on a 0.1 to 0.4 nA leg with about 4 pF to ground, a corner of 100 to
   500 Hz), 48 cascode devices, a new slice and core layout and a new
   mismatch record of test mode. That is not built, and the figure stands
   as stated in the datasheet.

CI time
   The clean-clone CI run of commit a78f7c6 took 1935 s on 8 cores against
   a plan of 20 minutes, and the run of commit a91b02a took 1193 s (spec
   862 s, faults 246 s). Three changes made the difference. Direct Newton
   iterations (itl1 = 5000) failed at the channel's operating point in every
   run and spent about 17 s of an ac run's 21 before dynamic gmin stepping
   found it; ``noopiter`` in [spice] goes to gmin stepping at once, with f0
   the same to six digits, so the 93 ac runs ended 72 s after the start of
   signoff in place of 276 s and testmode started at 85 s. The test-mode
   clock had 50 ns edges, inside which ngspice took most of the run's steps;
   with 5 ns edges a run to 3 ms took 129 s against 155 s, and the whole
   testmode bench 578, 595 and 513 s alone at tt, ss_cold and ff_hot, with
   the same codes. 1 ns edges stopped the run at tt ("Timestep too small")
   and at ss_cold (time reversal in the Icarus shim). Gm2's output
   conductance came from a nested sweep of three whole sweeps of vout, of
   which only the points at zero were read; a sweep of v1 alone gives it,
   and the model bench at ss_cold took 137 s in place of about 270 s with
   the same figures. Testmode still sets the end (85 to 853 s at ss_cold,
   stretched from about 600 s by the level and model benches beside it),
   and the bump-diode fault's model bench at ss_cold sets the faults' end.

A unit test that times its runs
   tests/test_spice.tcl's run-all-parallel checks that spice::run_all starts
   its third run before its first (1 s) ends, with runs of a fake ngspice
   that sleep. Run by hand while nine model benches loaded the machine, it
   failed once, and it passed on the next run and in both CI runs, where the
   unit tests run before any simulation. It stays as it is; a loaded machine
   can fail it.

agc mode
--------

agc_ctrl's size
   Synthesised by Yosys (``read_slang rtl/agc_ctrl.sv; synth -top
   agc_ctrl; stat``), agc_ctrl takes 27 flops and 79 gates, against about
   20 and 50 in the plan, and the kit's typical Liberty puts the leakage of
   its cells mapped onto the kit's library at about 23 nW against the 16 nW
   of its budget. Fourteen of the flops are synchronisers: two for the reset
   release, six for a[2:0] (used only when two samples agree, so that a word
   caught while its bits change never mutes the channel for a tick) and six
   for hi, lo and done. The plan's count leaves them out. The figure is a sum
   of cell leakage, not a routed power report, and agc_ctrl has not been
   through the flow yet.

The first step of the attack bench
   The plan puts agc_attack's first step near 2.5 ms in a run of 4 ms or
   less. The load of g from a[2:0] at the reset release counts as a step
   and starts a hold-off of about 3τ (2.7 ms at tt), and hi then passes a
   two-flop synchroniser, so in agc_ctrl's bench at a 2 kHz tick the first
   step on a loud tone comes about 7.5 ms after the reset release (the load
   at 1.5 ms, then about 6 ms a step). The attack bench must therefore run
   longer than 4 ms, or start from a state in which the hold-off has run out.

The level detectors
   lvl_det holds two detector slices (vout and v1, each against a slow
   follower of its own node's DC), a replica that sets the load units, the
   hi and lo latches and the hold-off timer. Each arm of a slice races a lo
   load of five units; its excess spills through an overflow device into a
   hi load. The figures below come from runs of a copy of the cell's netlist
   with one change at a time (not committed), a tone ramped by 0.5 dB a
   period at 0.5, 1 or 2 f0, unless a bench is named.

   1. The first cut had a bump pair in each slice and in the replica, two
      devices in series from vdd to the tail, to widen the slices' range.
      The bump's share of the tail moves with the corner, and the loads
      come from the replica's arm current, so a resting arm no longer
      matched the loads: with the arms held at 0.8 V by sources and the
      loads removed in turn, a resting arm carried 3.3 load units at tt and
      1.5 at ff_hot, and at ss_cold the latches were set before any tone.
      Without the bump all of idet flows into the pr diode of eight units,
      so a load unit is idet/8 and a resting arm carries 4.19 units (16.75
      tail units on 4 nb units fed by 2 of pr's 8, shared by two arms) at
      every corner: 4.16 at tt, 3.79 at ss_cold, 4.28 at ff_hot once item
      2 was fixed. The thresholds now follow nUT, which is what the
      channel's weak-inversion slices follow too.
   2. The parking devices on pr and nb were thin-oxide 0.3/0.13 µm. At
      ff_hot the one on nb leaked away much of the two units that feed nb,
      and a resting arm carried 1.47 units: neither latch fired on a tone of
      95 mV. They are thick-oxide 0.3/1 µm now, like the timer's restart
      and parking devices, whose leak would stretch the hold-off when hot.
   3. The overflow device's gate sat on vdd, so the lo node stopped about
      0.45 V below vdd, inside the threshold of the thick-oxide OR input at
      ss_cold: at 1.08 V neither latch fired. With the gate on pr the lo
      node falls past the OR input's threshold first. Thin-oxide OR inputs
      (0.5/1 µm) with the gate back on vdd set both latches at rest at
      ss_cold.
   4. The thresholds rise with the tone's frequency (R5.9), because each
      node must be pulled about 0.7 V by the arm's excess current, a
      fraction of a nA, while the peak is above the threshold. With a hi
      load of 1.25 units vhi was 37.9, 42.5 and 50.8 mV at 0.5, 1 and
      2 f0 at tt, and 57.0 mV at 2 f0 at ss_cold against the level bench's
      54. Three attempts at ss_cold and 2 f0: twice the tail current (pr
      diode of four units) with a 6/12 µm pair gave 53.6 mV but a ratio of
      2.51 and 2.4 nA more; each input device split in two, one arm for lo
      and one for hi with no overflow, gave ratios of 2.24 to 2.65, since
      the half current slows both; a hi load of 1.125 units gave 56.9 mV.
      The overflow device was 0.3/10 µm, about 10 fF on the lo node once it
      conducts; at 0.3/1 µm vhi at 2 f0 at ss_cold is 50.7 mV with a ratio
      of 2.65, and that is the cell as built.
   5. The bench's first form drew the bank legs as behavioural current
      sources switched by en; an ideal PTAT source into a diode unit with
      unit copies and 10 pF on the gate line, as the bank draws them,
      replaced them. The parked operating point at ss_cold did not converge
      (gmin and source stepping failed, and the transient operating point
      left the followers at 0 V); shunts of 1e15 Ω (1 fA a volt) let it
      converge.
   6. Runs still stopped with "Timestep too small" at the instant a latch
      flipped: at ss_cold with the project's reltol of 1e-4 and at tt with
      1e-3, at 2 µs and at 1 µs steps and with first-order integration. In
      each latch the y pull-up was a one-unit starved pMOS in series with
      the inverter's pMOS, and the node between them floated once x rose;
      at ss_cold it stood 18 mV above vdd at the stop. With the one-unit
      pMOS as the inverter's whole pull-up (gate on pr, drain on y) that
      node is gone, and a set latch draws one unit (about 0.1 nA) until it
      is cleared. Then ss_cold and ff_hot ran through at 1e-4, but tt spent
      more than 8 minutes in small steps where the hi latch flips, so the
      two lvl_det benches set reltol to 1e-3: the f0 bench then runs in
      under 2 minutes a corner and gives vlo, vhi and the timer at tt as
      14.297 mV, 40.201 mV and 2.931 ms against 14.311, 40.208 and 2.934
      at 1e-4 on the netlist before the latch change, and at ss_cold
      15.158, 40.197 and 3.198 against 15.159, 40.194 and 3.198 at 1e-4 on
      this one.
   7. The figures are the envelope at the first peak that set the latch, on
      a ramp of 0.5 dB a period, so each threshold lies up to 0.5 dB below
      its figure: the lowest vlo, 12.7 mV at 0.5 f0, is 12.0 to 12.7 mV.
      The v1 slice, drawn as the vout slice, reads higher: at ss_cold its
      vlo at 0.5 f0 is 16.0 mV and its ratio 2.37, and its runs at f0
      stopped at ss_cold and ff_hot where a latch flips, even at reltol
      1e-3, and the power run with a soft tone, where a latch flips every
      period, stopped at ff_hot. So CI runs only benches/lvl_det_f0.sp
      (vout at f0 and the timer), and the tone bench, with the power run,
      stays on the pending list; the
      cause of v1's higher vlo is not found yet.
   8. After en rises, pr settles in about 5 ms at ss_cold and nb in about
      17 ms, because pr and nb carry the gates of every long load and tail
      device and are fed by fractions of a nA. The benches wait 24 ms
      before they clear the latches. The detectors are therefore valid
      about 20 ms after agc rises at ss_cold; what the loop does with the
      latches in that time is not shown yet, since the attack bench is not
      built.

agc mode in the channel
   We placed word_mux, lvl_det on vout and v1, logic_power and agc_ctrl
   co-simulated through d_cosim (design/agc_logic.spice) in shrellow, with
   the agc, tick and g[2:0] ports (commit 477655a), and took lvl_det and the
   ports back out after its clean-clone CI run (commit 7a1a440), which was
   stopped once its ac runs at ss_cold had failed: the nominal run and the
   ten samples that were read gave no f0. With lvl_det parked on vout and
   v1, gmin and source stepping fail at ss_cold, and the transient
   operating point leaves the channel in a wrong state (a gain of 19.8 at
   100 Hz). A signoff sim ac run at ss_cold with shunts of 1e15 Ω on every
   node failed the same way. A copy of its deck with the lvl_det instance
   removed, run in ngspice by hand, gives f0 = 1255.2 Hz. At tt the detectors' load moved f0 from 1367.7 Hz to
   1358.0 Hz and Q to 4.044 (signoff sim of the ac bench, no mismatch). So
   shrellow keeps the channel and the meter, with the bank's detector and
   timer legs off, until lvl_det converges parked.

   benches/agc.sp raises agc at 0.1 ms with a = 6 and tick at 2 kHz, plays
   3 mVrms at f0 (vout about 25 mV peak, between vlo and vhi) and steps to
   60 mVrms at 25 ms. agc_ctrl loads g at 1.25 ms and its clear falls at
   1.75 ms, and the soft window runs from there to the loud step. Runs of
   the bench on the extracted channel (signoff sim, on the tree of commit
   477655a before its last change, which only makes the attack figure read
   about a second when g is not 6 at the loud step) gave:

   ========  ========  =========  ===========  ===========  =========
   Corner    hi soft   steps      first step   supply soft  run time
   ========  ========  =========  ===========  ===========  =========
   tt        0         0          1.75 ms      212.6 nW     8.3 min
   ss_cold   1         5 (to 1)   not tested   82.6 nW      10.9 min
   ff_hot    0         0          1.75 ms      360.3 nW     7.6 min
   ========  ========  =========  ===========  ===========  =========

   Three more failures show up, all in lvl_det.

   1. The detectors are slow to start. After en rises, pr is within 30 mV
      of its final 0.942 V by 3 ms at tt, but nb is still rising at 13 ms (0.375 V, from a schematic
      run with the cell's supply split off), because nb carries the gates
      of every tail unit, about 40 devices of 80 µm², from 0.25 nA. lo
      first fires at 13.4 ms at tt. The hold-off that follows the load of
      g ends at 10.0 ms at tt, stretched from 2.9 ms because the timer is
      starved by the same settling bias. The latches fired once at 0.26 ms
      and were cleared by the load. With agc high from the start the
      operating point does not converge (gmin and source stepping fail,
      on the cell alone as well), so the bench starts with agc low and
      waits for the bias.
   2. At ss_cold the hi latch set during the soft phase, and the loop
      stepped g from 6 to 1 before the loud tone came. No waveform of that
      run was kept. The likely cause is the latch's x node, which is held
      down only by a unit gated by nb, so a leak can set the latch while nb
      is low. A bias-ready stage that holds the latches clear and done low
      until nb has settled is the planned fix.
   3. The latches draw far more than the cell's budget of 8 nW. With the
      supplies split (schematic, tt), lvl_det draws 1.5 to 4.5 nW while the
      bias settles, 87 to 149 nW with the soft tone and 2.9 µW with the
      loud one. Read from the netlist, and not yet isolated by a run, the
      likely path is each latch's OR inputs (0.5/0.5 µm pMOS, sources on
      vdd), which fight the clear device for as long as an arm node stays
      low while agc_ctrl holds clear for a tick. That is the crowbar that
      review row R3.2 warns of, moved from the std cells into the latch. A
      starved source on the OR inputs would limit it to a few units.

   agc_ctrl's own power, 28.2 nW at the typical Liberty with tick at 2 kHz
   and an activity of 0.5 on the other inputs (scripts/agc_power.tcl, the
   agc bench's post script), is added to the supply of the transistor run.
   The agc rows are on the pending list with these figures.

   Three slips showed up in the clean-clone CI runs of this work. In the
   run of commit 477655a, the command benches (thd, testmode, level) still
   listed only the channel among their cells, so their decks met word_mux
   as an unknown subcircuit; commit 7a1a440 listed it with lvl_det and
   logic_power, and the list went back with the top. In the run of commit
   f3ef61e, the OTA benches (benches/ota.sp, ota_dc.sp) still gave the bank
   its old pin list, which the grep for channel and filter_core instances
   had missed; they now tie den low and idet and itimer to vdd. In the same
   run, the test-mode transient at ff_hot stopped at 5.05 ms with "time
   reversal in Icarus Shim VPI" from d_cosim, while tt and ss_cold gave
   their codes. The same bench ran through at every corner in the CI run of
   commit a91b02a; the cause is not found yet, and its three rows are on
   the pending list.
