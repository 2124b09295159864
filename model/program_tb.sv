// Self-checking testbench of the real-number model's program path and READY.
`timescale 1ns / 1ps

module program_tb;

  logic [3:0] a = 4'd0;
  logic       wlen = 1'b0, pgm = 1'b0, strobe = 1'b0;
  logic [7:0] d = 8'd0;
  logic       sense_off, ready;

  finbrak_program dut (.*);

  localparam real IREF = 12e-6;
  localparam real PROGRAM_VOLTS = 2.95;   // least oxide voltage of the selected antifuse
  localparam real UNSELECTED_VOLTS = 2.6; // largest oxide voltage of an unselected antifuse
  localparam int  ROW = 5, COLUMN = 2;

  real vdd = 1.2, vpp = 3.3;
  string parameters;

  // CHECKS
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (condition) $display("ok:   %s", what);
    else begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  // EVENT TIMES
  realtime fire_rose [$], dis_fell [$], ready_rose [$];

  always @(posedge dut.fire) fire_rose.push_back($realtime);
  always @(negedge dut.dis) dis_fell.push_back($realtime);
  always @(posedge ready) ready_rose.push_back($realtime);

  // OXIDE EXTREMES
  // Sampled every nanosecond: the selected antifuse's least while watch_selected is set, the unselected
  // peak while watch_unselected is set, and the unselected peak while the discharge runs.
  bit  watch_selected = 1'b0, watch_unselected = 1'b0;
  real selected_least, unselected_peak, discharge_peak = 0.0;
  realtime selected_first_high;            // first time the selected antifuse reached PROGRAM_VOLTS

  task automatic watch_selected_from_now();
    selected_least = 1e9;
    selected_first_high = -1.0;
    watch_selected = 1'b1;
  endtask

  task automatic watch_unselected_from_now();
    unselected_peak = 0.0;
    watch_unselected = 1'b1;
  endtask

  always #1 begin
    if (watch_selected && dut.selected_oxide < selected_least) selected_least = dut.selected_oxide;
    if (watch_selected && selected_first_high < 0.0 && dut.selected_oxide >= PROGRAM_VOLTS)
      selected_first_high = $realtime;
    if (watch_unselected && dut.unselected_oxide > unselected_peak) unselected_peak = dut.unselected_oxide;
    if (dut.dis && !dut.pa && dut.unselected_oxide > discharge_peak) discharge_peak = dut.unselected_oxide;
  end

  // EXPECTED LEVELS
  function automatic real expected_selected(input real ohms);
    real path, current;
    path = dut.program_switch_ohms + dut.program_driver_ohms + dut.program_column_ohms;
    current = vpp / (ohms + path);
    if (current > dut.program_column_limit) current = dut.program_column_limit;
    return current * ohms;
  endfunction

  function automatic real expected_unselected(input real gate);
    return gate - (vdd - dut.program_precharge_drop + dut.program_boost_ratio * (gate - vdd));
  endfunction

  // Release: FIRE follows STROBE, VWP's linear ramp passes VWPHI's threshold, VWPHI follows, then the discharge.
  function automatic real expected_release();
    real full, start, crossing;
    full = dut.program_vwp_fall_time / 0.8;
    start = dut.program_vwp_fall_delay - full / 2.0;
    if (start < 0.0) start = 0.0;
    crossing = start + full * (vpp - vdd - dut.program_vwphi_above_vdd) / (vpp - vdd);
    return dut.program_strobe_delay + crossing + dut.program_vwphi_delay + dut.program_discharge_delay;
  endfunction

  // PINS
  task automatic program_pins(input logic [3:0] address, input logic [7:0] data);
    a = address;
    d = data;
    pgm = 1'b1;
  endtask

  task automatic end_pulse();
    strobe = 1'b0;
    #100 wlen = 1'b0;
    pgm = 1'b0;
    d = 8'd0;
  endtask

  realtime start;
  real     ron_oxide;

  initial begin
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "program_tb: give the parameter file as +params=FILE");
    void'($value$plusargs("vdd=%g", vdd));
    void'($value$plusargs("vpp=%g", vpp));
    dut.load_parameters(parameters);
    $display("program_tb: %s, VDD %.3f V, VPP %.3f V", parameters, vdd, vpp);

    // PULSE BEFORE READY
    // Supplies on at 100 ns, and a tester that does not wait for READY: pins 0.1 us later, STROBE for 11 us.
    #100 dut.set_supplies(vdd, vpp, IREF);
    start = $realtime;
    #100 program_pins(ROW, 8'h01 << COLUMN);
    watch_selected_from_now();
    watch_unselected_from_now();
    wlen = 1'b1;
    #100 strobe = 1'b1;
    #11000 end_pulse();
    watch_selected = 1'b0;
    watch_unselected = 1'b0;
    check(ready_rose.size() == 1 && near(ready_rose[0] - start, dut.ready_clamp_delay * 1e9, 0.01),
          $sformatf("READY rose %.1f ns after the supplies, the VPP clamp's delay", ready_rose[0] - start));
    check(fire_rose.size() == 1 && fire_rose[0] < ready_rose[0], "FIRE rose before READY");
    check(selected_first_high > ready_rose[0],
          $sformatf("the selected antifuse reached %.2f V %.1f ns after READY, not before", PROGRAM_VOLTS,
                    selected_first_high - ready_rose[0]));
    check(unselected_peak < UNSELECTED_VOLTS, $sformatf("unselected peak %.3f V", unselected_peak));
    #2000;

    // PULSE AT THE MINIMUM TIMES
    // WLEN and STROBE 100 ns apart, so FIRE waits for the ARM delay. The antifuse ruptures to 50 kOhm
    // 5 us into the pulse, and to 3 kOhm 1 ns later, where the column pull-down limits the current.
    program_pins(ROW, 8'h01 << COLUMN);
    #100 wlen = 1'b1;
    start = $realtime;
    #100 strobe = 1'b1;
    watch_unselected_from_now();
    #500 watch_selected_from_now();
    #4500;
    $display("arm_delay = %.4g", dut.arm_delay);
    check(fire_rose.size() == 2 && near(fire_rose[1] - start, dut.program_arm_delay * 1e9, 0.01),
          $sformatf("FIRE %.1f ns after WLEN and PGM, the ARM delay", fire_rose[1] - start));
    $display("selected_blank_oxide = %.4f", dut.selected_oxide);
    check(near(dut.selected_oxide, expected_selected(1e9), 1e-3),
          $sformatf("blank antifuse at %.4f V", dut.selected_oxide));
    check(near(dut.unselected_oxide, expected_unselected(dut.gate_line), 1e-3),
          $sformatf("unselected antifuses at %.4f V on the plateau", dut.unselected_oxide));
    watch_selected = 1'b0;
    $display("selected_least_oxide = %.4f", selected_least);
    check(selected_least >= PROGRAM_VOLTS, "blank antifuse held the program voltage from 0.5 us into the pulse");
    dut.set_resistance(ROW, COLUMN, 50e3);
    #1 ron_oxide = dut.selected_oxide;
    $display("selected_ron_oxide = %.4f", ron_oxide);
    check(near(ron_oxide, expected_selected(50e3), 1e-3), $sformatf("ruptured to 50 kOhm, %.4f V", ron_oxide));
    dut.set_resistance(ROW, COLUMN, 3e3);
    #1 check(near(dut.selected_oxide, dut.program_column_limit * 3e3, 1e-3),
             $sformatf("ruptured to 3 kOhm, %.4f V, at the column's limit", dut.selected_oxide));
    #5998;
    discharge_peak = 0.0;
    end_pulse();
    #400 watch_unselected = 1'b0;
    #600;
    $display("unselected_peak_oxide = %.4f", unselected_peak);
    $display("release_time = %.4g", dut.release_time);
    $display("discharge_peak_oxide = %.4f", discharge_peak);
    check(unselected_peak < UNSELECTED_VOLTS && near(unselected_peak, expected_unselected(vpp), 0.01),
          $sformatf("unselected peak %.4f V, from STROBE rising to 0.5 us after it fell", unselected_peak));
    check(discharge_peak > 0.0 && discharge_peak <= vdd + dut.program_vwphi_above_vdd,
          $sformatf("unselected antifuses at most %.4f V during the discharge", discharge_peak));
    check(near(dut.release_time, expected_release(), 0.2e-9),
          $sformatf("sense released %.1f ns after STROBE fell", dut.release_time * 1e9));
    check(dut.release_time < 380e-9, "release leaves the bias lines 320 ns before the datasheet's 0.7 us");
    check(dut.unselected_oxide == 0.0 && dut.gate_line == 0.0, "row off after the pulse");
    dut.set_resistance(ROW, COLUMN, 1e9);
    #1000;

    // SECOND STROBE SOON AFTER THE FIRST
    program_pins(ROW, 8'h01 << COLUMN);
    #100 wlen = 1'b1;
    #100 strobe = 1'b1;
    #2000 strobe = 1'b0;
    #50 strobe = 1'b1;
    #3000;
    check(fire_rose.size() == 4 && dis_fell.size() >= 3
          && near(fire_rose[3] - dis_fell[dis_fell.size() - 1], dut.program_arm_delay * 1e9, 0.01),
          $sformatf("second FIRE %.1f ns after the discharge cleared, the ARM delay",
                    fire_rose[fire_rose.size() - 1] - dis_fell[dis_fell.size() - 1]));
    end_pulse();
    #1000;

    // INTERLOCK
    program_pins(ROW, 8'h06);
    #100 wlen = 1'b1;
    #100 strobe = 1'b1;
    #1000 check(fire_rose.size() == 4 && dut.vwp == vdd, "two D bits: no FIRE and VWP at VDD");
    end_pulse();
    #100 wlen = 1'b1;
    d = 8'h01 << COLUMN;
    #100 strobe = 1'b1;
    #1000 check(fire_rose.size() == 4 && !sense_off, "PGM low: STROBE ignored and the sense on");
    strobe = 1'b0;
    wlen = 1'b0;
    #1000;

    // VPP BELOW READY'S RELEASE
    dut.set_supplies(vdd, dut.ready_vpp_release - 0.05, IREF);
    #10 check(!ready, "READY low with VPP below its release");
    dut.set_supplies(vdd, (dut.ready_vpp_release + dut.ready_vpp_assert) / 2, IREF);
    #10 check(!ready, "READY stays low between release and assertion");
    dut.set_supplies(vdd, vpp, IREF);
    #10 check(ready, "READY high again at VPP");
    dut.set_supplies(vdd, (dut.ready_vpp_release + dut.ready_vpp_assert) / 2, IREF);
    #10 check(ready, "READY stays high between release and assertion");
    dut.set_supplies(vdd, vpp, dut.ready_iok_threshold * 0.9);
    #10 check(!ready, "READY low without IREF");
    dut.set_supplies(vdd, vpp, IREF);
    #10 check(ready, "READY high with IREF");

    $display("program_tb_failures = %0d", failures);
    if (failures != 0) $fatal(1, "program_tb: %0d checks failed", failures);
    $finish;
  end

endmodule
