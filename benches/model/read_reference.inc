.include cells.inc
.include sg13g2_stdcell.spice
.param vdd=1.2 vpp=3.3 reference_input=12u
.csparam reference_input={reference_input}
.csparam supply={vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 {reference_input}
riref iref 0 10meg

* REFERENCE AND BLOCKING BIAS
* SAEN rises at 5 ns from the operating point with SAEN low.
vsaen saen_source 0 dc 0 pwl(0 0 5n 0 5.1n {vdd})
xbufsaen saen saen_source tester 0 sg13g2_buf_4
xreference iref vclamp vnb vpb iok saen vdd 0 reference
xbias vgbm vpp 0 blocking_bias

* EIGHT COLUMNS
* Each column's sense amplifier without its cells, precharged: the clamp from VDD into a bitline of
* about 50 fF (the drawn wire, 16 access devices and the column driver) held by its sink, and the
* reference source in triode. The bitlines follow VCLAMP, as in a read. The drawn column's wire is
* on each line.
vsense_load sense_load 0 {vdd}
xclampload sense_load vclamp bitline_load 0 sg13_lv_nmos w=8u l=1u ng=4 m=8
xsinkload bitline_load vnb 0 0 sg13_lv_nmos w=14u l=3u ng=7 m=8
xsourceload sense_load vpb vdd vdd sg13_lv_pmos w=2u l=2u m=8
xbitlineload bitline_load 0 cparasitic c=400f
xwirenb vnb 0 cparasitic c=79f
xwireclamp vclamp 0 cparasitic c=23f
xwirepb vpb 0 cparasitic c=11f

* CHARGE PULSES
* 20 fC into VCLAMP at 500 ns, 20 fC into VPB at 600 ns, 100 fC into VNB at 700 ns and 150 fC into
* VCLAMP at 800 ns, about what eight precharging columns give it, each in 0.2 ns
iclamp_pulse 0 vclamp pwl(0 0 500n 0 500.01n 100u 500.2n 100u 500.21n 0 800n 0 800.01n 750u 800.2n 750u 800.21n 0)
isource_pulse 0 vpb pwl(0 0 600n 0 600.01n 100u 600.2n 100u 600.21n 0)
iclamp_shift 0 vclamp dc 0
isink_pulse 0 vnb pwl(0 0 700n 0 700.01n 500u 700.2n 500u 700.21n 0)

.control
op
let idle = -i(vvdd)
set idle = $&idle
let vpp_current = -i(vvpp)
set vpp_current = $&vpp_current

tran 50p 890n 0 0.5n

* SUPPLY CURRENT AND SETTLING AFTER SAEN
* Each line's settling is the last time it was more than 1% away from its level at 495 ns.
meas tran enabled avg i(vvdd) from=450n to=495n
let reference_current = -enabled
foreach line vnb vclamp vpb
  meas tran final_$line find v($line) at=495n
  let outside = abs(v($line) / final_$line - 1) gt 0.01
  let outside_$line = vecmax(time * outside * (time lt 495n))
end
let bias_settle = vecmax(outside_vnb) - 5.05n
let settle_clamp = vecmax(outside_vclamp) - 5.05n
let settle_source = vecmax(outside_vpb) - 5.05n
if settle_clamp gt bias_settle
  let bias_settle = settle_clamp
end
if settle_source gt bias_settle
  let bias_settle = settle_source
end

* LINE RESPONSES
* Peak excursion and the time to fall to 1/e of it, for each pulse. VNB's excursion 0.3 ns after the
* VCLAMP pulse is its direct coupling from VCLAMP.
meas tran clamp_base find v(vclamp) at=499n
meas tran clamp_sink_base find v(vnb) at=499n
meas tran clamp_peak max v(vclamp) from=500n to=510n
meas tran clamp_sink_early find v(vnb) at=500.5n
let clamp_rise = clamp_peak - clamp_base
let clamp_fallen = clamp_base + clamp_rise / exp(1)
meas tran clamp_decay when v(vclamp)=$&clamp_fallen fall=1 from=500.3n
let clamp_coupling = (clamp_sink_early - clamp_sink_base) / clamp_rise

meas tran source_base find v(vpb) at=599n
meas tran source_peak max v(vpb) from=600n to=610n
let source_rise = source_peak - source_base
let source_fallen = source_base + source_rise / exp(1)
meas tran source_decay when v(vpb)=$&source_fallen fall=1 from=600.3n

meas tran sink_base find v(vnb) at=699n
meas tran sink_peak max v(vnb) from=700n to=710n
let sink_rise = sink_peak - sink_base
let sink_fallen = sink_base + sink_rise / exp(1)
meas tran sink_decay when v(vnb)=$&sink_fallen fall=1 from=700.3n

meas tran large_base find v(vclamp) at=799n
meas tran large_sink_base find v(vnb) at=799n
meas tran large_peak max v(vclamp) from=800n to=810n
meas tran large_sink_early find v(vnb) at=800.5n
let large_rise = large_peak - large_base
let large_coupling = (large_sink_early - large_sink_base) / large_rise

let clamp_capacitance = 20f / clamp_rise
let clamp_time = clamp_decay - 500.1n
let source_capacitance = 20f / source_rise
let source_time = source_decay - 600.1n
let sink_capacitance = 100f / sink_rise
let sink_time = sink_decay - 700.1n

set reference_current = $&reference_current
set bias_settle = $&bias_settle
set clamp_capacitance = $&clamp_capacitance
set clamp_time = $&clamp_time
set clamp_coupling = $&clamp_coupling
set large_coupling = $&large_coupling
set large_rise = $&large_rise
set source_capacitance = $&source_capacitance
set source_time = $&source_time
set sink_capacitance = $&sink_capacitance
set sink_time = $&sink_time

* DC TRACKING OF VNB, VCLAMP LIFTED BY 1 uA
alter vsaen dc = $&supply
op
let sink_level = v(vnb)
let clamp_level = v(vclamp)
set sink_level = $&sink_level
set clamp_level = $&clamp_level
alter iclamp_shift dc = 1u
op
let tracking = (v(vnb) - $sink_level) / (v(vclamp) - $clamp_level)
set tracking = $&tracking

echo "read_clamp_sink_tracking = $tracking"
echo "read_reference_input = $&reference_input"
echo "read_reference_current = $reference_current"
echo "read_reference_idle_current = $idle"
echo "read_bias_vpp_current = $vpp_current"
echo "read_bias_settle = $bias_settle"
echo "read_clamp_line_capacitance = $clamp_capacitance"
echo "read_clamp_line_time = $clamp_time"
echo "read_clamp_sink_coupling = $clamp_coupling"
echo "read_clamp_sink_coupling_large = $large_coupling"
echo "read_clamp_large_excursion = $large_rise"
echo "read_source_line_capacitance = $source_capacitance"
echo "read_source_line_time = $source_time"
echo "read_sink_line_capacitance = $sink_capacitance"
echo "read_sink_line_time = $sink_time"
.endc
