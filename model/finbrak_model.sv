// Real-number model of the finbrak macro: the read path here, the program path in finbrak_program.
`timescale 1ns / 1fs

module finbrak_model (
  input  logic [3:0] a,
  input  logic       wlen, pre_n, saen, pgm, strobe,
  input  logic [7:0] d,
  output logic [7:0] q,
  output logic       ready
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 8;
  localparam real STEP = 10e-12;         // integration step (s)

  // PARAMETERS
  // Levels
  real vdd_level;                        // VDD of the parameters' corner (V)
  real bitline_level;                    // V_BL, bitline while the clamp conducts I_B (V)
  real precharge_level;                  // sense node held by the precharge (V)
  real release_kick;                     // sense-node step as the precharge lets go (V)
  real bottom_level;                     // sense node of a blank column, settled (V)
  real middle_level;                     // sense node 0.1 V above the threshold, where the output stage starts (V)
  real inverter_threshold;               // sense node at which Q crosses VDD/2 (V)
  real clamp_knee;                       // sense node below which the clamp leaves saturation (V)
  // Currents, referred to reference_input
  real reference_input;                  // IREF at which the currents were taken (A)
  real sink_current;                     // I_B, bitline sink at V_BL (A)
  real source_current;                   // I_P, reference source at the threshold (A)
  real sense_offset;                     // sense offset added to the trip current (A)
  real source_saturation;                // source's saturation voltage (V)
  real source_gain;                      // relative change of I_P per volt of VPB fall (1/V)
  real sink_gain;                        // relative change of I_B per volt of VNB rise (1/V)
  real sink_conductance;                 // relative change of I_B per volt of bitline rise (1/V)
  real clamp_transconductance;           // clamp current per volt of bitline fall (A/V)
  real clamp_drain_feedback;             // bitline fall per volt of sense-node fall (V/V)
  // Sense node
  real sense_capacitance;                // own capacitance at the middle level (F)
  real sense_precharged_capacitance;     // own capacitance at the precharge level (F)
  real source_coupling;                  // sense node into VPB, source saturated (F)
  real source_triode_coupling;           // added at the precharge level, source in triode (F)
  real source_channel_charge;            // charge into VPB as the source leaves triode (C)
  real clamp_coupling;                   // sense node into VCLAMP above the knee (F)
  real clamp_triode_charge;              // charge into VCLAMP below the knee (C)
  real sink_triode_charge;               // charge into VNB below the knee (C)
  real source_sense_coupling;            // VPB into the sense node, middle level (F)
  real source_sense_precharged_coupling; // VPB into the sense node, precharge level (F)
  real sink_sense_coupling;              // VNB into the sense node, middle level (F)
  real sink_sense_precharged_coupling;   // VNB into the sense node, precharge level (F)
  real precharge_time;                   // time constant of the precharge (s)
  real output_charge;                    // charge the sense node loses below the middle level until SB rises (C)
  real output_delay;                     // SB rising to Q falling (s)
  // Bitline and cells
  real bitline_capacitance;              // bitline, no row selected (F)
  real cell_capacitance;                 // added by the selected cell (F)
  real clamp_follow_capacitance;         // bitline charge per volt of VCLAMP that the clamp supplies (F)
  real bitline_clamp_coupling;           // bitline into VCLAMP while it stands above the clamp's level (F)
  real bitline_sink_coupling;            // bitline into VNB while it stands above the clamp's level (F)
  real path_resistance;                  // R_path at V_BL: AT, BM and the gate line's share (Ohm)
  real path_cutoff;                      // bitline level at which AT cuts the path off (V)
  real cell_off_resistance;              // unselected access device at V_BL (Ohm)
  real gate_resistance;                  // gate line's path to VDD, shared by the row (Ohm)
  real select_charge;                    // charge into the bitline as the word line rises (C)
  real gate_line_charge;                 // charge into the bitline as the gate line rises (C)
  // Bias lines
  real clamp_line_capacitance;           // VCLAMP with eight precharged columns (F)
  real clamp_line_time;                  // its time constant (s)
  real source_line_capacitance;          // VPB (F)
  real source_line_time;                 // its time constant (s)
  real sink_line_capacitance;            // VNB (F)
  real sink_line_time;                   // its time constant (s)
  real clamp_sink_coupling;              // VNB step per VCLAMP step, small steps (V/V)
  real clamp_sink_coupling_large;        // the same for a precharge-sized step (V/V)
  real clamp_large_excursion;            // VCLAMP step of the large figure (V)
  real clamp_sink_tracking;              // VNB per volt of VCLAMP, settled (V/V)
  real bias_settle_time;                 // bias lines within 1% after SAEN rises (s)
  // Timing and supply currents
  real word_line_delay;                  // WLEN to the word line (s)
  real precharge_delay;                  // PRE_N to the array's precharge (s)
  real gate_line_delay;                  // word line to the gate line (s)
  real reference_current;                // reference with SAEN high, IREF included (A)
  real reference_idle_current;           // reference with SAEN low (A)
  real bias_vpp_current;                 // blocking bias from VPP (A)

  // SUPPLIES AND ANTIFUSES
  real vdd_volts, vpp_volts, iref_amps;
  real resistance [0:ROWS*COLUMNS-1];    // antifuse of row r, column c at r * COLUMNS + c (Ohm)
  real column_leakage [0:COLUMNS-1];     // leakage of all of a column's cells at V_BL (A)
  bit loaded, supplied;

  // STATE
  real sense [0:COLUMNS-1];              // sense node SN (V)
  real bitline [0:COLUMNS-1];            // bitline BL (V)
  real cell_current [0:COLUMNS-1];       // selected cell's current into its bitline (A)
  real drained [0:COLUMNS-1];            // charge lost below the middle level, negative when unarmed (C)
  bit  q_low [0:COLUMNS-1];              // output stage low
  realtime q_fall_at [0:COLUMNS-1];      // when a falling Q reaches VDD/2 (ns)
  real clamp_line, source_line, sink_line;  // VCLAMP, VPB and VNB from their levels (V)
  real clamp_rate, source_rate, sink_rate;  // their slopes (V/s)
  real read_vdd_current;                 // read path's supply current from VDD (A)
  real read_vpp_current;                 // read path's supply current from VPP (A)
  realtime sense_on_since;               // when SAEN last reached the array (ns)
  bit read_invalid;                      // a word line rose before the bias lines settled

  // PROGRAM PATH AND READY
  logic sense_off;
  finbrak_program program_path (.a(a), .wlen(wlen), .pgm(pgm), .strobe(strobe), .d(d),
                                .sense_off(sense_off), .ready(ready));

  // PARAMETER FILE
  localparam int MAX_LINES = 512;
  string file_names [0:MAX_LINES-1];
  real file_values [0:MAX_LINES-1];
  int file_count;

  function automatic real parameter_value(input string name);
    for (int k = 0; k < file_count; k++)
      if (file_names[k] == name) return file_values[k];
    $fatal(1, "finbrak_model: the parameter file has no %s", name);
    return 0.0;
  endfunction

  task automatic read_parameter_file(input string path);
    string line, name, extra;
    real value;
    int file, count, number;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "finbrak_model: cannot open the parameter file %s", path);
    file_count = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "finbrak_model: %s line %0d is not 'name value': %s", path, number, line);
      if (file_count == MAX_LINES) $fatal(1, "finbrak_model: %s has more than %0d parameters", path, MAX_LINES);
      file_names[file_count] = name;
      file_values[file_count] = value;
      file_count++;
    end
    $fclose(file);
  endtask

  task load_parameters(input string path);
    read_parameter_file(path);
    vdd_level = parameter_value("vdd");
    bitline_level = parameter_value("bitline_level");
    precharge_level = parameter_value("precharge_level");
    release_kick = parameter_value("release_kick");
    bottom_level = parameter_value("bottom_level");
    middle_level = parameter_value("middle_level");
    inverter_threshold = parameter_value("inverter_threshold");
    clamp_knee = parameter_value("clamp_knee");
    reference_input = parameter_value("reference_input");
    sink_current = parameter_value("sink_current");
    source_current = parameter_value("source_current");
    sense_offset = parameter_value("sense_offset");
    source_saturation = parameter_value("source_saturation");
    source_gain = parameter_value("source_gain");
    sink_gain = parameter_value("sink_gain");
    sink_conductance = parameter_value("sink_conductance");
    clamp_transconductance = parameter_value("clamp_transconductance");
    clamp_drain_feedback = parameter_value("clamp_drain_feedback");
    sense_capacitance = parameter_value("sense_capacitance");
    sense_precharged_capacitance = parameter_value("sense_precharged_capacitance");
    source_coupling = parameter_value("source_coupling");
    source_triode_coupling = parameter_value("source_triode_coupling");
    source_channel_charge = parameter_value("source_channel_charge");
    clamp_coupling = parameter_value("clamp_coupling");
    clamp_triode_charge = parameter_value("clamp_triode_charge");
    sink_triode_charge = parameter_value("sink_triode_charge");
    source_sense_coupling = parameter_value("source_sense_coupling");
    source_sense_precharged_coupling = parameter_value("source_sense_precharged_coupling");
    sink_sense_coupling = parameter_value("sink_sense_coupling");
    sink_sense_precharged_coupling = parameter_value("sink_sense_precharged_coupling");
    precharge_time = parameter_value("precharge_time");
    output_charge = parameter_value("output_charge");
    output_delay = parameter_value("output_delay");
    bitline_capacitance = parameter_value("bitline_capacitance");
    cell_capacitance = parameter_value("cell_capacitance");
    clamp_follow_capacitance = parameter_value("clamp_follow_capacitance");
    bitline_clamp_coupling = parameter_value("bitline_clamp_coupling");
    bitline_sink_coupling = parameter_value("bitline_sink_coupling");
    path_resistance = parameter_value("path_resistance");
    path_cutoff = parameter_value("path_cutoff");
    cell_off_resistance = parameter_value("cell_off_resistance");
    gate_resistance = parameter_value("gate_resistance");
    select_charge = parameter_value("select_charge");
    gate_line_charge = parameter_value("gate_line_charge");
    clamp_line_capacitance = parameter_value("clamp_line_capacitance");
    clamp_line_time = parameter_value("clamp_line_time");
    source_line_capacitance = parameter_value("source_line_capacitance");
    source_line_time = parameter_value("source_line_time");
    sink_line_capacitance = parameter_value("sink_line_capacitance");
    sink_line_time = parameter_value("sink_line_time");
    clamp_sink_coupling = parameter_value("clamp_sink_coupling");
    clamp_sink_coupling_large = parameter_value("clamp_sink_coupling_large");
    clamp_large_excursion = parameter_value("clamp_large_excursion");
    clamp_sink_tracking = parameter_value("clamp_sink_tracking");
    bias_settle_time = parameter_value("bias_settle_time");
    word_line_delay = parameter_value("word_line_delay");
    precharge_delay = parameter_value("precharge_delay");
    gate_line_delay = parameter_value("gate_line_delay");
    reference_current = parameter_value("reference_current");
    reference_idle_current = parameter_value("reference_idle_current");
    bias_vpp_current = parameter_value("bias_vpp_current");
    if (source_current <= 0 || sink_current <= source_current || sense_capacitance <= 0 || output_charge <= 0
        || source_line_time <= 0 || clamp_line_time <= 0 || sink_line_time <= 0 || precharge_time <= 0
        || clamp_knee <= bottom_level || path_cutoff <= bitline_level || reference_input <= 0)
      $fatal(1, "finbrak_model: the parameters in %s are not those of a working sense amplifier", path);
    program_path.load_parameters(path);
    loaded = 1;
    for (int c = 0; c < COLUMNS; c++) add_leakage(c);
  endtask

  task set_supplies(input real vdd_volts_in, input real vpp_volts_in, input real iref_amps_in);
    vdd_volts = vdd_volts_in;
    vpp_volts = vpp_volts_in;
    iref_amps = iref_amps_in;
    supplied = 1;
    if (loaded && (vdd_volts < 0.99 * vdd_level || vdd_volts > 1.01 * vdd_level))
      $display("finbrak_model: VDD = %g V is not the parameters' %g V, so Q stays unknown", vdd_volts, vdd_level);
    program_path.set_supplies(vdd_volts_in, vpp_volts_in, iref_amps_in);
  endtask

  task set_resistance(input integer row_in, input integer column_in, input real ohms);
    if (row_in < 0 || row_in >= ROWS || column_in < 0 || column_in >= COLUMNS || ohms <= 0)
      $fatal(1, "finbrak_model: no antifuse at row %0d, column %0d with %g Ohm", row_in, column_in, ohms);
    resistance[row_in * COLUMNS + column_in] = ohms;
    if (loaded) add_leakage(column_in);
    program_path.set_resistance(row_in, column_in, ohms);
  endtask

  initial begin
    for (int k = 0; k < ROWS * COLUMNS; k++) resistance[k] = 1e9;
    for (int c = 0; c < COLUMNS; c++) column_leakage[c] = 0;
  end

  // CURRENTS AND CAPACITANCES
  // Every current below is referred to IREF, since the reference mirrors it into the sinks and sources.
  function automatic real mirror();
    return iref_amps / reference_input;
  endfunction

  // 0 at the middle level, 1 at the precharge level
  function automatic real toward_top(input real sense_volts);
    real share = (sense_volts - middle_level) / (precharge_level - middle_level);
    return share < 0 ? 0.0 : share > 1 ? 1.0 : share;
  endfunction

  function automatic real own_capacitance(input real sense_volts);
    return sense_capacitance + toward_top(sense_volts) * (sense_precharged_capacitance - sense_capacitance);
  endfunction

  // Sense node into VPB: the source's channel gives its charge over a window below the precharge level.
  function automatic real source_line_coupling(input real sense_volts);
    real window = 2 * source_channel_charge / source_triode_coupling;
    real share = 1 - (precharge_level - sense_volts) / window;
    return source_coupling + source_triode_coupling * (share < 0 ? 0.0 : share > 1 ? 1.0 : share);
  endfunction

  function automatic real clamp_line_coupling(input real sense_volts);
    return clamp_coupling + (sense_volts < clamp_knee ? clamp_triode_charge / (clamp_knee - bottom_level) : 0.0);
  endfunction

  function automatic real sink_line_coupling(input real sense_volts);
    return sense_volts < clamp_knee ? sink_triode_charge / (clamp_knee - bottom_level) : 0.0;
  endfunction

  function automatic real source_into_sense(input real sense_volts);
    return source_sense_coupling + toward_top(sense_volts) * (source_sense_precharged_coupling - source_sense_coupling);
  endfunction

  function automatic real sink_into_sense(input real sense_volts);
    return sink_sense_coupling + toward_top(sense_volts) * (sink_sense_precharged_coupling - sink_sense_coupling);
  endfunction

  // I_P, square-law triode near VDD, raised by a fall of VPB
  function automatic real source_amps(input real sense_volts);
    real drop = (vdd_volts - sense_volts) / source_saturation;
    real share = drop < 1 ? drop * (2 - drop) : 1.0;
    return mirror() * source_current * share * (1 - source_gain * source_line);
  endfunction

  function automatic real sink_amps(input real bitline_volts);
    return mirror() * sink_current * (1 + sink_gain * sink_line + sink_conductance * (bitline_volts - bitline_level));
  endfunction

  // R_path grows as the bitline rises towards the access device's cut-off.
  function automatic real cell_amps(input real ohms, input real bitline_volts, input real gate_volts);
    real room = path_cutoff - bitline_volts;
    real path = path_resistance * (path_cutoff - bitline_level) / (room < 1e-3 ? 1e-3 : room);
    real amps = (gate_volts - bitline_volts) / (ohms + path);
    return amps > 0 ? amps : 0.0;
  endfunction

  function automatic real leakage_amps(input real ohms);
    return bitline_level / (cell_off_resistance + ohms);
  endfunction

  task automatic add_leakage(input integer column);
    column_leakage[column] = 0;
    for (int r = 0; r < ROWS; r++) column_leakage[column] += leakage_amps(resistance[r * COLUMNS + column]);
  endtask

  // Trip current of a column with no selected cell: I_B - I_P, the unselected cells' leakage and the offset
  function automatic real trip_current(input integer column);
    return mirror() * (sink_current - source_current) + column_leakage[column] + sense_offset;
  endfunction

  // VNB's coupling from VCLAMP grows as VCLAMP rises, as the reference's sink cascode enters triode.
  function automatic real cascode_coupling(input real clamp_volts);
    real share = clamp_volts / clamp_large_excursion;
    share = share < 0 ? 0.0 : share > 1 ? 1.0 : share;
    return sink_line_capacitance * (clamp_sink_coupling + share * (clamp_sink_coupling_large - clamp_sink_coupling));
  endfunction

  // DECODER
  logic word_line, precharge_n;
  logic [3:0] row;
  always @(wlen) word_line <= #(word_line_delay * 1e9) wlen;
  always @(a) row <= #(word_line_delay * 1e9) a;
  always @(pre_n) precharge_n <= #(precharge_delay * 1e9) pre_n;

  // SENSE ENABLE
  // The read is modelled only at the parameters' VDD, within 1%. SAEN high at time zero counts as
  // settled, as at the operating point of the benches.
  wire sense_on = saen === 1'b1 && sense_off !== 1'b1 && supplied && iref_amps > 0
                  && vdd_volts > 0.99 * vdd_level && vdd_volts < 1.01 * vdd_level;
  always @(sense_on) sense_on_since = ($realtime == 0) ? -1e6 : $realtime;

  function automatic bit settled();
    return sense_on && ($realtime - sense_on_since >= bias_settle_time * 1e9);
  endfunction

  // READ
  bit word_line_was, precharge_was, gate_line_on;
  realtime word_line_rise;
  bit select_pending, gate_pending;

  task automatic advance();
    real gate_volts, cells_total, clamp_injected, source_injected, sink_injected, clamp_load, source_load;
    real steps [0:COLUMNS-1];
    real loads [0:COLUMNS-1];
    real clamp_step, source_step, sink_step, deviation, cascode;
    bit precharging = sense_on && precharge_n === 1'b0;
    bit selected = sense_on && word_line === 1'b1;

    // Events: the release kick, the word line's and the gate line's rise
    if (precharge_was && !precharging)
      for (int c = 0; c < COLUMNS; c++) if (sense[c] > inverter_threshold) sense[c] += release_kick;
    if (selected && !word_line_was) begin
      word_line_rise = $realtime;
      select_pending = 1;
      gate_line_on = 0;
      read_invalid = !settled();
    end
    if (!selected) gate_line_on = 0;
    if (selected && !gate_line_on && $realtime - word_line_rise >= gate_line_delay * 1e9) begin
      gate_line_on = 1;
      gate_pending = 1;
    end
    precharge_was = precharging;
    word_line_was = selected;

    cells_total = 0;
    for (int c = 0; c < COLUMNS; c++) cells_total += cell_current[c];
    gate_volts = vdd_volts - gate_resistance * cells_total;
    clamp_injected = 0;
    source_injected = 0;
    sink_injected = 0;
    clamp_load = 0;
    source_load = 0;

    // COLUMNS
    for (int c = 0; c < COLUMNS; c++) begin
      real v = sense[c];
      real follow = bitline_level + clamp_line - clamp_drain_feedback * (precharge_level - (v > clamp_knee ? v : clamp_knee));
      real capacitance = bitline_capacitance + (gate_line_on ? cell_capacitance : 0.0);
      real leakage = column_leakage[c];
      real pushed = (select_pending ? select_charge : 0.0) + (gate_pending ? gate_line_charge : 0.0);
      real source = source_amps(v);
      real to_source = source_line_coupling(v);
      real to_clamp = clamp_line_coupling(v);
      real to_sink = sink_line_coupling(v);
      real node = own_capacitance(v) + to_source + to_clamp;
      real clamp = mirror() * sink_current - clamp_transconductance * (bitline[c] - follow);
      real step, next_bitline, was_lifted, lifted;
      if (clamp < 0) clamp = 0;
      if (gate_line_on) begin
        leakage -= leakage_amps(resistance[row * COLUMNS + c]);
        cell_current[c] = cell_amps(resistance[row * COLUMNS + c], bitline[c], gate_volts);
      end else cell_current[c] = 0;

      if (!sense_on) begin
        step = 0;
        clamp = 0;
      end else if (precharging) begin
        step = (precharge_level - v) * STEP / precharge_time;
      end else begin
        // below the knee the clamp is in triode and the bitline goes down with the sense node
        if (v < clamp_knee) begin
          real share = (v - bottom_level) / (clamp_knee - bottom_level);
          clamp = source + (clamp - source) * (share > 0 ? share : 0.0);
          node += to_sink;
        end
        step = (source - clamp + source_into_sense(v) * source_rate + sink_into_sense(v) * sink_rate) * STEP / node;
      end

      next_bitline = bitline[c];
      if (sense_on)
        next_bitline += ((clamp + cell_current[c] - sink_amps(bitline[c]) - leakage
                          + (bitline_capacitance - clamp_follow_capacitance) * clamp_rate) * STEP + pushed) / capacitance;
      if (v + step < clamp_knee && next_bitline > v + step) next_bitline = v + step;
      was_lifted = bitline[c] - (follow - clamp_rate * STEP);
      lifted = next_bitline - follow;
      bitline[c] = next_bitline > 0 ? next_bitline : 0.0;
      steps[c] = step;
      loads[c] = node;

      lifted = (lifted > 0 ? lifted : 0.0) - (was_lifted > 0 ? was_lifted : 0.0);
      clamp_injected += to_clamp * step + bitline_clamp_coupling * lifted;
      source_injected += to_source * step;
      sink_injected += to_sink * step + bitline_sink_coupling * lifted;
      clamp_load += to_clamp - clamp_coupling;
      source_load += to_source - source_coupling - source_triode_coupling;
    end
    select_pending = 0;
    gate_pending = 0;

    // OUTPUT STAGE
    // The first inverter's output rises once the sense node has lost output_charge below the middle
    // level, and Q falls output_delay later. Q rises as the sense node climbs back through the threshold.
    for (int c = 0; c < COLUMNS; c++) begin
      real next = sense[c] + steps[c];
      if (drained[c] < 0 && sense[c] >= middle_level && next < middle_level) drained[c] = 0;
      else if (drained[c] >= 0) begin
        drained[c] -= steps[c] * loads[c];
        if (next > middle_level) drained[c] = -1;
        else if (drained[c] >= output_charge && !q_low[c]) begin
          q_low[c] = 1;
          q_fall_at[c] = $realtime + output_delay * 1e9;
        end
      end
      if (sense[c] < inverter_threshold && next >= inverter_threshold) begin
        drained[c] = -1;
        q_low[c] = 0;
      end
      sense[c] = next;
    end

    // BIAS LINES
    // VCLAMP and VPB relax through their reference devices. VNB follows VCLAMP through the sink
    // cascode and relaxes to its tracking level; VPB's level moves with the mirrors' current.
    if (sense_on) begin
      cascode = cascode_coupling(clamp_line);
      clamp_step = (clamp_injected - clamp_line * clamp_line_capacitance / clamp_line_time * STEP)
                   / (clamp_line_capacitance + cascode - cascode_coupling(0) + clamp_load);
      deviation = sink_gain * sink_line + sink_conductance * clamp_line;
      source_step = (source_injected - (source_line + deviation / source_gain) * source_line_capacitance
                     / source_line_time * STEP) / (source_line_capacitance + source_load);
      sink_step = (sink_injected + cascode * clamp_step) / sink_line_capacitance
                  - (sink_line - clamp_sink_tracking * clamp_line) * STEP / sink_line_time;
    end else begin
      clamp_step = -clamp_line;
      source_step = -source_line;
      sink_step = -sink_line;
    end
    clamp_line += clamp_step;
    source_line += source_step;
    sink_line += sink_step;
    clamp_rate = clamp_step / STEP;
    source_rate = source_step / STEP;
    sink_rate = sink_step / STEP;

    // SUPPLY CURRENT
    read_vdd_current = mirror() * (sense_on ? reference_current : reference_idle_current);
    for (int c = 0; c < COLUMNS; c++)
      read_vdd_current += cell_current[c] + (!sense_on ? 0.0 : precharging ? mirror() * sink_current : source_amps(sense[c]));
    read_vpp_current = bias_vpp_current;

    // OUTPUTS
    // Q is unknown while the sense is off, and after a word line that rose before the bias lines settled.
    for (int c = 0; c < COLUMNS; c++) begin
      logic level = (sense_on && !read_invalid) ? !(q_low[c] && $realtime >= q_fall_at[c]) : 1'bx;
      if (q[c] !== level) q[c] = level;
    end
  endtask

  initial begin
    for (int c = 0; c < COLUMNS; c++) begin
      sense[c] = 0;
      bitline[c] = 0;
      cell_current[c] = 0;
      drained[c] = -1;
      q_low[c] = 1;
      q_fall_at[c] = 0;
    end
    clamp_line = 0;
    source_line = 0;
    sink_line = 0;
    clamp_rate = 0;
    source_rate = 0;
    sink_rate = 0;
    wait (loaded && supplied);
    row = a;
    word_line = wlen;
    precharge_n = pre_n;
    // the sense nodes start where the pins hold them
    for (int c = 0; c < COLUMNS; c++) begin
      sense[c] = pre_n === 1'b0 ? precharge_level : bottom_level;
      bitline[c] = pre_n === 1'b0 ? bitline_level : bottom_level;
      q_low[c] = pre_n !== 1'b0;
    end
    precharge_was = pre_n === 1'b0;
    forever begin
      advance();
      #(STEP * 1e9);
    end
  end

  initial q = 'x;
endmodule
