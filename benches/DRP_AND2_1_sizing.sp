* DRP_AND2_1 sizing bench

* The runner writes corner.spice (models, temperature, vdd) and cell.spice
* (the schematic with the sizes under test) into the run folder beside this deck.
.include corner.spice
.include cell.spice

* supplies
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0

* clock, 2 ns period, 11 cycles, then three long cycles for the hold test
VCLK clk clk_hold PULSE(0 {vdd} 1n 50p 50p 0.95n 2n 11)
VCLK_HOLD clk_hold 0 PWL(0 0 23n 0 23.05n {vdd} 1023n {vdd} 1023.05n 0
+ 1024n 0 1024.05n {vdd} 1025n {vdd} 1025.05n 0
+ 1026n 0 1026.05n {vdd} 2026n {vdd} 2026.05n 0)

* inputs, changed 0.25 ns after CLK falls
* cycle  0   1   2   3   4   5   6   7   8   9   10  11  12  13
* A      S   1   0   1   S   0   1   S   0   S   1   S   1   S
* B      S   1   0   0   1   1   S   0   S   S   S   S   S   S
* Cycles 1 to 9 are the nine legal vectors. Cycle 10 discharges STK, then
* B_T rises 0.25 ns into the evaluate phase of cycle 11 and is held 1 us.
* Cycles 12 and 13 repeat this for B_F.
VA_T a_t 0 PWL(0 0 2.25n 0 2.3n {vdd} 4.25n {vdd} 4.3n 0 6.25n 0 6.3n {vdd}
+ 8.25n {vdd} 8.3n 0 12.25n 0 12.3n {vdd} 14.25n {vdd} 14.3n 0
+ 20.25n 0 20.3n {vdd} 22.25n {vdd} 22.3n 0
+ 1023.25n 0 1023.3n {vdd} 1025.25n {vdd} 1025.3n 0)
VA_F a_f 0 PWL(0 0 4.25n 0 4.3n {vdd} 6.25n {vdd} 6.3n 0
+ 10.25n 0 10.3n {vdd} 12.25n {vdd} 12.3n 0
+ 16.25n 0 16.3n {vdd} 18.25n {vdd} 18.3n 0)
VB_T b_t 0 PWL(0 0 2.25n 0 2.3n {vdd} 4.25n {vdd} 4.3n 0
+ 8.25n 0 8.3n {vdd} 12.25n {vdd} 12.3n 0
+ 23.25n 0 23.3n {vdd} 1023.25n {vdd} 1023.3n 0)
VB_F b_f 0 PWL(0 0 4.25n 0 4.3n {vdd} 8.25n {vdd} 8.3n 0
+ 14.25n 0 14.3n {vdd} 16.25n {vdd} 16.3n 0
+ 1026.25n 0 1026.3n {vdd} 2026.25n {vdd} 2026.3n 0)

* cell under test
XDUT a_t a_f b_t b_f clk vgnd vnb vpb vpwr y_t y_f DRP_AND2_1

* output loads
CLOAD_T y_t 0 5f
CLOAD_F y_f 0 5f

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.tran 5p 2027n 0 20p
.csparam vdd=vdd

.control
set num_threads=1
run

let low = 0.1*vdd
let high = 0.9*vdd
let half = 0.5*vdd
echo "levels vdd $&vdd"

* check each vector in its own cycle
let k = 1
while k <= 9
  let t0 = 2n*k
  let pre_from = t0 + 0.5n
  let pre_to = t0 + 1n
  let ev_from = t0 + 1n
  let ev_to = t0 + 2n
  let sample = t0 + 1.5n
  let td = t0 + 0.9n
  let reset_td = t0 + 1.9n

  meas tran in_a_t find v(a_t) at=$&sample
  meas tran in_a_f find v(a_f) at=$&sample
  meas tran in_b_t find v(b_t) at=$&sample
  meas tran in_b_f find v(b_f) at=$&sample

  meas tran pre_y_t max v(y_t) from=$&pre_from to=$&pre_to
  meas tran pre_y_f max v(y_f) from=$&pre_from to=$&pre_to
  meas tran pre_dyn_t min v(xdut.dyn_t) from=$&pre_from to=$&pre_to
  meas tran pre_dyn_f min v(xdut.dyn_f) from=$&pre_from to=$&pre_to

  meas tran ev_y_t max v(y_t) from=$&ev_from to=$&ev_to
  meas tran ev_y_f max v(y_f) from=$&ev_from to=$&ev_to
  meas tran ev_dyn_t min v(xdut.dyn_t) from=$&ev_from to=$&ev_to
  meas tran ev_dyn_f min v(xdut.dyn_f) from=$&ev_from to=$&ev_to

  echo "vector $&k in_a_t $&in_a_t in_a_f $&in_a_f in_b_t $&in_b_t in_b_f $&in_b_f"
  echo "vector $&k pre_y_t $&pre_y_t pre_y_f $&pre_y_f pre_dyn_t $&pre_dyn_t pre_dyn_f $&pre_dyn_f"
  echo "vector $&k ev_y_t $&ev_y_t ev_y_f $&ev_y_f ev_dyn_t $&ev_dyn_t ev_dyn_f $&ev_dyn_f"

  * time an output only in a cycle where it rises
  if ev_y_t > half
    meas tran delay_t trig v(clk) val=$&half rise=1 td=$&td targ v(y_t) val=$&half rise=1 td=$&td
    meas tran reset_t trig v(clk) val=$&half fall=1 td=$&reset_td targ v(y_t) val=$&half fall=1 td=$&reset_td
    echo "vector $&k delay_t $&delay_t reset_t $&reset_t"
    unlet delay_t reset_t
  end
  if ev_y_f > half
    meas tran delay_f trig v(clk) val=$&half rise=1 td=$&td targ v(y_f) val=$&half rise=1 td=$&td
    meas tran reset_f trig v(clk) val=$&half fall=1 td=$&reset_td targ v(y_f) val=$&half fall=1 td=$&reset_td
    echo "vector $&k delay_f $&delay_f reset_f $&reset_f"
    unlet delay_f reset_f
  end

  * forget this cycle so that a failed measurement cannot reuse it
  unlet in_a_t in_a_f in_b_t in_b_f
  unlet pre_y_t pre_y_f pre_dyn_t pre_dyn_f
  unlet ev_y_t ev_y_f ev_dyn_t ev_dyn_f
  let k = k + 1
end

* hold with only the keepers, B_T then B_F
meas tran hold_b_t_dyn_t min v(xdut.dyn_t) from=23.1n to=1023n
meas tran hold_b_t_dyn_f min v(xdut.dyn_f) from=23.1n to=1023n
meas tran hold_b_f_dyn_t min v(xdut.dyn_t) from=1026.1n to=2026n
meas tran hold_b_f_dyn_f min v(xdut.dyn_f) from=1026.1n to=2026n
echo "hold b_t dyn_t $&hold_b_t_dyn_t dyn_f $&hold_b_t_dyn_f"
echo "hold b_f dyn_t $&hold_b_f_dyn_t dyn_f $&hold_b_f_dyn_f"

echo "bench complete"
.endc

.end
