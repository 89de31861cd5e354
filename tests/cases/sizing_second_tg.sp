sizing bench second simulation, em12t_fatg_1 driven on A with B low and CIN high, every input on its own kit inv_1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $KIT_INVERTER
.include $OUR_ADDER
.temp 25
.option noinit

* Written apart from scripts/size_cell.py: crossing times are taken with
* "when" and subtracted here, the ramp is a pwl source, and the energy is the
* integral of the power of the four supplies over one period. B's inverter
* has its input at 1.8 V and CIN's at 0 V, so B is low and CIN is high. COUT
* follows A and SUM inverts it.
Vramp ramp 0 pwl(0 1.8 200p 1.8 240p 0 1.2n 0 1.24n 1.8 2.2n 1.8)
Vhigh high 0 1.8
Vdrive_a supply_a 0 1.8
Vdrive_b supply_b 0 1.8
Vdrive_cin supply_cin 0 1.8
Vcell supply_cell 0 1.8
Xdrive_a ramp 0 0 supply_a supply_a a sky130_fd_sc_hd__inv_1
Xdrive_b high 0 0 supply_b supply_b b sky130_fd_sc_hd__inv_1
Xdrive_cin 0 0 0 supply_cin supply_cin cin sky130_fd_sc_hd__inv_1
Xunder a b cin cout sum 0 0 supply_cell supply_cell em12t_fatg_1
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
meas tran cout_up_low when v(cout)=0.36 rise=1
meas tran cout_up_high when v(cout)=1.44 rise=1
meas tran cout_down_high when v(cout)=1.44 fall=1
meas tran cout_down_low when v(cout)=0.36 fall=1
meas tran sum_up_low when v(sum)=0.36 rise=1
meas tran sum_up_high when v(sum)=1.44 rise=1
meas tran sum_down_high when v(sum)=1.44 fall=1
meas tran sum_down_low when v(sum)=0.36 fall=1
let power = -1.8 * (i(vdrive_a) + i(vdrive_b) + i(vdrive_cin) + i(vcell))
meas tran joules integ power from=100p to=2.1n
let cout_rise_ps = (cout_up - a_up) * 1e12
let cout_fall_ps = (cout_down - a_down) * 1e12
let sum_fall_ps = (sum_down - a_up) * 1e12
let sum_rise_ps = (sum_up - a_down) * 1e12
let cout_slew_rise_ps = (cout_up_high - cout_up_low) * 1e12
let cout_slew_fall_ps = (cout_down_low - cout_down_high) * 1e12
let sum_slew_rise_ps = (sum_up_high - sum_up_low) * 1e12
let sum_slew_fall_ps = (sum_down_low - sum_down_high) * 1e12
let energy_fJ = joules * 1e15
echo "cout_rise_ps = $&cout_rise_ps"
echo "cout_fall_ps = $&cout_fall_ps"
echo "sum_rise_ps = $&sum_rise_ps"
echo "sum_fall_ps = $&sum_fall_ps"
echo "cout_slew_rise_ps = $&cout_slew_rise_ps"
echo "cout_slew_fall_ps = $&cout_slew_fall_ps"
echo "sum_slew_rise_ps = $&sum_slew_rise_ps"
echo "sum_slew_fall_ps = $&sum_slew_fall_ps"
echo "energy_fJ = $&energy_fJ"
quit 0
.endc
.end
