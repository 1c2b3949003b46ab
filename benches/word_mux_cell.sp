Shrellow word_mux and logic_power, gain word cases, rail switching and leakage

.include ../build/xschem/word_mux.spice
.include ../build/xschem/logic_power.spice

* Every cell has its own supply source, so each leakage is read apart.
vtable vdd_table 0 {vdd}
vmux vdd_mux 0 {vdd}
vpower vdd_power 0 {vdd}

* word table
* A binary count over the nine inputs of a lone word_mux, one case a
* microsecond, with a0 to a2, c0 to c2, ready, test and agc from the LSB up.
vt_a0 t_a0 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
vt_a1 t_a1 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
vt_a2 t_a2 0 pulse(0 {vdd} 4u 20n 20n 3.98u 8u)
vt_c0 t_c0 0 pulse(0 {vdd} 8u 20n 20n 7.98u 16u)
vt_c1 t_c1 0 pulse(0 {vdd} 16u 20n 20n 15.98u 32u)
vt_c2 t_c2 0 pulse(0 {vdd} 32u 20n 20n 31.98u 64u)
vt_ready t_ready 0 pulse(0 {vdd} 64u 20n 20n 63.98u 128u)
vt_test t_test 0 pulse(0 {vdd} 128u 20n 20n 127.98u 256u)
vt_agc t_agc 0 pulse(0 {vdd} 256u 20n 20n 255.98u 512u)
xtable t_a2 t_a1 t_a0 t_agc t_test t_ready t_c2 t_c1 t_c0 t_w2 t_w1 t_w0 t_g2 t_g1 t_g0 t_en vdd_table 0 word_mux
ct_w2 t_w2 0 10f
ct_w1 t_w1 0 10f
ct_w0 t_w0 0 10f

