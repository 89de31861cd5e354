sizing bench second simulation, kit inv_1 driving A of kit fa_1 with B low and CIN high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $KIT_INVERTER
.include $KIT_ADDER
.temp 25
.option noinit

* Written apart from scripts/size_cell.py: crossing times are taken with
* "when" and subtracted here, and the ramp is a pwl source. With B low and
* CIN high, COUT follows A and SUM is its inverse.
Vpwr vpwr 0 1.8
Vsource source 0 pwl(0 1.8 200p 1.8 240p 0 1.2n 0 1.24n 1.8 2.2n 1.8)
Xdriver source 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_1
Xunder a 0 vpwr 0 0 vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
Ccout cout 0 10f
Csum sum 0 10f

.control
tran 1p 2.2n
meas tran a_up when v(a)=0.9 rise=1
meas tran a_down when v(a)=0.9 fall=1
meas tran cout_up when v(cout)=0.9 rise=1
meas tran cout_down when v(cout)=0.9 fall=1
meas tran sum_down when v(sum)=0.9 fall=1
meas tran sum_up when v(sum)=0.9 rise=1
let cout_rise_ps = (cout_up - a_up) * 1e12
let cout_fall_ps = (cout_down - a_down) * 1e12
let sum_fall_ps = (sum_down - a_up) * 1e12
let sum_rise_ps = (sum_up - a_down) * 1e12
echo "cout_rise_ps = $&cout_rise_ps"
echo "cout_fall_ps = $&cout_fall_ps"
echo "sum_rise_ps = $&sum_rise_ps"
echo "sum_fall_ps = $&sum_fall_ps"
quit 0
.endc
.end
