em12t_tie_1 power-up: VPWR ramps from 0 V in 1 us
Vpwr vpwr 0 pwl(0 0 1u {vdd} 2u {vdd})
Xtie hi lo 0 0 vpwr vpwr em12t_tie_1
Chi hi 0 10f
Clo lo 0 10f

* Gaps from the rails as a share of VPWR, counted once VPWR passes 1.0 V
Bhi hi_gap 0 V = V(vpwr) > 1.0 ? 100 * (V(vpwr) - V(hi)) / V(vpwr) : 0
Blo lo_gap 0 V = V(vpwr) > 1.0 ? 100 * V(lo) / V(vpwr) : 0

.tran 1n 2u
.meas tran hi_gap_pct max v(hi_gap)
.meas tran lo_gap_pct max v(lo_gap)
.end
