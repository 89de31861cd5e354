em12t sizing bench, {title}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}
{includes}
.temp {temperature}
.option noinit

* SUPPLY AND IDEAL RAMP
* The kit inverter between the ramp and each switching input inverts, so the
* inputs rise at 0.2 ns and fall half a period later.
Vpwr vpwr 0 {supply}
Vsource source 0 pulse({supply} 0 200p {ramp}p {ramp}p {width}p {period}p)
