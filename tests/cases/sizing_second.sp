sizing bench second simulation, kit inv_1 driving kit inv_1 into 10 fF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $KIT_INVERTER
.temp 25
.option noinit

* Written apart from scripts/size_cell.py: crossing times are taken with
* "when" and subtracted here, and the ramp is a pwl source.
Vpwr vpwr 0 1.8
Vsource source 0 pwl(0 1.8 200p 1.8 240p 0 1.2n 0 1.24n 1.8 2.2n 1.8)
Xdriver source 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_1
Xunder a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
Cload y 0 10f

.control
tran 1p 2.2n
meas tran a_up when v(a)=0.9 rise=1
meas tran y_down when v(y)=0.9 fall=1
meas tran a_down when v(a)=0.9 fall=1
meas tran y_up when v(y)=0.9 rise=1
let fall_ps = (y_down - a_up) * 1e12
let rise_ps = (y_up - a_down) * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
quit 0
.endc
.end
