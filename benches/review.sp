Finbrak review cases: illegal pins, a ruptured cell, VDD lost in a pulse and power-up with VPP first
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* Checkerboard: row 5 has programmed cells at odd columns, column 2 at even rows
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3
.param case=1

* Case 1: STROBE during a read, PGM during a read, then a program sequence with two D bits.
* Case 2: pulses at row 5, column 2 that A changes, PGM ends and WLEN ends halfway through.
* Case 3: a pulse whose selected antifuse ruptures to 5 kOhm halfway through.
* Case 4: a 10 us pulse that loses VDD 0.5 us before its end, when R_OFF and tunnelling have
* charged the unselected channel nodes of the row for longest.
* Case 5: VPP up first, then VDD over 100 us, with every pin low.
* Cases 1 and 2 run their three sequences 3.6 us apart. Pulses other than case 4's are 1.5 us long.

* A tight truncation-error tolerance, as in the program bench
.option trtol=1

* SUPPLIES
.if (case == 4)
vvdd vdd_source 0 pwl(0 {vdd} 10.6u {vdd} 10.7u 0)
vtester tester 0 pwl(0 {vdd} 10.6u {vdd} 10.7u 0)
vvpp vpp_source 0 {vpp}
.elseif (case == 5)
vvdd vdd_source 0 pwl(0 0 20u 0 120u {vdd})
vtester tester 0 pwl(0 0 20u 0 120u {vdd})
vvpp vpp_source 0 pwl(0 0 10u {vpp})
.else
vvdd vdd_source 0 {vdd}
vtester tester 0 {vdd}
vvpp vpp_source 0 {vpp}
.endif
rvdd vdd_source vdd 0.5
rvpp vpp_source vpp 2

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* PIN DRIVERS
.if (case == 1)
vsaen saen_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0)
vpre_n pre_n_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.5u 0 0.501u {vdd} 3.8u {vdd} 3.801u 0 4.1u 0 4.101u {vdd})
va0 a0_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
va1 a1_in 0 0
va2 a2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
vd2 d2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
vd3 d3_in 0 pwl(0 0 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
vpgm pgm_in 0 pwl(0 0 4.7u 0 4.701u {vdd} 6.2u {vdd} 6.201u 0 7.5u 0 7.501u {vdd} 10.5u {vdd} 10.501u 0)
vwlen wlen_in 0 pwl(0 0 0.6u 0 0.601u {vdd} 3.1u {vdd} 3.101u 0 4.2u 0 4.201u {vdd} 6.7u {vdd} 6.701u 0
+ 7.8u 0 7.801u {vdd} 10.3u {vdd} 10.301u 0)
vstrobe strobe_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 2.6u {vdd} 2.601u 0 8.3u 0 8.301u {vdd} 9.8u {vdd} 9.801u 0)
.elseif (case == 2)
vsaen saen_in 0 0
vpre_n pre_n_in 0 {vdd}
va0 a0_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.85u {vdd} 1.851u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
va1 a1_in 0 pwl(0 0 1.85u 0 1.851u {vdd} 3.5u {vdd} 3.501u 0)
va2 a2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
vd2 d2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0 3.8u 0 3.801u {vdd} 7.1u {vdd} 7.101u 0
+ 7.4u 0 7.401u {vdd} 10.7u {vdd} 10.701u 0)
vd3 d3_in 0 0
vpgm pgm_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 3.3u {vdd} 3.301u 0 3.9u 0 3.901u {vdd} 5.45u {vdd} 5.451u 0
+ 7.5u 0 7.501u {vdd} 10.5u {vdd} 10.501u 0)
vwlen wlen_in 0 pwl(0 0 0.6u 0 0.601u {vdd} 3.1u {vdd} 3.101u 0 4.2u 0 4.201u {vdd} 6.7u {vdd} 6.701u 0
+ 7.8u 0 7.801u {vdd} 9.05u {vdd} 9.051u 0)
vstrobe strobe_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 2.6u {vdd} 2.601u 0 4.7u 0 4.701u {vdd} 6.2u {vdd} 6.201u 0
+ 8.3u 0 8.301u {vdd} 9.8u {vdd} 9.801u 0)
.elseif (case == 5)
vsaen saen_in 0 0
vpre_n pre_n_in 0 0
va0 a0_in 0 0
va1 a1_in 0 0
va2 a2_in 0 0
vd2 d2_in 0 0
vd3 d3_in 0 0
vpgm pgm_in 0 0
vwlen wlen_in 0 0
vstrobe strobe_in 0 0
.elseif (case == 4)
vsaen saen_in 0 0
vpre_n pre_n_in 0 {vdd}
va0 a0_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 12u {vdd} 12.001u 0)
va1 a1_in 0 0
va2 a2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 12u {vdd} 12.001u 0)
vd2 d2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 12u {vdd} 12.001u 0)
vd3 d3_in 0 0
vpgm pgm_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 11.8u {vdd} 11.801u 0)
vwlen wlen_in 0 pwl(0 0 0.6u 0 0.601u {vdd} 11.6u {vdd} 11.601u 0)
vstrobe strobe_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 11.1u {vdd} 11.101u 0)
.else
vsaen saen_in 0 0
vpre_n pre_n_in 0 {vdd}
va0 a0_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0)
va1 a1_in 0 0
va2 a2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0)
vd2 d2_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.5u {vdd} 3.501u 0)
vd3 d3_in 0 0
vpgm pgm_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 3.3u {vdd} 3.301u 0)
vwlen wlen_in 0 pwl(0 0 0.6u 0 0.601u {vdd} 3.1u {vdd} 3.101u 0)
vstrobe strobe_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 2.6u {vdd} 2.601u 0)
.endif
xbsaen saen saen_in tester 0 sg13g2_buf_4
xbpre_n pre_n pre_n_in tester 0 sg13g2_buf_4
xba0 a0 a0_in tester 0 sg13g2_buf_4
xba1 a1 a1_in tester 0 sg13g2_buf_4
xba2 a2 a2_in tester 0 sg13g2_buf_4
xbd2 d2 d2_in tester 0 sg13g2_buf_4
xbd3 d3 d3_in tester 0 sg13g2_buf_4
xbpgm pgm pgm_in tester 0 sg13g2_buf_4
xbwlen wlen wlen_in tester 0 sg13g2_buf_4
xbstrobe strobe strobe_in tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 a1 a2 zero wlen pre_n saen pgm strobe zero zero d2 d3 zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak

