Design review
=============

The plan of the channel was reviewed before design work from the requirements
and the plan alone, by reading and hand calculation. No circuit was simulated
in the review. The table keeps each
finding with the fix carried into the plan and the test or run that covers it.
The last column says whether that run has been made on the current design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run made
   * - DR1
     - Test mode at tt and A = 1: a 5 mV kick grows 4.8 times over the counted
       window and the ±3 mV hysteresis shortens the window by 2.4 counts; 3 mV
       of Gm2 and comparator offset gives −4.9 counts and +2.7 % on f0.
     - serious
     - Gm4 reversed at IQ/4 from a bank test leg, a fixed 20 mV kick, and the
       code averaged over a rising-edge and a falling-edge window.
     - testmode rows at every corner; a testmode run over 10 mismatch samples
     - testmode rows: yes, every corner, met on the extracted core; the
       10-sample run on the extracted core at tt and ff_hot: every sample
       met, code_vs_f0 −2.47 to +2.04 % and −1.73 to +1.32 % (earlier
       circuits missed in 1 and 4 of 10 samples)
   * - DR2
     - Test entered at code 6 reads f0 3.9 % low from tanh compression; code 0
       gives no kick; a tone on vin or an earlier oscillation leaves C1 and C2
       charged.
     - serious
     - a[2:0] ignored in test mode, Gm1 on its 4·IQ leg; hold_sw ties vout and
       v1 to vcm during reset and 16 cycles after.
     - the testmode bench enters test mode at code 0 under a 25 mVrms tone
     - yes
   * - DR3
     - The meter's leakage, decap fill and running clock add 90 to 230 nW on
       the shared supply, invisible to a co-simulated bench.
     - serious
     - meter_power: thick-oxide header switched by test, isolation of the
       meter's inputs and outputs, clock gated; fill cells only in the flow.
     - power row (header leakage is in the transistor run); the flow's leakage
       report; logic bench case with test low
     - power row: yes, met; the flow: yes, 94.1 nW of meter leakage at the
       typical Liberty with fill cells only, in the datasheet beside the
       power row (above the review's 26 nW, and only while test is high);
       the logic bench case with test low: yes, sdo and sdo_valid stay low
   * - DR4
     - Supply ramping with test already high leaves the meter's flops unknown,
       and test releases every asynchronous clear against the clock.
     - serious
     - meter_power holds reset about 20 µs after its rail is up; the meter
       releases reset through two flops on clk.
     - logic_reset row; logic bench cases for power-up in test mode and a
       reset released mid-cycle
     - yes; logic_reset 0 unknown outputs over 2528 cycles, and the logic
       bench case with test high at time 0 and reset released 5.7 µs after a
       clock edge passes
   * - DR5
     - A die that does not oscillate never closes a window, so no code is ever
       shifted out.
     - serious
     - watchdog loads 1023 if no window has closed 560 cycles after reset
       release.
     - logic bench case with cmp held low
     - yes; one frame of 1023 after 560 to 570 cycles. The bench also found
       that a window closing during that frame spliced a code into it, fixed
       in f0_meter (design notes). Note that 1023 comes first whenever f0 is
       below about 650 Hz, not only below 196 Hz
   * - DR6
     - ff_hot: a 1/10 µm reference diode sits at 1.7 UT, every saturated leg
       copies it 22 % high and f0 reaches 1.85 kHz.
     - serious
     - long narrow bank units (L ≥ 20 µm) so the diode keeps VDS ≥ 4 UT; bench
       iref source impedance 100 GΩ.
     - f0 row at ff_hot; the crossing run at ff, 70 C and 1.08 V
     - f0 row: yes, met at every corner on the extracted core; the
       crossing run: yes, f0 1513 Hz at ff, 70 C, 1.08 V
   * - DR7
     - tt and ff_hot over 30 samples: loading, mirror poles and OTA mismatch
       put the top sample of Q at 4.9 to 5.0.
     - serious
     - nominal Q centred at 4.0 by the bank's IQ ratio; OTA mismatch in the
       spread budget.
     - q_mismatch and ring_down rows at every corner
     - yes; both met at every corner on the extracted core
   * - DR8
     - ss_cold: a 1/10 µm degenerated input stack needs 0.74 V of gate against
       vcm = 0.54 V and squeezes the tail, so f0 falls to about 940 Hz.
     - serious
     - input and degeneration devices at W/L ≥ 4; input stack in the headroom
       budget.
     - f0 row at ss_cold; the ota_headroom row at every corner (ota_dc
       bench, every OTA on its bank leg, the A = 6 leg at 24 nA at tt)
     - yes, both met: f0 1.23 kHz at ss_cold; ota_headroom 211 mV at
       ss_cold with a 21.8 nA tail, the A = 6 leg of the bank
   * - DR9
     - VL ∝ UT (1 + κ)/κ² moves 1.6 times as much as n, and a 1 GΩ iref source
       removes 4 % at ss_cold, so f0 spreads −16 % to +21 %.
     - minor
     - budget carries the κ sensitivity; iref source impedance 100 GΩ.
     - f0 row at every corner
     - yes; met at every corner on the extracted core
   * - R2.1
     - The filter core is never assembled: the four OTAs, the bank and the
       capacitors are drawn as separate cells and joined only in SPICE, so LVS
       never checks the joins, DRC never sees neighbours, and extraction has no
       coupling between the core's high-impedance nets.
     - serious
     - the core is drawn as one cell in Magic Tcl (the OTA slices and
       loads, bias_bank and cap_pair placed and routed), with DRC, LVS and
       extraction on that cell, and its netlist used in the main
       configuration.
     - the core's own configuration of kind analog
     - yes; DRC and LVS clean, core_f0 met, every channel bench on the
       extracted core
   * - R2.2
     - At ff_hot the W/L = 4 thin-oxide degeneration diodes sit near 2 UT,
       so Gm/I rises 24 % from 27 to 70 C, f0 reaches 1962 Hz and nominal Q
       falls to 3.5.
     - serious
     - 1/20 µm diodes in the degeneration and 0.5/20 µm in the bump branch,
       wide input pair.
     - f0 and q_mismatch at every corner; ota bench at the corners and
       crossings
     - yes; Gm/I within −1.0 % to +2.2 % of tt, diodes at 3.7 UT or more;
       f0 1222 to 1481 Hz
   * - R2.3
     - Q and the midband gain share the loop's excess phase, so a Gm1 leg
       equal to IQ gives a gain near 1.08 A.
     - serious
     - Gm1 unit trimmed to X/Q (7.625 units against IQ = 8.375) on the
       extracted core.
     - channel_typ; own row gain_codes at every corner
     - yes; gain_codes 0.78 to 1.21 % at the corners; 1.89 % at ff, 70 C,
       1.08 V on the final circuit (2.07 % before the last trim)
   * - R2.4
     - One input stage at the code-6 current moves its diodes toward
       moderate inversion and loses 6 to 9 % of Gm/I.
     - serious
     - every input stage at Gm4's density; Gm1 as one, two and four slices
       sharing one load.
     - gain_codes and codes bench at every corner
     - yes; a single slice at 28 nA loses 10 % (ota scratch deck), the
       sliced Gm1 about 1.7 %, made up by the 4 leg
   * - R2.5
     - Reversing Gm4 at IQ/4 slows its poles, so the test oscillation runs
       below the ac f0 and code_vs_f0 nears −3 %.
     - serious
     - a trim capacitor on vout that test mode removes, sized on the
       extracted core; code_vs_f0 against the ac f0 of the same netlist,
       corner and seed.
     - code_vs_f0 at every corner; the 10-sample run
     - yes for the row: +0.05, −1.44 and +0.06 % with a 0.87 pF trim; the
       10-sample run on the extracted core at tt and ff_hot: yes, every
       sample within ±3 %
   * - R2.6
     - σ(Q) of 0.16 to 0.23 from thick-oxide 2/10 µm output mirrors, while
       more mirror area raises φg.
     - serious
     - mismatch split by block; area only where it pays (Gm4 on two loads).
     - q_mismatch at every corner and crossing; the split table in the
       design notes
     - yes; σ(Q) 0.151 to 0.184, every sample within 3.57 to 4.34; the
       plan's 0.18 missed by 0.004 at ss_cold and φg at 0.027 against
       0.025 rad
   * - R2.7
     - The thd bench stops at 80 mVrms, so the largest input is only a
       bound.
     - minor
     - the bench raises the level until THD passes 2 % and interpolates.
     - thd_input
     - yes; 155.8 to 188.3 mVrms over the corners (CI run of commit
       a80bdbe)
   * - R2.8
     - IQ in half units centres Q only to ±2.7 %.
     - minor
     - quarter- and eighth-unit series chains in the bank.
     - q_mismatch nominal at tt
     - yes; nominal Q 3.94 to 3.99 at the corners
   * - R2.9
     - At ff, 70 C the IQ/4 test leg puts Gm4's diodes near 2 UT, so the
       envelope grows faster and the hysteresis term grows.
     - minor
     - carried in the code budget; the 1/20 µm diodes stay saturated.
     - testmode rows at every corner
     - yes; code_vs_period −0.29 counts at ff_hot
   * - R3.1
     - A tone at 1.4·vhi at A = 3 steps to A = 2 and rests at 0.93·vhi, but a
       3-tick hold-off read through a two-flop synchroniser judges hi events
       1.1 to 2.2 τ after the step, while the envelope is still 1.09·vhi, so
       the loop steps again to A = 1 and stays 6 dB noisier. At 350 Hz 3τ is
       11 ms against 3 ms.
     - serious
     - the latches are cleared at every step and hi is ignored for at least
       3τ of the channel's own f0, counted from the step.
     - Icarus loop case of a tone just below vhi at its right code, at tick
       0.5, 1 and 2 kHz; the loop bench at the tile's lowest f0
     - not built yet (agc mode)
   * - R3.2
     - In agc mode at A = 6 with a soft tone between the thresholds, lo fires
       about 2800 times a second, and a detector node slewing at 1 nA through
       a std cell's conducting band costs about 13 nW, ten times more near the
       trip point, which the routed power report cannot see.
     - serious
     - every slow node stays inside lvl_det in starved stages with
       hysteresis, and detections are held in starved latches that agc_ctrl
       reads on tick.
     - agc_power row from a transistor transient with a soft tone between
       the thresholds and with a loud one
     - not met: lvl_det keeps its slow nodes inside and holds each
       detection in a latch, yet with benches/agc.sp's tones (split-supply
       run on the schematic, not in CI) lvl_det draws 87 to 149 nW with the
       soft tone and 2.9 µW with a loud one at tt; the likely path, read
       from the netlist, is the latch's OR inputs fighting the clear device
       while an arm node is low; agc_power is on the pending list, and a
       starved source on the OR inputs is the planned fix (design notes,
       agc mode in the channel)
   * - R3.3
     - A skirt tone just below vlo at A = 1 steps up and its settling
       overshoots by 12 to 17 %, so a sample with vhi/vlo under about 2.35
       pumps by 6 dB. Small detector devices give σ(ratio) of 0.3 to 0.5.
     - serious
     - one shared detector slice for both thresholds with about twice the
       channel's linear range, nominal ratio 3.5, at least 2.5 in every
       sample.
     - lvl_det rows over 30 samples at every corner; Icarus loop case of a
       skirt tone at the step-up edge
     - not built yet (agc mode)
   * - R3.4
     - g starting at 1 needs 320 ms of transistor transient before an agc
       bench reaches A = 6, hours a corner at the testmode bench's rate.
     - serious
     - g is loaded from a[2:0] when the loop is enabled and when test falls.
     - agc_attack from A = 6, about 10 ms at every corner; CI time stated
     - partly: agc_ctrl's bench (benches/agc_ctrl_tb.sv, row
       agc_logic_bench) checks the load of a[2:0] at every power-up of its
       rail, which logic_power gives when agc rises and when test falls;
       agc_attack is not built yet
   * - R3.5
     - As a filter-bank tile at 350 Hz two periods are 571 clk cycles against
       the 560-cycle time-out, so every die reads 1023; at 6 kHz one count is
       3 % of f0.
     - serious
     - a static range setting sets the counted periods and scales the
       time-out; the datasheet states test time and accuracy at each f0.
     - testmode rows at the tile's lowest and highest f0
     - not built yet (filter-bank tile)
   * - R3.6
     - With g = 6 under a soft sound, lowering a[2:0] to 3 leaves A at 6,
       because no hi event comes; a = 0 under agc is undefined.
     - minor
     - g clamped to a[2:0] on every tick, never below 1 while a ≥ 1; a = 0
       mutes in either mode.
     - Icarus loop cases of the ceiling lowered and raised under signal, and
       a = 0
     - not built yet (agc mode)
   * - R3.7
     - A loud onset at A = 6 takes five single steps, about 17 ms at a 1 kHz
       tick, with vout up to six times vhi.
     - minor
     - a hi step goes to ceil(g/2) (6, 3, 2, 1).
     - agc_attack; Icarus attack case with its settling time
     - not built yet (agc mode)
   * - R3.8
     - Below about 900 Hz v1 swings more than vout, so a 700 Hz tone of
       83 mVrms at A = 6 overdrives Gm3 while vout stays under vhi.
     - minor
     - a small slice on v1 ORs into hi.
     - Icarus loop case of a 700 Hz tone; lvl_det bench of the v1 threshold
     - not built yet (agc mode)
   * - R4.1
     - Test mode, tt, a die whose kick is 11 mV: the comparator's lag falls
       from 80 to 54 µs across the counted windows, so they read 2 to 4 %
       short, and the code is −2.38 counts and +3.41 %; three of ten samples
       miss. The kick runs 9 to 40 mV over the dice and follows v1's DC
       offset.
     - serious
     - hyst_comp at ±1.1 mV of hysteresis on a 64 nA tail, its latch held
       low while hold is high; the lag trim resized for it; the testmode
       bench prints the kick, the first window's amplitude and the lag. A
       kick of the step's own size is not built.
     - make testmode-mismatch at tt, ss_cold and ff_hot
     - yes, tree of commit 385ef03: 29 of 30 runs give a code, each within
       ±2 counts and ±3 % (design notes, Ten mismatch samples at three
       corners)
   * - R4.2
     - A = 1, tones at 0.85, 1 and 1.18 times f0: at 50 mVrms f0 has fallen
       1.1 to 2.2 % and Q is 3.69 to 3.92; at 100 mVrms f0 has fallen 9 to
       15 % and the gain at the small-signal f0 is down 1.7 to 3 dB, while
       THD at vout stays under 2 % up to 157 to 188 mVrms, because the
       resonator filters its own harmonics. The thd row is not the channel's
       linear input, and a threshold at 0.6 of the 2 % THD level would hold
       vout where f0 has moved about 10 %.
     - serious
     - a level bench states f0, Q and the gain against level at every corner
       and the largest input with f0 within 2 % and the gain at f0 within
       1 dB (own row, at least 40 mVrms); agc mode's upper threshold is set
       at that level
     - level rows at every corner, ``make level-curves``; lvl_det rows in
       agc mode
     - level rows: yes, the clean-clone CI run of commit a78f7c6: 42.7, 38.3 and 50.8 mVrms at
       tt, ss_cold and ff_hot; missed at ss_cold and on the pending list
       with three attempts (design notes, Level window at ss_cold); lvl_det
       not built yet (agc mode)
   * - R4.3
     - vdd to vout at the peak is −27 dB at every corner, about 1.3 nA into
       C1 per volt of vdd, and nothing states it.
     - serious
     - a supply bench at every corner; the dominant path found (the
       gate-drain capacitance of the OTA slices' input devices, whose drains
       ride on vdd) and three attempts made; cascodes with a filtered bias
       that follows vdd are planned and not built
     - supply rows at every corner
     - yes, the clean-clone CI run of commit a78f7c6: −26.1, −26.7 and −25.7 dB at tt,
       ss_cold and ff_hot; missed, on the pending list with its attempts
       (design notes, Supply rejection)
   * - R4.4
     - model_f0 moved to +2.35 to +2.46 % against ±3 %: the block runs took
       the core with the cells around it as schematics, and the tanh's
       Ib/VL was fitted over ±160 mV.
     - serious
     - block runs on the extracted channel; Ib from the saturated ends and VL
       from the slope at zero; the model's f0 shift at 50 mVrms compared with
       the transistors' (own row, within 1 point)
     - model_f0 and model_level_shift at every corner
     - yes, the clean-clone CI run of commit a78f7c6: model_f0 +0.069 to +0.078 %,
       model_level_shift −0.58 to −0.65 points
   * - R4.5
     - Code 1 to 6 under a 10 mVrms tone moves vout's average by 2.1 to
       3.6 mV, the even-order part of the detuning at that level.
     - minor
     - the datasheet states the shift of vout's average when the code
       changes under signal
     - the channel bench prints average_shift_mv; agc_attack in agc mode
     - channel bench: yes, the clean-clone CI run of commit a78f7c6: 0.18 mV at tt under a
       5 mV peak tone; agc_attack not built yet (agc mode)
   * - R4.6
     - f0 under mismatch is stated nowhere, while a bank integrator needs the
       spread from channel to channel.
     - minor
     - the datasheet states f0's mean and σ over the ac bench's 30 samples at
       every corner
     - ac bench samples, in the datasheet
     - yes, the clean-clone CI run of commit a78f7c6 (datasheet, f0 over mismatch)
   * - R4.7
     - ``make layout`` prints Magic DRC errors for filter_core and channel,
       all NBL.d, while the kit's KLayout deck passes, and nothing says why.
     - minor
     - the design notes state which nets meet there and why the kit's deck
       signs off (Magic's count of NBL.d)
     - make layout's printed count and the design note
     - yes: 2 and 4 errors, explained and not cleared
   * - R4.8
     - ss_cold, samples 8 and 9 of the testmode run stop with "Timestep too
       small", so two dice give no code.
     - serious
     - the comparator no longer powers up or resolves with its inputs tied
       (its latch is held low while hold is high)
     - make testmode-mismatch at ss_cold, every sample run
     - yes, tree of commit 385ef03; one run of thirty still stops (design
       notes, Comparator resolving with its inputs tied); open
   * - R5.1
     - agc mode, 30 samples: offsets in the detector, vout's own DC offset and
       the shift of vout's average between codes put the ratio of the two
       thresholds under 2.5 in 8 to 16 % of samples, and can put vlo near
       the detector's own noise.
     - serious
     - detector slices with VLd near VL, large mirrors and reference legs,
       each referred to a slow follower of its own node's DC, both half-waves
       OR-ed; rows on the ratio and on vlo
     - lvl_det bench on the extracted channel at codes 1 and 6, 30 samples
       at every corner; an Icarus skirt-tone case with the worst sample
     - partly: each slice is referred to a follower of its own node's DC
       and both half-waves are OR-ed; the cell alone meets the ratio and vlo
       rows with a tone at f0 at every corner without mismatch
       (benches/lvl_det_f0.sp, clean-clone CI run of commit fb02002); the
       bench on the extracted channel over 30 samples is not built yet
   * - R5.2
     - A = 1, a steady 700 Hz tone of about 80 mVrms: vout sits below vlo
       while v1 reaches vhi after a step to A = 2, so the gain pumps by 6 dB
       at about 14 Hz.
     - serious
     - the v1 slice gets its own lo, OR-ed into lo, so the gain steps up only
       when both nodes are below lo
     - Icarus loop cases of steady tones at 0.5, 0.63 and 0.75·f0 through
       the code edges; the lvl_det bench prints v1's thresholds
     - not built yet (agc mode)
   * - R5.3
     - A die with an 11 mV kick needs 4 to 5 ms more growth before its
       window reaches ten times the comparator's threshold, and the same
       wait puts a 27 mV die where f0 reads 9 to 15 % low.
     - serious
     - counting later dropped; the comparator's threshold brought down to
       about 1.1 mV plus 15 to 40 µs of lag; a kick of well-defined size
       studied by hand and not built (design notes, Kick size)
     - make testmode-mismatch at tt, ss_cold and ff_hot, with each sample's
       kick, window amplitude and first-code time
     - yes, tree of commit 385ef03
   * - R5.4
     - With agc mode, a transistor attack run of about 10 ms at every corner,
       the level bench's tones and the 30-sample detector runs take CI past
       30 minutes.
     - serious
     - agc_attack of 4 ms or less, started first; no step while soft judged
       from the hi latch; the level bench as a short bracketing search on
       the transistors
     - clean-clone CI with agc mode landed, wall time and each bench's time
       stated
     - level bench: yes, the clean-clone CI run of commit a91b02a took
       1193 s on 8 cores (spec 862 s, faults 246 s), inside the 20-minute
       plan; agc mode not built yet
   * - R5.5
     - agc_ctrl counts its hold-off in ticks, which carry no f0, so the
       hold-off does not scale across a filter bank.
     - serious (filter-bank tile)
     - the hold-off from a timer that scales with iref, restarted at each
       step and read on tick
     - Icarus cases at tick 0.5 and 2 kHz with iref at 0.25 and 1 times
       nominal
     - not built yet (agc mode, filter-bank tile)
   * - R5.6
     - The sub-budgets of agc mode add up to 178 nW against a total of 175.
     - minor
     - detectors 8 nW or less, agc_ctrl 16 nW or less, total 175 nW or less
     - agc_power row
     - not met: signoff sim runs of benches/agc.sp on the extracted
       channel (not in CI; design notes, agc mode in the channel) give at tt 240.8 nW
       with a soft tone and 3127 nW with a loud one (212.6 and 3099 nW of
       supply plus 28.2 nW of agc_ctrl from the typical Liberty), because
       the detectors' latches draw 87 nW to 2.9 µW (R3.2); agc_power is on
       the pending list (design notes, agc mode in the channel)
   * - R5.7
     - word_mux follows g as soon as agc rises, while agc_ctrl's isolated
       outputs read 0 until its first load, so Gm1 is off for 1.5 to 6 ms,
       or for good with tick stopped.
     - minor
     - word_mux takes g only after a ready bit from agc_ctrl
     - Icarus and logic cases of agc raised under a tone, at tick 0.5 kHz and
       with tick stopped
     - partly: word_mux passes a[2:0] until ready rises and never dips the
       word while it changes over (rows agc_word_table, agc_word_changeover
       and agc_word_system at every corner, benches/word_mux_cell.sp,
       clean-clone CI run of commit fb02002); the Icarus loop cases are not
       built yet
   * - R5.8
     - The starved latches power up in either state, so the first tick after
       the load can step g down.
     - minor
     - the load at enable and at test fall counts as a step: it clears the
       latches and starts the hold-off
     - Icarus case of test falling in agc mode under silence
     - not built yet (agc mode)
   * - R5.9
     - A starved current comparator needs its trip charge from a small
       overdrive while a tone's peak is above threshold, so thresholds
       measured at DC differ from those a tone sees.
     - minor
     - vhi and vlo measured with tones at 0.5, 1 and 2·f0
     - the lvl_det bench with tones
     - partly: on the cell alone, benches/lvl_det_f0.sp ramps a tone at
       f0 in CI (clean-clone CI run of commit fb02002), and
       benches/lvl_det_cell.sp ramps 0.5 and 2 f0 on vout and 0.5, 1 and
       2 f0 on v1 outside CI, where two runs stop and v1's ratio at 0.5 f0
       at ss_cold is 2.37 (signoff/pending; design notes, The level
       detectors); from vin on the extracted channel not built yet

R2.1 comes from a second reading of the plan against the requirements, and
R2.2 to R2.9 from the second review after the first circuit ran, also done
without simulation in the review itself. R3.1 to R3.8 come from a third
review, of the plan for agc mode and the filter-bank tile, again by reading
and hand calculation alone. R4.1 to R4.8 come from a fourth review, which
read the drawn channel's netlists and the waveforms of separate runs on its
extraction, and R5.1 to R5.9 from a fifth, by reading and hand calculation.
Where a fix belongs to agc mode or the filter-bank tile, its row says so and
no run has been made.