* word_mux and logic_power together
* The word a is 4. agc rises at 20, 120 and 430 us and falls at 100 and 320 us,
* and test rises at 200 us and falls at 240 us, so every change-over happens
* with g = 3 or g = 1, which share no bit with a. Ticks come every 10 us, far
* faster than the real 0.5 to 2 kHz, because every gate here is static.
va2 a2 0 {vdd}
va1 a1 0 0
va0 a0 0 0
vagc agc 0 pwl(0u 0 20u 0 20.02u {vdd} 100u {vdd} 100.02u 0 120u 0 120.02u {vdd} 320u {vdd} 320.02u 0
+ 430u 0 430.02u {vdd})
vtest test 0 pwl(0u 0 200u 0 200.02u {vdd} 240u {vdd} 240.02u 0)
vc2 c2_plan 0 pwl(0u 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0 140u 0 140.02u {vdd} 180u {vdd} 180.02u 0 260u 0
+ 260.02u {vdd} 300u {vdd} 300.02u 0 440u 0 440.02u {vdd})
vc1 c1_plan 0 pwl(0u 0 80u 0 80.02u {vdd} 120u {vdd} 120.02u 0 180u 0 180.02u {vdd} 240u {vdd} 240.02u 0)
vc0 c0_plan 0 pwl(0u 0 80u 0 80.02u {vdd} 120u {vdd} 120.02u 0 180u 0 180.02u {vdd} 240u {vdd} 240.02u 0
+ 300u 0 300.02u {vdd} 430u {vdd} 430.02u 0)
vclear clear_plan 0 pwl(0u 0 45u 0 45.02u {vdd} 65u {vdd} 65.02u 0 185u 0 185.02u {vdd} 195u {vdd} 195.02u 0 305u 0
+ 305.02u {vdd} 315u {vdd} 315.02u 0)
vrestart restart_plan 0 pwl(0u 0 45u 0 45.02u {vdd} 65u {vdd} 65.02u 0 145u 0 145.02u {vdd} 165u {vdd} 165.02u 0 265u 0
+ 265.02u {vdd} 285u {vdd} 285.02u 0)
vready ready_plan 0 pwl(0u 0 60u 0 60.02u {vdd} 120u {vdd} 120.02u 0 160u 0 160.02u {vdd} 240u {vdd} 240.02u 0
+ 280u 0 280.02u {vdd} 430u {vdd} 430.02u 0 450u 0 450.02u {vdd})
vforce force 0 pwl(0u 0 210u 0 210.02u {vdd} 235u {vdd} 235.02u 0)
vtick tick 0 pwl(0u 0 10u 0 10.02u {vdd} 15u {vdd} 15.02u 0 20u 0 20.02u {vdd} 25u {vdd} 25.02u 0 30u 0
+ 30.02u {vdd} 35u {vdd} 35.02u 0 40u 0 40.02u {vdd} 45u {vdd} 45.02u 0 50u 0 50.02u {vdd}
+ 55u {vdd} 55.02u 0 60u 0 60.02u {vdd} 65u {vdd} 65.02u 0 70u 0 70.02u {vdd} 75u {vdd}
+ 75.02u 0 80u 0 80.02u {vdd} 85u {vdd} 85.02u 0 90u 0 90.02u {vdd} 95u {vdd} 95.02u 0 100u 0
+ 100.02u {vdd} 105u {vdd} 105.02u 0 110u 0 110.02u {vdd} 115u {vdd} 115.02u 0 120u 0
+ 120.02u {vdd} 125u {vdd} 125.02u 0 130u 0 130.02u {vdd} 135u {vdd} 135.02u 0 140u 0
+ 140.02u {vdd} 145u {vdd} 145.02u 0 150u 0 150.02u {vdd} 155u {vdd} 155.02u 0 160u 0
+ 160.02u {vdd} 165u {vdd} 165.02u 0 170u 0 170.02u {vdd} 175u {vdd} 175.02u 0 180u 0
+ 180.02u {vdd} 185u {vdd} 185.02u 0 190u 0 190.02u {vdd} 195u {vdd} 195.02u 0 200u 0
+ 200.02u {vdd} 205u {vdd} 205.02u 0 210u 0 210.02u {vdd} 215u {vdd} 215.02u 0 220u 0
+ 220.02u {vdd} 225u {vdd} 225.02u 0 230u 0 230.02u {vdd} 235u {vdd} 235.02u 0 240u 0
+ 240.02u {vdd} 245u {vdd} 245.02u 0 250u 0 250.02u {vdd} 255u {vdd} 255.02u 0 260u 0
+ 260.02u {vdd} 265u {vdd} 265.02u 0 270u 0 270.02u {vdd} 275u {vdd} 275.02u 0 280u 0
+ 280.02u {vdd} 285u {vdd} 285.02u 0 290u 0 290.02u {vdd} 295u {vdd} 295.02u 0 300u 0
+ 300.02u {vdd} 305u {vdd} 305.02u 0 310u 0 310.02u {vdd} 315u {vdd} 315.02u 0 320u 0
+ 320.02u {vdd} 325u {vdd} 325.02u 0 330u 0 330.02u {vdd} 335u {vdd} 335.02u 0 340u 0
+ 340.02u {vdd} 345u {vdd} 345.02u 0 350u 0 350.02u {vdd} 355u {vdd} 355.02u 0 360u 0
+ 360.02u {vdd} 365u {vdd} 365.02u 0 370u 0 370.02u {vdd} 375u {vdd} 375.02u 0 380u 0
+ 380.02u {vdd} 385u {vdd} 385.02u 0 390u 0 390.02u {vdd} 395u {vdd} 395.02u 0)
vhi hi 0 pwl(0u 0 24u 0 24.02u {vdd} 31u {vdd} 31.02u 0 52u 0 52.02u {vdd} 59u {vdd} 59.02u 0 150u 0
+ 150.02u {vdd} 157u {vdd} 157.02u 0 210u 0 210.02u {vdd} 235u {vdd} 235.02u 0 290u 0
+ 290.02u {vdd} 297u {vdd} 297.02u 0)
vlo lo 0 pwl(0u 0 33u 0 33.02u {vdd} 44u {vdd} 44.02u 0 171u 0 171.02u {vdd} 182u {vdd} 182.02u 0 210u 0
+ 210.02u {vdd} 235u {vdd} 235.02u 0 304u 0 304.02u {vdd} 316u {vdd} 316.02u 0)
vdone done 0 pwl(0u 0 70u 0 70.02u {vdd} 90u {vdd} 90.02u 0 190u 0 190.02u {vdd} 199u {vdd} 199.02u 0 210u 0
+ 210.02u {vdd} 235u {vdd} 235.02u 0 270u 0 270.02u {vdd} 276u {vdd} 276.02u 0)