* OUTPUT LOADS
xload0 load0 q0 tester 0 sg13g2_buf_1
xload1 load1 q1 tester 0 sg13g2_buf_1
xload2 load2 q2 tester 0 sg13g2_buf_1
xload3 load3 q3 tester 0 sg13g2_buf_1
xload4 load4 q4 tester 0 sg13g2_buf_1
xload5 load5 q5 tester 0 sg13g2_buf_1
xload6 load6 q6 tester 0 sg13g2_buf_1
xload7 load7 q7 tester 0 sg13g2_buf_1
xloadready loadready ready tester 0 sg13g2_buf_1

* STRESS WINDOWS
* The stress measurement judges its limits from the rise of its STROBE node until 0.5 us after
* that node falls, at least 10.5 us later, and takes whole-sequence maxima between the rises of
* its WLEN and PGM nodes. These bench nodes span every event of the case instead.
.if (case == 5)
vwindow window 0 pwl(0 0 1u 0 1.001u 1 124u 1 124.001u 0)
vspan span 0 pwl(0 0 1u 0 1.001u 1 124.5u 1 124.501u 0)
.csparam run_end=125u
.csparam step_limit=50n
.elseif (case == 4)
vwindow window 0 pwl(0 0 0.1u 0 0.101u 1 12u 1 12.001u 0)
vspan span 0 pwl(0 0 0.1u 0 0.101u 1 12.4u 1 12.401u 0)
.csparam run_end=12.6u
.csparam step_limit=20n
.else
vwindow window 0 pwl(0 0 0.1u 0 0.101u 1 10.8u 1 10.801u 0)
vspan span 0 pwl(0 0 0.1u 0 0.101u 1 11.2u 1 11.201u 0)
.csparam run_end=11.4u
.csparam step_limit=20n
.endif
.csparam case_number={case}
.csparam vdd_level={vdd}

.control
set filetype=binary

* RUN
* A relative tolerance of 1e-3 takes 40 % off a run and moves the oxide figures by under 3 mV
* (case 3 at the fast corner). Cases 2, 3 and 5 keep 1e-4, because at 1e-3 they stop with too
* small a time step on node vdd: case 2 as VWP falls after WLEN ends its pulse, case 3 at 2.71 us
* at fast after the FIRE-delay and interlock changes, case 5 as the VPP clamp releases at sf.
if case_number = 2 or case_number = 3 or case_number = 5
  option reltol=1e-4
else
  option reltol=1e-3
end

* Case 3 stops halfway through its pulse and ruptures the selected antifuse.
if case_number = 3
  stop when time = 1.85u
  tran 0.5n $&run_end 0 $&step_limit
  alter @r.xdut.xarray.xaf5_2.roxide[resistance] = 5k
  resume
else
  tran 0.5n $&run_end 0 $&step_limit
end

* A run that stops early gives no figure and leaves no raw file for the stress measurement.
let done = time[length(time) - 1]
if done < run_end - 1n
  echo "Error: the run stopped at $&done s"
  quit
end
write review.raw

* PROGRAMMED CELLS
* An antifuse counts once its oxide has seen 2.95 V at any time. Cases 2 to 4 pulse row 5,
* column 2 on purpose, so that antifuse alone is left out there.
let programmed_cells = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7
    set gate = xdut.xarray.wp{$row}
    set channel = xdut.xarray.ch{$row}_{$column}
    let peak = vecmax(abs(v($gate) - v($channel)))
    let legal = (case_number gt 1) * (case_number lt 5) * ($row eq 5) * ($column eq 2)
    if peak ge 2.95
      if legal = 0
        let programmed_cells = programmed_cells + 1
        echo "review: xaf{$row}_{$column} sees $&peak V"
      end
    end
  end
end
echo "programmed_cells = $&programmed_cells"

* READY AFTER POWER-UP
if case_number = 5
  let half = vdd_level / 2
  let vdd_at_ready = -1
  let vpp_at_ready = -1
  meas tran vdd_at_ready find v(vdd) when v(ready)=$&half rise=1
  meas tran vpp_at_ready find v(vpp) when v(ready)=$&half rise=1
  if vdd_at_ready < 0 or vpp_at_ready < 0
    echo "Error: READY never rises"
  else
    echo "ready_vdd_v = $&vdd_at_ready"
    echo "ready_vpp_v = $&vpp_at_ready"
  end
end
.endc
.end
