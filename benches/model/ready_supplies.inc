* READY's inputs: supply_monitor's VPP thresholds, the reference's IREF-present flag IOK, and vpp_clamp's
* VDD threshold and release delay, each block on supplies of its own
.param vdd=1.2 vpp=3.3

* VPP MONITOR
* IOK is high and HOLD low. vsweep from 0 to 2.8 V takes the monitor's VPP from 3.3 V down to 1.9 V
* and back, so READY releases and then asserts on its own branch, and every point starts from the
* last, as in the low_vpp bench.
vvdd vdd 0 {vdd}
vlow low 0 0
vsweep sweep 0 0
bvpp vpp_monitor 0 v=1.9+abs(v(sweep)-1.4)
xmonitor ready vdd low vpp_monitor vdd 0 supply_monitor

* IREF PRESENT
iiref iref 0 12u
vsaen saen 0 0
xreference iref vclamp vnb vpb iok saen vdd 0 reference

* VPP CLAMP
* VPP is up, and VDD steps from VSS to its level in 10 ns at 0.1 us.
vvpp vpp 0 {vpp}
vclamp_vdd clamp_vdd 0 pwl(0 0 100n 0 110n {vdd})
xclamp hold clamp_vdd vpp 0 vpp_clamp

.csparam vdd_level={vdd}
.csparam vpp_level={vpp}

.control
* READY THRESHOLDS
dc vsweep 0 2.8 5m
let half = vdd_level / 2
meas dc vpp_release find v(vpp_monitor) when v(ready)=$&half fall=1
meas dc vpp_assert find v(vpp_monitor) when v(ready)=$&half rise=1

* IOK THRESHOLD, SAEN LOW AND HIGH
dc iiref 0 12u 20n
let half = vdd_level / 2
meas dc iok_threshold_saen_low when v(iok)=$&half rise=1
alter vsaen dc=$&vdd_level
dc iiref 0 12u 20n
let half = vdd_level / 2
meas dc iok_threshold_saen_high when v(iok)=$&half rise=1

* CLAMP
* The clamp's VDD threshold (its good flag rising) from a DC sweep of the stepped source, then the
* release delay after the step.
dc vclamp_vdd 0 $&vdd_level 2m
let vpp_half = vpp_level / 2
meas dc clamp_vdd_good when v(xclamp.good)=$&vpp_half rise=1
tran 1n 2.5u 0 20n
let vpp_half = vpp_level / 2
meas tran clamp_release_delay trig v(xclamp.good) val=$&vpp_half rise=1 targ v(hold) val=$&vpp_half fall=1
.endc
