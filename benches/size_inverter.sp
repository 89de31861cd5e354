em12t inverter and and2 sizing, fanout of 4 at tt, 25 C, 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option noinit

* Wp is held at the P diffusion limit and Wn is swept on the 0.01 um grid.
.param wp=1.25 wn=0.65

* CELLS
.subckt inv a vgnd vnb vpb vpwr y
Xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xp y a vpwr vpb sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

.subckt and2 a b vgnd vnb vpb vpwr x
Xnand_a nand_out a stack vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xnand_b stack b vgnd vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xpull_a nand_out a vpwr vpb sky130_fd_pr__pfet_01v8 w={wp} l=0.15
Xpull_b nand_out b vpwr vpb sky130_fd_pr__pfet_01v8 w={wp} l=0.15
Xout_n x nand_out vgnd vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xout_p x nand_out vpwr vpb sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* SOURCES
Vpwr vpwr 0 1.8
Vsource source 0 pulse(0 1.8 100p 50p 50p 500p 1n)

* INVERTER
* The driver also carries three side loads, so the ramp at inv_in is the
* ramp of a stage at fanout of 4.
Xinv_driver source 0 0 vpwr vpwr inv_in inv
Xinv_side1 inv_in 0 0 vpwr vpwr inv_side1 inv
Xinv_side2 inv_in 0 0 vpwr vpwr inv_side2 inv
Xinv_side3 inv_in 0 0 vpwr vpwr inv_side3 inv
Xinv_test inv_in 0 0 vpwr vpwr inv_out inv
Xinv_load1 inv_out 0 0 vpwr vpwr inv_load1 inv
Xinv_load2 inv_out 0 0 vpwr vpwr inv_load2 inv
Xinv_load3 inv_out 0 0 vpwr vpwr inv_load3 inv
Xinv_load4 inv_out 0 0 vpwr vpwr inv_load4 inv

* AND2, A SWITCHING
Xa_driver source vpwr 0 0 vpwr vpwr a_in and2
Xa_side1 a_in vpwr 0 0 vpwr vpwr a_side1 and2
Xa_side2 a_in vpwr 0 0 vpwr vpwr a_side2 and2
Xa_side3 a_in vpwr 0 0 vpwr vpwr a_side3 and2
Xa_test a_in vpwr 0 0 vpwr vpwr a_out and2
Xa_load1 a_out vpwr 0 0 vpwr vpwr a_load1 and2
Xa_load2 a_out vpwr 0 0 vpwr vpwr a_load2 and2
Xa_load3 a_out vpwr 0 0 vpwr vpwr a_load3 and2
Xa_load4 a_out vpwr 0 0 vpwr vpwr a_load4 and2

* AND2, B SWITCHING
Xb_driver vpwr source 0 0 vpwr vpwr b_in and2
Xb_side1 vpwr b_in 0 0 vpwr vpwr b_side1 and2
Xb_side2 vpwr b_in 0 0 vpwr vpwr b_side2 and2
Xb_side3 vpwr b_in 0 0 vpwr vpwr b_side3 and2
Xb_test vpwr b_in 0 0 vpwr vpwr b_out and2
Xb_load1 vpwr b_out 0 0 vpwr vpwr b_load1 and2
Xb_load2 vpwr b_out 0 0 vpwr vpwr b_load2 and2
Xb_load3 vpwr b_out 0 0 vpwr vpwr b_load3 and2
Xb_load4 vpwr b_out 0 0 vpwr vpwr b_load4 and2

.control
let first = 42
let count = 59
let inv_rise = vector(count)
let inv_fall = vector(count)
let and_rise = vector(count)
let and_fall = vector(count)

