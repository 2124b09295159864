// Real-number model of finbrak's program path, its interlock and READY.
`timescale 1ns / 1ps

module finbrak_program (
  input  logic [3:0] a,
  input  logic       wlen, pgm, strobe,
  input  logic [7:0] d,
  output logic       sense_off,   // high while PGM or the discharge holds the sense and precharge off
  output logic       ready
);

  localparam real NS = 1e9;          // model seconds to simulator time
  localparam real RAMP_STEP = 0.1;   // ns between VWP updates on a ramp
  localparam real BLANK_OHMS = 1e9;

  // PARAMETERS
  // Interlock and gate supply
  real program_arm_delay;            // ARM rising to ARM delayed, s
  real program_strobe_delay;         // STROBE to FIRE, s
  real program_vwp_rise_delay;       // FIRE rising to VWP halfway from VDD to VPP, s
  real program_vwp_rise_time;        // VWP from 10 to 90 % of VDD to VPP, s
  real program_vwp_fall_delay;       // FIRE falling to VWP halfway from VPP to VDD, s
  real program_vwp_fall_time;        // VWP from 90 to 10 % of VPP to VDD, s
  real program_vwphi_above_vdd;      // VWPHI's threshold on VWP less VDD, V
  real program_vwphi_delay;          // VWP crossing VWPHI's threshold to VWPHI, s
  real program_discharge_delay;      // PA falling to DIS clearing, s
  // Selected cell's path
  real program_switch_ohms;          // VWP's switch from VPP
  real program_driver_ohms;          // row driver from VWP to the gate line
  real program_column_ohms;          // BM, AT and the column pull-down below its limit
  real program_column_limit;         // column pull-down's current limit, A
  // Unselected cells on the programmed row
  real program_precharge_drop;       // VDD less the channel node's precharge, V
  real program_boost_ratio;          // channel node's rise over the gate line's rise
  // READY
  real ready_vpp_assert;             // VPP that asserts READY, V
  real ready_vpp_release;            // VPP that releases READY, V
  real ready_iok_threshold;          // IREF that raises IOK, A
  real ready_clamp_vdd;              // VDD that the VPP clamp takes as good, V
  real ready_clamp_delay;            // VDD good to the VPP clamp's release, s

  // SUPPLIES AND ANTIFUSES
  real vdd = 0.0, vpp = 0.0, iref = 0.0;
  real resistance [16][8];
  int  resistance_version = 0;

  initial
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 8; column++)
        resistance[row][column] = BLANK_OHMS;

  // FIGURES
  real selected_oxide = 0.0;         // selected antifuse, gate line less channel node, V
  real unselected_oxide = 0.0;       // inhibited antifuses of the programmed row, V
  real arm_delay = 0.0;              // last ARM rise to ARM delayed, s
  real release_time = 0.0;           // last STROBE fall to the sense's release, s
  real vwp = 0.0;                    // gate supply rail, V
  real gate_line = 0.0;              // selected row's gate line, V

  // PARAMETER FILE
  function automatic bit set_parameter(input string name, input real value);
    set_parameter = 1'b1;
    if      (name == "program_arm_delay")       program_arm_delay = value;
    else if (name == "program_strobe_delay")    program_strobe_delay = value;
    else if (name == "program_vwp_rise_delay")  program_vwp_rise_delay = value;
    else if (name == "program_vwp_rise_time")   program_vwp_rise_time = value;
    else if (name == "program_vwp_fall_delay")  program_vwp_fall_delay = value;
    else if (name == "program_vwp_fall_time")   program_vwp_fall_time = value;
    else if (name == "program_vwphi_above_vdd") program_vwphi_above_vdd = value;
    else if (name == "program_vwphi_delay")     program_vwphi_delay = value;
    else if (name == "program_discharge_delay") program_discharge_delay = value;
    else if (name == "program_switch_ohms")     program_switch_ohms = value;
    else if (name == "program_driver_ohms")     program_driver_ohms = value;
    else if (name == "program_column_ohms")     program_column_ohms = value;
    else if (name == "program_column_limit")    program_column_limit = value;
    else if (name == "program_precharge_drop")  program_precharge_drop = value;
    else if (name == "program_boost_ratio")     program_boost_ratio = value;
    else if (name == "ready_vpp_assert")        ready_vpp_assert = value;
    else if (name == "ready_vpp_release")       ready_vpp_release = value;
    else if (name == "ready_iok_threshold")     ready_iok_threshold = value;
    else if (name == "ready_clamp_vdd")         ready_clamp_vdd = value;
    else if (name == "ready_clamp_delay")       ready_clamp_delay = value;
    else set_parameter = 1'b0;
  endfunction

  localparam int PARAMETER_COUNT = 20;
  string parameter_names [PARAMETER_COUNT] = '{
    "program_arm_delay", "program_strobe_delay", "program_vwp_rise_delay", "program_vwp_rise_time",
    "program_vwp_fall_delay", "program_vwp_fall_time", "program_vwphi_above_vdd", "program_vwphi_delay",
    "program_discharge_delay", "program_switch_ohms", "program_driver_ohms", "program_column_ohms",
    "program_column_limit", "program_precharge_drop", "program_boost_ratio", "ready_vpp_assert",
    "ready_vpp_release", "ready_iok_threshold", "ready_clamp_vdd", "ready_clamp_delay"};

  function automatic bit has_prefix(input string name, input string prefix);
    return name.len() >= prefix.len() && name.substr(0, prefix.len() - 1) == prefix;
  endfunction

  // Lines are "name value" with # comments. Names of other prefixes belong to the read path.
  task load_parameters(input string path);
    integer file, count;
    string  line, name, extra;
    real    value;
    bit     found [PARAMETER_COUNT];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "finbrak_program: cannot open the parameter file %s", path);
    foreach (found[index]) found[index] = 1'b0;
    while ($fgets(line, file) != 0) begin
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name = "";
      count = $sscanf(line, "%s %g %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "finbrak_program: %s: unparsable line '%s'", path, line);
      if (!has_prefix(name, "program_") && !has_prefix(name, "ready_")) continue;
      if (!set_parameter(name, value)) $fatal(1, "finbrak_program: %s: unknown parameter %s", path, name);
      foreach (parameter_names[index])
        if (parameter_names[index] == name) found[index] = 1'b1;
    end
    $fclose(file);

    foreach (found[index])
      if (!found[index]) $fatal(1, "finbrak_program: %s has no parameter %s", path, parameter_names[index]);
    if (program_vwp_rise_time <= 0.0 || program_vwp_fall_time <= 0.0)
      $fatal(1, "finbrak_program: %s: VWP's ramp times must be positive", path);
    if (ready_vpp_assert <= ready_vpp_release)
      $fatal(1, "finbrak_program: %s: READY asserts at %g V, not above its release at %g V", path,
             ready_vpp_assert, ready_vpp_release);
  endtask

  task set_supplies(input real vdd_volts, input real vpp_volts, input real iref_amps);
    vdd = vdd_volts;
    vpp = vpp_volts;
    iref = iref_amps;
  endtask

  task set_resistance(input integer row, input integer column, input real ohms);
    if (row < 0 || row > 15 || column < 0 || column > 7 || ohms <= 0.0)
      $fatal(1, "finbrak_program: no antifuse %0d, %0d of %g Ohm", row, column, ohms);
    resistance[row][column] = ohms;
    resistance_version++;
  endtask

  // READY
  // VPP good with hysteresis, IREF present, and the VPP clamp released once VDD has been good for its delay
  logic vpp_good = 1'b0;
  logic iref_present = 1'b0;
  logic vdd_good = 1'b0;
  logic clamp_hold = 1'b1;           // VPP clamp holding the level shifters off
  realtime vdd_good_since;

  always @(vpp, ready_vpp_assert, ready_vpp_release)
    if (vpp >= ready_vpp_assert) vpp_good = 1'b1;
    else if (vpp < ready_vpp_release) vpp_good = 1'b0;

  always @(iref, ready_iok_threshold) iref_present = iref >= ready_iok_threshold;
  always @(vdd, ready_clamp_vdd) vdd_good = vdd >= ready_clamp_vdd;

  always @(vdd_good)
    if (!vdd_good) clamp_hold = 1'b1;
    else begin
      vdd_good_since = $realtime;
      fork
        begin
          #(ready_clamp_delay * NS);
          if (vdd_good && $realtime - vdd_good_since >= ready_clamp_delay * NS - 1e-3) clamp_hold = 1'b0;
        end
      join_none
    end

  assign ready = vpp_good & iref_present & ~clamp_hold;

  // INTERLOCK
  // FIRE = PGM and WLEN and STROBE and exactly one D bit and ARM delayed,
  // ARM = WLEN and PGM and (FIRE or not (PA or DIS)), PA = FIRE or VWPHI
  logic       fire = 1'b0, pa, dis = 1'b0, arm, arm_delayed = 1'b0, strobe_seen = 1'b0, vwphi = 1'b0;
  logic       latch_hold;
  logic [3:0] row_address = 4'd0;    // latched A
  logic [7:0] data = 8'd0;           // latched D
  logic       single;
  realtime    arm_since, pa_low_since, strobe_fell_at = -1.0;

  assign latch_hold = pa | dis;
  assign pa = fire | vwphi;
  assign arm = wlen & pgm & (fire | ~latch_hold);
  assign single = $onehot(data);

  always @*
    if (!latch_hold) begin
      row_address = a;
      data = d;
    end

  always @(strobe) strobe_seen <= #(program_strobe_delay * NS) strobe;

  // The delay runs on ARM's rising edge only, and ARM falling clears it at once.
  always @(posedge arm) begin
    arm_since = $realtime;
    fork
      begin
        #(program_arm_delay * NS);
        if (arm && $realtime - arm_since >= program_arm_delay * NS - 1e-3) begin
          arm_delayed = 1'b1;
          arm_delay = ($realtime - arm_since) / NS;
        end
      end
    join_none
  end

  always @(negedge arm) arm_delayed = 1'b0;

  always @* fire = pgm & wlen & strobe_seen & single & arm_delayed;

  // DIS is set by FIRE and cleared once PA has been low for the discharge delay.
  always @(posedge fire) dis = 1'b1;

  always @(negedge pa) begin
    pa_low_since = $realtime;
    fork
      begin
        #(program_discharge_delay * NS);
        if (!pa && $realtime - pa_low_since >= program_discharge_delay * NS - 1e-3) dis = 1'b0;
      end
    join_none
  end

  // ROWS AND COLUMNS
  logic [15:0] row_on;               // ROWON, and WL
  logic        enable;               // column drivers on
  logic [7:0]  pull_down, pull_up;   // bitline to VSS through the limit, or to VDD

  assign row_on = (wlen | latch_hold) ? 16'b1 << row_address : 16'b0;
  assign enable = pgm | dis;
  assign pull_down = enable ? ((data & {8{single}}) | {8{dis & ~pa}}) : 8'b0;
  assign pull_up = enable ? ~pull_down : 8'b0;

  // SENSE
  assign sense_off = pgm | dis;

  always @(negedge strobe) strobe_fell_at = $realtime;

  always @(negedge sense_off)
    if (strobe_fell_at >= 0.0) begin
      release_time = ($realtime - strobe_fell_at) / NS;
      strobe_fell_at = -1.0;
    end

  // GATE SUPPLY
  // FIRE switches VWP to VPP unless the VPP clamp holds the level shifters off. Each ramp is linear at
  // the slope of its 10 to 90 % time and is placed so that it passes halfway at its delay after FIRE.
  logic supply_fire, to_vpp = 1'b0, vwp_high;
  real  vwp_goal;

  assign supply_fire = fire & ~clamp_hold;

  function automatic real ramp_start(input real delay, input real ten_to_ninety);
    ramp_start = delay - ten_to_ninety / 0.8 / 2.0;
    if (ramp_start < 0.0) ramp_start = 0.0;
  endfunction

  always @(supply_fire)
    if (supply_fire) to_vpp <= #(ramp_start(program_vwp_rise_delay, program_vwp_rise_time) * NS) 1'b1;
    else             to_vpp <= #(ramp_start(program_vwp_fall_delay, program_vwp_fall_time) * NS) 1'b0;

  always @* vwp_goal = to_vpp ? vpp : vdd;

  always begin
    wait (vwp != vwp_goal);
    // VWP follows a supply step at once, and ramps only between VDD and VPP.
    if ((vwp < vdd && vwp < vwp_goal) || (vwp > vpp && vwp > vwp_goal) || vpp <= vdd)
      vwp = vwp_goal;
    else if (vwp < vwp_goal)
      vwp = min(vwp_goal, vwp + (vpp - vdd) * 0.8 / (program_vwp_rise_time * NS) * RAMP_STEP);
    else
      vwp = max(vwp_goal, vwp - (vpp - vdd) * 0.8 / (program_vwp_fall_time * NS) * RAMP_STEP);
    if (vwp != vwp_goal) #(RAMP_STEP);
  end

  always @(vwp, vdd, program_vwphi_above_vdd) vwp_high = vwp > vdd + program_vwphi_above_vdd;
  always @(vwp_high) vwphi <= #(program_vwphi_delay * NS) vwp_high;

  function automatic real min(input real x, input real y);
    return x < y ? x : y;
  endfunction

  function automatic real max(input real x, input real y);
    return x > y ? x : y;
  endfunction

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // SELECTED ANTIFUSE
  // Its current passes VWP's switch, the row driver, the oxide and the column, and the column
  // pull-down limits it: oxide = R x min(VWP / (R + R_path), I_limit).
  int  selected_column;
  logic selected;                    // a row on and one bitline pulled low under the latched D bit
  real cell_ohms, cell_current;

  always @* begin
    selected_column = 0;
    for (int column = 0; column < 8; column++)
      if (data[column]) selected_column = column;
  end

  always @(vwp, row_on, pull_down, data, row_address, clamp_hold, resistance_version,
           program_switch_ohms, program_driver_ohms, program_column_ohms, program_column_limit) begin
    selected = |row_on && single && pull_down[selected_column] && !clamp_hold;
    cell_ohms = resistance[row_address][selected_column];
    cell_current = selected ?
        min(vwp / (cell_ohms + program_switch_ohms + program_driver_ohms + program_column_ohms), program_column_limit) : 0.0;
    gate_line = |row_on && !clamp_hold ? vwp - cell_current * (program_switch_ohms + program_driver_ohms) : 0.0;
    selected_oxide = cell_current * cell_ohms;
  end

  // UNSELECTED ANTIFUSES
  // Their channel nodes precharge to VDD less a threshold through AT and BM while the row is on with the
  // gate line at or below VDD, rise by the boost ratio with the gate line above VDD, and are emptied to
  // VSS by the discharge.
  logic unselected, discharging, precharging;
  real  channel = 0.0, channel_base = 0.0, gate_base = 0.0;

  assign unselected = |row_on && enable;
  assign discharging = unselected && dis && !pa;

  always @(gate_line, unselected, discharging, pull_up, vdd) begin
    precharging = unselected && |pull_up && !discharging && gate_line <= vdd;
    if (discharging) begin
      channel_base = 0.0;
      gate_base = gate_line;
    end else if (precharging) begin
      channel_base = vdd - program_precharge_drop;
      gate_base = gate_line;
    end
    channel = max(0.0, channel_base + program_boost_ratio * (gate_line - gate_base));
    unselected_oxide = unselected ? abs(gate_line - channel) : 0.0;
  end

endmodule