* agc_ctrl outputs
* The controller cannot drop its outputs before its own reset or rail does,
* so each follows its plan scaled by en, the earliest it could fall. From 210
* to 235 us, with en low, force holds all of them high to check the isolation.
bc2 c2_a 0 v = v(c2_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))
bc1 c1_a 0 v = v(c1_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))
bc0 c0_a 0 v = v(c0_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))
bclear clear_a 0 v = v(clear_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))
brestart restart_a 0 v = v(restart_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))
bready ready_a 0 v = v(ready_plan) * v(en) / v(vdd_mux) + v(force) * (1 - v(en) / v(vdd_mux))

xmux a2 a1 a0 agc test ready c2 c1 c0 w2 w1 w0 g2 g1 g0 en vdd_mux 0 word_mux
xpower en tick hi lo done c2_a c1_a c0_a clear_a restart_a ready_a vdda tick_a hi_a lo_a done_a rst_n
+ c2 c1 c0 clear restart ready vdd_power 0 logic_power

* agc_ctrl's rail, 1 pF and 12 nA at 1.2 V
vrail vdda rail 0
crail rail 0 1p
rrail rail 0 100meg

* bank decoder, processor and wiring
cw2 w2 0 10f
cw1 w1 0 10f
cw0 w0 0 10f
cg2 g2 0 10f
cg1 g1 0 10f
cg0 g0 0 10f
cen en 0 20f

.control
save all vmux#branch vpower#branch vrail#branch
* A 50 ns step limit: with 100 ns the run stopped at 200 us at tt on a
* timestep too small.
tran 100n 512u 0 50n
let vdd = v(vdd_mux)[0]
let half = vdd / 2

* change-overs
* With a = 4 the word is 0 only if its highest bit is low, in w or in g.
let w_top = (v(w2) gt v(w1)) * v(w2) + (v(w2) le v(w1)) * v(w1)
let w_top = (w_top gt v(w0)) * w_top + (w_top le v(w0)) * v(w0)
let g_top = (v(g2) gt v(g1)) * v(g2) + (v(g2) le v(g1)) * v(g1)
let g_top = (g_top gt v(g0)) * g_top + (g_top le v(g0)) * v(g0)
let glitches = 0
let word_floor = vdd
compose events values 20u 60u 100u 120u 160u 200u 240u 280u 320u 430u 450u
let k = 0
while k < length(events)
  let t0 = events[k] - 0.1u
  let t1 = events[k] + 5u
  meas tran w_low min w_top from=$&t0 to=$&t1
  meas tran g_low min g_top from=$&t0 to=$&t1
  if w_low < half
    let glitches = glitches + 1
  end
  if g_low < half
    let glitches = glitches + 1
  end
  if w_low < word_floor
    let word_floor = w_low
  end
  if g_low < word_floor
    let word_floor = g_low
  end
  let k = k + 1
end

* rail and reset after each rise of en
let reset_margin = 1
let rail_time = 0
let reset_time = 0
let rail_level = 0.9 * vdd
compose rises values 20u 120u 240u 430u
let k = 0
while k < length(rises)
  let t0 = rises[k]
  let t1 = rises[k] + 9u
  meas tran rail_up when v(vdda)=rail_level rise=1 from=$&t0 to=$&t1
  meas tran reset_up when v(rst_n)=half rise=1 from=$&t0 to=$&t1
  if rail_up - t0 > rail_time
    let rail_time = rail_up - t0
  end
  if reset_up - t0 > reset_time
    let reset_time = reset_up - t0
  end
  if reset_up - rail_up < reset_margin
    let reset_margin = reset_up - rail_up
  end
  let k = k + 1
end
meas tran rail_off_v find v(vdda) at=429u

* leakage, settled, with en low and then high
meas tran i_mux_off avg i(vmux) from=400u to=425u
meas tran i_power_off avg i(vpower) from=400u to=425u
meas tran i_mux_on avg i(vmux) from=480u to=511u
meas tran i_power_all avg i(vpower) from=480u to=511u
meas tran i_rail avg i(vrail) from=480u to=511u