* SWEEP
* Measured values leave each transient plot as strings, because a vector
* made with let in that plot is lost when the plot is destroyed.
echo "sweep: wn inv_rise inv_fall and_rise and_fall (um, ps)"
let step = 0
while step < count
  let width = (first + step) / 100
  alterparam wn = $&width
  reset
  tran 1p 1.2n
  meas tran inv_r trig v(inv_in) val=0.9 fall=1 targ v(inv_out) val=0.9 rise=1
  meas tran inv_f trig v(inv_in) val=0.9 rise=1 targ v(inv_out) val=0.9 fall=1
  meas tran a_r trig v(a_in) val=0.9 rise=1 targ v(a_out) val=0.9 rise=1
  meas tran a_f trig v(a_in) val=0.9 fall=1 targ v(a_out) val=0.9 fall=1
  meas tran b_r trig v(b_in) val=0.9 rise=1 targ v(b_out) val=0.9 rise=1
  meas tran b_f trig v(b_in) val=0.9 fall=1 targ v(b_out) val=0.9 fall=1
  let and_r = a_r
  if b_r > a_r
    let and_r = b_r
  end
  let and_f = a_f
  if b_f > a_f
    let and_f = b_f
  end
  set inv_r = "$&inv_r"
  set inv_f = "$&inv_f"
  set and_r = "$&and_r"
  set and_f = "$&and_f"
  destroy all
  setplot const
  let inv_rise[step] = $inv_r * 1e12
  let inv_fall[step] = $inv_f * 1e12
  let and_rise[step] = $and_r * 1e12
  let and_fall[step] = $and_f * 1e12
  let inv_r = inv_rise[step]
  let inv_f = inv_fall[step]
  let and_r = and_rise[step]
  let and_f = and_fall[step]
  echo "sweep: $&width $&inv_r $&inv_f $&and_r $&and_f"
  let step = step + 1
end

* INVERTER CROSSING
let crossing = 0
let step = 1
while step < count
  let before = inv_fall[step - 1] - inv_rise[step - 1]
  let after = inv_fall[step] - inv_rise[step]
  if crossing = 0
    if before >= 0
      if after <= 0
        let crossing = (first + step - 1 + before / (before - after)) / 100
      end
    end
  end
  let step = step + 1
end
if crossing = 0
  echo "bench failed: inverter rise and fall do not cross between 0.42 and 1.00 um"
  quit 1
end
let inv_wn = floor(crossing * 100 + 0.5) / 100
let inv_wp = 1.25
let ratio = inv_wp / crossing
let pick = inv_wn * 100 - first + 0.5
let pick = floor(pick)
let inv_rise_ps = inv_rise[pick]
let inv_fall_ps = inv_fall[pick]

* AND2 SLOWER EDGE
* Equal edges are out of reach with one width per row, so the width with
* the fastest slower edge is taken.
let best = 0
let best_delay = 1e9
let step = 0
while step < count
  let slower = and_rise[step]
  if and_fall[step] > slower
    let slower = and_fall[step]
  end
  if slower < best_delay
    let best = step
    let best_delay = slower
  end
  let step = step + 1
end
let and_wn = (first + best) / 100
let and_wp = 1.25
let and_rise_ps = and_rise[best]
let and_fall_ps = and_fall[best]

* RESULTS
echo "inv_wn_crossing = $&crossing"
echo "inv_ratio = $&ratio"
echo "inv_wn = $&inv_wn"
echo "inv_wp = $&inv_wp"
echo "inv_rise_ps = $&inv_rise_ps"
echo "inv_fall_ps = $&inv_fall_ps"
echo "and2_wn = $&and_wn"
echo "and2_wp = $&and_wp"
echo "and2_rise_ps = $&and_rise_ps"
echo "and2_fall_ps = $&and_fall_ps"

* CHECKS
let mismatch = abs(inv_rise_ps - inv_fall_ps) / (inv_rise_ps + inv_fall_ps) * 2
if mismatch > 0.02
  echo "bench failed: inverter rise and fall differ by more than 2 %"
  quit 1
end
echo "bench passed"
quit 0
.endc
.end
