supply_monitor: READY thresholds on a slow VPP sweep, IOK gating, supply current
.include typical.inc
.include ../../cells/supply_monitor.spice
.include sg13g2_stdcell.spice

* SUPPLIES
* VPP ramps at 3.3 mV/us, so the divider lag stays near 1 mV.
vdd VDD 0 {vdd}
vddmon vdd_monitor VDD 0
vpp vpp_src 0 pwl(0 0 1m {vpp} 1.2m {vpp} 2.2m 0)
rvpp vpp_src VPP 10

* IOK FROM THE REFERENCE
viok iok_in 0 pwl(0 0 1.1m 0 1.1001m {vdd} 1.15m {vdd} 1.1501m 0)
xiok IOK iok_in VDD 0 sg13g2_inv_1

* MONITOR AND LOAD
xmon READY IOK 0 VPP vdd_monitor 0 supply_monitor
xload ready_load READY VDD 0 sg13g2_inv_1
xcready READY 0 cparasitic c=10f

.control
save READY IOK VPP VDD vddmon#branch vpp#branch xmon.tail xmon.good xmon.mirror xmon.tap_fall xmon.tap_rise xmon.sense xmon.ref xmon.out
tran 1u 2.2m 0 1u

let vh = v(vdd)[0]
let half = vh / 2
meas tran assert_vpp find v(vpp) when v(ready)=$&half rise=1
meas tran release_vpp find v(vpp) when v(ready)=$&half fall=last
meas tran iok_low_ready max v(ready) from=1.11m to=1.15m
meas tran iok_high_ready min v(ready) from=1.16m to=1.2m
meas tran vpp_current avg vpp#branch from=1.16m to=1.2m
meas tran vdd_current avg vddmon#branch from=1.16m to=1.2m
let monitor_ua = -1e6 * (vpp_current + vdd_current)
print monitor_ua
meas tran tap_max max v(xmon.tap_fall) from=0 to=2.2m
meas tran tail_v find v(xmon.tail) at=1.18m
meas tran good_v find v(xmon.good) at=1.18m
meas tran ready_glitch max v(ready) from=0 to=0.5m
.endc

.end