let t_rail_ns = 1e9 * rail_time
let t_reset_us = 1e6 * reset_time
let reset_margin_ns = 1e9 * reset_margin
let i_word_mux_off_pa = -1e12 * i_mux_off
let i_word_mux_on_pa = -1e12 * i_mux_on
let i_logic_power_off_pa = -1e12 * i_power_off
let i_logic_power_on_pa = -1e12 * (i_power_all + i_rail)
let p_word_mux_pw = vdd * (i_word_mux_off_pa + i_word_mux_on_pa) / 2
print glitches word_floor t_rail_ns t_reset_us reset_margin_ns rail_off_v
print i_word_mux_off_pa i_word_mux_on_pa p_word_mux_pw i_logic_power_off_pa i_logic_power_on_pa

* every case, 0.8 us into each microsecond
* linearize starts a new plot that takes no scalar along, so the run's end is
* read from its time axis here
linearize
let finished = time[length(time) - 1] ge 511.9u
let half = v(vdd_mux)[0] / 2
let word_errors = 0
let system_errors = 0
let en_errors = 0
let isolation_errors = 0
let reset_errors = 0
let j = 0
while j < 512
  let n = 10 * j + 8

  let sel = v(t_agc)[n] gt half and v(t_test)[n] lt half and v(t_ready)[n] gt half
  let want2 = sel * (v(t_c2)[n] gt half) + (1 - sel) * (v(t_a2)[n] gt half)
  let want1 = sel * (v(t_c1)[n] gt half) + (1 - sel) * (v(t_a1)[n] gt half)
  let want0 = sel * (v(t_c0)[n] gt half) + (1 - sel) * (v(t_a0)[n] gt half)
  let miss = (want2 ne (v(t_w2)[n] gt half)) + (want1 ne (v(t_w1)[n] gt half)) + (want0 ne (v(t_w0)[n] gt half))
  let miss = miss + (want2 ne (v(t_g2)[n] gt half)) + (want1 ne (v(t_g1)[n] gt half)) + (want0 ne (v(t_g0)[n] gt half))
  if miss > 0
    let word_errors = word_errors + 1
  end
  if (v(t_agc)[n] gt half and v(t_test)[n] lt half) ne (v(t_en)[n] gt half)
    let en_errors = en_errors + 1
  end

  let on = v(agc)[n] gt half and v(test)[n] lt half
  if on ne (v(en)[n] gt half)
    let en_errors = en_errors + 1
  end
  let miss = ((on and v(tick)[n] gt half) ne (v(tick_a)[n] gt half)) + ((on and v(hi)[n] gt half) ne (v(hi_a)[n] gt half))
  let miss = miss + ((on and v(lo)[n] gt half) ne (v(lo_a)[n] gt half)) + ((on and v(done)[n] gt half) ne (v(done_a)[n] gt half))
  let miss = miss + ((on and v(c2_a)[n] gt half) ne (v(c2)[n] gt half)) + ((on and v(c1_a)[n] gt half) ne (v(c1)[n] gt half))
  let miss = miss + ((on and v(c0_a)[n] gt half) ne (v(c0)[n] gt half)) + ((on and v(clear_a)[n] gt half) ne (v(clear)[n] gt half))
  let miss = miss + ((on and v(restart_a)[n] gt half) ne (v(restart)[n] gt half)) + ((on and v(ready_a)[n] gt half) ne (v(ready)[n] gt half))
  if miss > 0
    let isolation_errors = isolation_errors + 1
  end
  if not on and v(rst_n)[n] gt half
    let reset_errors = reset_errors + 1
  end
  let sel = on and v(ready_a)[n] gt half
  let want2 = sel * (v(c2_a)[n] gt half) + (1 - sel) * (v(a2)[n] gt half)
  let want1 = sel * (v(c1_a)[n] gt half) + (1 - sel) * (v(a1)[n] gt half)
  let want0 = sel * (v(c0_a)[n] gt half) + (1 - sel) * (v(a0)[n] gt half)
  let miss = (want2 ne (v(w2)[n] gt half)) + (want1 ne (v(w1)[n] gt half)) + (want0 ne (v(w0)[n] gt half))
  let miss = miss + (want2 ne (v(g2)[n] gt half)) + (want1 ne (v(g1)[n] gt half)) + (want0 ne (v(g0)[n] gt half))
  if miss > 0
    let system_errors = system_errors + 1
  end
  let j = j + 1
end
* A run that stopped early counts every case as wrong.
if not finished
  let word_errors = 512
  let system_errors = 512
end
print word_errors system_errors en_errors isolation_errors reset_errors
.endc

.end
