em12t_inv_1 cross-check, committed schematic driven by an ideal ramp into four copies of itself
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/em12t_inv_1.spice
.temp 25
.option noinit

Vpwr vpwr 0 1.8
* A 60 ps ramp (0 to 100%) stands in for the fanout-of-4 driver of the sizing bench.
Vin in 0 pwl(0 0 100p 0 160p 1.8 600p 1.8 660p 0 1.2n 0)
Xdut in 0 0 vpwr vpwr out em12t_inv_1
Xload1 out 0 0 vpwr vpwr load1 em12t_inv_1
Xload2 out 0 0 vpwr vpwr load2 em12t_inv_1
Xload3 out 0 0 vpwr vpwr load3 em12t_inv_1
Xload4 out 0 0 vpwr vpwr load4 em12t_inv_1

.control
tran 1p 1.2n
meas tran fall_s trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran rise_s trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
let fall_ps = fall_s * 1e12
let rise_ps = rise_s * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
quit 0
.endc
.end
